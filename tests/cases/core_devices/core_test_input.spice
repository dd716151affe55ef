* input transistor, drawn by scripts/core_devices.py in 40 fingers with a well strip on each side

.subckt core_test_input D G S VDD
XP D G S VDD sky130_fd_pr__pfet_01v8 w=400 l=0.18 as=116.0 ad=116.0 ps=800.58 pd=800.58
.ends core_test_input
