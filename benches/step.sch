v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* step.sch  step response testbench of median3
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Step response of median3: 20 mV steps on the median input and on a triple tie} -1000 -300 0 0 0.6 0.6 {}
C {median3.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -1000 20 0 0 {name=VSUP value="DC \{vdd\}"}
C {devices/lab_pin.sym} -1000 -10 1 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -1000 50 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -820 20 0 0 {name=VIN1 value="PWL(0 \{in1\} \{up\} \{in1\} \{up+edge\} \{in1+size*on1\} \{down\} \{in1+size*on1\} \{down+edge\} \{in1\})"}
N -820 -10 -820 -50 {lab=IN1}
N -820 -50 -100 -50 {lab=IN1}
C {devices/lab_wire.sym} -160 -50 0 0 {name=l3 lab=IN1}
C {devices/gnd.sym} -820 50 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -600 20 0 0 {name=VIN2 value="PWL(0 \{in2\} \{up\} \{in2\} \{up+edge\} \{in2+size*on2\} \{down\} \{in2+size*on2\} \{down+edge\} \{in2\})"}
N -600 -10 -600 -30 {lab=IN2}
N -600 -30 -100 -30 {lab=IN2}
C {devices/lab_wire.sym} -160 -30 0 0 {name=l5 lab=IN2}
C {devices/gnd.sym} -600 50 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -380 20 0 0 {name=VIN3 value="PWL(0 \{in3\} \{up\} \{in3\} \{up+edge\} \{in3+size*on3\} \{down\} \{in3+size*on3\} \{down+edge\} \{in3\})"}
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
C {devices/code_shown.sym} -1000 220 0 0 {name=STIMULUS only_toplevel=true place=header
value=".param vdd=3.3
.param cload=200f ibias=20n

* levels, step size and selected inputs of the case being run, set by the
* control block; the step rises at up and falls back at down
.param in1=0.8 in2=1.65 in3=2.5 size=20m on1=0 on2=1 on3=0
.param lead_us=20 hold_us=150
.param edge=100n
.param up=\{lead_us*1e-6\} down=\{(lead_us+hold_us)*1e-6\}
.csparam lead_us=\{lead_us\}
.csparam hold_us=\{hold_us\}"}
C {devices/code_shown.sym} -1000 620 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice"}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set noaskquit
setplot new
set table = $curplot

* ---- cases ----
* s1 to s3 step the median of separated inputs at low, middle and high
* levels, t1 to t3 step a triple tie, and L steps a triple tie across the
* range, whose overshoot is read in mV
set names = ( s1 s2 s3 t1 t2 t3 L )
compose in1_level values 0.8   0.8   0.8   0.9   1.65  2.4   0.9
compose in2_level values 0.9   1.65  2.4   0.9   1.65  2.4   0.9
compose in3_level values 2.5   2.5   2.5   0.9   1.65  2.4   0.9
compose all_three values 0     0     0     1     1     1     1
compose step_v    values 0.02  0.02  0.02  0.02  0.02  0.02  1.5
compose hold      values 150   150   150   150   150   150   500

let overshoot_pct = -1
let settle_us = -1
let large_overshoot_mv = -1

let index = 0
foreach case $names
  setplot $table
  let value = in1_level[index]
  alterparam in1 = $&value
  let value = in2_level[index]
  alterparam in2 = $&value
  let value = in3_level[index]
  alterparam in3 = $&value
  let value = step_v[index]
  alterparam size = $&value
  let value = all_three[index]
  alterparam on1 = $&value
  alterparam on3 = $&value
  let value = hold[index]
  alterparam hold_us = $&value
  reset

  let start = lead_us * 1u
  let back = start + hold[index] * 1u
  let stop = back + hold[index] * 1u
  let quarter = step_v[index] / 4
  let large_case = step_v[index] gt 0.1
  set start = $&start
  set back = $&back
  set stop = $&stop
  set quarter = $&quarter
  set large_case = $&large_case
  tran 0.2u $stop 0 0.2u
  set tranplot = $curplot

* A transient cut short keeps its partial plot, so its end is checked.
  let last = time[length(time) - 1]
  if last lt $stop - 1n
    echo step: $case transient ended at $&last before $stop
    quit 1
  end

* ---- both edges on the transient's step grid ----
  linearize v(out)
  set gridplot = $curplot
  let points = length(time)
  let grid = time[1] - time[0]
  let first = floor($start / grid + 0.5)
  let second = floor($back / grid + 0.5)
  let before = v(out)[first - 1]
  let high = v(out)[second - 1]
  let low = v(out)[points - 1]
  let rise = high - before
  let fall = high - low
  if rise lt $quarter or fall lt $quarter
    echo step: $case OUT moved $&rise V up and $&fall V down, under a quarter of the step
    quit 1
  end

  let inside_up = (time ge $start) * (time lt $back)
  let inside_down = time ge $back
  let peak_up = vecmax(v(out) * inside_up - 10 * (1 - inside_up)) - high
  let peak_down = low - vecmin(v(out) * inside_down + 10 * (1 - inside_down))

* 1 % settling, the last point of each edge outside its band
  let outside_up = inside_up * (abs(v(out) - high) gt 0.01 * rise)
  let outside_down = inside_down * (abs(v(out) - low) gt 0.01 * fall)
  let settled_up = (vecmax(outside_up * time) - $start) * 1e6
  let settled_down = (vecmax(outside_down * time) - $back) * 1e6
  let worst_pct = 100 * peak_up / rise
  if peak_down / fall gt peak_up / rise
    let worst_pct = 100 * peak_down / fall
  end
  let worst_us = settled_up
  if settled_down gt settled_up
    let worst_us = settled_down
  end
  let worst_mv = 1000 * peak_up
  if peak_down gt peak_up
    let worst_mv = 1000 * peak_down
  end
  set worst_pct = $&worst_pct
  set worst_us = $&worst_us
  set worst_mv = $&worst_mv
  setplot $table
  destroy $gridplot $tranplot

  if $large_case ne 0
    echo step_\{$case\}_overshoot_mv = $worst_mv
    let large_overshoot_mv = $worst_mv
  else
    echo step_\{$case\}_overshoot_pct = $worst_pct
    echo step_\{$case\}_settle_us = $worst_us
    if $worst_pct gt overshoot_pct
      let overshoot_pct = $worst_pct
    end
    if $worst_us gt settle_us
      let settle_us = $worst_us
    end
  end
  let index = index + 1
end

print overshoot_pct
print settle_us
print large_overshoot_mv
.endc"}
