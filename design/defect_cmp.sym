v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* defect_cmp.sym  symbol of the defect comparator
* -----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
T {@symname} -80 95 0 0 0.3 0.3 {}
T {@name} -80 -115 0 0 0.3 0.3 {}
L 4 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {INN} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {REFP} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {REFN} -75 4 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {EN} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {NBIAS} -75 64 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {OUT} 75 -36 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
T {VDD} 5 -88 0 0 0.2 0.2 {}
L 4 0 90 0 110 {}
T {VSS} 5 76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=REFP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=REFN dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=EN dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=NBIAS dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
