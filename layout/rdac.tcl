# ============================================================================
# rdac.tcl                     drawn 6-bit string DAC, Magic batch script
# ============================================================================
# Run from the project root (make layout). Coordinates are in um.

source layout/common.tcl
set work_dir build/layout/rdac
file mkdir $work_dir
cd $work_dir

load rdac -force
snap internal

set rpo sky130_fd_pr__res_high_po_2p85

# ================================================================ floorplan
# Eight string rows of eight units each, the string turning at the row
# ends, so row r holds taps 8r to 8r+8 (one input of every stage-1 mux).
# Below each row stands its strip of nine transmission gates, one under
# every junction, all switched by m_r and mb_r. The nine lines run up the
# junction columns on metal3, two tracks a column, and the two stage-2
# strips sit below row 0.
set unit_l      5.7
set unit_span   9.86
set pitch       11.5
set row_pitch   12.8
set rows        8
set x_first     28.2

# Junction columns: x of column j, the middle of the gap between two units
proc column_x {j} {
    global x_first pitch
    return [expr {$x_first + $j * $pitch}]
}
proc row_y {r} {
    global row_pitch
    return [expr {$r * $row_pitch}]
}

# Unit lengths by string unit, all equal
set unit_length [dict create]
for {set unit 0} {$unit < 64} {incr unit} {
    dict set unit_length $unit $unit_l
}

# ---------------------------------------------------------------- units
# Each unit is turned so that its body runs along the row, and is held at
# its junction nearer the middle of the row, so that the rest of the row
# keeps its place whatever the unit's length.
proc place_unit {name length nets edge side y} {
    global rpo grid devices
    box 0 0 0 0
    magic::gencell sky130::$rpo $name l $length w 2.85 nx 1 m 1 guard 0
    select cell $name
    clockwise 90
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) * $grid}]
    set x1 [expr {$side eq "left" ? $edge : $edge - $width}]
    set x_int [expr {round($x1 / $grid)}]
    set y_int [expr {round(($y - ($ury - $lly) * $grid / 2.0) / $grid)}]
    move e [expr {$x_int - $llx}]
    move n [expr {$y_int - $lly}]
    select clear
    dict set devices $name [list $rpo [list l $length] $nets {}]
    return [list [expr {$x_int * $grid}] [expr {$x_int * $grid + $width}]]
}

set gap [expr {$pitch - $unit_span}]
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    set spans {}
    foreach slot {1 2 3 4 5 6 7 8} {
        # Even rows run left to right, odd rows right to left.
        if {$r % 2 == 0} {
            set unit [expr {8 * $r + $slot - 1}]
            set nets [list tap$unit tap[expr {$unit + 1}]]
        } else {
            set unit [expr {8 * $r + 8 - $slot}]
            set nets [list tap[expr {$unit + 1}] tap$unit]
        }
        if {$slot <= 4} {
            set span [place_unit R$unit [dict get $unit_length $unit] $nets \
                [expr {[column_x $slot] - $gap / 2}] right $y]
        } else {
            set span [place_unit R$unit [dict get $unit_length $unit] $nets \
                [expr {[column_x [expr {$slot - 1}]] + $gap / 2}] left $y]
        }
        lappend spans $span
    }

    # Dummies at both row ends, one gap beyond the end units
    set left [expr {[lindex $spans 0 0] - $gap}]
    set right [expr {[lindex $spans end 1] + $gap}]
    place_unit RDL$r $unit_l {vss vss} $left right $y
    place_unit RDR$r $unit_l {vss vss} $right left $y
}

# ---------------------------------------------------------------- gate strips
# A gate is the nfet left of its junction and the pfet right of it, drains
# (the tap) on the left columns and sources (the line) on the right ones.
set gate_gap 1.6
set device_drop 5.235

proc place_gate {name x y} {
    global nmos pmos gate_gap device_drop
    set centre [expr {$y - $device_drop}]
    place ${name}N $nmos {w 2 l 0.5 nf 1} {in s out vss} \
        [expr {$x - $gate_gap / 2 - 2.78}] [expr {$centre - 2.135}]
    place ${name}P $pmos {w 2 l 0.5 nf 1} {in sb out vdda} \
        [expr {$x + $gate_gap / 2}] [expr {$centre - 2.31}]
}

for {set r 0} {$r < $rows} {incr r} {
    for {set j 0} {$j <= 8} {incr j} {
        place_gate G${r}_$j [column_x $j] [row_y $r]
    }
}

# Stage 2: the high strip, then the low strip, each gate on the column of
# the line it takes
set high_y [expr {-1 * $row_pitch}]
set low_y  [expr {-2 * $row_pitch}]
for {set c 1} {$c <= 8} {incr c} {
    place_gate H$c [column_x $c] $high_y
}
for {set c 0} {$c <= 7} {incr c} {
    place_gate L$c [column_x $c] $low_y
}

proc refresh {} {
    global uses
    writeall force
    set uses [lindex [read_mag rdac.mag] 1]
}
refresh

# ================================================================ wiring
# Metal1 and metal2 stay inside a row and its strip, metal3 runs up the
# columns and the buses, and metal4 carries the straps and the tracks
# below the array.
set bus_x [dict create vss 0.6 vdda 1.8]
foreach bit {0 1 2 3 4 5 6 7} {
    dict set bus_x m$bit  [expr {2.8 + 0.9 * $bit}]
    dict set bus_x mb$bit [expr {10.0 + 0.9 * $bit}]
}
set bus_top [dict create]
proc bus_to {net y} {
    global bus_x bus_top
    set x [dict get $bus_x $net]
    via2_at $net $x $y
    if {![dict exists $bus_top $net] || [dict get $bus_top $net] < $y} {
        dict set bus_top $net $y
    }
}

# ---------------------------------------------------------------- junctions
# Heads are read back from the units. Every junction gets its metal1, the
# tap leaves it on metal2 below the middle, and a turn or a reference
# leaves it above.
proc heads {name} {
    set rects [rects_of $name {metal1}]
    lassign [extent_of $rects] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set left {}; set right {}
    foreach rect $rects {
        if {[lindex $rect 2] < $middle} { lappend left $rect } else { lappend right $rect }
    }
    return [list [extent_of $left] [extent_of $right]]
}

proc tap_net {r j} {
    set tap [expr {$r % 2 == 0 ? 8 * $r + $j : 8 * $r + 8 - $j}]
    if {$tap == 0} { return vrefl }
    if {$tap == 64} { return vrefh }
    return tap$tap
}

set tap_drop 0.6
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    set names {}
    foreach slot {1 2 3 4 5 6 7 8} {
        set unit [expr {$r % 2 == 0 ? 8 * $r + $slot - 1 : 8 * $r + 8 - $slot}]
        lappend names R$unit
    }
    for {set j 0} {$j <= 8} {incr j} {
        set net [tap_net $r $j]
        set x [column_x $j]
        if {$j == 0 || $j == 8} {
            set end [expr {$j == 0 ? 0 : 7}]
            lassign [lindex [heads [lindex $names $end]] [expr {$j == 0 ? 0 : 1}]] x1 y1 x2 y2
            shape metal1 $net [expr {min($x1, $x - 0.3)}] $y1 [expr {max($x2, $x + 0.3)}] $y2
        } else {
            lassign [lindex [heads [lindex $names [expr {$j - 1}]]] 1] x1 y1
            lassign [lindex [heads [lindex $names $j]] 0] - - x2 y2
            shape metal1 $net $x1 $y1 $x2 $y2
        }
        via1_at $net $x [expr {$y - $tap_drop}]
    }

    # Dummies: both heads joined by metal1 along the top edge, the outer
    # one down to the vss rail of the strip below. A via1 over a head's
    # contact leaves it open, so the heads are reached on metal1 only.
    foreach name [list RDL$r RDR$r] outer {0 1} {
        lassign [heads $name] left right
        lassign [middle $left] lx
        lassign [middle $right] rx
        set top [lindex $left 3]
        shape metal1 vss [lindex $left 0] [expr {$top - 0.4}] [lindex $right 2] $top
        set x [expr {$outer ? $rx : $lx}]
        set rail [expr {$y - $device_drop - 2.31 - 0.6}]
        vwire metal1 vss $x $y $rail 0.23
        via1_at vss $x $rail
    }
}

# ---------------------------------------------------------------- turns
# Row r ends where row r+1 starts, on column 8 for even rows and column 0
# for odd ones. The turn runs up the column's middle on metal3.
for {set r 0} {$r < $rows - 1} {incr r} {
    set j [expr {$r % 2 == 0 ? 8 : 0}]
    set net [tap_net $r $j]
    set x [column_x $j]
    foreach y [list [row_y $r] [row_y [expr {$r + 1}]]] {
        via1_at $net $x [expr {$y + $tap_drop}]
        via2_at $net $x [expr {$y + $tap_drop}]
    }
    vwire metal3 $net $x [expr {[row_y $r] + $tap_drop}] [expr {[row_y [expr {$r + 1}]] + $tap_drop}] $riser_w
}

# The string ends leave on metal4 to the left edge.
foreach {net r} [list vrefl 0 vrefh [expr {$rows - 1}]] {
    set x [column_x 0]
    set y [expr {[row_y $r] + $tap_drop}]
    via1_at $net $x $y
    via2_at $net $x $y
    via3_at $net $x $y
    reach $net $y $x
    reach $net $y 0.3
}

# ---------------------------------------------------------------- gate pins
# The drains of both devices join on metal2 near the top of their columns
# and the sources near the bottom, so the two lines pass over the other
# net's column without a via.
proc gate_pins {name in out} {
    set n [lsort -real -index 0 [rects_of ${name}N {mvndiffc}]]
    set p [lsort -real -index 0 [rects_of ${name}P {mvpdiffc}]]
    set top 1e9; set bottom -1e9
    foreach column [concat $n $p] {
        set top [expr {min($top, [lindex $column 3])}]
        set bottom [expr {max($bottom, [lindex $column 1])}]
    }
    set y_in [expr {$top - 0.3}]
    set y_out [expr {$bottom + 0.3}]
    set xs {}
    foreach column [list [lindex $n 0] [lindex $p 0] [lindex $n 1] [lindex $p 1]] {
        lappend xs [lindex [middle $column] 0]
    }
    lassign $xs n_in p_in n_out p_out
    via1_at $in $n_in $y_in
    via1_at $in $p_in $y_in
    hwire metal2 $in $y_in $n_in $p_in 0.4
    via1_at $out $n_out $y_out
    via1_at $out $p_out $y_out
    hwire metal2 $out $y_out $n_out $p_out 0.4
    return [list $y_in $y_out]
}

# The guard ring's metal1 side drops on metal1 to its supply rail.
proc ring_drop {name net y_rail} {
    lassign [tap_pin $name $net rail] y x
    lassign [extent $name] x1 y1 x2 y2
    vwire metal1 $net $x [expr {($y1 + $y2) / 2}] $y_rail 0.23
    via1_at $net $x $y_rail
}

proc strip_bottom {y} {
    global device_drop
    return [expr {$y - $device_drop - 2.31}]
}

# ---------------------------------------------------------------- stage 1
# Each strip has four rails below its gates: vss, m_r, mb_r and vdda. An
# even row's gate on column j feeds line j on the column's left track, an
# odd row's feeds line 8-j on the right one (column 4 has one track).
set rail_end [expr {[column_x 8] + 10.4}]
set track_span [dict create]
proc on_track {column side y} {
    widen track_span [list $column $side] $y
}
proc track_x {column side} {
    return [expr {[column_x $column] + ($side eq "left" ? -1.0 : 1.0)}]
}
proc line_of {column side} {
    return line[expr {$side eq "left" ? $column : 8 - $column}]
}

for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    set bottom [strip_bottom $y]
    set rail [dict create vss [expr {$bottom - 0.6}] m$r [expr {$bottom - 1.4}] \
        mb$r [expr {$bottom - 2.2}] vdda [expr {$bottom - 3.0}]]
    dict for {net y_rail} $rail {
        hwire metal2 $net $y_rail [dict get $bus_x $net] $rail_end 0.4
        bus_to $net $y_rail
    }
    for {set j 0} {$j <= 8} {incr j} {
        set x [column_x $j]
        set tap [tap_net $r $j]
        set side [expr {$r % 2 == 0 || $j == 4 ? "left" : "right"}]
        set line [line_of $j $side]
        lassign [gate_pins G${r}_$j $tap $line] y_in y_out
        vwire metal2 $tap $x [expr {$y - $tap_drop}] $y_in 0.4
        via2_at $line [track_x $j $side] $y_out
        on_track $j $side $y_out
        gate_pin G${r}_${j}N s [dict get $rail m$r]
        gate_pin G${r}_${j}P sb [dict get $rail mb$r]
        ring_drop G${r}_${j}N vss [dict get $rail vss]
        ring_drop G${r}_${j}P vdda [dict get $rail vdda]
    }
}

# ---------------------------------------------------------------- stage 2
# Both strips take their lines from the columns' left tracks. Outputs and
# gates drop on metal3 to the tracks below the low strip. The high strip's
# gate risers step out by 0.9 um and its output takes the column's middle,
# so that they pass the low strip's own risers.
set track_y [dict create vl 0 vh 1]
set order 2
foreach bit {0 1 2 3 4 5 6 7} {
    dict set track_y l$bit $order
    dict set track_y lb$bit [expr {$order + 1}]
    incr order 2
}
set tracks_top [expr {[strip_bottom $low_y] - 3.4}]
proc ty {net} {
    global track_y tracks_top
    return [expr {$tracks_top - 0.9 * [dict get $track_y $net]}]
}

foreach {strip y columns output step} [list H $high_y {1 2 3 4 5 6 7 8} vh 0.9 L $low_y {0 1 2 3 4 5 6 7} vl 0.0] {
    set bottom [strip_bottom $y]
    set y_pad [expr {$bottom - 0.6}]
    foreach {net y_rail} [list vss [expr {$bottom - 1.8}] vdda [expr {$bottom - 2.6}]] {
        hwire metal2 $net $y_rail [dict get $bus_x $net] $rail_end 0.4
        bus_to $net $y_rail
        dict set rail $net $y_rail
    }
    foreach c $columns {
        set x [column_x $c]
        set bit [expr {$strip eq "H" ? $c - 1 : $c}]
        lassign [gate_pins $strip$c line$c $output] y_in y_out
        via2_at line$c [track_x $c left] $y_in
        on_track $c left $y_in
        set x_out [expr {$strip eq "H" ? $x : $x + 1.0}]
        riser $output $x_out $y_out [ty $output]

        foreach {device gate net sign} [list N s l$bit -1 P sb lb$bit 1] {
            lassign [gate_pin $strip$c$device $gate $y_pad] - x_gate
            if {$step > 0} {
                set x_riser [expr {$x_gate + $sign * $step}]
                hwire metal2 $net $y_pad $x_gate $x_riser 0.4
                riser $net $x_riser $y_pad [ty $net]
            } else {
                vwire metal2 $net $x_gate $y_pad [expr {$y_pad - 0.5}] 0.4
                riser $net $x_gate [expr {$y_pad - 0.5}] [ty $net]
            }
        }
        ring_drop $strip${c}N vss [dict get $rail vss]
        ring_drop $strip${c}P vdda [dict get $rail vdda]
    }
}

# ---------------------------------------------------------------- lines
# Line k runs on the left track of column k and the right track of column
# 8-k, and the two join on a metal4 strap above the top row.
set strap_base [expr {[row_y [expr {$rows - 1}]] + 3.0}]
for {set k 0} {$k <= 8} {incr k} {
    if {$k == 4} { continue }
    set y [expr {$strap_base + 0.9 * $k}]
    on_track $k left $y
    on_track [expr {8 - $k}] right $y
    foreach {column side} [list $k left [expr {8 - $k}] right] {
        via3_at line$k [track_x $column $side] $y
        reach line$k $y [track_x $column $side]
    }
}
dict for {key span} $track_span {
    lassign $key column side
    lassign $span y1 y2
    vwire metal3 [line_of $column $side] [track_x $column $side] $y1 $y2 0.4
}

# ---------------------------------------------------------------- buses
# Supplies and stage-1 selects come up the left edge on metal3 from the
# bottom, where they are labelled. The stage-2 selects run to the left
# edge, and vh and vl end at the last gate that they take.
set bus_bottom [expr {[ty lb7] - 1.0}]
dict for {net x} $bus_x {
    vwire metal3 $net $x $bus_bottom [dict get $bus_top $net] [expr {$net in {vss vdda} ? 0.6 : 0.4}]
}
dict for {net order} $track_y {
    if {$net ni {vh vl}} { reach $net [ty $net] 0.3 }
}
dict for {key span} $tracks {
    lassign $key net y
    lassign $span x1 x2
    hwire metal4 $net $y $x1 $x2 $track_w
}

# ---------------------------------------------------------------- paint
paint_shapes

# ---------------------------------------------------------------- labels
# Ports are labelled in the order of the schematic's subcircuit.
set ports [list vrefh vrefl]
foreach prefix {m mb l lb} {
    foreach bit {0 1 2 3 4 5 6 7} { lappend ports $prefix$bit }
}
lappend ports vh vl vdda vss
foreach net $ports {
    if {[dict exists $bus_x $net]} {
        label_at $net [dict get $bus_x $net] [expr {$bus_bottom + 0.3}] 1 metal3
    } elseif {$net in {vrefh vrefl}} {
        set r [expr {$net eq "vrefl" ? 0 : $rows - 1}]
        label_at $net 0.6 [expr {[row_y $r] + $tap_drop}] 1
    } elseif {$net in {vh vl}} {
        lassign [dict get $tracks [list $net [ty $net]]] x1 x2
        label_at $net [expr {$x2 - 0.3}] [ty $net] 1
    } else {
        label_at $net 0.6 [ty $net] 1
    }
}

# Inner nets carry the schematic's names, so that benches can probe the
# taps and lines of the extracted DAC.
for {set r 0} {$r < $rows} {incr r} {
    for {set j 0} {$j <= 8} {incr j} {
        set net [tap_net $r $j]
        if {$net in {vrefl vrefh}} { continue }
        if {($r % 2 == 0 && $j == 8) || ($r % 2 == 1 && $j == 0)} { continue }
        label_at $net [column_x $j] [row_y $r] 0 metal1
    }
}
for {set k 0} {$k <= 8} {incr k} {
    label_at line$k [track_x $k left] [expr {[row_y 0] - 1.0}] 0 metal3
}

write_cell rdac
quit -noprompt
