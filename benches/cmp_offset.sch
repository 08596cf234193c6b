v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* cmp_offset.sch  offset and threshold testbench of defect_cmp
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Trip points of defect_cmp by DC sweeps of INP, at a zero threshold and
at 300 mV, biased from median3} -1300 -300 0 0 0.6 0.6 {}
C {defect_cmp.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -1300 140 0 0 {name=VSUP value="DC \{vdd\}"}
C {devices/lab_pin.sym} -1300 110 1 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -1300 170 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -900 140 0 0 {name=VINP value="DC \{inn\}"}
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
.param inn=1.65 refn=1.65 refp=1.65

* The sign-off sets MC_MM_SWITCH to 1 in a mismatch sample, after this
* default. A sample runs the offset cases only, because the row of the
* trip error reads the corners alone and the threshold cases take two
* thirds of the run.
.param MC_MM_SWITCH=0

.csparam vdd=\{vdd\}
.csparam sampled=\{MC_MM_SWITCH\}"}
C {devices/code_shown.sym} -1300 1000 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice
.include ../design/params/defect_cmp.spice"}
C {devices/code_shown.sym} 500 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set noaskquit
setplot new
set table = $curplot

* ---- cases ----
* 0 and 1 sweep up and down at a zero threshold, 2 to 5 sweep up at 300 mV
* with REFN at the ends of its range, 6 sweeps up at a zero threshold with
* every input at the top of the input range
compose inn_level  values 1.65  1.65  0.9   0.9   2.4   2.4   2.5
compose refn_level values 1.65  1.65  0.8   2.2   0.8   2.2   2.5
compose refp_level values 1.65  1.65  1.1   2.5   1.1   2.5   2.5
compose downward   values 0     1     0     0     0     0     0

* ---- trip search, widest sweep first ----
compose widths values 150m 10m 1.5m
compose steps  values 10m  1m  100u

let half = vdd / 2
set half = $&half
let up = 0
let down = 0
let threshold_error_mv = 0
let top_error_mv = 0

set cases = ( 0 1 2 3 4 5 6 )
if sampled ne 0
  set cases = ( 0 1 )
end

foreach case $cases
  setplot $table
  let value = inn_level[$case]
  set inn = $&value
  let value = refn_level[$case]
  set refn = $&value
  let value = refp_level[$case]
  set refp = $&value
  let value = downward[$case]
  set downward = $&value
  let threshold = refp_level[$case] - refn_level[$case]
  set threshold = $&threshold
  alterparam inn = $inn
  alterparam refn = $refn
  alterparam refp = $refp
  reset

* ---- trip point of INP ----
  let center = $inn + $threshold
  set center = $&center
  foreach pass 0 1 2
    setplot $table
    let start = $center - widths[$pass]
    let stop = $center + widths[$pass]
    let step = steps[$pass]
    set start = $&start
    set stop = $&stop
    set step = $&step
    if $downward eq 0
      dc vinp $start $stop $step
      let trip = -1
      meas dc trip when v(out)=$half rise=1
    else
      dc vinp $stop $start -$step
      let trip = -1
      meas dc trip when v(out)=$half fall=1
    end
    if trip lt 0
      echo cmp_offset: no trip point of INP from $start V to $stop V in case $case
      quit 1
    end
    set center = $&trip
    destroy $curplot
  end

  setplot $table
  echo case $case INN $inn V REFN $refn V REFP $refp V trip $center V
  if $case eq 0
    let up = $center
  end
  if $case eq 1
    let down = $center
  end
  if $case eq 6
    let top_error_mv = ($center - $inn) * 1000
  end
  if $case gt 1 and $case lt 6
    let error = abs($center - $inn - $threshold) * 1000
    if error gt threshold_error_mv
      let threshold_error_mv = error
    end
  end
end

let offset_mv = ((up + down) / 2 - inn_level[0]) * 1000
let hysteresis_mv = (up - down) * 1000
print offset_mv
print hysteresis_mv
if sampled eq 0
  print threshold_error_mv
  print top_error_mv
end
.endc"}
