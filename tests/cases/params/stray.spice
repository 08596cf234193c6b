* an instance line in a parameter file
.param w_in = 25
XP1A A1 VK TP VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=25
