* two-segment series stack, drawn by scripts/core_devices.py as one strip with a bare middle node

.subckt core_test_lower D G S VSS
XS1 D G M VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS2 M G S VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends core_test_lower
