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
T {median_cell  preamplifier and current-steering pair} 160 -720 0 0 0.6 0.6 {}
T {loads, bleeds and clamp} 420 -680 0 0 0.4 0.4 {}
T {input quad} 530 -290 0 0 0.4 0.4 {}
T {preamplifier tail} 380 -180 0 0 0.4 0.4 {}
T {current-steering pair} 1260 -380 0 0 0.4 0.4 {}
C {devices/ipin.sym} 200 -300 0 0 {name=p1 lab=VK}
C {devices/ipin.sym} 200 -260 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} 1400 -480 0 0 {name=p3 lab=UP}
C {devices/opin.sym} 1400 -420 0 0 {name=p4 lab=DN}
C {devices/ipin.sym} 500 -130 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} 240 -500 0 0 {name=p6 lab=PB}
C {devices/ipin.sym} 560 -350 0 0 {name=p7 lab=VCL}
C {devices/ipin.sym} 500 -20 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} 200 -620 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} 200 60 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=XB1
W=w_bleed
L=l_bleed
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -500 0 0 {name=XL1
W=w_load
L=l_load
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 1 1 {name=XC
W=w_clamp
L=l_clamp
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -500 0 1 {name=XL2
W=w_load
L=l_load
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -500 0 1 {name=XB2
W=w_bleed
L=l_bleed
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -300 0 1 {name=XP1A
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -300 0 0 {name=XP1B
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -300 0 1 {name=XP2A
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -300 0 0 {name=XP2B
W=w_in
L=l_in
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -130 0 0 {name=XT1
W=w_ptail
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -20 0 0 {name=XE1
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -300 0 1 {name=XS1
W=w_steer
L=l_steer
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -300 0 0 {name=XS2
W=w_steer
L=l_steer
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -130 0 0 {name=XT2
W=w_stail
L=l_tail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -20 0 0 {name=XE2
W=w_switch
L=l_switch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l1 lab=A1}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l2 lab=A2}
C {devices/lab_pin.sym} 400 -260 3 0 {name=l3 lab=VK}
C {devices/lab_pin.sym} 800 -260 3 0 {name=l4 lab=OUT}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l5 lab=TP}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l6 lab=T1}
C {devices/lab_pin.sym} 950 -500 0 1 {name=l7 lab=PB}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l8 lab=TS}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l9 lab=T2}
C {devices/lab_pin.sym} 1310 -300 0 1 {name=l10 lab=A1}
C {devices/lab_pin.sym} 1090 -130 0 0 {name=l11 lab=NB}
C {devices/lab_pin.sym} 1090 -20 0 0 {name=l12 lab=EN}
N 320 -470 320 -420 {lab=A1}
N 320 -420 320 -330 {lab=A1}
N 480 -470 480 -420 {lab=A1}
N 480 -420 480 -330 {lab=A1}
N 440 -500 440 -420 {lab=A1}
N 320 -420 400 -420 {lab=A1}
N 400 -420 440 -420 {lab=A1}
N 440 -420 480 -420 {lab=A1}
N 480 -420 570 -420 {lab=A1}
N 720 -470 720 -420 {lab=A2}
N 720 -420 720 -330 {lab=A2}
N 880 -470 880 -420 {lab=A2}
N 880 -420 880 -330 {lab=A2}
N 760 -500 760 -420 {lab=A2}
N 630 -420 720 -420 {lab=A2}
N 720 -420 760 -420 {lab=A2}
N 760 -420 800 -420 {lab=A2}
N 800 -420 880 -420 {lab=A2}
N 880 -420 980 -420 {lab=A2}
N 980 -420 980 -300 {lab=A2}
N 980 -300 1040 -300 {lab=A2}
N 360 -300 400 -300 {lab=VK}
N 400 -300 440 -300 {lab=VK}
N 400 -300 400 -260 {lab=VK}
N 760 -300 800 -300 {lab=OUT}
N 800 -300 840 -300 {lab=OUT}
N 800 -300 800 -260 {lab=OUT}
N 320 -270 320 -200 {lab=TP}
N 480 -270 480 -200 {lab=TP}
N 720 -270 720 -200 {lab=TP}
N 880 -270 880 -200 {lab=TP}
N 320 -200 480 -200 {lab=TP}
N 480 -200 600 -200 {lab=TP}
N 600 -200 720 -200 {lab=TP}
N 720 -200 880 -200 {lab=TP}
N 600 -200 600 -180 {lab=TP}
N 600 -180 600 -160 {lab=TP}
N 600 -100 600 -80 {lab=T1}
N 600 -80 600 -50 {lab=T1}
N 600 10 600 60 {lab=VSS}
N 600 -380 600 -350 {lab=VCL}
N 560 -350 600 -350 {lab=VCL}
N 240 -500 280 -500 {lab=PB}
N 920 -500 950 -500 {lab=PB}
N 500 -130 560 -130 {lab=NB}
N 500 -20 560 -20 {lab=EN}
N 320 -620 320 -530 {lab=VDD}
N 320 -500 350 -500 {lab=VDD}
N 350 -620 350 -500 {lab=VDD}
N 480 -620 480 -530 {lab=VDD}
N 480 -500 510 -500 {lab=VDD}
N 510 -620 510 -500 {lab=VDD}
N 720 -620 720 -530 {lab=VDD}
N 690 -500 720 -500 {lab=VDD}
N 690 -620 690 -500 {lab=VDD}
N 880 -620 880 -530 {lab=VDD}
N 850 -500 880 -500 {lab=VDD}
N 850 -620 850 -500 {lab=VDD}
N 600 -620 600 -420 {lab=VDD}
N 290 -300 320 -300 {lab=VSS}
N 290 -300 290 60 {lab=VSS}
N 880 -300 910 -300 {lab=VSS}
N 910 -300 910 60 {lab=VSS}
N 480 -300 510 -300 {lab=VSS}
N 510 -300 510 -240 {lab=VSS}
N 510 -240 640 -240 {lab=VSS}
N 640 -240 690 -240 {lab=VSS}
N 690 -300 690 -240 {lab=VSS}
N 690 -300 720 -300 {lab=VSS}
N 640 -240 640 -130 {lab=VSS}
N 640 -130 640 -20 {lab=VSS}
N 640 -20 640 60 {lab=VSS}
N 600 -130 640 -130 {lab=VSS}
N 600 -20 640 -20 {lab=VSS}
N 1080 -270 1080 -200 {lab=TS}
N 1240 -270 1240 -200 {lab=TS}
N 1080 -200 1160 -200 {lab=TS}
N 1160 -200 1240 -200 {lab=TS}
N 1160 -200 1160 -180 {lab=TS}
N 1160 -180 1160 -160 {lab=TS}
N 1160 -100 1160 -80 {lab=T2}
N 1160 -80 1160 -50 {lab=T2}
N 1160 10 1160 60 {lab=VSS}
N 1080 -300 1110 -300 {lab=VSS}
N 1110 -300 1110 -240 {lab=VSS}
N 1110 -240 1210 -240 {lab=VSS}
N 1210 -300 1210 -240 {lab=VSS}
N 1210 -300 1240 -300 {lab=VSS}
N 1210 -240 1210 -130 {lab=VSS}
N 1210 -130 1210 -20 {lab=VSS}
N 1210 -20 1210 60 {lab=VSS}
N 1160 -130 1210 -130 {lab=VSS}
N 1160 -20 1210 -20 {lab=VSS}
N 1280 -300 1310 -300 {lab=A1}
N 1090 -130 1120 -130 {lab=NB}
N 1090 -20 1120 -20 {lab=EN}
N 1080 -480 1080 -330 {lab=UP}
N 1080 -480 1400 -480 {lab=UP}
N 1240 -420 1240 -330 {lab=DN}
N 1240 -420 1400 -420 {lab=DN}
N 200 -620 320 -620 {lab=VDD}
N 320 -620 350 -620 {lab=VDD}
N 350 -620 480 -620 {lab=VDD}
N 480 -620 510 -620 {lab=VDD}
N 510 -620 600 -620 {lab=VDD}
N 600 -620 690 -620 {lab=VDD}
N 690 -620 720 -620 {lab=VDD}
N 720 -620 850 -620 {lab=VDD}
N 850 -620 880 -620 {lab=VDD}
N 200 60 290 60 {lab=VSS}
N 290 60 600 60 {lab=VSS}
N 600 60 640 60 {lab=VSS}
N 640 60 910 60 {lab=VSS}
N 910 60 1160 60 {lab=VSS}
N 1160 60 1210 60 {lab=VSS}
