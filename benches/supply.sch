v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* supply.sch  supply current testbench of the cluster
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supply current of median3 and defect_cmp, enabled over the static triples
and through the start-up in the recommended enable order} -1000 -340 0 0 0.6 0.6 {}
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
C {devices/vsource.sym} -1000 200 0 0 {name=VEN value="PWL(0 \{vdd*awake\} \{rise\} \{vdd*awake\} \{rise+edge\} \{vdd\})"}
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
C {devices/vsource.sym} 720 120 0 0 {name=VENC value="PWL(0 \{vdd*compare*awake\} \{compare_rise\} \{vdd*compare*awake\} \{compare_rise+edge\} \{vdd*compare\})"}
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

* window of each start-up case after the enable edge
.param window_us=300 enable_us=2
.param edge=100n

.csparam window_us=\{window_us\}
.csparam enable_us=\{enable_us\}

* State set by the control block. The operating points have both blocks
* enabled. The start-up runs raise EN of median3 at enable_us and that of
* defect_cmp order_us later, the recommended order, after the boost of
* median3 has ended on its timer. Raised 100 us after median3, defect_cmp
* added its 45 nA to the boost and read up to 257 nA at tt. IREF stays on
* while EN is low, as in the start-up bench, so that each case repeats it.
.param in1=0.8 in2=2.4 in3=2.5 out_start=2.4
.param awake=1 compare=1 cold=0 order_us=200
.param rise=\{enable_us*1e-6\}
.param compare_rise=\{(enable_us+order_us)*1e-6\}
.param ptype_start=\{vdd*(1-cold)\}

* Gear and a tight tolerance keep the supply current from ringing.
.options method=gear reltol=1e-4"}
C {devices/code_shown.sym} -1000 900 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice
.include ../design/params/defect_cmp.spice"}
C {devices/code_shown.sym} 300 320 0 0 {name=LINES only_toplevel=true
value="* ---- bias lines at enable -------------------------------------------------
* The drift states of the start-up bench, which only the transients use.
* ngspice can pass over a net that is not in the netlist with only a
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

* ---- both blocks enabled over the static triples ----
* triples (a b c) with b the median, four separated then four ties
compose a values 0.8   0.8   0.8   1.55    0.8   2.5   1.65  1.65
compose b values 1.65  0.9   2.4   1.65    0.8   2.5   1.65  1.65
compose c values 2.5   2.5   2.5   1.75    2.5   0.8   0.8   2.5

* orderings as indices into (a b c) for IN1 IN2 IN3
compose order1 values 0 0 1 1 2 2
compose order2 values 1 2 0 2 0 1
compose order3 values 2 1 2 0 1 0

let dc_max_na = -1
let triple = vector(3)

foreach case 0 1 2 3 4 5 6 7
  let triple[0] = a[$case]
  let triple[1] = b[$case]
  let triple[2] = c[$case]
  if $case lt 4
    set orders = ( 0 1 2 3 4 5 )
  else
    set orders = ( 0 1 4 )
  end

  foreach order $orders
    let in1 = triple[order1[$order]]
    let in2 = triple[order2[$order]]
    let in3 = triple[order3[$order]]
    set v1 = $&in1
    set v2 = $&in2
    set v3 = $&in3
    alter vin1 dc = $v1
    alter vin2 dc = $v2
    alter vin3 dc = $v3

    unset current
    op
    let drawn = -i(vsup) * 1e9
    set current = $&drawn
    setplot $table

* a failed op leaves no vsup current and current unset, and must end the run
    if $?current eq 0
      echo supply: no operating point at $v1 $v2 $v3
      quit 1
    end
    echo in $v1 $v2 $v3 supply $current nA
    if $current gt dc_max_na
      let dc_max_na = $current
    end
  end
end

* ---- start-up in the recommended order ----
* cases of the start-up bench, c3 cold supply, c4 a new median, c5 three
* equal inputs
set names = ( c3 c4u c4d c5u c5d )
compose in1       values 0.8   0.8   0.8   2.4   0.9
compose in2       values 2.4   2.4   0.9   2.4   0.9
compose in3       values 2.5   2.5   2.5   2.4   0.9
compose out_start values 0     0.9   2.4   0.9   2.4
compose cold      values 1     0     0     0     0

* c3 and c5d draw the largest 1 us averages of this list at the five
* corners, defect_cmp included, and c4u and c5u come within 0.5 nA of them
* at tt and fs
set cases = ( c3 c5d )

let startup_max_na = -1
let runs = 0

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
    echo supply: unknown case $case
    quit 1
  end

  foreach column in1 in2 in3 out_start cold
    let value = \{$column\}[index]
    alterparam $column = $&value
  end
  alterparam awake = 0
  alterparam compare = 1
  reset

  let start = enable_us * 1e-6
  let stop = start + window_us * 1e-6
  set start = $&start
  set stop = $&stop
  let value = cold[index]
  set cold = $&value

* ---- transient over the window ----
  if $cold ne 0
    tran 0.1u $stop $start 1u uic
  else
    tran 0.1u $stop $start 1u
  end
  set tranplot = $curplot

* A transient cut short keeps its partial plot, so its end is checked.
  let last = time[length(time) - 1]
  if last lt $stop - 1n
    echo supply: $case transient ended at $&last before $stop
    quit 1
  end

* ---- running average over 1 us, ten points of the grid ----
  let charge = integ(-i(vsup))
  linearize charge
  set gridplot = $curplot
  let points = length(time)
  let span = 10
  let average = (charge[span, points - 1] - charge[0, points - 1 - span]) / 1u
  let supply = vecmax(average) * 1e9
  set supply = $&supply
  setplot $table
  destroy $gridplot $tranplot

  echo startup_\{$case\}_na = $supply
  let runs = runs + 1
  if $supply gt startup_max_na
    let startup_max_na = $supply
  end
end

if runs eq 0
  echo supply: the list holds no start-up case
  quit 1
end

let idd_na = dc_max_na
if startup_max_na gt idd_na
  let idd_na = startup_max_na
end
print dc_max_na
print startup_max_na
print idd_na
.endc"}
