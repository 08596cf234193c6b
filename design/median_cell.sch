v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* median_cell.sch  median cell, preamplifier and current-steering pair
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -460 0 0 {name=p1 lab=VK}
C {devices/ipin.sym} -300 -430 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -300 -400 0 0 {name=p3 lab=UP}
C {devices/opin.sym} -300 -370 0 0 {name=p4 lab=DN}
C {devices/ipin.sym} -300 -340 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} -300 -310 0 0 {name=p6 lab=PB}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=VCL}
C {devices/ipin.sym} -300 -250 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} -300 -220 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 -190 0 0 {name=p10 lab=VSS}
T {diode loads, bleeds and clamp} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -420 0 0 {name=XB1
W=w_bleed
L=l_bleed
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -450 20 -470 {lab=VDD}
C {devices/lab_pin.sym} 20 -470 1 0 {name=l1 lab=VDD}
N 20 -390 20 -370 {lab=A1}
C {devices/lab_pin.sym} 20 -370 3 0 {name=l2 lab=A1}
N -20 -420 -40 -420 {lab=PB}
C {devices/lab_pin.sym} -40 -420 0 0 {name=l3 lab=PB}
N 20 -420 140 -420 {lab=VDD}
C {devices/lab_pin.sym} 140 -420 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -420 0 0 {name=XL1
W=w_load
L=l_load
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -450 320 -470 {lab=VDD}
C {devices/lab_pin.sym} 320 -470 1 0 {name=l5 lab=VDD}
N 320 -390 320 -370 {lab=A1}
C {devices/lab_pin.sym} 320 -370 3 0 {name=l6 lab=A1}
N 280 -420 260 -420 {lab=A1}
C {devices/lab_pin.sym} 260 -420 0 0 {name=l7 lab=A1}
N 320 -420 440 -420 {lab=VDD}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -420 0 0 {name=XC
W=w_clamp
L=l_clamp
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -450 620 -470 {lab=A2}
C {devices/lab_pin.sym} 620 -470 1 0 {name=l9 lab=A2}
N 620 -390 620 -370 {lab=A1}
C {devices/lab_pin.sym} 620 -370 3 0 {name=l10 lab=A1}
N 580 -420 560 -420 {lab=VCL}
C {devices/lab_pin.sym} 560 -420 0 0 {name=l11 lab=VCL}
N 620 -420 740 -420 {lab=VDD}
C {devices/lab_pin.sym} 740 -420 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -420 0 0 {name=XL2
W=w_load
L=l_load
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -450 920 -470 {lab=VDD}
C {devices/lab_pin.sym} 920 -470 1 0 {name=l13 lab=VDD}
N 920 -390 920 -370 {lab=A2}
C {devices/lab_pin.sym} 920 -370 3 0 {name=l14 lab=A2}
N 880 -420 860 -420 {lab=A2}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l15 lab=A2}
N 920 -420 1040 -420 {lab=VDD}
C {devices/lab_pin.sym} 1040 -420 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -420 0 0 {name=XB2
W=w_bleed
L=l_bleed
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 -450 1220 -470 {lab=VDD}
C {devices/lab_pin.sym} 1220 -470 1 0 {name=l17 lab=VDD}
N 1220 -390 1220 -370 {lab=A2}
C {devices/lab_pin.sym} 1220 -370 3 0 {name=l18 lab=A2}
N 1180 -420 1160 -420 {lab=PB}
C {devices/lab_pin.sym} 1160 -420 0 0 {name=l19 lab=PB}
N 1220 -420 1340 -420 {lab=VDD}
C {devices/lab_pin.sym} 1340 -420 0 1 {name=l20 lab=VDD}
T {input quad} 150 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 -220 0 0 {name=XP1A
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 170 -250 170 -270 {lab=A1}
C {devices/lab_pin.sym} 170 -270 1 0 {name=l21 lab=A1}
N 170 -190 170 -170 {lab=TP}
C {devices/lab_pin.sym} 170 -170 3 0 {name=l22 lab=TP}
N 130 -220 110 -220 {lab=VK}
C {devices/lab_pin.sym} 110 -220 0 0 {name=l23 lab=VK}
N 170 -220 290 -220 {lab=VSS}
C {devices/lab_pin.sym} 290 -220 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -220 0 0 {name=XP1B
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 470 -250 470 -270 {lab=A1}
C {devices/lab_pin.sym} 470 -270 1 0 {name=l25 lab=A1}
N 470 -190 470 -170 {lab=TP}
C {devices/lab_pin.sym} 470 -170 3 0 {name=l26 lab=TP}
N 430 -220 410 -220 {lab=VK}
C {devices/lab_pin.sym} 410 -220 0 0 {name=l27 lab=VK}
N 470 -220 590 -220 {lab=VSS}
C {devices/lab_pin.sym} 590 -220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 -220 0 0 {name=XP2A
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 770 -250 770 -270 {lab=A2}
C {devices/lab_pin.sym} 770 -270 1 0 {name=l29 lab=A2}
N 770 -190 770 -170 {lab=TP}
C {devices/lab_pin.sym} 770 -170 3 0 {name=l30 lab=TP}
N 730 -220 710 -220 {lab=OUT}
C {devices/lab_pin.sym} 710 -220 0 0 {name=l31 lab=OUT}
N 770 -220 890 -220 {lab=VSS}
C {devices/lab_pin.sym} 890 -220 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -220 0 0 {name=XP2B
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1070 -250 1070 -270 {lab=A2}
C {devices/lab_pin.sym} 1070 -270 1 0 {name=l33 lab=A2}
N 1070 -190 1070 -170 {lab=TP}
C {devices/lab_pin.sym} 1070 -170 3 0 {name=l34 lab=TP}
N 1030 -220 1010 -220 {lab=OUT}
C {devices/lab_pin.sym} 1010 -220 0 0 {name=l35 lab=OUT}
N 1070 -220 1190 -220 {lab=VSS}
C {devices/lab_pin.sym} 1190 -220 0 1 {name=l36 lab=VSS}
T {preamplifier tail} 600 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=XT1
W=w_ptail
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -30 620 -50 {lab=TP}
C {devices/lab_pin.sym} 620 -50 1 0 {name=l37 lab=TP}
N 620 30 620 50 {lab=T1}
C {devices/lab_pin.sym} 620 50 3 0 {name=l38 lab=T1}
N 580 0 560 0 {lab=NB}
C {devices/lab_pin.sym} 560 0 0 0 {name=l39 lab=NB}
N 620 0 740 0 {lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 180 0 0 {name=XE1
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 150 620 130 {lab=T1}
C {devices/lab_pin.sym} 620 130 1 0 {name=l41 lab=T1}
N 620 210 620 230 {lab=VSS}
C {devices/lab_pin.sym} 620 230 3 0 {name=l42 lab=VSS}
N 580 180 560 180 {lab=EN}
C {devices/lab_pin.sym} 560 180 0 0 {name=l43 lab=EN}
N 620 180 740 180 {lab=VSS}
C {devices/lab_pin.sym} 740 180 0 1 {name=l44 lab=VSS}
T {current-steering pair} 1500 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -220 0 0 {name=XS1
W=w_steer
L=l_steer
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -250 1520 -270 {lab=DN}
C {devices/lab_pin.sym} 1520 -270 1 0 {name=l45 lab=DN}
N 1520 -190 1520 -170 {lab=TS}
C {devices/lab_pin.sym} 1520 -170 3 0 {name=l46 lab=TS}
N 1480 -220 1460 -220 {lab=A1}
C {devices/lab_pin.sym} 1460 -220 0 0 {name=l47 lab=A1}
N 1520 -220 1640 -220 {lab=VSS}
C {devices/lab_pin.sym} 1640 -220 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -220 0 0 {name=XS2
W=w_steer
L=l_steer
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -250 1820 -270 {lab=UP}
C {devices/lab_pin.sym} 1820 -270 1 0 {name=l49 lab=UP}
N 1820 -190 1820 -170 {lab=TS}
C {devices/lab_pin.sym} 1820 -170 3 0 {name=l50 lab=TS}
N 1780 -220 1760 -220 {lab=A2}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l51 lab=A2}
N 1820 -220 1940 -220 {lab=VSS}
C {devices/lab_pin.sym} 1940 -220 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1650 0 0 0 {name=XT2
W=w_stail
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1670 -30 1670 -50 {lab=TS}
C {devices/lab_pin.sym} 1670 -50 1 0 {name=l53 lab=TS}
N 1670 30 1670 50 {lab=T2}
C {devices/lab_pin.sym} 1670 50 3 0 {name=l54 lab=T2}
N 1630 0 1610 0 {lab=NB}
C {devices/lab_pin.sym} 1610 0 0 0 {name=l55 lab=NB}
N 1670 0 1790 0 {lab=VSS}
C {devices/lab_pin.sym} 1790 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1650 180 0 0 {name=XE2
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1670 150 1670 130 {lab=T2}
C {devices/lab_pin.sym} 1670 130 1 0 {name=l57 lab=T2}
N 1670 210 1670 230 {lab=VSS}
C {devices/lab_pin.sym} 1670 230 3 0 {name=l58 lab=VSS}
N 1630 180 1610 180 {lab=EN}
C {devices/lab_pin.sym} 1610 180 0 0 {name=l59 lab=EN}
N 1670 180 1790 180 {lab=VSS}
C {devices/lab_pin.sym} 1790 180 0 1 {name=l60 lab=VSS}
