v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* median3.sch  three-input median filter with bias, mirrors and start-up boost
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
T {start-up boost} -400 440 0 0 0.6 0.6 {}
T {sense pairs} -360 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 900 0 0 {name=XA1U
W=w_sense
L=l_sense
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 900 0 1 {name=XA1D
W=w_sense
L=l_sense
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 1000 0 0 {name=XA1C
W=w_acas
L=l_acas
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 1100 0 0 {name=XA1T
W=w_atail
L=l_atail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N -320 900 -360 900 {lab=IN1}
C {devices/lab_pin.sym} -360 900 0 0 {name=l121 lab=IN1}
N 80 900 120 900 {lab=OUT}
C {devices/lab_pin.sym} 120 900 0 1 {name=l122 lab=OUT}
N -280 930 40 930 {lab=TA1}
N -120 930 -120 970 {lab=TA1}
C {devices/lab_wire.sym} -120 935 1 0 {name=l123 lab=TA1}
N -120 1030 -120 1070 {lab=TB1}
C {devices/lab_wire.sym} -120 1035 1 0 {name=l124 lab=TB1}
N -120 1130 -120 1180 {lab=VSS}
N -160 1000 -180 1000 {lab=NBA}
N -180 1000 -180 1100 {lab=NBA}
N -180 1100 -160 1100 {lab=NBA}
N -180 1050 -210 1050 {lab=NBA}
C {devices/lab_pin.sym} -210 1050 0 0 {name=l125 lab=NBA}
N -280 900 -260 900 {lab=VSS}
N -260 900 -260 1180 {lab=VSS}
N 40 900 20 900 {lab=VSS}
N 20 900 20 1180 {lab=VSS}
N -120 1000 -100 1000 {lab=VSS}
N -100 1000 -100 1180 {lab=VSS}
N -120 1100 -100 1100 {lab=VSS}
N -280 870 -280 800 {lab=UPS}
N 40 870 40 760 {lab=DNS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=XA2U
W=w_sense
L=l_sense
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 900 0 1 {name=XA2D
W=w_sense
L=l_sense
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1000 0 0 {name=XA2C
W=w_acas
L=l_acas
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1100 0 0 {name=XA2T
W=w_atail
L=l_atail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 280 900 240 900 {lab=IN2}
C {devices/lab_pin.sym} 240 900 0 0 {name=l126 lab=IN2}
N 680 900 720 900 {lab=OUT}
C {devices/lab_pin.sym} 720 900 0 1 {name=l127 lab=OUT}
N 320 930 640 930 {lab=TA2}
N 480 930 480 970 {lab=TA2}
C {devices/lab_wire.sym} 480 935 1 0 {name=l128 lab=TA2}
N 480 1030 480 1070 {lab=TB2}
C {devices/lab_wire.sym} 480 1035 1 0 {name=l129 lab=TB2}
N 480 1130 480 1180 {lab=VSS}
N 440 1000 420 1000 {lab=NBA}
N 420 1000 420 1100 {lab=NBA}
N 420 1100 440 1100 {lab=NBA}
N 420 1050 390 1050 {lab=NBA}
C {devices/lab_pin.sym} 390 1050 0 0 {name=l130 lab=NBA}
N 320 900 340 900 {lab=VSS}
N 340 900 340 1180 {lab=VSS}
N 640 900 620 900 {lab=VSS}
N 620 900 620 1180 {lab=VSS}
N 480 1000 500 1000 {lab=VSS}
N 500 1000 500 1180 {lab=VSS}
N 480 1100 500 1100 {lab=VSS}
N 320 870 320 800 {lab=UPS}
N 640 870 640 760 {lab=DNS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 900 0 0 {name=XA3U
W=w_sense
L=l_sense
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 900 0 1 {name=XA3D
W=w_sense
L=l_sense
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 1000 0 0 {name=XA3C
W=w_acas
L=l_acas
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 1100 0 0 {name=XA3T
W=w_atail
L=l_atail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 880 900 840 900 {lab=IN3}
C {devices/lab_pin.sym} 840 900 0 0 {name=l131 lab=IN3}
N 1280 900 1320 900 {lab=OUT}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l132 lab=OUT}
N 920 930 1240 930 {lab=TA3}
N 1080 930 1080 970 {lab=TA3}
C {devices/lab_wire.sym} 1080 935 1 0 {name=l133 lab=TA3}
N 1080 1030 1080 1070 {lab=TB3}
C {devices/lab_wire.sym} 1080 1035 1 0 {name=l134 lab=TB3}
N 1080 1130 1080 1180 {lab=VSS}
N 1040 1000 1020 1000 {lab=NBA}
N 1020 1000 1020 1100 {lab=NBA}
N 1020 1100 1040 1100 {lab=NBA}
N 1020 1050 990 1050 {lab=NBA}
C {devices/lab_pin.sym} 990 1050 0 0 {name=l135 lab=NBA}
N 920 900 940 900 {lab=VSS}
N 940 900 940 1180 {lab=VSS}
N 1240 900 1220 900 {lab=VSS}
N 1220 900 1220 1180 {lab=VSS}
N 1080 1000 1100 1000 {lab=VSS}
N 1100 1000 1100 1180 {lab=VSS}
N 1080 1100 1100 1100 {lab=VSS}
N 920 870 920 800 {lab=UPS}
N 1240 870 1240 760 {lab=DNS}
N -260 1180 1500 1180 {lab=VSS}
C {devices/lab_pin.sym} 1500 1180 0 1 {name=l136 lab=VSS}
T {sense summing mirrors} 1560 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 680 0 0 {name=XPDA
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1620 650 1620 600 {lab=VDD}
N 1620 680 1640 680 {lab=VDD}
N 1640 680 1640 600 {lab=VDD}
N 1580 680 1560 680 {lab=DNS}
N 1560 680 1560 760 {lab=DNS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 680 0 0 {name=XPDB
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 650 1820 600 {lab=VDD}
N 1820 680 1840 680 {lab=VDD}
N 1840 680 1840 600 {lab=VDD}
N 1780 680 1760 680 {lab=DNS}
N 1760 680 1760 760 {lab=DNS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 680 0 0 {name=XPUA
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2020 650 2020 600 {lab=VDD}
N 2020 680 2040 680 {lab=VDD}
N 2040 680 2040 600 {lab=VDD}
N 1980 680 1960 680 {lab=UPS}
N 1960 680 1960 800 {lab=UPS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 680 0 0 {name=XPUB
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2220 650 2220 600 {lab=VDD}
N 2220 680 2240 680 {lab=VDD}
N 2240 680 2240 600 {lab=VDD}
N 2180 680 2160 680 {lab=UPS}
N 2160 680 2160 800 {lab=UPS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 680 0 0 {name=XPCA
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2420 650 2420 600 {lab=VDD}
N 2420 680 2440 680 {lab=VDD}
N 2440 680 2440 600 {lab=VDD}
N 2380 680 2360 680 {lab=UPS}
N 2360 680 2360 800 {lab=UPS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 680 0 0 {name=XPCB
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2620 650 2620 600 {lab=VDD}
N 2620 680 2640 680 {lab=VDD}
N 2640 680 2640 600 {lab=VDD}
N 2580 680 2560 680 {lab=UPS}
N 2560 680 2560 800 {lab=UPS}
N 1620 710 1620 760 {lab=DNS}
N 1820 710 1820 760 {lab=DNS}
N 2020 710 2020 800 {lab=UPS}
N 2220 710 2220 800 {lab=UPS}
N 40 760 1820 760 {lab=DNS}
C {devices/lab_wire.sym} 1400 760 0 0 {name=l137 lab=DNS}
N -280 800 2560 800 {lab=UPS}
C {devices/lab_wire.sym} 1400 800 0 0 {name=l138 lab=UPS}
N 1560 600 2660 600 {lab=VDD}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l139 lab=VDD}
N 2420 710 2420 880 {lab=NU}
N 2620 710 2620 880 {lab=NU}
N 2420 880 2620 880 {lab=NU}
C {devices/lab_wire.sym} 2590 880 0 0 {name=l140 lab=NU}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 960 0 0 {name=XNU
W=w_nu
L=l_unit
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2520 930 2520 880 {lab=NU}
N 2480 960 2460 960 {lab=NU}
N 2460 960 2460 880 {lab=NU}
N 2520 990 2520 1060 {lab=VSS}
N 2520 960 2540 960 {lab=VSS}
N 2540 960 2540 1060 {lab=VSS}
N 2500 1060 2600 1060 {lab=VSS}
C {devices/lab_pin.sym} 2600 1060 0 1 {name=l141 lab=VSS}
T {up comparator E} -360 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 1480 0 0 {name=XERA
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N -280 1450 -280 1400 {lab=VDD}
N -280 1480 -260 1480 {lab=VDD}
N -260 1480 -260 1400 {lab=VDD}
N -280 1510 -280 1600 {lab=E}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 1480 0 0 {name=XERB
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N -80 1450 -80 1400 {lab=VDD}
N -80 1480 -60 1480 {lab=VDD}
N -60 1480 -60 1400 {lab=VDD}
N -80 1510 -80 1600 {lab=E}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1480 0 0 {name=XERC
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 120 1450 120 1400 {lab=VDD}
N 120 1480 140 1480 {lab=VDD}
N 140 1480 140 1400 {lab=VDD}
N 120 1510 120 1600 {lab=E}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1480 0 0 {name=XED
W=w_unit
L=l_pe
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 1450 320 1400 {lab=VDD}
N 320 1480 340 1480 {lab=VDD}
N 340 1480 340 1400 {lab=VDD}
N 320 1510 320 1600 {lab=E}
N -320 1480 -340 1480 {lab=DNS}
N -340 1480 -340 1550 {lab=DNS}
N -120 1480 -140 1480 {lab=DNS}
N -140 1480 -140 1550 {lab=DNS}
N 80 1480 60 1480 {lab=DNS}
N 60 1480 60 1550 {lab=DNS}
N -380 1550 60 1550 {lab=DNS}
C {devices/lab_pin.sym} -380 1550 0 0 {name=l142 lab=DNS}
N 280 1480 260 1480 {lab=E}
N 260 1480 260 1600 {lab=E}
N -280 1600 420 1600 {lab=E}
C {devices/lab_wire.sym} 200 1600 0 0 {name=l143 lab=E}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1700 0 0 {name=XEN
W=w_nu
L=l_unit
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 1670 20 1600 {lab=E}
N -20 1700 -60 1700 {lab=NU}
C {devices/lab_pin.sym} -60 1700 0 0 {name=l144 lab=NU}
N 20 1730 20 1860 {lab=VSS}
N 20 1700 40 1700 {lab=VSS}
N 40 1700 40 1860 {lab=VSS}
N -320 1400 2060 1400 {lab=VDD}
C {devices/lab_pin.sym} -320 1400 0 0 {name=l145 lab=VDD}
T {up output and current limit} 560 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1480 0 0 {name=XBD
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 1450 620 1400 {lab=VDD}
N 620 1480 640 1480 {lab=VDD}
N 640 1480 640 1400 {lab=VDD}
N 580 1480 560 1480 {lab=PBST}
N 560 1480 560 1550 {lab=PBST}
N 620 1510 620 1550 {lab=PBST}
N 620 1550 620 1670 {lab=PBST}
N 560 1550 1960 1550 {lab=PBST}
C {devices/lab_wire.sym} 700 1550 0 0 {name=l146 lab=PBST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1700 0 0 {name=XBF
W=w_feed
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 580 1700 540 1700 {lab=NBA}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l147 lab=NBA}
N 620 1730 620 1860 {lab=VSS}
N 620 1700 640 1700 {lab=VSS}
N 640 1700 640 1860 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1480 0 0 {name=XLUA
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 820 1450 820 1400 {lab=VDD}
N 820 1480 840 1480 {lab=VDD}
N 840 1480 840 1400 {lab=VDD}
N 780 1480 760 1480 {lab=PBST}
N 760 1480 760 1550 {lab=PBST}
N 820 1510 820 1600 {lab=LU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1480 0 0 {name=XLUB
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1020 1450 1020 1400 {lab=VDD}
N 1020 1480 1040 1480 {lab=VDD}
N 1040 1480 1040 1400 {lab=VDD}
N 980 1480 960 1480 {lab=PBST}
N 960 1480 960 1550 {lab=PBST}
N 1020 1510 1020 1600 {lab=LU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1480 0 0 {name=XLUC
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 1450 1220 1400 {lab=VDD}
N 1220 1480 1240 1480 {lab=VDD}
N 1240 1480 1240 1400 {lab=VDD}
N 1180 1480 1160 1480 {lab=PBST}
N 1160 1480 1160 1550 {lab=PBST}
N 1220 1510 1220 1600 {lab=LU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1480 0 0 {name=XLUD
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1420 1450 1420 1400 {lab=VDD}
N 1420 1480 1440 1480 {lab=VDD}
N 1440 1480 1440 1400 {lab=VDD}
N 1380 1480 1360 1480 {lab=PBST}
N 1360 1480 1360 1550 {lab=PBST}
N 1420 1510 1420 1600 {lab=LU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1480 0 0 {name=XLUE
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1620 1450 1620 1400 {lab=VDD}
N 1620 1480 1640 1480 {lab=VDD}
N 1640 1480 1640 1400 {lab=VDD}
N 1580 1480 1560 1480 {lab=PBST}
N 1560 1480 1560 1550 {lab=PBST}
N 1620 1510 1620 1600 {lab=LU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1480 0 0 {name=XLUF
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 1450 1820 1400 {lab=VDD}
N 1820 1480 1840 1480 {lab=VDD}
N 1840 1480 1840 1400 {lab=VDD}
N 1780 1480 1760 1480 {lab=PBST}
N 1760 1480 1760 1550 {lab=PBST}
N 1820 1510 1820 1600 {lab=LU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1480 0 0 {name=XLUG
W=w_unit
L=l_lim
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2020 1450 2020 1400 {lab=VDD}
N 2020 1480 2040 1480 {lab=VDD}
N 2040 1480 2040 1400 {lab=VDD}
N 1980 1480 1960 1480 {lab=PBST}
N 1960 1480 1960 1550 {lab=PBST}
N 2020 1510 2020 1600 {lab=LU}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1700 0 0 {name=XOUA
W=w_unit
L=l_out
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 820 1670 820 1600 {lab=LU}
N 820 1700 840 1700 {lab=VDD}
N 840 1700 840 1480 {lab=VDD}
N 780 1700 760 1700 {lab=E}
N 760 1700 760 1780 {lab=E}
N 820 1730 820 1820 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1700 0 0 {name=XOUB
W=w_unit
L=l_out
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1020 1670 1020 1600 {lab=LU}
N 1020 1700 1040 1700 {lab=VDD}
N 1040 1700 1040 1480 {lab=VDD}
N 980 1700 960 1700 {lab=E}
N 960 1700 960 1780 {lab=E}
N 1020 1730 1020 1820 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1700 0 0 {name=XOUC
W=w_unit
L=l_out
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 1670 1220 1600 {lab=LU}
N 1220 1700 1240 1700 {lab=VDD}
N 1240 1700 1240 1480 {lab=VDD}
N 1180 1700 1160 1700 {lab=E}
N 1160 1700 1160 1780 {lab=E}
N 1220 1730 1220 1820 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1700 0 0 {name=XOUD
W=w_unit
L=l_out
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1420 1670 1420 1600 {lab=LU}
N 1420 1700 1440 1700 {lab=VDD}
N 1440 1700 1440 1480 {lab=VDD}
N 1380 1700 1360 1700 {lab=E}
N 1360 1700 1360 1780 {lab=E}
N 1420 1730 1420 1820 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1700 0 0 {name=XOUE
W=w_unit
L=l_out
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1620 1670 1620 1600 {lab=LU}
N 1620 1700 1640 1700 {lab=VDD}
N 1640 1700 1640 1480 {lab=VDD}
N 1580 1700 1560 1700 {lab=E}
N 1560 1700 1560 1780 {lab=E}
N 1620 1730 1620 1820 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1700 0 0 {name=XOUF
W=w_unit
L=l_out
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 1670 1820 1600 {lab=LU}
N 1820 1700 1840 1700 {lab=VDD}
N 1840 1700 1840 1480 {lab=VDD}
N 1780 1700 1760 1700 {lab=E}
N 1760 1700 1760 1780 {lab=E}
N 1820 1730 1820 1820 {lab=OUT}
N 820 1600 2020 1600 {lab=LU}
C {devices/lab_wire.sym} 1960 1600 0 0 {name=l148 lab=LU}
N 420 1600 420 1780 {lab=E}
N 420 1780 1760 1780 {lab=E}
N 820 1820 1880 1820 {lab=OUT}
C {devices/lab_pin.sym} 1880 1820 0 1 {name=l149 lab=OUT}
N 0 1860 700 1860 {lab=VSS}
C {devices/lab_pin.sym} 700 1860 0 1 {name=l150 lab=VSS}
T {down comparator G} 2320 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1480 0 0 {name=XGPA
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2420 1450 2420 1400 {lab=VDD}
N 2420 1480 2440 1480 {lab=VDD}
N 2440 1480 2440 1400 {lab=VDD}
N 2380 1480 2360 1480 {lab=DNS}
N 2360 1480 2360 1550 {lab=DNS}
N 2420 1510 2420 1600 {lab=G}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1480 0 0 {name=XGPB
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2620 1450 2620 1400 {lab=VDD}
N 2620 1480 2640 1480 {lab=VDD}
N 2640 1480 2640 1400 {lab=VDD}
N 2580 1480 2560 1480 {lab=DNS}
N 2560 1480 2560 1550 {lab=DNS}
N 2620 1510 2620 1600 {lab=G}
N 2320 1550 2560 1550 {lab=DNS}
C {devices/lab_pin.sym} 2320 1550 0 0 {name=l151 lab=DNS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1700 0 0 {name=XGR
W=w_nug
L=l_unit
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1700 0 0 {name=XGD
W=w_unit
L=l_ng
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 1670 2420 1600 {lab=G}
N 2420 1730 2420 1920 {lab=VSS}
N 2420 1700 2440 1700 {lab=VSS}
N 2440 1700 2440 1920 {lab=VSS}
N 2620 1670 2620 1600 {lab=G}
N 2620 1730 2620 1920 {lab=VSS}
N 2620 1700 2640 1700 {lab=VSS}
N 2640 1700 2640 1920 {lab=VSS}
N 2380 1700 2340 1700 {lab=NU}
C {devices/lab_pin.sym} 2340 1700 0 0 {name=l152 lab=NU}
N 2580 1700 2560 1700 {lab=G}
N 2560 1700 2560 1600 {lab=G}
N 2420 1600 2860 1600 {lab=G}
C {devices/lab_wire.sym} 2760 1600 0 0 {name=l153 lab=G}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 1700 0 0 {name=XOD
W=w_ngo
L=l_out
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 1840 0 0 {name=XLD
W=w_nlim
L=l_nlim
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2880 1700 2860 1700 {lab=G}
N 2860 1700 2860 1600 {lab=G}
N 2920 1670 2920 1620 {lab=OUT}
N 2920 1620 2980 1620 {lab=OUT}
C {devices/lab_pin.sym} 2980 1620 0 1 {name=l154 lab=OUT}
N 2920 1730 2920 1810 {lab=LD}
C {devices/lab_wire.sym} 2920 1740 1 0 {name=l155 lab=LD}
N 2880 1840 2840 1840 {lab=NBA}
C {devices/lab_pin.sym} 2840 1840 0 0 {name=l156 lab=NBA}
N 2920 1870 2920 1920 {lab=VSS}
N 2920 1700 2940 1700 {lab=VSS}
N 2940 1700 2940 1920 {lab=VSS}
N 2920 1840 2940 1840 {lab=VSS}
N 2380 1400 2660 1400 {lab=VDD}
C {devices/lab_pin.sym} 2660 1400 0 1 {name=l157 lab=VDD}
N 2400 1920 2980 1920 {lab=VSS}
C {devices/lab_pin.sym} 2980 1920 0 1 {name=l158 lab=VSS}
T {boost timer and bias gate} -360 2040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 2180 0 0 {name=XTR
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N -280 2150 -280 2100 {lab=VDD}
N -280 2180 -260 2180 {lab=VDD}
N -260 2180 -260 2100 {lab=VDD}
N -320 2180 -360 2180 {lab=EN}
C {devices/lab_pin.sym} -360 2180 0 0 {name=l159 lab=EN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 2400 0 0 {name=XTS
W=w_tsink
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N -320 2400 -360 2400 {lab=NBA}
C {devices/lab_pin.sym} -360 2400 0 0 {name=l160 lab=NBA}
N -280 2430 -280 2560 {lab=VSS}
N -280 2400 -260 2400 {lab=VSS}
N -260 2400 -260 2560 {lab=VSS}
N -280 2210 -280 2300 {lab=TM}
N -280 2300 -280 2370 {lab=TM}
N -280 2300 440 2300 {lab=TM}
C {devices/lab_wire.sym} -220 2300 0 0 {name=l161 lab=TM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 2420 0 0 {name=XCT
W=w_timer
L=w_timer
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
N -60 2390 -60 2300 {lab=TM}
N -60 2450 -60 2560 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 2380 0 0 {name=XTL
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 2480 0 0 {name=XTE
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 180 2350 180 2300 {lab=TM}
N 140 2380 100 2380 {lab=TMB}
C {devices/lab_pin.sym} 100 2380 0 0 {name=l162 lab=TMB}
N 180 2410 180 2450 {lab=TMX}
C {devices/lab_wire.sym} 180 2415 1 0 {name=l163 lab=TMX}
N 140 2480 100 2480 {lab=EN}
C {devices/lab_pin.sym} 100 2480 0 0 {name=l164 lab=EN}
N 180 2510 180 2560 {lab=VSS}
N 180 2380 200 2380 {lab=VSS}
N 200 2380 200 2560 {lab=VSS}
N 180 2480 200 2480 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 2300 0 0 {name=XBP
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 2400 0 0 {name=XBS
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 480 2270 480 2220 {lab=NBIAS}
C {devices/lab_pin.sym} 480 2220 1 0 {name=l165 lab=NBIAS}
N 480 2330 480 2370 {lab=NBA}
N 480 2350 420 2350 {lab=NBA}
C {devices/lab_pin.sym} 420 2350 0 0 {name=l166 lab=NBA}
N 440 2400 420 2400 {lab=TMB}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l167 lab=TMB}
N 480 2430 480 2560 {lab=VSS}
N 480 2300 500 2300 {lab=VSS}
N 500 2300 500 2560 {lab=VSS}
N 480 2400 500 2400 {lab=VSS}
T {end-of-boost inverters} 700 2040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 2180 0 0 {name=XTP
W=1
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 780 2150 780 2100 {lab=VDD}
N 780 2180 800 2180 {lab=VDD}
N 800 2180 800 2100 {lab=VDD}
N 740 2180 700 2180 {lab=PB}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l168 lab=PB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 2400 0 0 {name=XTN
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 740 2400 700 2400 {lab=TM}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l169 lab=TM}
N 780 2430 780 2560 {lab=VSS}
N 780 2400 800 2400 {lab=VSS}
N 800 2400 800 2560 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 2400 0 0 {name=XTD
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 940 2400 920 2400 {lab=ENB}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l170 lab=ENB}
N 980 2430 980 2560 {lab=VSS}
N 980 2400 1000 2400 {lab=VSS}
N 1000 2400 1000 2560 {lab=VSS}
N 780 2210 780 2300 {lab=TMB}
N 780 2370 780 2300 {lab=TMB}
N 980 2370 980 2300 {lab=TMB}
N 780 2300 1220 2300 {lab=TMB}
C {devices/lab_wire.sym} 1100 2300 0 0 {name=l171 lab=TMB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 2160 0 0 {name=XQS
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 2260 0 0 {name=XQP
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2420 0 0 {name=XQN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1280 2130 1280 2100 {lab=VDD}
N 1240 2160 1200 2160 {lab=PB}
C {devices/lab_pin.sym} 1200 2160 0 0 {name=l172 lab=PB}
N 1280 2260 1300 2260 {lab=VDD}
N 1300 2260 1300 2100 {lab=VDD}
N 1280 2160 1300 2160 {lab=VDD}
N 1280 2190 1280 2230 {lab=TQP}
C {devices/lab_wire.sym} 1280 2195 1 0 {name=l173 lab=TQP}
N 1240 2260 1220 2260 {lab=TMB}
N 1220 2260 1220 2420 {lab=TMB}
N 1220 2420 1240 2420 {lab=TMB}
N 1280 2290 1280 2390 {lab=TMBB}
N 1280 2450 1280 2560 {lab=VSS}
N 1280 2420 1300 2420 {lab=VSS}
N 1300 2420 1300 2560 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 2160 0 0 {name=XQU
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1480 2130 1480 2100 {lab=VDD}
N 1480 2160 1500 2160 {lab=VDD}
N 1500 2160 1500 2100 {lab=VDD}
N 1440 2160 1400 2160 {lab=EN}
C {devices/lab_pin.sym} 1400 2160 0 0 {name=l174 lab=EN}
N 1480 2190 1480 2340 {lab=TMBB}
N 1280 2340 1560 2340 {lab=TMBB}
C {devices/lab_pin.sym} 1560 2340 0 1 {name=l175 lab=TMBB}
N -320 2100 1520 2100 {lab=VDD}
C {devices/lab_pin.sym} -320 2100 0 0 {name=l176 lab=VDD}
N -320 2560 1520 2560 {lab=VSS}
C {devices/lab_pin.sym} -320 2560 0 0 {name=l177 lab=VSS}
T {enable inverter and power-down holds} 1700 2040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2180 0 0 {name=XIP
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2420 0 0 {name=XIN
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 2150 1820 2100 {lab=VDD}
N 1820 2180 1840 2180 {lab=VDD}
N 1840 2180 1840 2100 {lab=VDD}
N 1820 2450 1820 2560 {lab=VSS}
N 1820 2420 1840 2420 {lab=VSS}
N 1840 2420 1840 2560 {lab=VSS}
N 1780 2180 1760 2180 {lab=EN}
N 1760 2180 1760 2420 {lab=EN}
N 1760 2420 1780 2420 {lab=EN}
N 1760 2300 1720 2300 {lab=EN}
C {devices/lab_pin.sym} 1720 2300 0 0 {name=l178 lab=EN}
N 1820 2210 1820 2300 {lab=ENB}
N 1820 2390 1820 2300 {lab=ENB}
N 1820 2300 1900 2300 {lab=ENB}
C {devices/lab_pin.sym} 1900 2300 0 1 {name=l179 lab=ENB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 2180 0 0 {name=XH3
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2120 2150 2120 2100 {lab=VDD}
N 2120 2180 2140 2180 {lab=VDD}
N 2140 2180 2140 2100 {lab=VDD}
N 2080 2180 2040 2180 {lab=EN}
C {devices/lab_pin.sym} 2040 2180 0 0 {name=l180 lab=EN}
N 2120 2210 2120 2250 {lab=E}
N 2120 2250 2160 2250 {lab=E}
C {devices/lab_pin.sym} 2160 2250 0 1 {name=l181 lab=E}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 2180 0 0 {name=XH4
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2320 2150 2320 2100 {lab=VDD}
N 2320 2180 2340 2180 {lab=VDD}
N 2340 2180 2340 2100 {lab=VDD}
N 2280 2180 2240 2180 {lab=EN}
C {devices/lab_pin.sym} 2240 2180 0 0 {name=l182 lab=EN}
N 2320 2210 2320 2250 {lab=PBST}
N 2320 2250 2360 2250 {lab=PBST}
C {devices/lab_pin.sym} 2360 2250 0 1 {name=l183 lab=PBST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 2180 0 0 {name=XH5
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2520 2150 2520 2100 {lab=VDD}
N 2520 2180 2540 2180 {lab=VDD}
N 2540 2180 2540 2100 {lab=VDD}
N 2480 2180 2440 2180 {lab=TMBB}
C {devices/lab_pin.sym} 2440 2180 0 0 {name=l184 lab=TMBB}
N 2520 2210 2520 2250 {lab=E}
N 2520 2250 2560 2250 {lab=E}
C {devices/lab_pin.sym} 2560 2250 0 1 {name=l185 lab=E}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2420 0 0 {name=XH1
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 2450 2120 2560 {lab=VSS}
N 2120 2420 2140 2420 {lab=VSS}
N 2140 2420 2140 2560 {lab=VSS}
N 2080 2420 2040 2420 {lab=ENB}
C {devices/lab_pin.sym} 2040 2420 0 0 {name=l186 lab=ENB}
N 2120 2390 2120 2350 {lab=NBA}
N 2120 2350 2160 2350 {lab=NBA}
C {devices/lab_pin.sym} 2160 2350 0 1 {name=l187 lab=NBA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 2420 0 0 {name=XH2
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2320 2450 2320 2560 {lab=VSS}
N 2320 2420 2340 2420 {lab=VSS}
N 2340 2420 2340 2560 {lab=VSS}
N 2280 2420 2240 2420 {lab=ENB}
C {devices/lab_pin.sym} 2240 2420 0 0 {name=l188 lab=ENB}
N 2320 2390 2320 2350 {lab=G}
N 2320 2350 2360 2350 {lab=G}
C {devices/lab_pin.sym} 2360 2350 0 1 {name=l189 lab=G}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 2420 0 0 {name=XH6
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2520 2450 2520 2560 {lab=VSS}
N 2520 2420 2540 2420 {lab=VSS}
N 2540 2420 2540 2560 {lab=VSS}
N 2480 2420 2440 2420 {lab=TMB}
C {devices/lab_pin.sym} 2440 2420 0 0 {name=l190 lab=TMB}
N 2520 2390 2520 2350 {lab=G}
N 2520 2350 2560 2350 {lab=G}
C {devices/lab_pin.sym} 2560 2350 0 1 {name=l191 lab=G}
N 1780 2100 2560 2100 {lab=VDD}
C {devices/lab_pin.sym} 2560 2100 0 1 {name=l192 lab=VDD}
N 1780 2560 2560 2560 {lab=VSS}
C {devices/lab_pin.sym} 2560 2560 0 1 {name=l193 lab=VSS}
T {wake-up kicks} -360 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 2960 0 0 {name=XK3
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 3120 0 0 {name=XK4
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N -280 2930 -280 2880 {lab=EN}
C {devices/lab_pin.sym} -280 2880 1 0 {name=l194 lab=EN}
N -280 2960 -240 2960 {lab=VDD}
N -240 2960 -240 2800 {lab=VDD}
N -280 3150 -280 3260 {lab=VSS}
N -280 3120 -260 3120 {lab=VSS}
N -260 3120 -260 3260 {lab=VSS}
N -320 2960 -340 2960 {lab=ENB}
N -340 2960 -340 3120 {lab=ENB}
N -340 3120 -320 3120 {lab=ENB}
N -340 3040 -380 3040 {lab=ENB}
C {devices/lab_pin.sym} -380 3040 0 0 {name=l195 lab=ENB}
N -280 2990 -280 3090 {lab=KD}
N -280 3040 -100 3040 {lab=KD}
C {devices/lab_wire.sym} -160 3040 0 0 {name=l196 lab=KD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 3100 0 0 {name=XKN
W=w_kick_n
L=w_kick_n
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
N -100 3070 -100 3040 {lab=KD}
N -100 3130 -100 3160 {lab=NBIAS}
N -100 3160 120 3160 {lab=NBIAS}
C {devices/lab_wire.sym} 20 3160 0 0 {name=l197 lab=NBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 3190 0 0 {name=XK1
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 80 3190 40 3190 {lab=ENB}
C {devices/lab_pin.sym} 40 3190 0 0 {name=l198 lab=ENB}
N 120 3220 120 3260 {lab=VSS}
N 120 3190 140 3190 {lab=VSS}
N 140 3190 140 3260 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 2880 0 0 {name=XK2
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 120 2850 120 2800 {lab=VDD}
N 120 2880 140 2880 {lab=VDD}
N 140 2880 140 2800 {lab=VDD}
N 80 2880 40 2880 {lab=EN}
C {devices/lab_pin.sym} 40 2880 0 0 {name=l199 lab=EN}
N 120 2910 120 2960 {lab=PB}
N 120 2960 500 2960 {lab=PB}
C {devices/lab_pin.sym} 500 2960 0 1 {name=l200 lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2900 0 0 {name=XKP
W=w_kick_p
L=w_kick_p
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
N 420 2930 420 2960 {lab=PB}
N 420 2870 420 2840 {lab=ENB}
C {devices/lab_pin.sym} 420 2840 1 0 {name=l201 lab=ENB}
N -320 2800 180 2800 {lab=VDD}
C {devices/lab_pin.sym} -320 2800 0 0 {name=l202 lab=VDD}
N -320 3260 180 3260 {lab=VSS}
C {devices/lab_pin.sym} -320 3260 0 0 {name=l203 lab=VSS}
T {reversal detector} 900 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2880 0 0 {name=XRE
W=w_unit
L=l_copy
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1020 2850 1020 2800 {lab=VDD}
N 1020 2880 1040 2880 {lab=VDD}
N 1040 2880 1040 2800 {lab=VDD}
N 980 2880 940 2880 {lab=E}
C {devices/lab_pin.sym} 940 2880 0 0 {name=l204 lab=E}
N 1020 2910 1020 3000 {lab=AME}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 3120 0 0 {name=XRL
W=0.42
L=l_leak
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 980 3120 940 3120 {lab=NBA}
C {devices/lab_pin.sym} 940 3120 0 0 {name=l205 lab=NBA}
N 1020 3150 1020 3260 {lab=VSS}
N 1020 3120 1040 3120 {lab=VSS}
N 1040 3120 1040 3260 {lab=VSS}
N 1020 3090 1020 3000 {lab=AME}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3120 0 0 {name=XRR
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1180 3120 1140 3120 {lab=ENB}
C {devices/lab_pin.sym} 1140 3120 0 0 {name=l206 lab=ENB}
N 1220 3150 1220 3260 {lab=VSS}
N 1220 3120 1240 3120 {lab=VSS}
N 1240 3120 1240 3260 {lab=VSS}
N 1220 3090 1220 3000 {lab=AME}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 3120 0 0 {name=XRS
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1780 3120 1740 3120 {lab=ENB}
C {devices/lab_pin.sym} 1740 3120 0 0 {name=l207 lab=ENB}
N 1820 3150 1820 3260 {lab=VSS}
N 1820 3120 1840 3120 {lab=VSS}
N 1840 3120 1840 3260 {lab=VSS}
N 1820 3090 1820 3000 {lab=AMG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 3120 0 0 {name=XRM
W=0.42
L=l_leak
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1980 3120 1940 3120 {lab=NBA}
C {devices/lab_pin.sym} 1940 3120 0 0 {name=l208 lab=NBA}
N 2020 3150 2020 3260 {lab=VSS}
N 2020 3120 2040 3120 {lab=VSS}
N 2040 3120 2040 3260 {lab=VSS}
N 2020 3090 2020 3000 {lab=AMG}
N 1020 3000 1480 3000 {lab=AME}
C {devices/lab_wire.sym} 1300 3000 0 0 {name=l209 lab=AME}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 3000 0 0 {name=XRA
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 3120 0 0 {name=XRB
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 2970 1520 2930 {lab=TM}
C {devices/lab_pin.sym} 1520 2930 1 0 {name=l210 lab=TM}
N 1520 3030 1520 3090 {lab=DM}
C {devices/lab_wire.sym} 1520 3040 1 0 {name=l211 lab=DM}
N 1480 3120 1440 3120 {lab=AMG}
C {devices/lab_pin.sym} 1440 3120 0 0 {name=l212 lab=AMG}
N 1520 3150 1520 3260 {lab=VSS}
N 1520 3000 1540 3000 {lab=VSS}
N 1540 3000 1540 3260 {lab=VSS}
N 1520 3120 1540 3120 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 2880 0 1 {name=XRG
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2880 0 0 {name=XRP
W=w_unit
L=l_unit
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 2080 2850 2080 2800 {lab=VDD}
N 2080 2880 2060 2880 {lab=VDD}
N 2060 2880 2060 2800 {lab=VDD}
N 2220 2850 2220 2800 {lab=VDD}
N 2220 2880 2240 2880 {lab=VDD}
N 2240 2880 2240 2800 {lab=VDD}
N 2080 2910 2080 3000 {lab=AMG}
N 1820 3000 2080 3000 {lab=AMG}
C {devices/lab_wire.sym} 1900 3000 0 0 {name=l213 lab=AMG}
N 2120 2880 2180 2880 {lab=GP}
N 2220 2910 2220 2960 {lab=GP}
N 2220 2960 2150 2960 {lab=GP}
N 2150 2960 2150 2880 {lab=GP}
N 2220 2960 2220 3090 {lab=GP}
C {devices/lab_wire.sym} 2220 3010 1 0 {name=l214 lab=GP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 3120 0 0 {name=XRN
W=w_unit
L=l_copy
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2180 3120 2140 3120 {lab=G}
C {devices/lab_pin.sym} 2140 3120 0 0 {name=l215 lab=G}
N 2220 3120 2240 3120 {lab=VSS}
N 2240 3120 2240 3260 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 3200 0 0 {name=XRT
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2180 3200 2140 3200 {lab=NBA}
C {devices/lab_pin.sym} 2140 3200 0 0 {name=l216 lab=NBA}
N 2220 3150 2220 3170 {lab=RNS}
C {devices/lab_wire.sym} 2220 3160 1 0 {name=l217 lab=RNS}
N 2220 3230 2220 3260 {lab=VSS}
N 2220 3200 2240 3200 {lab=VSS}
N 2240 3200 2240 3260 {lab=VSS}
N 980 2800 2280 2800 {lab=VDD}
C {devices/lab_pin.sym} 2280 2800 0 1 {name=l218 lab=VDD}
N 980 3260 2280 3260 {lab=VSS}
C {devices/lab_pin.sym} 2280 3260 0 1 {name=l219 lab=VSS}
