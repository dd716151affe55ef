* output follower, drawn by scripts/core_devices.py in 12 fingers with the gate contacted at both ends

.subckt core_test_follower D G S VSS
XL D G S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58
.ends core_test_follower
