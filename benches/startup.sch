v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* startup.sch  start-up time testbench of median3
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Start-up of median3 after a power-down, from drifted bias lines and from a cold supply,
and the false flag of defect_cmp on a flat frame} -1000 -340 0 0 0.6 0.6 {}
C {median3.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -1000 20 0 0 {name=VSUP value="DC \{vdd\}"}
C {devices/lab_pin.sym} -1000 -10 1 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -1000 50 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -820 20 0 0 {name=VIN1 value="PWL(0 \{in1\} \{step_at\} \{in1\} \{step_at+edge\} \{in1+step\})"}
N -820 -10 -820 -50 {lab=IN1}
N -820 -50 -100 -50 {lab=IN1}
C {devices/lab_wire.sym} -160 -50 0 0 {name=l3 lab=IN1}
C {devices/gnd.sym} -820 50 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -600 20 0 0 {name=VIN2 value="PWL(0 \{in2\} \{step_at\} \{in2\} \{step_at+edge\} \{in2+step\})"}
N -600 -10 -600 -30 {lab=IN2}
N -600 -30 -100 -30 {lab=IN2}
C {devices/lab_wire.sym} -160 -30 0 0 {name=l5 lab=IN2}
C {devices/gnd.sym} -600 50 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -380 20 0 0 {name=VIN3 value="PWL(0 \{in3\} \{step_at\} \{in3\} \{step_at+edge\} \{in3+step\})"}
N -380 -10 -100 -10 {lab=IN3}
C {devices/lab_wire.sym} -160 -10 0 0 {name=l7 lab=IN3}
C {devices/gnd.sym} -380 50 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -1000 200 0 0 {name=VEN value="PWL(0 \{vdd*awake\} \{fall\} \{vdd*awake\} \{fall+edge\} 0 \{rise\} 0 \{rise+edge\} \{vdd\})"}
C {devices/lab_pin.sym} -1000 170 1 0 {name=l9 lab=EN}
C {devices/gnd.sym} -1000 230 0 0 {name=l10 lab=0}
N -100 30 -140 30 {lab=EN}
C {devices/lab_pin.sym} -140 30 0 0 {name=l11 lab=EN}
C {devices/isource.sym} -260 110 2 0 {name=IREF value="\{ibias\}"}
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
C {devices/bsource.sym} 300 200 0 0 {name=BMED VAR=V FUNC="max(min(v(IN1), v(IN2)), min(max(v(IN1), v(IN2)), v(IN3)))"}
N 300 170 300 150 {lab=MEDIAN}
N 300 150 360 150 {lab=MEDIAN}
C {devices/lab_pin.sym} 360 150 0 1 {name=l19 lab=MEDIAN}
C {devices/gnd.sym} 300 230 0 0 {name=l20 lab=0}
C {defect_cmp.sym} 900 0 0 0 {name=XCMP}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l21 lab=IN2}
C {devices/vsource.sym} 560 120 0 0 {name=VREFP value="DC \{refp\}"}
N 560 90 560 -10 {lab=REFP}
N 560 -10 800 -10 {lab=REFP}
C {devices/lab_wire.sym} 740 -10 0 0 {name=l22 lab=REFP}
C {devices/gnd.sym} 560 150 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 640 120 0 0 {name=VREFN value="DC \{refn\}"}
N 640 90 640 10 {lab=REFN}
N 640 10 800 10 {lab=REFN}
C {devices/lab_wire.sym} 740 10 0 0 {name=l24 lab=REFN}
C {devices/gnd.sym} 640 150 0 0 {name=l25 lab=0}
C {devices/vsource.sym} 720 120 0 0 {name=VENC value="PWL(0 0 \{compare_rise\} 0 \{compare_rise+edge\} \{vdd*compare\})"}
N 720 90 720 50 {lab=ENC}
N 720 50 800 50 {lab=ENC}
C {devices/lab_wire.sym} 770 50 0 0 {name=l26 lab=ENC}
C {devices/gnd.sym} 720 150 0 0 {name=l27 lab=0}
C {devices/lab_pin.sym} 900 -110 1 0 {name=l28 lab=VDD}
C {devices/gnd.sym} 900 110 0 0 {name=l29 lab=0}
N 1000 -30 1100 -30 {lab=FLAG}
C {devices/lab_wire.sym} 1050 -30 0 0 {name=l30 lab=FLAG}
C {devices/capa.sym} 1100 0 0 0 {name=CF value="\{cload\}"}
C {devices/gnd.sym} 1100 30 0 0 {name=l31 lab=0}
C {devices/code_shown.sym} -1000 320 0 0 {name=STIMULUS only_toplevel=true place=header
value=".param vdd=3.3
.param cload=200f ibias=20n

* window after the enable edge, step of case c6, all cases with full=1
.param window_us=300 step_us=30 full=0

* EN of case c1 is high from t = 0 and then low for the power-down. In
* every other case it rises at enable_us. While EN is low, IREF has no path
* and drives IBIAS to tens of volts, and that charge enters NBIAS as EN rises.
.param awake_us=300 powerdown_ms=100 enable_us=2
.param edge=100n

* defect_cmp reads a 100 mV threshold. In the recommended order its EN
* rises order_us after that of median3, at the start-up limit. The flag
* cases c7 and c8 run with flags=1.
.param refn=1.2 refp=1.3 order_us=100 flags=1

* The cases c9 to c13 and c17 to c21 with two inputs close together run
* with near=1, and the step case c6 with step_case=1.
.param near=1 step_case=1

.csparam full=\{full\}
.csparam flags=\{flags\}
.csparam near=\{near\}
.csparam step_case=\{step_case\}
.csparam window_us=\{window_us\}
.csparam step_us=\{step_us\}
.csparam awake_us=\{awake_us\}
.csparam powerdown_ms=\{powerdown_ms\}
.csparam enable_us=\{enable_us\}
.csparam order_us=\{order_us\}

* case being run, set by the control block
.param in1=0.8 in2=2.4 in3=2.5 step_mv=0 out_start=2.4
.param awake=0 cold=0 fall_us=1 rise_us=2
.param compare=0 ordered=0

* times and levels of the sources
.param fall=\{fall_us*1e-6\} rise=\{rise_us*1e-6\}
.param step_at=\{(rise_us+step_us)*1e-6\} step=\{step_mv*1e-3\}
.param ptype_start=\{vdd*(1-cold)\}
.param compare_rise=\{(rise_us+ordered*order_us)*1e-6\}

* Gear and a tight tolerance keep the supply current from ringing.
.options method=gear reltol=1e-4"}
C {devices/code_shown.sym} -1000 1000 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice
.include ../design/params/defect_cmp.spice"}
C {devices/code_shown.sym} 300 320 0 0 {name=LINES only_toplevel=true
value="* ---- bias lines at enable -------------------------------------------------
* Every net below is held at its drift state through the initial operating
* point and released at t = 0, before EN rises. Case c1 starts from the same
* state. ngspice can pass over a net that is not in the netlist with only a
* warning, so each name must match median3.

* n-type lines at 0 V
.ic v(NBIAS)=0
.ic v(xdut.nm)=0
.ic v(xdut.nba)=0
.ic v(xdut.nu)=0
.ic v(xdut.g)=0
.ic v(xdut.nd)=0
.ic v(xdut.ic)=0

* p-type lines at VDD, or at 0 V in the cold start
.ic v(xdut.pb)=\{ptype_start\}
.ic v(xdut.vcl)=\{ptype_start\}
.ic v(xdut.up)=\{ptype_start\}
.ic v(xdut.dn)=\{ptype_start\}
.ic v(xdut.pbst)=\{ptype_start\}
.ic v(xdut.ups)=\{ptype_start\}
.ic v(xdut.dns)=\{ptype_start\}
.ic v(xdut.e)=\{ptype_start\}
.ic v(xdut.gp)=\{ptype_start\}
.ic v(xdut.tm)=\{ptype_start\}
.ic v(xdut.idle)=\{ptype_start\}
.ic v(xdut.lv)=\{ptype_start\}

* ---- old median on OUT -----------------------------------------------------
.ic v(OUT)=\{out_start\}"}
C {devices/code_shown.sym} 1400 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set noaskquit
setplot new
set table = $curplot

* ---- cases ----
* c1 power-down of powerdown_ms, c2 drifted lines with OUT at the median,
* c3 cold supply, c4 a new median, c5 three equal inputs, c6 a 20 mV step,
* c7 and c8 a flat frame that defect_cmp must not flag, with its EN raised
* order_us after that of median3 in c7 and together with it in c8, c9 to c13
* two inputs 25 mV to 100 mV apart with the third away from them, c14 OUT
* above every input, full list only, c15 and c16 a long rise of OUT from
* 0 V with drifted lines, c17 to c21 OUT 50 mV to 100 mV from the median
* of two close inputs, where no assist fires
set names = ( c1 c2 c3 c4u c4d c5u c5d c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 )
compose in1       values 0.8   0.8   0.8   0.8   0.8   2.4   0.9   1.65  2.4   2.4   0.8   0.8   1.2   1.2   0.8   0.8   0.8   0.8   0.8   0.8   1.0   1.2   1.2
compose in2       values 2.4   2.4   2.4   2.4   0.9   2.4   0.9   1.65  2.4   2.4   0.85  0.85  1.225 1.275 0.9   1.475 2.4   2.45  2.45  2.4   1.5   1.225 1.225
compose in3       values 2.5   2.5   2.5   2.5   2.5   2.4   0.9   1.65  2.4   2.4   2.5   2.5   1.5   1.5   2.5   1.5   2.5   2.5   2.5   2.45  1.55  1.5   1.5
compose out_start values 2.4   2.4   0     0.9   2.4   0.9   2.4   1.65  0.9   0.9   2.4   0.9   0.9   0.9   2.5   2.5   0     0     2.4   2.35  1.45  1.325 1.125
compose cold      values 0     0     1     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0
compose awake     values 1     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0
compose step_mv   values 0     0     0     0     0     0     0     20    0     0     0     0     0     0     0     0     0     0     0     0     0     0     0
compose compare   values 0     0     0     0     0     0     0     0     1     1     0     0     0     0     0     0     0     0     0     0     0     0     0
compose ordered   values 0     0     0     0     0     0     0     0     1     0     0     0     0     0     0     0     0     0     0     0     0     0     0
compose counted   values 1     1     1     1     1     1     1     0     0     0     1     1     1     1     1     1     1     1     1     1     1     1     1

* ---- short list, run unless full is set ----
set cases = ( c3 c4u c4d c5u c5d c15 c16 )
if near ne 0
  set cases = ( $cases c9 c10 c11 c12 c13 c17 c18 c19 c20 c21 )
end
if step_case ne 0
  set cases = ( $cases c6 )
end
if flags ne 0
  set cases = ( $cases c7 c8 )
end
if full ne 0
  set cases = ( $names )
end

* The charge figure reads the first 100 us and the step must fall inside.
if window_us lt 100 or step_us le 0 or step_us ge window_us
  echo startup: window of $&window_us us with the step at $&step_us us
  quit 1
end

let settle_us = -1
let supply_max_na = -1
let charge_100us_pc = -1
let boost_overshoot_pct = 0
let flag_false_us = -1
let flag_together_us = -1
let runs = 0
let stepped = 0

foreach case $cases
  setplot $table

* ---- case stimulus ----
  let index = -1
  let position = 0
  foreach name $names
    strcmp differ $case $name
    if $differ eq 0
      let index = position
    end
    let position = position + 1
  end
  if index lt 0
    echo startup: unknown case $case
    quit 1
  end

  foreach column in1 in2 in3 out_start cold awake step_mv compare ordered
    let value = \{$column\}[index]
    alterparam $column = $&value
  end
  if awake[index] ne 0
    let fall = awake_us
    let rise = awake_us + powerdown_ms * 1000
  else
    let fall = enable_us / 2
    let rise = enable_us
  end
  alterparam fall_us = $&fall
  alterparam rise_us = $&rise
  reset

  let start = rise * 1e-6
  let stop = start + window_us * 1e-6
  let step_at = start + step_us * 1e-6
  let step_size = step_mv[index] * 1e-3
  set start = $&start
  set stop = $&stop
  set step_at = $&step_at
  set step_size = $&step_size
  let value = cold[index]
  set cold = $&value
  let value = counted[index]
  set counted = $&value
  let value = compare[index]
  set compare = $&value
  let value = ordered[index]
  set ordered = $&value

* ---- transient over the window ----
* The plot starts at the enable edge, so the charge is counted from there.
  if $cold ne 0
    tran 0.1u $stop $start 1u uic
  else
    tran 0.1u $stop $start 1u
  end
  set tranplot = $curplot

* A transient cut short keeps its partial plot, so its end is checked.
  let last = time[length(time) - 1]
  if last lt $stop - 1n
    echo startup: $case transient ended at $&last before $stop
    quit 1
  end

* Charge is integrated on the solver's own points and then put on the
* 0.1 us grid with OUT and the median.
  let charge = integ(-i(vsup))
  let half = v(vdd)[0] / 2
  set half = $&half
  linearize v(out) v(median) charge v(flag)
  set gridplot = $curplot
  let points = length(time)

* ---- settling ----
  let error = abs(v(out) - v(median))
  let outside = error gt 10m
  let k = vecmax(outside * vector(points))
  if outside[points - 1] ne 0
    echo startup: $case OUT is outside the band at the end of the window
    let settle = window_us
  else
    if vecmax(outside) eq 0
      let settle = 0
    else
      let cross = time[k] + (error[k] - 10m) / (error[k] - error[k + 1]) * (time[k + 1] - time[k])
      let settle = (cross - $start) * 1e6
    end
  end

* ---- supply ----
* running average over 1 us, ten points of the grid
  let span = 10
  let average = (charge[span, points - 1] - charge[0, points - 1 - span]) / 1u
  let supply = vecmax(average) * 1e9
  let early = (charge[1000] - charge[0]) * 1e12

* ---- overshoot after the step ----
  let after = time ge $step_at
  let final = v(out)[points - 1]
  let peak = vecmax(v(out) * after - 10 * (1 - after))
  let overshoot = 0
  if $step_size gt 0
    let overshoot = 100 * (peak - final) / $step_size
  end

* ---- false flag ----
* time for which OUT of defect_cmp is above half of VDD
  let high = v(flag) gt $half
  let flagged = integ(high)
  let flagged_us = flagged[points - 1] * 1e6

  set settle = $&settle
  set supply = $&supply
  set flagged = $&flagged_us
  set early = $&early
  set overshoot = $&overshoot
  setplot $table
  destroy $gridplot $tranplot

* ---- worst of the start-up cases ----
  if $counted ne 0
    echo settle_\{$case\}_us = $settle
    echo supply_\{$case\}_na = $supply
    let runs = runs + 1
    if $settle gt settle_us
      let settle_us = $settle
    end
    if $supply gt supply_max_na
      let supply_max_na = $supply
    end
    if $early gt charge_100us_pc
      let charge_100us_pc = $early
    end
  end
  if $step_size gt 0
    let stepped = 1
    let boost_overshoot_pct = $overshoot
  end
  if $compare ne 0
    if $ordered ne 0
      let flag_false_us = $flagged
    else
      let flag_together_us = $flagged
    end
  end
end

if runs eq 0
  echo startup: the list holds no start-up case
  quit 1
end
print settle_us
print supply_max_na
print charge_100us_pc
if stepped ne 0
  print boost_overshoot_pct
end
if flag_false_us ge 0
  print flag_false_us
end
if flag_together_us ge 0
  print flag_together_us
end
.endc"}
