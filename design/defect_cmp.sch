v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* defect_cmp.sch  differential-difference defect comparator
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {defect_cmp  differential-difference comparator} -580 -1120 0 0 0.6 0.6 {}
T {enable} -540 -660 0 0 0.4 0.4 {}
T {input pair} -100 -530 0 0 0.4 0.4 {}
T {reference pair} 340 -530 0 0 0.4 0.4 {}
T {load mirror} 120 -1020 0 0 0.4 0.4 {}
T {gain stage} 720 -1020 0 0 0.4 0.4 {}
T {output} 1080 -1020 0 0 0.4 0.4 {}
T {port      range
INP, INN  0.8 V to 2.5 V
REFP      0.8 V to 2.5 V, REFP - REFN from 0 mV to 300 mV
REFN      0.8 V to 2.5 V; a reference tied to a rail is outside the range
EN        high enables; low cuts every branch and holds OUT low
OUT       flag, 200 fF load} -580 20 0 0 0.3 0.3 {font=monospace}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -480 -560 0 0 {name=XEP
W=w_cen
L=l_cen
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -400 0 0 {name=XEN
W=w_cen
L=l_cen
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 -460 0 0 {name=XM1
W=w_cin
L=l_cin
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -460 0 1 {name=XM2
W=w_cin
L=l_cin
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -60 -370 2 1 {name=XR1
L=l_cres
model=res_xhigh_po_0p35
spiceprefix=""
mult=1
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 60 -370 2 0 {name=XR2
L=l_cres
model=res_xhigh_po_0p35
spiceprefix=""
mult=1
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -250 0 0 {name=XS1
W=w_cswitch
L=l_cswitch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -160 0 0 {name=XT1
W=w_ctail
L=l_ctail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -460 0 0 {name=XM3
W=w_cin
L=l_cin
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -460 0 1 {name=XM4
W=w_cin
L=l_cin
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 -370 2 1 {name=XR3
L=l_cres
model=res_xhigh_po_0p35
spiceprefix=""
mult=1
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -370 2 0 {name=XR4
L=l_cres
model=res_xhigh_po_0p35
spiceprefix=""
mult=1
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -250 0 0 {name=XS2
W=w_cswitch
L=l_cswitch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -160 0 0 {name=XT2
W=w_ctail
L=l_ctail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -800 0 1 {name=XPA
W=w_cload
L=l_cload
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -800 0 0 {name=XPB
W=w_cload
L=l_cload
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -690 0 0 {name=XUA
W=w_cpull
L=l_cpull
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -800 0 1 {name=XUB
W=w_cpull
L=l_cpull
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -700 0 0 {name=XG
W=w_cgain
L=l_cgain
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -250 0 0 {name=XS3
W=w_cswitch
L=l_cswitch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -160 0 0 {name=XGL
W=w_cgload
L=l_ctail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -250 0 1 {name=XFB
W=w_cpull
L=l_cpull
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -160 0 1 {name=XFL
W=w_cgload
L=l_ctail
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -410 0 0 {name=XXD
W=w_cpull
L=l_cpull
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -560 0 0 {name=XIP
W=w_cinv
L=l_cinv
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -400 0 0 {name=XIN
W=w_cinv
L=l_cinv
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -560 0 0 {name=XDP
W=w_cdrive_p
L=l_cdrive
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -400 0 0 {name=XDN
W=w_cdrive_n
L=l_cdrive
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {devices/iopin.sym} -580 -960 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -580 -80 0 1 {name=p9 lab=VSS}
C {devices/ipin.sym} -580 -480 0 0 {name=p6 lab=EN}
C {devices/lab_pin.sym} -400 -480 0 1 {name=l1 lab=ENB}
C {devices/ipin.sym} -180 -460 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 140 -460 0 1 {name=p2 lab=INN}
C {devices/lab_pin.sym} -60 -250 0 0 {name=l2 lab=EN}
C {devices/ipin.sym} -60 -160 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} 300 -460 0 0 {name=p4 lab=REFN}
C {devices/ipin.sym} 580 -460 0 1 {name=p3 lab=REFP}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l4 lab=NBIAS}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 660 -800 0 1 {name=l8 lab=TB}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 640 -410 0 0 {name=l12 lab=ENB}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l13 lab=VSS}
C {devices/opin.sym} 1360 -480 0 0 {name=p5 lab=OUT}
N -580 -960 -460 -960 {lab=VDD}
N -460 -960 -430 -960 {lab=VDD}
N 110 -960 220 -960 {lab=VDD}
N 220 -960 250 -960 {lab=VDD}
N 250 -960 330 -960 {lab=VDD}
N 330 -960 570 -960 {lab=VDD}
N 570 -960 600 -960 {lab=VDD}
N 600 -960 780 -960 {lab=VDD}
N 780 -960 810 -960 {lab=VDD}
N 810 -960 1140 -960 {lab=VDD}
N 1140 -960 1170 -960 {lab=VDD}
N 1170 -960 1300 -960 {lab=VDD}
N 1300 -960 1330 -960 {lab=VDD}
N -580 -80 -460 -80 {lab=VSS}
N -460 -80 -430 -80 {lab=VSS}
N -430 -80 -360 -80 {lab=VSS}
N -360 -80 -330 -80 {lab=VSS}
N -330 -80 -240 -80 {lab=VSS}
N -240 -80 -210 -80 {lab=VSS}
N -210 -80 -160 -80 {lab=VSS}
N -160 -80 0 -80 {lab=VSS}
N 0 -80 30 -80 {lab=VSS}
N 30 -80 170 -80 {lab=VSS}
N 170 -80 270 -80 {lab=VSS}
N 270 -80 440 -80 {lab=VSS}
N 440 -80 470 -80 {lab=VSS}
N 470 -80 600 -80 {lab=VSS}
N 600 -80 780 -80 {lab=VSS}
N 780 -80 810 -80 {lab=VSS}
N 810 -80 830 -80 {lab=VSS}
N 830 -80 860 -80 {lab=VSS}
N 860 -80 1140 -80 {lab=VSS}
N 1140 -80 1170 -80 {lab=VSS}
N 1170 -80 1300 -80 {lab=VSS}
N 1300 -80 1330 -80 {lab=VSS}
N -500 -560 -520 -560 {lab=EN}
N -520 -560 -520 -480 {lab=EN}
N -520 -480 -520 -400 {lab=EN}
N -520 -400 -500 -400 {lab=EN}
N -580 -480 -520 -480 {lab=EN}
N -460 -530 -460 -480 {lab=ENB}
N -460 -480 -460 -430 {lab=ENB}
N -460 -480 -400 -480 {lab=ENB}
N -460 -590 -460 -960 {lab=VDD}
N -460 -560 -430 -560 {lab=VDD}
N -430 -560 -430 -960 {lab=VDD}
N -460 -370 -460 -80 {lab=VSS}
N -460 -400 -430 -400 {lab=VSS}
N -430 -400 -430 -80 {lab=VSS}
N -60 -430 -60 -400 {lab=S1}
N 60 -430 60 -400 {lab=S2}
N -80 -370 -160 -370 {lab=VSS}
N -160 -370 -160 -80 {lab=VSS}
N 80 -370 170 -370 {lab=VSS}
N 170 -370 170 -80 {lab=VSS}
N -60 -460 0 -460 {lab=T1}
N 0 -460 60 -460 {lab=T1}
N 0 -460 0 -310 {lab=T1}
N -60 -340 -60 -310 {lab=T1}
N -60 -310 0 -310 {lab=T1}
N 0 -310 60 -310 {lab=T1}
N 60 -310 60 -340 {lab=T1}
N 0 -310 0 -280 {lab=T1}
N 0 -220 0 -190 {lab=F1}
N 0 -130 0 -80 {lab=VSS}
N 0 -250 30 -250 {lab=VSS}
N 30 -250 30 -160 {lab=VSS}
N 30 -160 30 -80 {lab=VSS}
N 0 -160 30 -160 {lab=VSS}
N -40 -250 -60 -250 {lab=EN}
N -40 -160 -60 -160 {lab=NBIAS}
N 380 -430 380 -400 {lab=S3}
N 500 -430 500 -400 {lab=S4}
N 360 -370 270 -370 {lab=VSS}
N 270 -370 270 -80 {lab=VSS}
N 520 -370 600 -370 {lab=VSS}
N 600 -370 600 -80 {lab=VSS}
N 380 -460 440 -460 {lab=T2}
N 440 -460 500 -460 {lab=T2}
N 440 -460 440 -310 {lab=T2}
N 380 -340 380 -310 {lab=T2}
N 380 -310 440 -310 {lab=T2}
N 440 -310 500 -310 {lab=T2}
N 500 -310 500 -340 {lab=T2}
N 440 -310 440 -280 {lab=T2}
N 440 -220 440 -190 {lab=F2}
N 440 -130 440 -80 {lab=VSS}
N 440 -250 470 -250 {lab=VSS}
N 470 -250 470 -160 {lab=VSS}
N 470 -160 470 -80 {lab=VSS}
N 440 -160 470 -160 {lab=VSS}
N 400 -250 380 -250 {lab=EN}
N 400 -160 380 -160 {lab=NBIAS}
N -100 -460 -180 -460 {lab=INP}
N 100 -460 140 -460 {lab=INN}
N 340 -460 300 -460 {lab=REFN}
N 540 -460 580 -460 {lab=REFP}
N 140 -850 220 -850 {lab=VDD}
N 220 -850 300 -850 {lab=VDD}
N 140 -830 140 -850 {lab=VDD}
N 300 -830 300 -850 {lab=VDD}
N 140 -800 110 -800 {lab=VDD}
N 110 -800 110 -960 {lab=VDD}
N 300 -800 330 -800 {lab=VDD}
N 330 -800 330 -960 {lab=VDD}
N 180 -800 220 -800 {lab=A}
N 220 -800 260 -800 {lab=A}
N 220 -800 220 -740 {lab=A}
N 220 -740 140 -740 {lab=A}
N 140 -770 140 -740 {lab=A}
N 140 -740 140 -720 {lab=A}
N 40 -690 20 -690 {lab=ENB}
N 60 -600 140 -600 {lab=A}
N 140 -600 500 -600 {lab=A}
N 60 -490 60 -600 {lab=A}
N 500 -490 500 -600 {lab=A}
N 300 -770 300 -560 {lab=B}
N 600 -770 600 -560 {lab=B}
N -60 -490 -60 -560 {lab=B}
N 380 -490 380 -560 {lab=B}
N -60 -560 300 -560 {lab=B}
N 300 -560 380 -560 {lab=B}
N 380 -560 600 -560 {lab=B}
N 600 -560 720 -560 {lab=B}
N 720 -560 720 -700 {lab=B}
N 720 -700 740 -700 {lab=B}
N 600 -830 600 -960 {lab=VDD}
N 600 -800 570 -800 {lab=VDD}
N 570 -800 570 -960 {lab=VDD}
N 640 -800 660 -800 {lab=TB}
N 780 -730 780 -960 {lab=VDD}
N 780 -700 810 -700 {lab=VDD}
N 810 -700 810 -960 {lab=VDD}
N 780 -670 780 -480 {lab=X}
N 780 -480 780 -440 {lab=X}
N 780 -440 780 -320 {lab=X}
N 780 -320 780 -280 {lab=X}
N 780 -220 780 -190 {lab=F3}
N 780 -130 780 -80 {lab=VSS}
N 740 -250 720 -250 {lab=EN}
N 740 -160 720 -160 {lab=NBIAS}
N 780 -250 810 -250 {lab=VSS}
N 810 -250 810 -160 {lab=VSS}
N 810 -160 810 -80 {lab=VSS}
N 780 -160 810 -160 {lab=VSS}
N 860 -280 860 -320 {lab=X}
N 860 -320 780 -320 {lab=X}
N 860 -220 860 -190 {lab=F4}
N 860 -130 860 -80 {lab=VSS}
N 860 -250 830 -250 {lab=VSS}
N 830 -250 830 -160 {lab=VSS}
N 830 -160 830 -80 {lab=VSS}
N 860 -160 830 -160 {lab=VSS}
N 900 -160 920 -160 {lab=NBIAS}
N 900 -250 940 -250 {lab=Y}
N 940 -250 940 -300 {lab=Y}
N 940 -300 1200 -300 {lab=Y}
N 1200 -300 1200 -480 {lab=Y}
N 700 -440 780 -440 {lab=X}
N 660 -410 640 -410 {lab=ENB}
N 700 -410 730 -410 {lab=VSS}
N 730 -410 730 -380 {lab=VSS}
N 730 -380 700 -380 {lab=VSS}
N 700 -380 700 -350 {lab=VSS}
N 1100 -560 1080 -560 {lab=X}
N 1080 -560 1080 -480 {lab=X}
N 1080 -480 1080 -400 {lab=X}
N 1080 -400 1100 -400 {lab=X}
N 1140 -530 1140 -480 {lab=Y}
N 1140 -480 1140 -430 {lab=Y}
N 1140 -590 1140 -960 {lab=VDD}
N 1140 -560 1170 -560 {lab=VDD}
N 1170 -560 1170 -960 {lab=VDD}
N 1140 -370 1140 -80 {lab=VSS}
N 1140 -400 1170 -400 {lab=VSS}
N 1170 -400 1170 -80 {lab=VSS}
N 1260 -560 1240 -560 {lab=Y}
N 1240 -560 1240 -480 {lab=Y}
N 1240 -480 1240 -400 {lab=Y}
N 1240 -400 1260 -400 {lab=Y}
N 1300 -530 1300 -480 {lab=OUT}
N 1300 -480 1300 -430 {lab=OUT}
N 1300 -590 1300 -960 {lab=VDD}
N 1300 -560 1330 -560 {lab=VDD}
N 1330 -560 1330 -960 {lab=VDD}
N 1300 -370 1300 -80 {lab=VSS}
N 1300 -400 1330 -400 {lab=VSS}
N 1330 -400 1330 -80 {lab=VSS}
N 780 -480 1080 -480 {lab=X}
N 1140 -480 1200 -480 {lab=Y}
N 1200 -480 1240 -480 {lab=Y}
N 1300 -480 1360 -480 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 -330 0 0 {name=XTP
W=w_cpull
L=l_cpull
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 -250 0 0 {name=XTS
W=w_cswitch
L=l_cswitch
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 -160 0 0 {name=XTL
W=w_ctimer
L=l_ctimer
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -330 0 0 {name=XRP
W=w_cload
L=l_cload
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -260 -250 0 0 {name=XRN
W=w_cpull
L=l_cpull
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
C {devices/lab_pin.sym} -360 -380 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -420 -330 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} -420 -160 0 0 {name=l17 lab=NBIAS}
C {devices/lab_pin.sym} -300 -250 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} -190 -290 0 1 {name=l19 lab=TB}
T {blanking timer} -420 -420 0 0 0.4 0.4 {}
N 220 -850 220 -960 {lab=VDD}
N -430 -960 80 -960 {lab=VDD}
N 80 -960 110 -960 {lab=VDD}
N 80 -720 80 -960 {lab=VDD}
N 80 -690 110 -690 {lab=VDD}
N 110 -690 110 -720 {lab=VDD}
N 110 -720 80 -720 {lab=VDD}
N 80 -660 140 -660 {lab=A}
N 140 -720 140 -660 {lab=A}
N 140 -660 140 -600 {lab=A}
N -360 -380 -330 -380 {lab=VDD}
N -330 -380 -240 -380 {lab=VDD}
N -240 -380 -210 -380 {lab=VDD}
N -360 -360 -360 -380 {lab=VDD}
N -360 -330 -330 -330 {lab=VDD}
N -330 -330 -330 -380 {lab=VDD}
N -240 -360 -240 -380 {lab=VDD}
N -240 -330 -210 -330 {lab=VDD}
N -210 -330 -210 -380 {lab=VDD}
N -360 -300 -360 -290 {lab=T}
N -360 -290 -360 -280 {lab=T}
N -360 -290 -300 -290 {lab=T}
N -300 -290 -300 -330 {lab=T}
N -300 -330 -280 -330 {lab=T}
N -360 -220 -360 -190 {lab=TN}
N -360 -250 -330 -250 {lab=VSS}
N -330 -250 -330 -160 {lab=VSS}
N -360 -160 -330 -160 {lab=VSS}
N -330 -160 -330 -80 {lab=VSS}
N -360 -130 -360 -80 {lab=VSS}
N -400 -330 -420 -330 {lab=EN}
N -400 -250 -420 -250 {lab=EN}
N -400 -160 -420 -160 {lab=NBIAS}
N -240 -300 -240 -290 {lab=TB}
N -240 -290 -240 -280 {lab=TB}
N -240 -290 -190 -290 {lab=TB}
N -240 -220 -240 -80 {lab=VSS}
N -240 -250 -210 -250 {lab=VSS}
N -210 -250 -210 -80 {lab=VSS}
N -280 -250 -300 -250 {lab=ENB}
