* upper half of a feedback unit, drawn by scripts/core_devices.py in 4 fingers

.subckt core_test_upper D G S VSS
XN D G S VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
.ends core_test_upper
