# -----------------------------------------------------------------------------
# median_cell.tcl  layout of the median3 median cell
# -----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/median_cell.tcl

# ---- device sizes (um) ------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
set sizes [file join $root design params median3.tcl]
if {![file exists $sizes]} {
    puts stderr "median_cell.tcl: design/params/median3.tcl not found"
    exit 1
}
source $sizes

# ---- layout constants (um) --------------------------------------------------
set cell        median_cell
set grid        0.005
set tap         0.41      ;# guard ring width
set clear       1.0       ;# guard ring to device
set well_over   0.4       ;# n-well beyond the n-tap ring
set bus         0.4
set in_gap      1.5       ;# diffusion gap inside the input quad
set riser_space 0.6

# Offsets that follow from the generators' own rules.
set diff_cont   0.145     ;# gate edge to diffusion contact centre
set diff_end    0.29      ;# gate edge to diffusion edge
set strip_half  0.115     ;# half width of a source or drain metal1 strip
set poly_end    0.165     ;# poly contact centre to poly edge
set gate_over   0.13      ;# poly past the diffusion where there is no contact
array set gate_cont {n 0.275 p 0.32}

# ---- geometry helpers -------------------------------------------------------
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via1 with the extra metal enclosure on one axis. A horizontal via lays its
# metal1 along x and its metal2 along y, a vertical one the other way round.
proc via1 {x y {along h}} {
    if {$along eq "h"} {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# One straight piece of a tap ring: diffusion, li and metal1 over the whole
# piece, with the contact rows stopped short of the ends so that rows of
# crossing pieces never meet.
proc tap_piece {diff contact x1 y1 x2 y2} {
    global tap
    foreach layer [list $diff locali metal1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    set inset [expr {$tap + 0.25}]
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        set from [expr {min($x1, $x2) + $inset}]
        set to   [expr {max($x1, $x2) - $inset}]
        rect $contact $from [expr {$y - 0.085}] $to [expr {$y + 0.085}]
        rect viali    $from [expr {$y - 0.085}] $to [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set from [expr {min($y1, $y2) + $inset}]
        set to   [expr {max($y1, $y2) - $inset}]
        rect $contact [expr {$x - 0.085}] $from [expr {$x + 0.085}] $to
        rect viali    [expr {$x - 0.085}] $from [expr {$x + 0.085}] $to
    }
}

# Closed ring given by its outer edges.
proc tap_ring {diff contact left bottom right top} {
    global tap
    tap_piece $diff $contact $left $bottom $right [expr {$bottom + $tap}]
    tap_piece $diff $contact $left [expr {$top - $tap}] $right $top
    tap_piece $diff $contact $left $bottom [expr {$left + $tap}] $top
    tap_piece $diff $contact [expr {$right - $tap}] $bottom $right $top
}

# ---- devices ----------------------------------------------------------------
# Each device is drawn by the kit's generator into a cell of its own and placed
# with its gate centre at (x, y). The cells are flattened before writing.
proc device {name kind w l x y args} {
    global cell device_at gate_cont poly_end gate_over
    set model [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set parameters [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0] $args]
    set part ${cell}_[string tolower $name]
    cellname create $part
    load $part
    sky130::${model}_draw $parameters
    load ${cell}_placed

    # The generator centres the bounding box, not the gate, so a device with a
    # poly contact on one side only has its gate off the cell origin.
    set contacted [expr {$gate_cont($kind) + $poly_end}]
    set reach_top    [expr {[dict get $parameters topc] ? $contacted : $gate_over}]
    set reach_bottom [expr {[dict get $parameters botc] ? $contacted : $gate_over}]
    set origin_y [expr {$y + ($reach_top - $reach_bottom) / 2.0}]
    box values 0 0 0 0
    getcell $part child 0 0 parent [um $x] [um $origin_y]
    set device_at($name) [list $kind $w $l [on_grid $x] [on_grid $y]]
}

proc geometry {name} {
    global device_at
    return $device_at($name)
}

# Centre x of the source or drain strip on the given side.
proc strip {name side} {
    global diff_cont
    lassign [geometry $name] kind w l x y
    set offset [expr {$l / 2.0 + $diff_cont}]
    return [on_grid [expr {$side eq "left" ? $x - $offset : $x + $offset}]]
}

# End y of the strips (the diffusion edge) on the given side.
proc edge {name side} {
    lassign [geometry $name] kind w l x y
    return [on_grid [expr {$side eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}]]
}

# A point just inside the strip end, where a wire leaving the strip starts.
# The overlap absorbs the half-grid shift of one-sided devices.
proc inside {name side} {
    set overlap [expr {min(0.2, [lindex [geometry $name] 1] / 4.0)}]
    set end [edge $name $side]
    return [on_grid [expr {$side eq "top" ? $end - $overlap : $end + $overlap}]]
}

# Centre y of the poly contact on the given side.
proc gate {name side} {
    global gate_cont
    lassign [geometry $name] kind w l x y
    set offset [expr {$w / 2.0 + $gate_cont($kind)}]
    return [on_grid [expr {$side eq "top" ? $y + $offset : $y - $offset}]]
}

proc centre {name} {
    return [lindex [geometry $name] 3]
}

proc row {name} {
    return [lindex [geometry $name] 4]
}

# ---- build ------------------------------------------------------------------
proc build {} {
    global cell tap clear well_over bus in_gap riser_space
    global diff_end diff_cont strip_half poly_end gate_over gate_cont
    foreach size {w_in l_in w_load l_load w_bleed l_bleed w_clamp l_clamp
                  w_steer l_steer w_ptail w_stail l_tail w_switch l_switch} {
        global $size
    }

    cellname create ${cell}_placed
    load ${cell}_placed

    # ---- input quad ----
    set half_in   [expr {$l_in / 2.0 + $diff_end}]
    set pitch     [expr {2.0 * $half_in + $in_gap}]
    set quad_half [expr {$w_in / 2.0 + $gate_cont(n) + $poly_end}]
    set x0        [expr {$tap + $clear + $half_in}]
    set quad_y    [expr {$tap + $clear + $quad_half}]
    set inner_bottom [expr {$tap + $clear}]
    set inner_top    [expr {$quad_y + $quad_half}]
    set ring_top     [expr {$inner_top + $clear + $tap}]

    set names {DL P1A P2A P2B P1B DR}
    foreach name $names index {0 1 2 3 4 5} {
        set x [expr {$x0 + $index * $pitch}]
        switch -glob $name {
            P1* { set contacts {topc 1 botc 0} }
            P2* { set contacts {topc 0 botc 1} }
            default { set contacts {topc 1 botc 1} }
        }
        device $name n $w_in $l_in $x $quad_y {*}$contacts
    }

    # ---- tail, switch and steering columns ----
    set column_half [expr {max($l_tail, $l_steer, $l_switch) / 2.0 + $diff_end}]
    set middle_bar  [expr {[centre DR] + $half_in + $clear}]
    set col1        [expr {$middle_bar + $tap + $clear + $column_half}]
    set col2        [expr {$col1 + 2.0 * $column_half + 1.4}]
    set ring_right  [expr {$col2 + $column_half + $clear + $tap}]
    set tall_tail   [expr {max($w_ptail, $w_stail)}]

    set y_switch [expr {$inner_bottom + $gate_cont(n) + $poly_end + $w_switch / 2.0}]
    set y_tail   [expr {$y_switch + $w_switch / 2.0 + 1.5 + $gate_cont(n) + $poly_end + $tall_tail / 2.0}]
    set y_steer  [expr {$y_tail + $tall_tail / 2.0 + 1.5 + $w_steer / 2.0}]
    if {$y_steer + $w_steer / 2.0 + $gate_cont(n) + $poly_end > $inner_top} {
        error "the tail and steering columns are taller than the input quad"
    }

    # Narrow poly contacts on the tails leave room for the strips to pass.
    device XS1 n $w_steer  $l_steer  $col1 $y_steer  topc 1 botc 0
    device XS2 n $w_steer  $l_steer  $col2 $y_steer  topc 1 botc 0
    device XT1 n $w_ptail  $l_tail   $col1 $y_tail   topc 0 botc 1 polycov 40 viagate 40
    device XT2 n $w_stail  $l_tail   $col2 $y_tail   topc 0 botc 1 polycov 40 viagate 40
    device XE1 n $w_switch $l_switch $col1 $y_switch topc 0 botc 1
    device XE2 n $w_switch $l_switch $col2 $y_switch topc 0 botc 1

    # ---- p-tap guard ring, one bar between quad and columns ----
    tap_ring mvpsd mvpsc 0 0 $ring_right $ring_top
    tap_piece mvpsd mvpsc $middle_bar 0 [expr {$middle_bar + $tap}] $ring_top
    set bar_x [expr {$middle_bar + $tap / 2.0}]

    # ---- channel ----
    set track_a1 [expr {$ring_top + 0.65}]
    set track_a2 [expr {$track_a1 + 0.8}]
    set nring_bottom [expr {$track_a2 + 0.75}]

    # ---- loads, bleeds and clamp ----
    set half_bleed [expr {$l_bleed / 2.0 + $diff_end}]
    set half_load  [expr {$l_load / 2.0 + $diff_end}]
    set half_clamp [expr {$l_clamp / 2.0 + $diff_end}]
    set load_reach [expr {$w_load / 2.0 + $gate_cont(p) + $poly_end}]
    set a1_riser [strip P1B right]
    set a2_riser [on_grid [expr {([centre P2A] + [centre P2B]) / 2.0}]]

    # Slide the load block right until its risers clear those of the quad and
    # the steering pair by riser_space.
    set rising [list $a1_riser $a2_riser $col1 $col2]
    for {set shift 0.0} {$shift < 10.0} {set shift [expr {$shift + 0.1}]} {
        set nring_left [expr {$shift}]
        set x_bleed [expr {$nring_left + $tap + $clear + $half_bleed}]
        set x_load  [expr {$x_bleed + $half_bleed + 2.0 + $half_load}]
        set x_clamp [expr {$x_load + $half_load + 1.5 + $half_clamp}]
        set falling [list \
            [expr {$x_bleed + $l_bleed / 2.0 + $diff_cont}] [expr {$x_load - $l_load / 2.0 - $diff_cont}] \
            [expr {$x_clamp - $l_clamp / 2.0 - $diff_cont}] [expr {$x_clamp + $l_clamp / 2.0 + $diff_cont}]]
        set xs [lsort -real [concat $rising $falling]]
        set closest 100.0
        for {set index 1} {$index < [llength $xs]} {incr index} {
            set closest [expr {min($closest, [lindex $xs $index] - [lindex $xs [expr {$index - 1}]])}]
        }
        if {$closest >= $riser_space} {
            break
        }
    }
    if {$closest < $riser_space} {
        error "no place for the load block keeps the channel risers apart"
    }

    set nring_right [expr {$x_clamp + $half_clamp + $clear + $tap}]

    # The bleed gates face each other across one metal1 plate (PB), and the
    # clamp sits between the rows in a column of its own.
    set clamp_up   [expr {$w_clamp / 2.0 + $gate_cont(p) + $poly_end}]
    set clamp_down [expr {$w_clamp / 2.0 + $gate_over}]
    set row_pitch  [expr {max($w_bleed + 2.0 * $gate_cont(p) + 0.6, $w_load + 1.0, $clamp_up + $clamp_down + 1.0)}]
    set y_lower [expr {$nring_bottom + $tap + $clear + max($load_reach, $w_bleed / 2.0)}]
    set y_upper [expr {$y_lower + $row_pitch}]
    set y_clamp [expr {($y_lower + $y_upper) / 2.0}]
    set nring_top [expr {$y_upper + max($load_reach, $w_bleed / 2.0) + $clear + $tap}]

    device XB1 p $w_bleed $l_bleed $x_bleed $y_upper topc 0 botc 1
    device XB2 p $w_bleed $l_bleed $x_bleed $y_lower topc 1 botc 0
    device XL1 p $w_load  $l_load  $x_load  $y_upper topc 1 botc 0 polycov 50 viagate 50
    device XL2 p $w_load  $l_load  $x_load  $y_lower topc 0 botc 1 polycov 50 viagate 50
    device XC  p $w_clamp $l_clamp $x_clamp $y_clamp topc 1 botc 0

    # ---- n-well and n-tap guard ring ----
    rect nwell [expr {$nring_left - $well_over}] [expr {$nring_bottom - $well_over}] \
               [expr {$nring_right + $well_over}] [expr {$nring_top + $well_over}]
    tap_ring mvnsd mvnsc $nring_left $nring_bottom $nring_right $nring_top

    set left_edge  [expr {min(0.0, $nring_left - $well_over)}]
    set right_edge [expr {max($ring_right, $nring_right + $well_over)}]
    set bottom_edge 0.0

    # ---- dummies to VSS ----
    foreach name {DL DR} ring_x [list [expr {$tap / 2.0}] $bar_x] {
        set x [centre $name]
        rect metal1 [expr {[strip $name left] - $strip_half}] [expr {[gate $name bottom] - 0.115}] \
                    [expr {[strip $name right] + $strip_half}] [expr {[gate $name top] + 0.115}]
        hwire metal1 $ring_x $x $quad_y 1.0
    }

    # ---- quad drains and sources ----
    # A2 runs highest and rises in the middle, A1 rises beyond its right end,
    # so neither riser crosses the other bus.
    set y_a2 [on_grid [expr {$quad_y + $w_in / 4.0}]]
    set y_a1 [on_grid $quad_y]
    set y_tp [on_grid $y_tail]
    if {$y_tp > $y_a1 - 0.8 || $y_tp < [edge P1A bottom] + 0.3} {
        error "the tail source bus misses the input strips"
    }
    hwire metal2 [strip P2A right] [strip P2B left] $y_a2 $bus
    via1 [strip P2A right] $y_a2 v
    via1 [strip P2B left]  $y_a2 v

    hwire metal2 [strip P1A left] [strip P1B right] $y_a1 $bus
    via1 [strip P1A left]  $y_a1 v
    via1 [strip P1B right] $y_a1 v

    set tp_end [strip XT1 left]
    hwire metal2 [expr {[strip P1A right] - 0.18}] [expr {$tp_end + 0.18}] $y_tp $bus
    foreach {name side} {P1A right P2A left P2B right P1B left XT1 left} {
        via1 [strip $name $side] $y_tp v
    }

    # ---- quad gates ----
    set y_vk [gate P1A top]
    hwire metal1 [expr {[centre P1A] - $l_in / 2.0 + 0.02}] [expr {[centre P1B] + $l_in / 2.0 - 0.02}] $y_vk 0.23
    via1 [centre P1A] $y_vk h
    hwire metal2 $left_edge [centre P1A] $y_vk

    set y_out [gate P2A bottom]
    hwire metal1 [expr {[centre P2A] - $l_in / 2.0 + 0.02}] [expr {[centre P2B] + $l_in / 2.0 - 0.02}] $y_out 0.23
    via1 [centre P2A] $y_out h
    hwire metal2 $left_edge [centre P2A] $y_out

    # ---- steering pair ----
    hwire metal1 [strip XS1 right] [strip XS2 left] [row XS1]
    set y_jog [on_grid [expr {([edge XS2 bottom] + $y_tail + $tall_tail / 2.0) / 2.0}]]
    vwire metal1 [strip XS2 left] [inside XS2 bottom] $y_jog
    hwire metal1 [strip XT2 left] [strip XS2 left] $y_jog
    vwire metal1 [strip XT2 left] $y_jog [inside XT2 top]

    set y_dn [on_grid [expr {[row XS1] + $w_steer / 4.0}]]
    set y_up [on_grid [expr {[row XS2] - $w_steer / 4.0}]]
    via1 [strip XS1 left] $y_dn v
    hwire metal2 [strip XS1 left] $right_edge $y_dn
    via1 [strip XS2 right] $y_up v
    hwire metal2 [strip XS2 right] $right_edge $y_up

    # ---- tails and switches ----
    set y_nb1 [gate XT1 bottom]
    set y_nb2 [gate XT2 bottom]
    via1 [centre XT1] $y_nb1 h
    via1 [centre XT2] $y_nb2 h
    hwire metal2 [centre XT1] $right_edge $y_nb1
    vwire metal2 [centre XT2] $y_nb1 $y_nb2

    set y_switch_jog [on_grid [expr {[edge XE1 top] + 0.75}]]
    foreach {tail switch switch_side} {XT1 XE1 right XT2 XE2 left} {
        vwire metal1 [strip $tail right] [inside $tail bottom] $y_switch_jog
        hwire metal1 [strip $switch $switch_side] [strip $tail right] $y_switch_jog
        vwire metal1 [strip $switch $switch_side] $y_switch_jog [inside $switch top]
    }
    hwire metal1 $bar_x [strip XE1 left] [row XE1]
    hwire metal1 [strip XE2 right] [expr {$ring_right - $tap / 2.0}] [row XE2]

    set y_en [gate XE1 bottom]
    set x_en [on_grid [expr {($col1 + $col2) / 2.0}]]
    hwire metal1 [expr {$col1 - $l_switch / 2.0 + 0.02}] [expr {$col2 + $l_switch / 2.0 - 0.02}] $y_en 0.23
    via1 $x_en $y_en h
    vwire metal2 $x_en $bottom_edge $y_en

    # ---- loads and bleeds ----
    set pb_half [expr {$l_bleed / 2.0 - 0.02}]
    rect metal1 [expr {$x_bleed - $pb_half}] [expr {[gate XB2 top] - 0.115}] \
                [expr {$x_bleed + $pb_half}] [expr {[gate XB1 bottom] + 0.115}]
    set x_pb [on_grid [expr {$x_bleed - $l_bleed / 4.0}]]
    via1 $x_pb $y_clamp h
    hwire metal2 $left_edge $x_pb $y_clamp

    foreach name {XB1 XB2} {
        hwire metal1 [expr {$nring_left + $tap / 2.0}] [strip $name left] [row $name]
    }
    hwire metal1 [strip XB1 right] [strip XL1 left] [row XL1]
    hwire metal1 [strip XB2 right] [strip XL2 left] [row XL2]

    # Diode connection: the gate contact is joined to the drain strip over its end.
    set tie_right [centre XL1]
    rect metal1 [expr {[strip XL1 left] - $strip_half}] [expr {[edge XL1 top] - 0.2}] \
                $tie_right [expr {[gate XL1 top] + 0.115}]
    rect metal1 [expr {[strip XL2 left] - $strip_half}] [expr {[edge XL2 bottom] + 0.2}] \
                $tie_right [expr {[gate XL2 bottom] - 0.115}]
    vwire metal1 [strip XL1 right] [inside XL1 top] [expr {$nring_top - $tap / 2.0}]
    vwire metal1 [strip XL2 right] [expr {$nring_bottom + $tap / 2.0}] [inside XL2 bottom]

    # ---- clamp ----
    set y_vcl [gate XC top]
    via1 [centre XC] $y_vcl h
    hwire metal2 [centre XC] $right_edge $y_vcl

    # ---- A1 and A2 through the channel ----
    # Each riser is {x y via}: loads come down, the quad and steering pair go up.
    set risers_a1 [list \
        [list [strip XB1 right] $y_upper v] [list [strip XC left] $y_clamp v] \
        [list $a1_riser $y_a1 none]         [list $col1 [gate XS1 top] h]]
    set risers_a2 [list \
        [list [strip XL2 left] $y_lower v]  [list [strip XC right] $y_clamp v] \
        [list $a2_riser $y_a2 none]         [list $col2 [gate XS2 top] h]]

    foreach track [list $track_a1 $track_a2] risers [list $risers_a1 $risers_a2] {
        set ends {}
        foreach riser $risers {
            lassign $riser x y along
            if {$along ne "none"} {
                via1 $x $y $along
            }
            vwire metal2 $x $y $track
            via1 $x $track h
            lappend ends $x
        }
        hwire metal1 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] \
                     [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] $track
    }

    # ---- flatten ----
    select top cell
    flatten $cell
    load $cell

    # ---- ports ----
    set edge_pin 0.5
    set ports [list \
        VK   metal2 $left_edge $y_vk \
        OUT  metal2 $left_edge $y_out \
        UP   metal2 $right_edge $y_up \
        DN   metal2 $right_edge $y_dn \
        NB   metal2 $right_edge $y_nb1 \
        PB   metal2 $left_edge $y_clamp \
        VCL  metal2 $right_edge $y_vcl \
        EN   metal2 $x_en $bottom_edge \
        VDD  metal1 [expr {($nring_left + $nring_right) / 2.0}] [expr {$nring_top - $tap / 2.0}] \
        VSS  metal1 [expr {$ring_right / 2.0}] [expr {$tap / 2.0}]]
    set index 0
    foreach {name layer x y} $ports {
        incr index
        if {$x == $left_edge} {
            set box [list $x [expr {$y - 0.15}] [expr {$x + $edge_pin}] [expr {$y + 0.15}]]
        } elseif {$x == $right_edge} {
            set box [list [expr {$x - $edge_pin}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]]
        } elseif {$y == $bottom_edge} {
            set box [list [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $edge_pin}]]
        } else {
            set box [list [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]]
        }
        lassign $box x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $index
        if {$name in {VDD VSS}} {
            port use [expr {$name eq "VDD" ? "power" : "ground"}]
            port class bidirectional
        }
    }
}

# ---- check and write --------------------------------------------------------
proc check_and_write {} {
    global cell root
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    set scale [cif scale out]
    foreach {why boxes} [drc listall why] {
        puts stderr "DRC: $why ([llength $boxes])"
        foreach place [lrange $boxes 0 9] {
            puts stderr "    at [lmap value $place {format %.3f [expr {$value * $scale}]}]"
        }
        incr count [llength $boxes]
    }
    if {$count > 0} {
        error "$count Magic DRC errors in $cell"
    }

    select top cell
    set size [box size]
    puts [format "%s: %.2f um by %.2f um" $cell \
        [expr {[lindex $size 0] * [cif scale out]}] \
        [expr {[lindex $size 1] * [cif scale out]}]]

    file mkdir [file join $root build gds] [file join $root build mag]
    set gds [file join $root build gds $cell.gds]
    gds write $gds
    save [file join $root build mag $cell.mag]
    if {![file exists $gds]} {
        error "$gds was not written"
    }
}

if {[catch {build; check_and_write} problem]} {
    puts stderr "median_cell.tcl: $problem"
    exit 1
}
quit -noprompt
