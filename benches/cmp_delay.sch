v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* cmp_delay.sch  delay testbench of defect_cmp
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Delay of defect_cmp for a 10 mV overdrive after 100 mV below the trip point,
biased from median3} -1300 -300 0 0 0.6 0.6 {}
C {defect_cmp.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -1300 140 0 0 {name=VSUP value="DC \{vdd\}"}
C {devices/lab_pin.sym} -1300 110 1 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -1300 170 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -900 140 0 0 {name=VINP value="DC \{low\} PWL(0 \{low\} \{rise_at\} \{low\} \{rise_at+edge\} \{high\} \{fall_at\} \{high\} \{fall_at+edge\} \{low\})"}
N -900 110 -900 -50 {lab=INP}
N -900 -50 -100 -50 {lab=INP}
C {devices/lab_wire.sym} -160 -50 0 0 {name=l3 lab=INP}
C {devices/gnd.sym} -900 170 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -750 140 0 0 {name=VINN value="DC \{inn\}"}
N -750 110 -750 -30 {lab=INN}
N -750 -30 -100 -30 {lab=INN}
C {devices/lab_wire.sym} -160 -30 0 0 {name=l5 lab=INN}
C {devices/gnd.sym} -750 170 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -600 140 0 0 {name=VREFP value="DC \{refp\}"}
N -600 110 -600 -10 {lab=REFP}
N -600 -10 -100 -10 {lab=REFP}
C {devices/lab_wire.sym} -160 -10 0 0 {name=l7 lab=REFP}
C {devices/gnd.sym} -600 170 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -450 140 0 0 {name=VREFN value="DC \{refn\}"}
N -450 110 -450 10 {lab=REFN}
N -450 10 -100 10 {lab=REFN}
C {devices/lab_wire.sym} -160 10 0 0 {name=l9 lab=REFN}
C {devices/gnd.sym} -450 170 0 0 {name=l10 lab=0}
N -100 50 -140 50 {lab=VDD}
C {devices/lab_pin.sym} -140 50 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 0 -110 1 0 {name=l12 lab=VDD}
C {devices/gnd.sym} 0 110 0 0 {name=l13 lab=0}
N 100 -30 300 -30 {lab=OUT}
C {devices/lab_wire.sym} 200 -30 0 0 {name=l14 lab=OUT}
C {devices/capa.sym} 300 0 0 0 {name=CL value="\{cload\}"}
C {devices/gnd.sym} 300 30 0 0 {name=l15 lab=0}
C {median3.sym} -700 400 0 0 {name=XBIAS}
C {devices/vsource.sym} -1200 560 0 0 {name=VIN1 value="DC 0.8"}
N -1200 530 -1200 350 {lab=IN1}
N -1200 350 -800 350 {lab=IN1}
C {devices/lab_wire.sym} -860 350 0 0 {name=l16 lab=IN1}
C {devices/gnd.sym} -1200 590 0 0 {name=l17 lab=0}
C {devices/vsource.sym} -1100 560 0 0 {name=VIN2 value="DC 1.65"}
N -1100 530 -1100 370 {lab=IN2}
N -1100 370 -800 370 {lab=IN2}
C {devices/lab_wire.sym} -860 370 0 0 {name=l18 lab=IN2}
C {devices/gnd.sym} -1100 590 0 0 {name=l19 lab=0}
C {devices/vsource.sym} -1000 560 0 0 {name=VIN3 value="DC 2.5"}
N -1000 530 -1000 390 {lab=IN3}
N -1000 390 -800 390 {lab=IN3}
C {devices/lab_wire.sym} -860 390 0 0 {name=l20 lab=IN3}
C {devices/gnd.sym} -1000 590 0 0 {name=l21 lab=0}
N -800 430 -840 430 {lab=VDD}
C {devices/lab_pin.sym} -840 430 0 0 {name=l22 lab=VDD}
C {devices/isource.sym} -900 530 2 0 {name=IREF value="\{ibias\}"}
N -900 500 -900 450 {lab=IBIAS}
N -900 450 -800 450 {lab=IBIAS}
C {devices/lab_wire.sym} -850 450 0 0 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} -900 560 3 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -700 290 1 0 {name=l25 lab=VDD}
C {devices/gnd.sym} -700 510 0 0 {name=l26 lab=0}
N -600 370 -450 370 {lab=MOUT}
C {devices/lab_wire.sym} -520 370 0 0 {name=l27 lab=MOUT}
C {devices/capa.sym} -450 400 0 0 {name=CM value="\{cload\}"}
C {devices/gnd.sym} -450 430 0 0 {name=l28 lab=0}
N -600 430 -560 430 {lab=NBIAS}
N -560 430 -560 480 {lab=NBIAS}
N -560 480 -250 480 {lab=NBIAS}
N -250 480 -250 70 {lab=NBIAS}
N -250 70 -100 70 {lab=NBIAS}
C {devices/lab_wire.sym} -400 480 0 0 {name=l29 lab=NBIAS}
C {devices/code_shown.sym} -1300 700 0 0 {name=STIMULUS only_toplevel=true place=header
value=".param vdd=3.3
.param cload=200f ibias=20n

* levels of the case being run, set by the control block
.param inn=1.65 refn=1.2 refp=1.2
.param low=1.55 high=1.66

* INP steps up at rise_at and back down at fall_at
.param edge=10n rise_at=10u fall_at=110u stop_at=210u

.csparam vdd=\{vdd\}
.csparam rise_at=\{rise_at\}
.csparam fall_at=\{fall_at\}
.csparam stop_at=\{stop_at\}"}
C {devices/code_shown.sym} -1300 1100 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice
.include ../design/params/defect_cmp.spice"}
C {devices/code_shown.sym} 500 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set noaskquit
setplot new
set table = $curplot

* ---- trip search, widest sweep first ----
compose widths values 150m 10m 1.5m
compose steps  values 10m  1m  100u

let half = vdd / 2
set half = $&half
let delay_rise_us = 0
let delay_fall_us = 0

foreach level 0.9 1.65 2.4
  alterparam inn = $level
  reset

* ---- trip point of INP ----
  set center = $level
  foreach pass 0 1 2
    setplot $table
    let start = $center - widths[$pass]
    let stop = $center + widths[$pass]
    let step = steps[$pass]
    set start = $&start
    set stop = $&stop
    set step = $&step
    dc vinp $start $stop $step
    let trip = -1
    meas dc trip when v(out)=$half rise=1
    if trip lt 0
      echo cmp_delay: no trip point of INP from $start V to $stop V with INN at $level V
      quit 1
    end
    set center = $&trip
    destroy $curplot
  end

* ---- steps about the trip point ----
  setplot $table
  let low = $center - 100m
  let high = $center + 10m
  let middle = $center - 45m
  set middle = $&middle
  alterparam low = $&low
  alterparam high = $&high
  reset

* The step is held to 50 ns because OUT switches within one step of the
* solver, and each crossing then falls on one of its time points.
  tran 50n $&stop_at 0 50n

* OUT is read before each edge and at the end, so that a wrong initial
* state or a level that has not settled ends the run.
  let rise = -1
  let fall = -1
  meas tran rise trig v(inp) val=$middle rise=1 targ v(out) val=$half rise=1
  meas tran fall trig v(inp) val=$middle fall=1 targ v(out) val=$half fall=1
  meas tran before_rise find v(out) at=$&rise_at
  meas tran before_fall find v(out) at=$&fall_at
  meas tran final find v(out) at=$&stop_at
  if rise le 0 or fall le 0 or before_rise ge $half or before_fall le $half or final ge $half
    echo cmp_delay: OUT does not follow the steps about $center V with INN at $level V
    quit 1
  end
  let rise = rise * 1e6
  let fall = fall * 1e6
  set rise = $&rise
  set fall = $&fall
  destroy $curplot

* ---- worst edges ----
  setplot $table
  echo INN $level V trip $center V rise $rise us fall $fall us
  if $rise gt delay_rise_us
    let delay_rise_us = $rise
  end
  if $fall gt delay_fall_us
    let delay_fall_us = $fall
  end
end

let delay_us = delay_rise_us
if delay_fall_us gt delay_us
  let delay_us = delay_fall_us
end
print delay_us
print delay_rise_us
print delay_fall_us
.endc"}
