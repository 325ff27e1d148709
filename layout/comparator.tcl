# ============================================================================
# comparator.tcl               drawn shared comparator, Magic batch script
# ============================================================================
# Run from the project root (make layout). Coordinates are in um. Every
# device stands in one row on y = 0 with its gate contacts at the bottom,
# and every net runs on its own metal4 track in the band below the row.
# Bulk taps rise on metal1 to the supply rails above the row.

source layout/common.tcl
set work_dir build/layout/comparator
file mkdir $work_dir
cd $work_dir

load comparator -force
snap internal

# Risers next to each other stand 0.8 um apart, so they are drawn narrower.
set riser_w 0.44
set via_pad 0.44

# ================================================================ row
# Devices are placed left to right, each one gap after the previous one.
# Wells need 2.1 um beside a PMOS. Nets are given as drain, gate, source
# and bulk, with the column and finger nets where they are not the default.
set row_x 0.0
set row_last ""
proc gap_after {name next} {
    global devices pmos
    set p [expr {[lindex [dict get $devices $name] 0] eq $pmos}]
    set q [expr {$next eq $pmos}]
    return [expr {$p || $q ? 2.1 : 0.8}]
}
proc put {name generator parameters nets {extra ""} {y 0.0} {space ""}} {
    global row_x row_last
    if {$row_last ne ""} {
        set gap [expr {$space ne "" ? $space : [gap_after $row_last $generator]}]
        set row_x [expr {$row_x + $gap}]
    }
    if {$extra ne ""} {
        lassign [place $name $generator $parameters $nets $row_x $y $extra] x1 y1 x2 y2
    } else {
        lassign [place $name $generator $parameters $nets $row_x $y] x1 y1 x2 y2
    }
    set row_x $x2
    set row_last $name
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------- input mux
# Four equal transmission gates, NMOS then PMOS, with the channel input on
# the outer columns and inp on the inner ones. The auto-zero gate follows
# with bus in place of the channel input.
set row_x 1.0
set gates {}
foreach k {0 1 2 3} {
    put MN_mux$k $nmos {w 1 l 0.5 nf 1} [list in$k s$k inp vss] [list [list in$k inp] [list s$k]]
    put MP_mux$k $pmos {w 2 l 0.5 nf 1} [list inp sb$k in$k vdda] [list [list inp in$k] [list sb$k]]
    lappend gates [list MN_mux$k MP_mux$k in$k s$k sb$k]
}
put MN_az $nmos {w 1 l 0.5 nf 1} {bus az inp vss} {{bus inp} {az}} 0.0 3.0
put MP_az $pmos {w 2 l 0.5 nf 1} {inp azb bus vdda} {{inp bus} {azb}}
lappend gates {MN_az MP_az bus az azb}

# ---------------------------------------------------------------- bias
# The tail sources stand about the diode, the preamp's outside the second
# stage's.
put MN_en   $nmos {w 2 l 0.5 nf 1} {ibias en pbias vss}
put MP_en   $pmos {w 1 l 0.5 nf 1} {pbias enb ibias vdda}
put MP_off  $pmos {w 1 l 0.5 nf 1} {pbias en vdda vdda}
put MP_tail1 $pmos {w 8 l 2 nf 1} {tail pbias vdda vdda}
put MP_tail3 $pmos {w 8 l 2 nf 1} {tail2 pbias vdda vdda}
put MP_diode $pmos {w 8 l 2 nf 1} {pbias pbias vdda vdda}
put MP_tail4 $pmos {w 8 l 2 nf 1} {tail2 pbias vdda vdda}
put MP_tail2 $pmos {w 8 l 2 nf 1} {tail pbias vdda vdda}

# ---------------------------------------------------------------- preamp
# Each pair is one device of ten 10 um fingers in its own well on its
# source: dummy, A A, B B B B, A A, dummy. Drains sit between two sources,
# so every drain column is whole and both sides see the same diffusion.
set pair_columns {t t a t b t b t a t t}
set pair_fingers {t A A B B B B A A t}
proc pair_nets {tail a b gate_a gate_b} {
    global pair_columns pair_fingers
    set columns [string map [list t $tail a $a b $b] $pair_columns]
    set fingers [string map [list t $tail A $gate_a B $gate_b] $pair_fingers]
    return [list $columns $fingers]
}
put MP_pre1 $pmos {w 10 l 1 nf 10} {pa inp tail tail} [pair_nets tail pa pb inp bus]
put R_a $rhpo {l 28.44 nx 4 snake 1} {pa vss vss} "" 0.0 2.1
put R_b $rhpo {l 28.44 nx 4 snake 1} {pb vss vss} "" 0.0 1.0
put MP_pre2 $pmos {w 10 l 1 nf 10} {ra pb tail2 tail2} [pair_nets tail2 ra rb pb pa]
put R_c $rhpo {l 28.44 nx 4 snake 1} {ra vss vss} "" 0.0 2.1
put R_d $rhpo {l 28.44 nx 4 snake 1} {rb vss vss} "" 0.0 1.0

# ---------------------------------------------------------------- storage
# The two MIM capacitors face the same way, so their bottom-plate straps
# match. They stand a micron up, which keeps the straps' vias clear of the
# bottom plates.
put MN_rla $nmos {w 0.5 l 0.5 nf 1} {la az pbias vss} "" 0.0 2.1
put MP_rla $pmos {w 0.5 l 0.5 nf 1} {pbias azb la vdda}
put C_a $mim {w 12 l 12} {rb la} "" 1.0 3.0
put C_b $mim {w 12 l 12} {ra lb} "" 1.0 3.0
put MN_rlb $nmos {w 0.5 l 0.5 nf 1} {lb az pbias vss} "" 0.0 3.0
put MP_rlb $pmos {w 0.5 l 0.5 nf 1} {pbias azb lb vdda}

# ---------------------------------------------------------------- latch
# The StrongARM is drawn as its left half and the mirror image of it about
# the clock device, with each net of the left half exchanged for its
# partner. The input pair is split A B | B A across the axis, so its two
# halves keep their own nets.
set half {
    MN_ia  nmos {w 0.42 l 2 nf 1} {sa qn vss vss}
    MP_ia  pmos {w 1 l 0.5 nf 1}  {sa qn vdda vdda}
    MP_rda pmos {w 0.5 l 0.5 nf 1} {da clk vdda vdda}
    MP_rqn pmos {w 0.5 l 0.5 nf 1} {qn clk vdda vdda}
    MP_xa  pmos {w 1 l 0.5 nf 1}  {qn qp vdda vdda}
    MN_xa  nmos {w 1 l 0.5 nf 1}  {qn qp da vss}
    MN_la1 nmos {w 1 l 0.5 nf 1}  {da la sat vss}
    MN_lb1 nmos {w 1 l 0.5 nf 1}  {db lb sat vss}
}
set partner {
    MN_ia MN_ib MP_ia MP_ib MP_rda MP_rdb MP_rqn MP_rqp MP_xa MP_xb
    MN_xa MN_xb MN_la1 MN_la2 MN_lb1 MN_lb2
}
set swap {sa sb qn qp qp qn da db db da la la lb lb}
set latch_left [expr {$row_x + 3.0}]
set row_last ""
set row_x $latch_left
# The input pair stands 4 um from its neighbours, so that the far side of
# each gate riser sees no other net of the latch.
foreach {name kind parameters nets} $half {
    set space [expr {$name in {MN_la1 MN_lb1} ? 4.0 : ""}]
    put $name [set $kind] $parameters $nets "" 0.0 $space
}
lassign [put MN_clk $nmos {w 0.5 l 1 nf 1} {sat clk vss vss} {{sat vss} {clk}} 0.0 4.0] cx1 cy1 cx2 cy2
set axis [expr {($cx1 + $cx2) / 2.0}]

# Right half: every device flipped and placed at the mirror of its partner
foreach {name kind parameters nets} $half {
    set mirror_name [dict get $partner $name]
    if {$name in {MN_la1 MN_lb1}} {
        set mirror_nets $nets
    } else {
        set mirror_nets [lmap net $nets {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
    }
    lassign [extent $name] x1 y1 x2 y2
    lassign $mirror_nets drain gate source
    place $mirror_name [set $kind] $parameters $mirror_nets [expr {2 * $axis - $x2}] 0.0 flip \
        [list [list $source $drain] [list $gate]]
}
set row_x [expr {2 * $axis - $latch_left}]
set row_last MN_ia

# ---------------------------------------------------------------- set-reset latch
put MP_s1 $pmos {w 1 l 0.5 nf 1} {ps sb vdda vdda} "" 0.0 3.0
put MP_s2 $pmos {w 1 l 0.5 nf 1} {q qb ps vdda}
put MN_s1 $nmos {w 0.5 l 0.5 nf 1} {q sb vss vss}
put MN_s2 $nmos {w 0.5 l 0.5 nf 1} {q qb vss vss}
put MP_r1 $pmos {w 1 l 0.5 nf 1} {pr sa vdda vdda}
put MP_r2 $pmos {w 1 l 0.5 nf 1} {qb q pr vdda}
put MN_r1 $nmos {w 0.5 l 0.5 nf 1} {qb sa vss vss}
put MN_r2 $nmos {w 0.5 l 0.5 nf 1} {qb q vss vss}
put MP_out $pmos {w 2 l 0.5 nf 1} {cmp qb vddl vddl}
put MN_out $nmos {w 1 l 0.5 nf 1} {cmp qb vss vss}
put MP_dum $pmos {w 2 l 0.5 nf 1} {nc_dummy q vddl vddl}
put MN_dum $nmos {w 1 l 0.5 nf 1} {nc_dummy q vss vss}
set width [expr {$row_x + 1.0}]

# Placement is read back from the written cells.
writeall force
set uses [lindex [read_mag comparator.mag] 1]

set row_top 0.0
dict for {name entry} $devices {
    set row_top [expr {max($row_top, [lindex [extent $name] 3])}]
}

# ================================================================ band
# One metal4 track a net, 0.9 um apart, below the row. The first two hold
# the input tree, which joins the four mux outputs at one point.
#
# From vdda to vddl the partners of the preamp and the StrongARM lie next
# to each other between vss shields (vss_a to vss_e). Every riser that
# crosses one partner's track then crosses the other's too, and each
# partner sees a quiet net on its other side. sa and sb, which span the
# latch unequally, stay below vddl.
set band_nets {
    tree1 tree2 inp bus s0 sb0 s1 sb1 s2 sb2 s3 sb3 az azb clkb
    ibias en enb pbias tail tail2 vss
    vdda pa pb vss_a ra rb vss_b la lb vss_c qn qp vss_d da db vss_e sat vddl
    clk sa sb ps pr q qb nc_dummy cmp
}
set shields {vss_a vss_b vss_c vss_d vss_e}

# The upper net of each pair runs its risers on down to its partner's
# track, so that both see the same length of riser.
set pairs [dict create]
foreach {a b} {pa pb ra rb la lb qn qp da db sa sb} {
    dict set pairs $a $b
    dict set pairs $b $a
}
set track_y [dict create]
set y -2.0
foreach net $band_nets {
    dict set track_y $net $y
    set y [expr {$y - 0.9}]
}
set band_bottom [expr {$y + 0.9 - 0.5}]
proc ty {net} {
    global track_y
    return [dict get $track_y $net]
}

# Every riser is kept, so that two of different nets too close together
# stop the script instead of shorting.
set risers {}
proc drop {net x y_pin} {
    global risers pairs riser_w
    riser $net $x $y_pin [ty $net]
    set bottom [ty $net]
    if {[dict exists $pairs $net]} {
        set bottom [expr {min($bottom, [ty [dict get $pairs $net]])}]
        vwire metal3 $net $x [ty $net] $bottom $riser_w
    }
    lappend risers [list $net $x $bottom $y_pin]
}
proc check_risers {} {
    global risers
    foreach a $risers {
        lassign $a net_a xa a1 a2
        foreach b $risers {
            lassign $b net_b xb b1 b2
            if {$net_a eq $net_b} { continue }
            if {abs($xa - $xb) < 0.75 && min($a2, $b2) > max($a1, $b1) - 0.5} {
                puts "riser clash: $net_a at $xa and $net_b at $xb"
                quit -noprompt
            }
        }
    }
}

# ================================================================ pins
# Columns of a device and their nets, and the x of one column
proc columns {name} {
    lassign [column_nets $name] columns nets
    return [list $columns $nets]
}
proc column_x {name index} {
    lassign [columns $name] columns
    return [lindex [middle [lindex $columns $index]] 0]
}

# Gate contacts of one net drop on metal1 to y and join on metal2 there.
proc contact_x {name net index} {
    lassign [column_nets $name] columns column_nets gates finger_nets
    set xs {}
    foreach contact $gates finger_net $finger_nets {
        if {$finger_net eq $net} { lappend xs [lindex [middle $contact] 0] }
    }
    return [lindex $xs $index]
}
proc gate_line {name net y} {
    global pad
    lassign [column_nets $name] columns column_nets gates finger_nets
    set xs {}
    foreach contact $gates finger_net $finger_nets {
        if {$finger_net ne $net} { continue }
        lassign $contact gx1 gy1 gx2 gy2
        set gx [expr {($gx1 + $gx2) / 2.0}]
        shape metal1 $net [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
        vwire metal1 $net $gx $gy1 $y 0.23
        via1_at $net $gx $y
        lappend xs $gx
    }
    hwire metal2 $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $pad
    return [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# A pin reaches x on metal2 and drops to its track.
proc land {net pin x} {
    global pad
    lassign $pin y x1 x2
    if {$x < $x1 || $x > $x2} {
        hwire metal2 $net $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] $pad
    }
    drop $net $x $y
}

# The bulk tap rises on metal1 from the ring's metal1 side to its rail.
set rail_y [dict create]
proc to_rail {name net} {
    global rail_y
    set y [dict get $rail_y $net]
    lassign [tap_pin $name $net rail] tap_y x
    lassign [extent $name] x1 y1 x2 y2
    vwire metal1 $net $x [expr {$y2 - 0.6}] $y 0.3
    via1_at $net $x $y
    return $x
}

# ---------------------------------------------------------------- rails
set rails {vdda 1.0 vss 1.9 vddl 2.8}
foreach {net offset} $rails {
    dict set rail_y $net [expr {$row_top + $offset}]
}

# ---------------------------------------------------------------- single devices
# A one-finger device: both columns drop from mid-height, and the gate
# line steps out to 0.8 um beyond the outer column, away from the other
# columns' risers.
proc single {name {side left}} {
    global devices
    lassign [dict get $devices $name] generator parameters nets extra
    lassign $nets drain gate source bulk
    lassign [columns $name] columns column_nets
    foreach net [lsort -unique $column_nets] {
        set pin [column_pin $name $net 0.5 0.2]
        set index [lsearch $column_nets $net]
        land $net $pin [column_x $name $index]
    }
    set y [expr {[lindex [extent $name] 1] - 0.4}]
    set pin [gate_line $name $gate $y]
    if {$side eq "left"} {
        set x [expr {[column_x $name 0] - 0.8}]
    } else {
        set x [expr {[column_x $name end] + 0.8}]
    }
    land $gate $pin $x
    to_rail $name $bulk
}

# ---------------------------------------------------------------- mux wiring
# Within each gate, the inner columns join at the lower height and the
# outer ones at the upper, over the inner columns. The channel input rises
# from the NMOS's outer column to the top edge, and the inner join drops
# from the middle of the gap.
set top_edge [expr {[dict get $rail_y vddl] + 1.5}]
set tree_x {}
set in_pins {}
foreach entry $gates {
    lassign $entry mn mp outer s sb
    set y_inner [expr {[lindex [extent $mn] 1] + 1.75}]
    set y_outer [expr {$y_inner + 0.65}]
    set xn0 [column_x $mn 0]
    set xn1 [column_x $mn 1]
    set xp0 [column_x $mp 0]
    set xp1 [column_x $mp 1]
    foreach x [list $xn1 $xp0] { via1_at inp $x $y_inner }
    hwire metal2 inp $y_inner $xn1 $xp0 $pad
    foreach x [list $xn0 $xp1] { via1_at $outer $x $y_outer }
    hwire metal2 $outer $y_outer $xn0 $xp1 $pad
    set x_inner [expr {($xn1 + $xp0) / 2.0}]
    if {$outer eq "bus"} {
        drop inp $x_inner $y_inner
        drop bus $xn0 $y_outer
    } else {
        via2_at $outer $xn0 $y_outer
        vwire metal3 $outer $xn0 $y_outer $top_edge $riser_w
        lappend in_pins $outer $xn0
        lappend tree_x $x_inner
        via2_at inp $x_inner $y_inner
        vwire metal3 inp $x_inner $y_inner [ty tree1] $riser_w
        via3_at inp $x_inner [ty tree1]
        lappend risers [list inp $x_inner [ty tree1] $y_inner]
    }
    set y_gate [expr {[lindex [extent $mn] 1] - 0.4}]
    land $s [gate_line $mn $s $y_gate] [expr {$xn0 - 0.8}]
    land $sb [gate_line $mp $sb $y_gate] [expr {$xp1 + 0.8}]
    to_rail $mn vss
    to_rail $mp vdda
}

# Input tree: gates 0 and 1 join at the middle of their span, as do 2 and
# 3, and the two middles join at the middle of theirs, so that every mux
# output reaches inp through the same length.
lassign $tree_x x0 x1 x2 x3
set m01 [expr {($x0 + $x1) / 2.0}]
set m23 [expr {($x2 + $x3) / 2.0}]
set root [expr {($m01 + $m23) / 2.0}]
hwire metal4 inp [ty tree1] $x0 $x1 $track_w
hwire metal4 inp [ty tree1] $x2 $x3 $track_w
foreach x [list $m01 $m23] {
    via3_at inp $x [ty tree1]
    vwire metal3 inp $x [ty tree1] [ty tree2] $riser_w
    via3_at inp $x [ty tree2]
    lappend risers [list inp $x [ty tree2] [ty tree1]]
}
hwire metal4 inp [ty tree2] $m01 $m23 $track_w
via3_at inp $root [ty tree2]
vwire metal3 inp $root [ty tree2] [ty inp] $riser_w
via3_at inp $root [ty inp]
reach inp [ty inp] $root
lappend risers [list inp $root [ty inp] [ty tree2]]

# ---------------------------------------------------------------- bias wiring
foreach name {MN_en MP_en MP_off MP_tail1 MP_tail3 MP_diode MP_tail4 MP_tail2} {
    single $name
}

# ---------------------------------------------------------------- preamp wiring
# Sources join at the top of the columns, the outer drain pair at the
# bottom and the inner one at mid-height. Gate lines lie below the device,
# the A gates nearest, and the dummies' gates join the tail riser.
foreach {name tail a b gate_a gate_b} {
    MP_pre1 tail  pa pb inp bus
    MP_pre2 tail2 ra rb pb  pa
} {
    set tail_pin [column_pin $name $tail 1.0 0.2]
    set a_pin [column_pin $name $a 0.0 0.2]
    set b_pin [column_pin $name $b 0.5 0.2]
    set x_tail [column_x $name 0]
    land $tail $tail_pin $x_tail
    land $a $a_pin [column_x $name 8]
    land $b $b_pin [column_x $name 6]
    set bottom [lindex [extent $name] 1]
    set pin [gate_line $name $gate_a [expr {$bottom - 0.4}]]
    land $gate_a $pin [contact_x $name $gate_a 0]
    set pin [gate_line $name $gate_b [expr {$bottom - 1.0}]]
    land $gate_b $pin [contact_x $name $gate_b 0]
    lassign [gate_line $name $tail [expr {$bottom - 1.6}]] y gx1 gx2
    hwire metal2 $tail $y $x_tail $gx1 $pad
    via2_at $tail $x_tail $y

    # Well tie: the ring's metal1 side meets the source line
    lassign [tap_pin $name $tail rail] tap_y x_tap
    via1_at $tail $x_tap [lindex $tail_pin 0]
    hwire metal2 $tail [lindex $tail_pin 0] $x_tap $x_tail $pad
}

# ---------------------------------------------------------------- resistor wiring
# Both ends of a four-segment snake lie at its foot.
proc resistor_ends {name} {
    set ends [lsort -real -index 0 [rects_of $name {xpolycontact}]]
    return [lmap end $ends {middle $end}]
}
# The snake's end contacts stop on li, so each takes a column of mcon
# cuts under its metal1 pad.
set mcon {}
foreach name {R_a R_b R_c R_d} {
    lassign [dict get $devices $name] generator parameters nets
    lassign $nets top bottom
    foreach end [resistor_ends $name] net [list $top vss] {
        lassign $end x y
        set y [expr {$y - 0.6}]
        lappend mcon [list [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y + 0.5}]]
        shape metal1 $net [expr {$x - 0.145}] [expr {$y - 0.56}] [expr {$x + 0.145}] [expr {$y + 0.56}]
        via1_at $net $x $y
        drop $net $x $y
    }
    to_rail $name vss
}

# ---------------------------------------------------------------- storage wiring
# The top plate leaves on a metal4 strap down the middle of the plate, and
# the bottom plate from the generator's metal4 strip at its right side.
# Both reach metal3 below the capacitor.
foreach name {C_a C_b} {
    lassign [dict get $devices $name] generator parameters nets
    lassign $nets top bottom
    lassign [extent $name] x1 y1 x2 y2
    set strip [lindex [lsort -real -index 0 [rects_of $name {via3}]] end]
    set x_bottom [lindex [middle $strip] 0]
    set x_top [expr {$x1 + 6.2}]
    set y_via -1.0
    foreach net [list $top $bottom] x [list $x_top $x_bottom] {
        vwire metal4 $net $x $y_via [expr {$y1 + 2.0}] 0.44
        via3_at $net $x $y_via
        drop $net $x $y_via
    }
}
foreach name {MN_rla MP_rla MN_rlb MP_rlb} {
    single $name
}

# ---------------------------------------------------------------- latch wiring
# Left-half devices step their gates out to the left, their mirror images
# to the right.
foreach {name kind parameters nets} $half {
    single $name left
    single [dict get $partner $name] right
}
single MN_clk left

foreach name {MP_s1 MP_s2 MN_s1 MN_s2 MP_r1 MP_r2 MN_r1 MN_r2 MP_out MN_out MP_dum MN_dum} {
    single $name
}

check_risers

# ================================================================ supplies
# Rails run the row's length, and lanes at both ends join each to its
# track in the band.
foreach {net offset} $rails {
    set y [dict get $rail_y $net]
    hwire metal2 $net $y 0.0 $width 0.5
}
set lane_x {vdda 0.3 vss 1.2 vddl 2.1}
foreach {net x} $lane_x {
    foreach side {left right} {
        set lx [expr {$side eq "left" ? -$x : $width + $x}]
        set y [dict get $rail_y $net]
        hwire metal2 $net $y $lx [expr {$side eq "left" ? 0.0 : $width}] 0.5
        via2_at $net $lx $y
        vwire metal3 $net $lx $y [ty $net] $riser_w
        via3_at $net $lx [ty $net]
        reach $net [ty $net] $lx
    }
}
set left_edge -3.0
set right_edge [expr {$width + 3.0}]

# The shields run from the preamp to the right vss lane, which reaches down
# to them.
set lx [expr {$width + [dict get $lane_x vss]}]
set shield_left [expr {[lindex [extent MP_pre1] 0] - 1.0}]
foreach name $shields {
    hwire metal4 vss [ty $name] $shield_left $lx $track_w
    via3_at vss $lx [ty $name]
}
vwire metal3 vss $lx [ty vss] [ty [lindex $shields end]] $riser_w

# ================================================================ tracks
# Port tracks reach the left edge, cmp the right one.
set ports {in0 in1 in2 in3 bus s0 sb0 s1 sb1 s2 sb2 s3 sb3 clk clkb en enb az azb ibias cmp vdda vddl vss}
foreach net $ports {
    if {$net in {in0 in1 in2 in3 vdda vddl vss}} { continue }
    if {$net eq "cmp"} {
        reach $net [ty $net] $right_edge
    } else {
        reach $net [ty $net] $left_edge
    }
}
reach clkb [ty clkb] [expr {$left_edge + 2.0}]
# Partners' tracks take the span of both, so each is as long as the other.
foreach {a b} {pa pb ra rb la lb da db} {
    lassign [dict get $tracks [list $a [ty $a]]] a1 a2
    lassign [dict get $tracks [list $b [ty $b]]] b1 b2
    foreach net [list $a $b] {
        reach $net [ty $net] [expr {min($a1, $b1)}]
        reach $net [ty $net] [expr {max($a2, $b2)}]
    }
}
dict for {key span} $tracks {
    lassign $key net y
    lassign $span x1 x2
    hwire metal4 $net $y $x1 $x2 $track_w
}

# ---------------------------------------------------------------- paint
paint_shapes
foreach cut $mcon {
    lassign $cut x1 y1 x2 y2
    box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    paint viali
}

# ---------------------------------------------------------------- labels
foreach {net x} $in_pins {
    label_at $net $x [expr {$top_edge - 0.2}] 1 metal3
}
foreach net {vdda vss vddl} {
    label_at $net 0.5 [dict get $rail_y $net] 1 metal2
}
foreach net $ports {
    if {$net in {in0 in1 in2 in3 vdda vddl vss}} { continue }
    lassign [dict get $tracks [list $net [ty $net]]] x1 x2
    if {$net eq "cmp"} {
        label_at $net [expr {$x2 - 0.2}] [ty $net] 1
    } else {
        label_at $net [expr {$x1 + 0.2}] [ty $net] 1
    }
}
# Inner nets keep their schematic names in the extraction.
foreach net $band_nets {
    if {$net in $ports || $net in [concat tree1 tree2 $shields]} { continue }
    lassign [dict get $tracks [list $net [ty $net]]] x1 x2
    label_at $net $x1 [ty $net] 0
}
write_cell comparator ", [format %.1f [expr {$right_edge - $left_edge}]] um by [format %.1f [expr {$top_edge - $band_bottom}]] um"
quit -noprompt
