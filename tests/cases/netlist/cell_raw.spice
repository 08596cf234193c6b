* -----------------------------------------------------------------------------
* cell_raw.spice  hand-written fixture in the form of xschem output
* -----------------------------------------------------------------------------
.subckt cell VK OUT VDD VSS
*.ipin VK
XP1 A1 VK TP VSS sky130_fd_pr__nfet_g5v0d10v5 L=l_in W=w_in nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XL1 A1 A1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=l_load W=w_load nf=1 mult=1 m=1
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=w_comp L=l_comp MF=1 m=1
.ends
