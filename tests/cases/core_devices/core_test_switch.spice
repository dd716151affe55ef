* sink switch, drawn by scripts/core_devices.py with the gate contacted below

.subckt core_test_switch D G S VSS
XF D G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends core_test_switch
