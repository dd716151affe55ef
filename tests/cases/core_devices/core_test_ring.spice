* upper half of a feedback unit inside a substrate ring, drawn by scripts/core_devices.py

.subckt core_test_ring D G S VSS
XN D G S VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
.ends core_test_ring
