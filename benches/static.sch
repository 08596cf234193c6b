v {xschem version=3.4.7 file_version=1.2
* -----------------------------------------------------------------------------
* static.sch  static median error testbench of median3
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {median3.sym} 300 -300 0 0 {name=XDUT}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l1 lab=IN1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l2 lab=IN2}
C {devices/lab_pin.sym} 200 -310 0 0 {name=l3 lab=IN3}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l7 lab=NBIAS}
C {devices/lab_pin.sym} 300 -410 1 0 {name=l8 lab=VDD}
C {devices/gnd.sym} 300 -190 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -500 -300 0 0 {name=VSUP value="DC \{vdd\}"}
N -500 -330 -500 -350 {lab=VDD}
C {devices/lab_pin.sym} -500 -350 1 0 {name=l10 lab=VDD}
C {devices/gnd.sym} -500 -270 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -350 -300 0 0 {name=VIN1 value="DC 0.8"}
N -350 -330 -350 -350 {lab=IN1}
C {devices/lab_pin.sym} -350 -350 1 0 {name=l12 lab=IN1}
C {devices/gnd.sym} -350 -270 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -200 -300 0 0 {name=VIN2 value="DC 1.65"}
N -200 -330 -200 -350 {lab=IN2}
C {devices/lab_pin.sym} -200 -350 1 0 {name=l14 lab=IN2}
C {devices/gnd.sym} -200 -270 0 0 {name=l15 lab=0}
C {devices/vsource.sym} -50 -300 0 0 {name=VIN3 value="DC 2.5"}
N -50 -330 -50 -350 {lab=IN3}
C {devices/lab_pin.sym} -50 -350 1 0 {name=l16 lab=IN3}
C {devices/gnd.sym} -50 -270 0 0 {name=l17 lab=0}
C {devices/isource.sym} -500 -80 0 0 {name=IREF value="20n"}
N -500 -110 -500 -130 {lab=VDD}
C {devices/lab_pin.sym} -500 -130 1 0 {name=l18 lab=VDD}
N -500 -50 -500 -30 {lab=IBIAS}
C {devices/lab_pin.sym} -500 -30 3 0 {name=l19 lab=IBIAS}
C {devices/capa.sym} 600 -80 0 0 {name=CL value="200f"}
N 600 -110 600 -130 {lab=OUT}
C {devices/lab_pin.sym} 600 -130 1 0 {name=l20 lab=OUT}
C {devices/gnd.sym} 600 -50 0 0 {name=l21 lab=0}
C {devices/code_shown.sym} -300 60 0 0 {name=SUPPLY only_toplevel=true place=header
value=".param vdd=3.3"}
C {devices/code_shown.sym} -300 140 0 0 {name=SIZES only_toplevel=true place=header
value=".include ../design/params/median3.spice"}
C {devices/code_shown.sym} 800 -700 0 0 {name=CONTROL only_toplevel=true
value=".control
set noaskquit
setplot new
set table = $curplot

* triples (a b c) with b the median, four separated then four ties
compose a values 0.8   0.8   0.8   1.55    0.8   2.5   1.65  1.65
compose b values 1.65  0.9   2.4   1.65    0.8   2.5   1.65  1.65
compose c values 2.5   2.5   2.5   1.75    2.5   0.8   0.8   2.5

* orderings as indices into (a b c) for IN1 IN2 IN3
compose order1 values 0 0 1 1 2 2
compose order2 values 1 2 0 2 0 1
compose order3 values 2 1 2 0 1 0

let error_mv = 0
let offset_mv = 0
let tie_error_mv = 0
let supply_na = 0
let triple = vector(3)

foreach case 0 1 2 3 4 5 6 7
  let triple[0] = a[$case]
  let triple[1] = b[$case]
  let triple[2] = c[$case]

* orderings 0 1 4 put the odd input of a tie on IN3, IN2 and IN1
  if $case lt 4
    set orders = ( 0 1 2 3 4 5 )
  else
    set orders = ( 0 1 4 )
  end

  foreach order $orders
    let in1 = triple[order1[$order]]
    let in2 = triple[order2[$order]]
    let in3 = triple[order3[$order]]
    let middle = triple[1]
    set v1 = $&in1
    set v2 = $&in2
    set v3 = $&in3
    set median = $&middle
    alter vin1 dc = $v1
    alter vin2 dc = $v2
    alter vin3 dc = $v3

    unset delta
    op
    let error = (v(out) - $median) * 1000
    let drawn = -i(vsup) * 1e9
    set delta = $&error
    set current = $&drawn
    setplot $table

* a failed op leaves no v(out) and delta unset, and must end the run
    if $?delta eq 0
      echo static: no operating point at $v1 $v2 $v3
      quit 1
    end
    let error = $delta
    echo in $v1 $v2 $v3 error $delta mV supply $current nA
    if $current gt supply_na
      let supply_na = $current
    end

    if $case lt 4
      if abs(error) gt error_mv
        let error_mv = abs(error)
      end
      if $case eq 0
        if $order eq 0
          let offset_mv = error
        end
      end
    else
      if abs(error) gt tie_error_mv
        let tie_error_mv = abs(error)
      end
    end
  end
end

print error_mv
print offset_mv
print tie_error_mv
print supply_na
.endc"}
