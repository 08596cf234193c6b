v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* track.sch  sine tracking error testbench of median3
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Tracking error of median3 with three 1 Vpp sines near 1 kHz} -1000 -300 0 0 0.6 0.6 {}
C {median3.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -1000 20 0 0 {name=VSUP value="DC \{vdd\}"}
C {devices/lab_pin.sym} -1000 -10 1 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -1000 50 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -820 20 0 0 {name=VIN1 value="SIN(1.65 0.5 \{f1\} 0 0 \{ph1\})"}
N -820 -10 -820 -50 {lab=IN1}
N -820 -50 -100 -50 {lab=IN1}
C {devices/lab_wire.sym} -160 -50 0 0 {name=l3 lab=IN1}
C {devices/gnd.sym} -820 50 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -600 20 0 0 {name=VIN2 value="SIN(1.65 0.5 \{f2\} 0 0 \{ph2\})"}
N -600 -10 -600 -30 {lab=IN2}
N -600 -30 -100 -30 {lab=IN2}
C {devices/lab_wire.sym} -160 -30 0 0 {name=l5 lab=IN2}
C {devices/gnd.sym} -600 50 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -380 20 0 0 {name=VIN3 value="SIN(1.65 0.5 \{f3\} 0 0 \{ph3\})"}
N -380 -10 -100 -10 {lab=IN3}
C {devices/lab_wire.sym} -160 -10 0 0 {name=l7 lab=IN3}
C {devices/gnd.sym} -380 50 0 0 {name=l8 lab=0}
N -100 30 -140 30 {lab=VDD}
C {devices/lab_pin.sym} -140 30 0 0 {name=l9 lab=VDD}
C {devices/isource.sym} -260 110 2 0 {name=IREF value="\{ibias\}"}
N -260 80 -260 50 {lab=IBIAS}
N -260 50 -100 50 {lab=IBIAS}
C {devices/lab_wire.sym} -210 50 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} -260 140 3 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 0 -110 1 0 {name=l12 lab=VDD}
C {devices/gnd.sym} 0 110 0 0 {name=l13 lab=0}
C {devices/lab_pin.sym} 100 30 0 1 {name=l14 lab=NBIAS}
N 100 -30 300 -30 {lab=OUT}
C {devices/lab_wire.sym} 200 -30 0 0 {name=l15 lab=OUT}
C {devices/capa.sym} 300 0 0 0 {name=CL value="\{cload\}"}
C {devices/gnd.sym} 300 30 0 0 {name=l16 lab=0}
C {devices/bsource.sym} 300 200 0 0 {name=BMED VAR=V FUNC="max(min(v(IN1), v(IN2)), min(max(v(IN1), v(IN2)), v(IN3)))"}
N 300 170 300 150 {lab=MEDIAN}
N 300 150 360 150 {lab=MEDIAN}
C {devices/lab_pin.sym} 360 150 0 1 {name=l17 lab=MEDIAN}
C {devices/gnd.sym} 300 230 0 0 {name=l18 lab=0}
C {devices/code_shown.sym} -1000 220 0 0 {name=STIMULUS only_toplevel=true place=header
value=".param vdd=3.3
.param cload=200f ibias=20n

* sines in Hz and degrees
.param f1=950 f2=1000 f3=1050
.param ph1=150 ph2=350 ph3=190

* The phases make IN3 (1050 Hz) the median through its steepest rise and
* hand it to the falling IN2. The worst phase moves with the design and the
* corner, so a second set of frequencies and phases is run outside CI.

* The window opens after OUT has settled from the operating point and
* holds all six orderings of the inputs.
.param window_start=0.2m window_stop=1.1m
.csparam window_start=\{window_start\}
.csparam window_stop=\{window_stop\}"}
C {devices/code_shown.sym} -1000 620 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice"}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set noaskquit

* The transient ends at the window's stop. ngspice reads an empty window as
* zero, so a start past the stop must end the run.
if window_start lt 0 or window_stop le window_start
  echo track: empty window from $&window_start to $&window_stop
  quit 1
end

tran 1u $&window_stop 0 1u

* A transient cut short keeps its partial plot, so its end is checked.
let last = time[length(time) - 1]
if last lt window_stop - 1n
  echo track: transient ended at $&last before $&window_stop
  quit 1
end

* peak error over the window
let error_mv = abs(v(out) - v(median)) * 1000
let inside = time ge window_start
let peak_error_mv = vecmax(error_mv * inside)
print peak_error_mv

wrdata track.txt v(in1) v(in2) v(in3) v(out)
.endc"}
