* off clamp, the narrowest pfet, drawn by scripts/core_devices.py

.subckt core_test_clamp D G S VDD
XK D G S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends core_test_clamp
