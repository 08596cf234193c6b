v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* powerdown.sch  power-down current testbench of the cluster
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supply current of median3 and defect_cmp early and late in power-down,
after both blocks have been enabled} -1000 -340 0 0 0.6 0.6 {}
C {median3.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -1000 20 0 0 {name=VSUP value="DC \{vdd\}"}
C {devices/lab_pin.sym} -1000 -10 1 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -1000 50 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -820 20 0 0 {name=VIN1 value="DC \{in1\}"}
N -820 -10 -820 -50 {lab=IN1}
N -820 -50 -100 -50 {lab=IN1}
C {devices/lab_wire.sym} -160 -50 0 0 {name=l3 lab=IN1}
C {devices/gnd.sym} -820 50 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -600 20 0 0 {name=VIN2 value="DC \{in2\}"}
N -600 -10 -600 -30 {lab=IN2}
N -600 -30 -100 -30 {lab=IN2}
C {devices/lab_wire.sym} -160 -30 0 0 {name=l5 lab=IN2}
C {devices/gnd.sym} -600 50 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -380 20 0 0 {name=VIN3 value="DC \{in3\}"}
N -380 -10 -100 -10 {lab=IN3}
C {devices/lab_wire.sym} -160 -10 0 0 {name=l7 lab=IN3}
C {devices/gnd.sym} -380 50 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -1000 200 0 0 {name=VEN value="PWL(0 0 \{rise\} 0 \{rise+edge\} \{vdd\} \{fall\} \{vdd\} \{fall+edge\} 0)"}
C {devices/lab_pin.sym} -1000 170 1 0 {name=l9 lab=EN}
C {devices/gnd.sym} -1000 230 0 0 {name=l10 lab=0}
N -100 30 -140 30 {lab=EN}
C {devices/lab_pin.sym} -140 30 0 0 {name=l11 lab=EN}
C {devices/isource.sym} -260 110 2 0 {name=IREF value="PWL(0 0 \{rise\} 0 \{rise+edge\} \{ibias\} \{fall\} \{ibias\} \{fall+edge\} 0)"}
N -260 80 -260 50 {lab=IBIAS}
N -260 50 -100 50 {lab=IBIAS}
C {devices/lab_wire.sym} -210 50 0 0 {name=l12 lab=IBIAS}
C {devices/lab_pin.sym} -260 140 3 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 0 -110 1 0 {name=l14 lab=VDD}
C {devices/gnd.sym} 0 110 0 0 {name=l15 lab=0}
N 100 30 160 30 {lab=NBIAS}
N 160 30 160 280 {lab=NBIAS}
N 160 280 780 280 {lab=NBIAS}
N 780 280 780 70 {lab=NBIAS}
N 780 70 800 70 {lab=NBIAS}
C {devices/lab_wire.sym} 470 280 0 0 {name=l16 lab=NBIAS}
N 100 -30 300 -30 {lab=OUT}
N 300 -30 800 -30 {lab=OUT}
C {devices/lab_wire.sym} 200 -30 0 0 {name=l17 lab=OUT}
C {devices/capa.sym} 300 0 0 0 {name=CL value="\{cload\}"}
C {devices/gnd.sym} 300 30 0 0 {name=l18 lab=0}
C {defect_cmp.sym} 900 0 0 0 {name=XCMP}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l19 lab=IN2}
C {devices/vsource.sym} 560 120 0 0 {name=VREFP value="DC \{refp\}"}
N 560 90 560 -10 {lab=REFP}
N 560 -10 800 -10 {lab=REFP}
C {devices/lab_wire.sym} 740 -10 0 0 {name=l20 lab=REFP}
C {devices/gnd.sym} 560 150 0 0 {name=l21 lab=0}
C {devices/vsource.sym} 640 120 0 0 {name=VREFN value="DC \{refn\}"}
N 640 90 640 10 {lab=REFN}
N 640 10 800 10 {lab=REFN}
C {devices/lab_wire.sym} 740 10 0 0 {name=l22 lab=REFN}
C {devices/gnd.sym} 640 150 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 720 120 0 0 {name=VENC value="PWL(0 0 \{compare_rise\} 0 \{compare_rise+edge\} \{vdd\} \{fall\} \{vdd\} \{fall+edge\} 0)"}
N 720 90 720 50 {lab=ENC}
N 720 50 800 50 {lab=ENC}
C {devices/lab_wire.sym} 770 50 0 0 {name=l24 lab=ENC}
C {devices/gnd.sym} 720 150 0 0 {name=l25 lab=0}
C {devices/lab_pin.sym} 900 -110 1 0 {name=l26 lab=VDD}
C {devices/gnd.sym} 900 110 0 0 {name=l27 lab=0}
N 1000 -30 1100 -30 {lab=FLAG}
C {devices/lab_wire.sym} 1050 -30 0 0 {name=l28 lab=FLAG}
C {devices/capa.sym} 1100 0 0 0 {name=CF value="\{cload\}"}
C {devices/gnd.sym} 1100 30 0 0 {name=l29 lab=0}
C {devices/code_shown.sym} -1000 320 0 0 {name=STIMULUS only_toplevel=true place=header
value=".param vdd=3.3
.param cload=200f ibias=20n
.param refn=1.2 refp=1.3
.param in1=0.8 in2=1.65 in3=2.5

* EN of median3 rises at enable_us and that of defect_cmp order_us later.
* Both fall awake_us after the first edge, and IREF with them.
.param enable_us=2 order_us=100 awake_us=200
.param edge=100n

* supply averaged over window_us from early_us and from late_us after EN falls
.param early_us=50 late_us=5000 window_us=10

.csparam enable_us=\{enable_us\}
.csparam awake_us=\{awake_us\}
.csparam early_us=\{early_us\}
.csparam late_us=\{late_us\}
.csparam window_us=\{window_us\}

.param rise=\{enable_us*1e-6\} compare_rise=\{(enable_us+order_us)*1e-6\}
.param fall=\{(enable_us+awake_us)*1e-6\}

* Gear and a tight tolerance keep the quiet supply current from ringing by
* 0.2 nA to 0.5 nA, as it does with the trapezoidal rule.
.options method=gear reltol=1e-4"}
C {devices/code_shown.sym} -1000 900 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice
.include ../design/params/defect_cmp.spice"}
C {devices/code_shown.sym} 1400 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set noaskquit
setplot new
set table = $curplot

* ---- readings after the falling edge ----
let fall = (enable_us + awake_us) * 1e-6
let early_start = fall + early_us * 1e-6
let late_start = fall + late_us * 1e-6
let stop = late_start + window_us * 1e-6
if early_us le 0 or late_us le early_us + window_us or window_us le 0
  echo powerdown: readings at $&early_us us and $&late_us us over $&window_us us
  quit 1
end
set early_start = $&early_start
set late_start = $&late_start
set span = $&window_us
set stop = $&stop

* ---- enable, then power-down ----
tran 1u $stop 0 1u
set tranplot = $curplot

* A transient cut short keeps its partial plot, so its end is checked.
let last = time[length(time) - 1]
if last lt $stop - 1n
  echo powerdown: transient ended at $&last before $stop
  quit 1
end

* Charge is integrated on the solver's own points and then put on the
* 1 us grid, where each reading is a difference of two points.
let charge = integ(-i(vsup))
linearize charge
set gridplot = $curplot
let points = length(time)
let step = time[1] - time[0]
let first = floor($early_start / step + 0.5)
let second = floor($late_start / step + 0.5)
let span = floor($span * 1e-6 / step + 0.5)
if second + span gt points - 1
  echo powerdown: late reading past the end of the transient
  quit 1
end

unset early late
let early = (charge[first + span] - charge[first]) / (span * step) * 1e9
let late = (charge[second + span] - charge[second]) / (span * step) * 1e9
set early = $&early
set late = $&late
setplot $table

* a reading that failed leaves its variable unset, and must end the run
if $?early eq 0 or $?late eq 0
  echo powerdown: no supply reading in power-down
  quit 1
end
destroy $gridplot $tranplot

let early_na = $early
let late_na = $late
let idd_na = early_na
if late_na gt idd_na
  let idd_na = late_na
end
print early_na
print late_na
print idd_na
.endc"}
