v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* median_cell.sym  symbol of the median cell
* -----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XC1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
T {@symname} -80 105 0 0 0.3 0.3 {}
T {@name} -80 -125 0 0 0.3 0.3 {}
L 4 -100 -60 -80 -60 {}
T {VK} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {OUT} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {NB} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {PB} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {VCL} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {EN} -75 74 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {UP} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {DN} 75 -26 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} 5 86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VK dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUT dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=UP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=DN dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=NB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCL dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
