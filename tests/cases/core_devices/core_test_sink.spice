* sink resistor, drawn by scripts/core_devices.py beside a substrate strip

.subckt core_test_sink A B VSS
XR A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.4
.ends core_test_sink
