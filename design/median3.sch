v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* median3.sch  three-input median filter with bias and mirrors
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=IN1}
C {devices/ipin.sym} -400 -670 0 0 {name=p2 lab=IN2}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=IN3}
C {devices/opin.sym} -400 -610 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -400 -550 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=NBIAS}
C {devices/iopin.sym} -400 -490 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=VSS}
T {median cells} -100 -760 0 0 0.4 0.4 {}
C {median_cell.sym} 0 -560 0 0 {name=XC1}
C {devices/lab_pin.sym} -100 -620 0 0 {name=l1 lab=IN1}
C {devices/lab_pin.sym} -100 -600 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} -100 -560 0 0 {name=l3 lab=NBIAS}
C {devices/lab_pin.sym} -100 -540 0 0 {name=l4 lab=PB}
C {devices/lab_pin.sym} -100 -520 0 0 {name=l5 lab=VCL}
C {devices/lab_pin.sym} -100 -480 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l7 lab=UP}
C {devices/lab_pin.sym} 100 -580 0 1 {name=l8 lab=DN}
C {devices/lab_pin.sym} 0 -680 1 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 0 -440 3 0 {name=l10 lab=VSS}
C {median_cell.sym} 0 -220 0 0 {name=XC2}
C {devices/lab_pin.sym} -100 -280 0 0 {name=l11 lab=IN2}
C {devices/lab_pin.sym} -100 -260 0 0 {name=l12 lab=OUT}
C {devices/lab_pin.sym} -100 -220 0 0 {name=l13 lab=NBIAS}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l15 lab=VCL}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l17 lab=UP}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l18 lab=DN}
C {devices/lab_pin.sym} 0 -340 1 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 0 -100 3 0 {name=l20 lab=VSS}
C {median_cell.sym} 0 120 0 0 {name=XC3}
C {devices/lab_pin.sym} -100 60 0 0 {name=l21 lab=IN3}
C {devices/lab_pin.sym} -100 80 0 0 {name=l22 lab=OUT}
C {devices/lab_pin.sym} -100 120 0 0 {name=l23 lab=NBIAS}
C {devices/lab_pin.sym} -100 140 0 0 {name=l24 lab=PB}
C {devices/lab_pin.sym} -100 160 0 0 {name=l25 lab=VCL}
C {devices/lab_pin.sym} -100 200 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 100 80 0 1 {name=l27 lab=UP}
C {devices/lab_pin.sym} 100 100 0 1 {name=l28 lab=DN}
C {devices/lab_pin.sym} 0 0 1 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 0 240 3 0 {name=l30 lab=VSS}
T {bias} 400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -640 0 0 {name=XIB
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 420 -670 420 -690 {lab=IBIAS}
C {devices/lab_pin.sym} 420 -690 1 0 {name=l31 lab=IBIAS}
N 420 -610 420 -590 {lab=NBIAS}
C {devices/lab_pin.sym} 420 -590 3 0 {name=l32 lab=NBIAS}
N 380 -640 360 -640 {lab=EN}
C {devices/lab_pin.sym} 360 -640 0 0 {name=l33 lab=EN}
N 420 -640 540 -640 {lab=VSS}
C {devices/lab_pin.sym} 540 -640 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -460 0 0 {name=XNB
W=w_nbias
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 420 -490 420 -510 {lab=NBIAS}
C {devices/lab_pin.sym} 420 -510 1 0 {name=l35 lab=NBIAS}
N 420 -430 420 -410 {lab=T0}
C {devices/lab_pin.sym} 420 -410 3 0 {name=l36 lab=T0}
N 380 -460 360 -460 {lab=NBIAS}
C {devices/lab_pin.sym} 360 -460 0 0 {name=l37 lab=NBIAS}
N 420 -460 540 -460 {lab=VSS}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -280 0 0 {name=XE0
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 420 -310 420 -330 {lab=T0}
C {devices/lab_pin.sym} 420 -330 1 0 {name=l39 lab=T0}
N 420 -250 420 -230 {lab=VSS}
C {devices/lab_pin.sym} 420 -230 3 0 {name=l40 lab=VSS}
N 380 -280 360 -280 {lab=EN}
C {devices/lab_pin.sym} 360 -280 0 0 {name=l41 lab=EN}
N 420 -280 540 -280 {lab=VSS}
C {devices/lab_pin.sym} 540 -280 0 1 {name=l42 lab=VSS}
T {bleed bias} 700 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -640 0 0 {name=XPBD
W=w_bleed
L=l_bleed
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 720 -670 720 -690 {lab=VDD}
C {devices/lab_pin.sym} 720 -690 1 0 {name=l43 lab=VDD}
N 720 -610 720 -590 {lab=PB}
C {devices/lab_pin.sym} 720 -590 3 0 {name=l44 lab=PB}
N 680 -640 660 -640 {lab=PB}
C {devices/lab_pin.sym} 660 -640 0 0 {name=l45 lab=PB}
N 720 -640 840 -640 {lab=VDD}
C {devices/lab_pin.sym} 840 -640 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -460 0 0 {name=XPBN
W=w_pbleed
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 720 -490 720 -510 {lab=PB}
C {devices/lab_pin.sym} 720 -510 1 0 {name=l47 lab=PB}
N 720 -430 720 -410 {lab=T3}
C {devices/lab_pin.sym} 720 -410 3 0 {name=l48 lab=T3}
N 680 -460 660 -460 {lab=NBIAS}
C {devices/lab_pin.sym} 660 -460 0 0 {name=l49 lab=NBIAS}
N 720 -460 840 -460 {lab=VSS}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -280 0 0 {name=XE3
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 720 -310 720 -330 {lab=T3}
C {devices/lab_pin.sym} 720 -330 1 0 {name=l51 lab=T3}
N 720 -250 720 -230 {lab=VSS}
C {devices/lab_pin.sym} 720 -230 3 0 {name=l52 lab=VSS}
N 680 -280 660 -280 {lab=EN}
C {devices/lab_pin.sym} 660 -280 0 0 {name=l53 lab=EN}
N 720 -280 840 -280 {lab=VSS}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l54 lab=VSS}
T {clamp stack} 1000 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -640 0 0 {name=XCL1
W=w_cstack
L=l_cstack
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1020 -670 1020 -690 {lab=VDD}
C {devices/lab_pin.sym} 1020 -690 1 0 {name=l55 lab=VDD}
N 1020 -610 1020 -590 {lab=Y1}
C {devices/lab_pin.sym} 1020 -590 3 0 {name=l56 lab=Y1}
N 980 -640 960 -640 {lab=Y1}
C {devices/lab_pin.sym} 960 -640 0 0 {name=l57 lab=Y1}
N 1020 -640 1140 -640 {lab=VDD}
C {devices/lab_pin.sym} 1140 -640 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -460 0 0 {name=XCL2
W=w_cstack
L=l_cstack
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1020 -490 1020 -510 {lab=Y1}
C {devices/lab_pin.sym} 1020 -510 1 0 {name=l59 lab=Y1}
N 1020 -430 1020 -410 {lab=VCL}
C {devices/lab_pin.sym} 1020 -410 3 0 {name=l60 lab=VCL}
N 980 -460 960 -460 {lab=VCL}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l61 lab=VCL}
N 1020 -460 1140 -460 {lab=VDD}
C {devices/lab_pin.sym} 1140 -460 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -280 0 0 {name=XCLN
W=w_csink
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1020 -310 1020 -330 {lab=VCL}
C {devices/lab_pin.sym} 1020 -330 1 0 {name=l63 lab=VCL}
N 1020 -250 1020 -230 {lab=T4}
C {devices/lab_pin.sym} 1020 -230 3 0 {name=l64 lab=T4}
N 980 -280 960 -280 {lab=NBIAS}
C {devices/lab_pin.sym} 960 -280 0 0 {name=l65 lab=NBIAS}
N 1020 -280 1140 -280 {lab=VSS}
C {devices/lab_pin.sym} 1140 -280 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=XE4
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1020 -130 1020 -150 {lab=T4}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l67 lab=T4}
N 1020 -70 1020 -50 {lab=VSS}
C {devices/lab_pin.sym} 1020 -50 3 0 {name=l68 lab=VSS}
N 980 -100 960 -100 {lab=EN}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l69 lab=EN}
N 1020 -100 1140 -100 {lab=VSS}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l70 lab=VSS}
T {summing mirrors} 1300 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -640 0 0 {name=XMU1A
W=w_mirror
L=l_mirror
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1320 -670 1320 -690 {lab=VDD}
C {devices/lab_pin.sym} 1320 -690 1 0 {name=l71 lab=VDD}
N 1320 -610 1320 -590 {lab=XU1}
C {devices/lab_pin.sym} 1320 -590 3 0 {name=l72 lab=XU1}
N 1280 -640 1260 -640 {lab=UP}
C {devices/lab_pin.sym} 1260 -640 0 0 {name=l73 lab=UP}
N 1320 -640 1440 -640 {lab=VDD}
C {devices/lab_pin.sym} 1440 -640 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -460 0 0 {name=XMU2A
W=w_mcas
L=l_mcas
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1320 -490 1320 -510 {lab=XU1}
C {devices/lab_pin.sym} 1320 -510 1 0 {name=l75 lab=XU1}
N 1320 -430 1320 -410 {lab=UP}
C {devices/lab_pin.sym} 1320 -410 3 0 {name=l76 lab=UP}
N 1280 -460 1260 -460 {lab=UP}
C {devices/lab_pin.sym} 1260 -460 0 0 {name=l77 lab=UP}
N 1320 -460 1440 -460 {lab=VDD}
C {devices/lab_pin.sym} 1440 -460 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -640 0 0 {name=XMU1B
W=w_mirror
L=l_mirror
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1620 -670 1620 -690 {lab=VDD}
C {devices/lab_pin.sym} 1620 -690 1 0 {name=l79 lab=VDD}
N 1620 -610 1620 -590 {lab=XU2}
C {devices/lab_pin.sym} 1620 -590 3 0 {name=l80 lab=XU2}
N 1580 -640 1560 -640 {lab=UP}
C {devices/lab_pin.sym} 1560 -640 0 0 {name=l81 lab=UP}
N 1620 -640 1740 -640 {lab=VDD}
C {devices/lab_pin.sym} 1740 -640 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -460 0 0 {name=XMU2B
W=w_mcas
L=l_mcas
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1620 -490 1620 -510 {lab=XU2}
C {devices/lab_pin.sym} 1620 -510 1 0 {name=l83 lab=XU2}
N 1620 -430 1620 -410 {lab=OUT}
C {devices/lab_pin.sym} 1620 -410 3 0 {name=l84 lab=OUT}
N 1580 -460 1560 -460 {lab=UP}
C {devices/lab_pin.sym} 1560 -460 0 0 {name=l85 lab=UP}
N 1620 -460 1740 -460 {lab=VDD}
C {devices/lab_pin.sym} 1740 -460 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -640 0 0 {name=XMD1A
W=w_mirror
L=l_mirror
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1920 -670 1920 -690 {lab=VDD}
C {devices/lab_pin.sym} 1920 -690 1 0 {name=l87 lab=VDD}
N 1920 -610 1920 -590 {lab=XD1}
C {devices/lab_pin.sym} 1920 -590 3 0 {name=l88 lab=XD1}
N 1880 -640 1860 -640 {lab=DN}
C {devices/lab_pin.sym} 1860 -640 0 0 {name=l89 lab=DN}
N 1920 -640 2040 -640 {lab=VDD}
C {devices/lab_pin.sym} 2040 -640 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -460 0 0 {name=XMD2A
W=w_mcas
L=l_mcas
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1920 -490 1920 -510 {lab=XD1}
C {devices/lab_pin.sym} 1920 -510 1 0 {name=l91 lab=XD1}
N 1920 -430 1920 -410 {lab=DN}
C {devices/lab_pin.sym} 1920 -410 3 0 {name=l92 lab=DN}
N 1880 -460 1860 -460 {lab=DN}
C {devices/lab_pin.sym} 1860 -460 0 0 {name=l93 lab=DN}
N 1920 -460 2040 -460 {lab=VDD}
C {devices/lab_pin.sym} 2040 -460 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -640 0 0 {name=XMD1B
W=w_mirror
L=l_mirror
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2220 -670 2220 -690 {lab=VDD}
C {devices/lab_pin.sym} 2220 -690 1 0 {name=l95 lab=VDD}
N 2220 -610 2220 -590 {lab=XD2}
C {devices/lab_pin.sym} 2220 -590 3 0 {name=l96 lab=XD2}
N 2180 -640 2160 -640 {lab=DN}
C {devices/lab_pin.sym} 2160 -640 0 0 {name=l97 lab=DN}
N 2220 -640 2340 -640 {lab=VDD}
C {devices/lab_pin.sym} 2340 -640 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -460 0 0 {name=XMD2B
W=w_mcas
L=l_mcas
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2220 -490 2220 -510 {lab=XD2}
C {devices/lab_pin.sym} 2220 -510 1 0 {name=l99 lab=XD2}
N 2220 -430 2220 -410 {lab=NM}
C {devices/lab_pin.sym} 2220 -410 3 0 {name=l100 lab=NM}
N 2180 -460 2160 -460 {lab=DN}
C {devices/lab_pin.sym} 2160 -460 0 0 {name=l101 lab=DN}
N 2220 -460 2340 -460 {lab=VDD}
C {devices/lab_pin.sym} 2340 -460 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 80 0 0 {name=XMN1A
W=w_mirror
L=l_mirror
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1920 50 1920 30 {lab=XN1}
C {devices/lab_pin.sym} 1920 30 1 0 {name=l103 lab=XN1}
N 1920 110 1920 130 {lab=VSS}
C {devices/lab_pin.sym} 1920 130 3 0 {name=l104 lab=VSS}
N 1880 80 1860 80 {lab=NM}
C {devices/lab_pin.sym} 1860 80 0 0 {name=l105 lab=NM}
N 1920 80 2040 80 {lab=VSS}
C {devices/lab_pin.sym} 2040 80 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -100 0 0 {name=XMN2A
W=w_mcas
L=l_mcas
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1920 -130 1920 -150 {lab=NM}
C {devices/lab_pin.sym} 1920 -150 1 0 {name=l107 lab=NM}
N 1920 -70 1920 -50 {lab=XN1}
C {devices/lab_pin.sym} 1920 -50 3 0 {name=l108 lab=XN1}
N 1880 -100 1860 -100 {lab=NM}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l109 lab=NM}
N 1920 -100 2040 -100 {lab=VSS}
C {devices/lab_pin.sym} 2040 -100 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 80 0 0 {name=XMN1B
W=w_mirror
L=l_mirror
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2220 50 2220 30 {lab=XN2}
C {devices/lab_pin.sym} 2220 30 1 0 {name=l111 lab=XN2}
N 2220 110 2220 130 {lab=VSS}
C {devices/lab_pin.sym} 2220 130 3 0 {name=l112 lab=VSS}
N 2180 80 2160 80 {lab=NM}
C {devices/lab_pin.sym} 2160 80 0 0 {name=l113 lab=NM}
N 2220 80 2340 80 {lab=VSS}
C {devices/lab_pin.sym} 2340 80 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -100 0 0 {name=XMN2B
W=w_mcas
L=l_mcas
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2220 -130 2220 -150 {lab=OUT}
C {devices/lab_pin.sym} 2220 -150 1 0 {name=l115 lab=OUT}
N 2220 -70 2220 -50 {lab=XN2}
C {devices/lab_pin.sym} 2220 -50 3 0 {name=l116 lab=XN2}
N 2180 -100 2160 -100 {lab=NM}
C {devices/lab_pin.sym} 2160 -100 0 0 {name=l117 lab=NM}
N 2220 -100 2340 -100 {lab=VSS}
C {devices/lab_pin.sym} 2340 -100 0 1 {name=l118 lab=VSS}
T {compensation} 1300 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -40 0 0 {name=XCC
W=w_comp
L=l_comp
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
N 1320 -70 1320 -90 {lab=OUT}
C {devices/lab_pin.sym} 1320 -90 1 0 {name=l119 lab=OUT}
N 1320 -10 1320 10 {lab=VSS}
C {devices/lab_pin.sym} 1320 10 3 0 {name=l120 lab=VSS}
