# ============================================================================
# interp_buffer.tcl            drawn interpolating buffer, Magic batch script
# ============================================================================
# Run from the project root (make layout). Coordinates are in um.

source layout/common.tcl
set work_dir build/layout/interp_buffer
file mkdir $work_dir
cd $work_dir

set top_cell interp_buffer
set res_5p73 sky130_fd_pr__res_high_po_5p73
set res_0p69 sky130_fd_pr__res_high_po_0p69

# ================================================================ floorplan
load $top_cell -force
snap internal

# Three rows of devices: the tails and the class-AB PMOS on top, the input
# switches and pairs in the middle, and the mirror load, the class-AB NMOS
# and its current sources at the bottom. Every pin reaches a metal4 track
# in the channel next to its row. The output stage stands at the right
# end, with the feedback and isolation resistors, the Miller capacitor and
# the out port beside it.
set left 4.5

proc place_row {x gap top entries} {
    foreach {name generator parameters nets} $entries {
        lassign [place $name $generator $parameters $nets $x $top top] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
    }
    return [expr {$x - $gap}]
}

proc bottom_of {names} {
    set y 1e9
    foreach name $names {
        set y [expr {min($y, [lindex [extent $name] 1])}]
    }
    return $y
}

# ---------------------------------------------------------------- tracks
# Track heights of each channel, listed from the row outwards. A net with
# tracks in two channels names them net/channel.
set track_pitch 0.9
set track_y [dict create]
proc channel {start step names} {
    global track_y track_pitch
    set y $start
    foreach name $names {
        dict set track_y $name $y
        set y [expr {$y + $step * $track_pitch}]
    }
    return [expr {$y - $step * $track_pitch}]
}
proc ty {name} {
    global track_y
    return [dict get $track_y $name]
}

# ---------------------------------------------------------------- inputs
# The switches stand left of the inputs. Each input device is two W = 16 um
# halves, and each pair's halves share an island whose well is its own
# tail. The islands run P0 M0 P1 M1 P2 M2 P3 M3 and back in mirror order,
# so that every device's centroid lies at the centre of the row, with a
# dummy at each end. The row is placed here to find its width, and moved
# down once the top row and its channel are known.
set row2_top -30.0
set input_fingers {w 16 l 4 nf 2 topc 1 botc 0}
set input_order {0 1 2 3 3 2 1 0}
set pair_gate {vl g1 g2 g3}
set switch_size {w 1 l 0.5 nf 1 topc 1 botc 0}
set switches {}
foreach k {1 2 3} {
    lappend switches \
        MSHN$k $nmos $switch_size [list vh i[expr {$k - 1}] g$k vss] \
        MSHP$k $pmos $switch_size [list vh i[expr {$k - 1}]b g$k vdda] \
        MSLN$k $nmos $switch_size [list vl i[expr {$k - 1}]b g$k vss] \
        MSLP$k $pmos $switch_size [list vl i[expr {$k - 1}] g$k vdda]
}
set x [place_row $left 2.0 $row2_top $switches]

set islands {}
set x [expr {$x + 2.1}]
lassign [place DIL $pmos {w 16 l 4 nf 1 topc 1 botc 0} {vdda vdda vdda vdda} $x $row2_top top] x1 y1 x2 y2
set x [expr {$x2 + 2.1}]
foreach pair $input_order half {a a a a b b b b} {
    set name I$pair$half
    set gate [lindex $pair_gate $pair]
    if {$half eq "a"} {
        set extra [list [list xn tail$pair xd] [list $gate fb]]
    } else {
        set extra [list [list xd tail$pair xn] [list fb $gate]]
    }
    lassign [place $name $pmos $input_fingers [list xn $gate tail$pair tail$pair] $x $row2_top top $extra] x1 y1 x2 y2
    lappend islands $name $pair $half
    set x [expr {$x2 + 2.1}]
}
lassign [place DIR $pmos {w 16 l 4 nf 1 topc 1 botc 0} {vdda vdda vdda vdda} $x $row2_top top] x1 y1 x2 y2
set inputs_right $x2

# ---------------------------------------------------------------- top row
# The tails and their bias diode, then the class-AB PMOS and the output
# PMOS. The part right of the inputs drops its pins past them to the
# channel below the inputs. The tails and MPB are one device of twenty
# fingers, in units of two about a shared drain, in the order
# B 0 1 2 3 3 2 1 0 B, so that the four tails match about one centre and
# the diode guards both ends.
set row1_top 0.0
set tail_units {ibias tail0 tail1 tail2 tail3 tail3 tail2 tail1 tail0 ibias}
set tail_columns [list vdda]
foreach unit $tail_units {
    lappend tail_columns $unit vdda
}
lassign [place MTAIL $pmos {w 10 l 2 nf 20 topc 1 botc 0} {ibias ibias vdda vdda} $left $row1_top top \
    [list $tail_columns [lrepeat 20 ibias]]] x1 y1 x2 y2
set x $x2

set class_ab [list \
    MPD1 $pmos {w 8 l 1 nf 1 topc 0}         {pb1 pb1 vdda vdda} \
    MPD2 $pmos {w 8 l 1 nf 1 topc 0}         {pb2 pb2 pb1 pb1} \
    MAP  $pmos {w 8 l 1 nf 1 topc 0}         {xn pb2 xp xp}]
set x [place_row [expr {max($x, $inputs_right) + 2.1}] 2.1 $row1_top $class_ab]
set output_x [expr {$x + 2.0}]
lassign [place MOP $pmos {w 8 l 1 nf 14 topc 0} {drv xp vdda vdda} $output_x $row1_top top] x1 y1 x2 y2
set output_right $x2

set row1_bottom [bottom_of {MOP MTAIL}]

# ---------------------------------------------------------------- channels
# The inputs move down below the channel under the top row.
set top_channel [list vdda/t ibias]
channel [expr {$row1_top + 1.0}] 1 $top_channel
set ch1_bottom [channel [expr {$row1_bottom - 1.0}] -1 {tail0 tail1 tail2 tail3 pb1 vdda/1 vss/1 vl vh g1 g2 g3 fb i0 i0b i1 i1b i2 i2b}]
set row2_top_now [expr {$ch1_bottom - 1.5}]
set shift [expr {round(($row2_top_now - $row2_top) / $grid)}]
foreach name [concat DIL DIR [lmap {name pair half} $islands {set name}] [lmap {name generator parameters nets} $switches {set name}]] {
    select cell $name
    move s [expr {-$shift}]
    select clear
}
set row2_top $row2_top_now
set row2_bottom [bottom_of [concat DIL [lindex $islands 0]]]
set ch2_bottom [channel [expr {$row2_bottom - 1.0}] -1 {xn xd xp nr nb2 nb1 pb2 drv out}]
set row3_top [expr {$ch2_bottom - 1.0}]

# ---------------------------------------------------------------- bottom row
# The mirror load is one device of four fingers, MLD MLO MLO MLD about its
# centre with the sources between them, and a dummy at each side.
set mirror_size {w 11 l 4 nf 1 topc 1 botc 0}
lassign [place DML $nmos $mirror_size {vss vss vss vss} $left $row3_top top] x1 y1 x2 y2
lassign [place MLOAD $nmos {w 11 l 4 nf 4 topc 1 botc 0} {xd xd vss vss} [expr {$x2 + 1.2}] $row3_top top \
    {{xd vss xn vss xd} {xd xd xd xd}}] x1 y1 x2 y2
lassign [place DMR $nmos $mirror_size {vss vss vss vss} [expr {$x2 + 1.2}] $row3_top top] x1 y1 x2 y2
set x [place_row [expr {$x2 + 2.0}] 1.5 $row3_top [list \
    MND1 $nmos {w 4 l 1 nf 1 topc 1 botc 0} {nb1 nb1 vss vss} \
    MND2 $nmos {w 4 l 1 nf 1 topc 1 botc 0} {nb2 nb2 nb1 vss} \
    MAN  $nmos {w 4 l 1 nf 1 topc 1 botc 0} {xp nb2 xn vss} \
    MNR  $nmos {w 8 l 8 nf 1 topc 1 botc 0} {nr nr vss vss} \
    MNSP $nmos {w 8 l 8 nf 1 topc 1 botc 0} {pb2 nr vss vss} \
    MNSA $nmos {w 8 l 8 nf 2 topc 1 botc 0} {xn nr vss vss}]]
set x [place_row [expr {$x + 2.1}] 2.1 $row3_top [list \
    MPSN $pmos {w 10 l 4 nf 4 topc 0} {nb2 ibias vdda vdda} \
    MPSR $pmos {w 10 l 4 nf 4 topc 0} {nr ibias vdda vdda} \
    MPSA $pmos {w 10 l 4 nf 8 topc 0} {xp ibias vdda vdda}]]
lassign [place MON $nmos {w 8 l 1 nf 7 topc 1 botc 0} {drv xn vss vss} $output_x $row3_top top] x1 y1 x2 y2
set output_right [expr {max($output_right, $x2)}]
set row3_bottom [bottom_of {MLOAD MNSA MPSA MON DML}]
channel [expr {$row3_bottom - 1.0}] -1 {vss/b vdda/b ibias/b}

# ---------------------------------------------------------------- output end
# The feedback resistor RFB and the nulling resistor RZN stand between the
# output devices and the Miller capacitor, and the isolation resistor RO
# between the capacitor and the out port.
set x [expr {$output_right + 2.0}]
lassign [place RFB $res_5p73 {l 2 hv_guard 1} {fb drv vss} $x $row2_top top] x1 y1 x2 y2
lassign [place RZN $res_0p69 {l 10 hv_guard 1} {zn xn vss} [expr {$x2 + 1.5}] $row2_top top] x1 y1 x2 y2
set cc_x [expr {$x2 + 3.0}]
# The kit's MIM stops at 30 um a side, so CCN is two units, one above the
# other, their top plates joined down the left side and their bottom
# plates by the metal3 between them.
lassign [place CCNA $mim {w 22.6 l 22.6} {zn drv} $cc_x [expr {[ty drv] + 1.6}]] cc_x1 cc_y1 cc_x2 cc_y2
lassign [place CCNB $mim {w 22.6 l 22.6} {zn drv} $cc_x [expr {$cc_y2 + 1.5}]] x1 cc_gap cc_x2 cc_top
lassign [place RO $res_5p73 {l 7.6 hv_guard 1} {drv out vss} [expr {$cc_x2 + 2.0}] $row2_top top] x1 y1 x2 y2
set right_edge [expr {$x2 + 1.5}]

# ---------------------------------------------------------------- placement read back
proc refresh {} {
    global uses top_cell
    writeall force
    set uses [lindex [read_mag $top_cell.mag] 1]
}
refresh

# ================================================================ wiring
# ---------------------------------------------------------------- pins
proc pin_top {name} { return [expr {[lindex [extent $name] 3] + 0.4}] }
proc pin_bottom {name} { return [expr {[lindex [extent $name] 1] - 0.4}] }

# Resistor ends sorted by height
proc resistor_pin {name net which} {
    set ends [lsort -real -index 1 [rects_of $name {xpolycontact}]]
    lassign [middle [lindex $ends [expr {$which eq "upper" ? 1 : 0}]]] x y
    via1_at $net $x $y
    return [list $y $x $x]
}

# Each entry: device, net, pin (column at a fraction of its height, gate
# on its contact side, or bulk tap near the ring's lower or upper end),
# the end of the pin that the riser leaves from with its offset (same
# takes the previous riser's x), and the track.
set pins {
    DIL   vdda  s:0.5 left  0    vdda/1   DIL   vdda  gate  left  0    vdda/1
    DIL   vdda  t:u   left  -0.5 vdda/1   DIR   vdda  s:0.5 left  0    vdda/1
    DIR   vdda  gate  left  0    vdda/1   DIR   vdda  t:u   left  -0.5 vdda/1

    MTAIL ibias gate  left  0    ibias    MTAIL ibias s:1   left  0    ibias
    MTAIL vdda  s:0   left  0    vdda/t   MTAIL vdda  t:u   left  -0.5 vdda/t
    MTAIL tail0 s:0.2 left  0    tail0    MTAIL tail1 s:0.4 left  0    tail1
    MTAIL tail2 s:0.6 left  0    tail2    MTAIL tail3 s:0.8 left  0    tail3
    MPD1  pb1   s:0.5 left  0    pb1      MPD1  pb1   gate  same  0    pb1
    MPD1  vdda  s:0.5 left  0    vdda/t   MPD1  vdda  t:u   left  -0.5 vdda/t
    MPD2  pb2   s:0.5 left  0    pb2      MPD2  pb2   gate  same  0    pb2
    MPD2  pb1   s:0.5 left  0    pb1      MPD2  pb1   t:l   left  -0.5 pb1
    MAP   pb2   gate  left  1.6  pb2      MAP   xn    s:0.5 left  0    xn
    MAP   xp    s:0.5 left  0    xp       MAP   xp    t:l   left  -0.5 xp
    MOP   xp    gate  left  0    xp       MOP   drv   s:1   right 0    drv
    MOP   vdda  s:0   left  0    vdda/t   MOP   vdda  t:u   left  -0.5 vdda/t

    MLOAD xd    gate  left  0    xd       MLOAD xd    s:1   left  0    xd
    MLOAD xn    s:0.5 left  1.5  xn       MLOAD vss   s:0   left  0    vss/b
    MLOAD vss   t:l   left  -0.5 vss/b
    DML   vss   s:0.5 left  0    vss/b    DML   vss   gate  left  0    vss/b
    DML   vss   t:l   left  -0.5 vss/b    DMR   vss   s:0.5 left  0    vss/b
    DMR   vss   gate  left  0    vss/b    DMR   vss   t:l   left  -0.5 vss/b
    MND1  nb1   s:0.5 left  0    nb1      MND1  nb1   gate  same  0    nb1
    MND1  vss   s:0.5 left  0    vss/b    MND1  vss   t:l   left  -0.5 vss/b
    MND2  nb2   s:0.5 left  0    nb2      MND2  nb2   gate  same  0    nb2
    MND2  nb1   s:0.5 left  0    nb1      MND2  vss   t:l   left  -0.5 vss/b
    MAN   nb2   gate  left  1.6  nb2      MAN   xp    s:0.5 left  0    xp
    MAN   xn    s:0.5 left  0    xn       MAN   vss   t:l   left  -0.5 vss/b
    MNR   nr    gate  left  0    nr       MNR   nr    s:0.5 left  0    nr
    MNR   vss   s:0.5 left  0    vss/b    MNR   vss   t:l   left  -0.5 vss/b
    MNSP  nr    gate  left  0    nr       MNSP  pb2   s:0.5 left  0    pb2
    MNSP  vss   s:0.5 left  0    vss/b    MNSP  vss   t:l   left  -0.5 vss/b
    MNSA  nr    gate  left  0    nr       MNSA  xn    s:1   left  0    xn
    MNSA  vss   s:0   left  0    vss/b    MNSA  vss   t:l   left  -0.5 vss/b
    MON   xn    gate  left  3.6  xn       MON   drv   s:1   right 0    drv
    MON   vss   s:0   left  0    vss/b    MON   vss   t:l   left  -0.5 vss/b
    MPSN  ibias gate  left  0    ibias/b  MPSN  nb2   s:1   left  0    nb2
    MPSN  vdda  s:0   left  0    vdda/b   MPSN  vdda  t:l   left  -0.5 vdda/b
    MPSR  ibias gate  left  0    ibias/b  MPSR  nr    s:1   left  0    nr
    MPSR  vdda  s:0   left  0    vdda/b   MPSR  vdda  t:l   left  -0.5 vdda/b
    MPSA  ibias gate  left  0    ibias/b  MPSA  xp    s:1   left  0    xp
    MPSA  vdda  s:0   left  0    vdda/b   MPSA  vdda  t:l   left  -0.5 vdda/b
}

# Switches: every pin up to the channel above the inputs. The two columns
# stand 0.79 um apart, so their risers leave outwards.
foreach k {1 2 3} {
    set select i[expr {$k - 1}]
    foreach {name gate input ring} [list MSHN$k $select vh vss MSHP$k ${select}b vh vdda \
                                        MSLN$k ${select}b vl vss MSLP$k $select vl vdda] {
        lappend pins \
            $name $gate  gate  left 0    $gate \
            $name $input s:0.5 left -0.6 $input \
            $name g$k    s:0.5 left 0.6  g$k \
            $name $ring  t:u   left -1.1 $ring/1
    }
}

# Inputs
foreach {name pair half} $islands {
    set gate [lindex $pair_gate $pair]
    set first [expr {$half eq "a" ? "xn" : "xd"}]
    set other [expr {$half eq "a" ? "xd" : "xn"}]
    lappend pins \
        $name $gate gate left 0 [expr {$pair ? "g$pair" : "vl"}] \
        $name fb gate left 0 fb \
        $name tail$pair s:0 left 0 tail$pair \
        $name tail$pair t:u left -0.5 tail$pair \
        $name $first s:1 left 0 $first \
        $name $other s:0 left 0 $other
}

proc gate_side {name} {
    global devices
    set parameters [lindex [dict get $devices $name] 1]
    if {[dict exists $parameters topc] && [dict get $parameters topc] == 0} { return bottom }
    return top
}

foreach {name net kind end offset track} $pins {
    switch -glob $kind {
        gate {
            set y [expr {[gate_side $name] eq "top" ? [pin_top $name] : [pin_bottom $name]}]
            set pin [gate_pin $name $net $y]
        }
        s:*  { set pin [column_pin $name $net [string range $kind 2 end]] }
        t:*  { set pin [tap_pin $name $net [string range $kind 2 end]] }
    }
    if {$end ne "same"} {
        set x [expr {($end eq "left" ? [lindex $pin 1] : [lindex $pin 2]) + $offset}]
    }
    hook $net $pin $x [ty $track]
}

# ---------------------------------------------------------------- output end
set pin [resistor_pin RFB fb upper]
hook fb $pin [lindex $pin 1] [ty fb]
set pin [resistor_pin RFB drv lower]
hook drv $pin [lindex $pin 1] [ty drv]
set pin [resistor_pin RO drv upper]
hook drv $pin [expr {[lindex $pin 1] - 2.2}] [ty drv]
set pin [resistor_pin RO out lower]
hook out $pin [expr {[lindex $pin 1] + 2.2}] [ty out]
set pin [resistor_pin RZN xn lower]
hook xn $pin [lindex $pin 1] [ty xn]
foreach name {RFB RZN RO} {
    set pin [tap_pin $name vss ll]
    hook vss $pin [expr {[lindex $pin 1] - 0.5}] [ty vss/b]
}

# The nulling resistor reaches the capacitor's top plate on metal4 at its
# left side, and the bottom plate drops to the drv track on metal3.
lassign [resistor_pin RZN zn upper] zn_y zn_x
via2_at zn $zn_x $zn_y
via3_at zn $zn_x $zn_y
hwire metal4 zn $zn_y $zn_x [expr {$cc_x1 + 1.5}] 0.8
vwire metal4 zn [expr {$cc_x1 + 1.5}] [expr {($cc_y1 + $cc_y2) / 2}] [expr {($cc_gap + $cc_top) / 2}] 0.8
vwire metal4 drv [expr {$cc_x2 - 0.45}] [expr {($cc_y1 + $cc_y2) / 2}] [expr {($cc_gap + $cc_top) / 2}] 0.48
set x [expr {$cc_x1 + 3.0}]
vwire metal3 drv $x [ty drv] [expr {$cc_y1 + 0.5}] $riser_w
via3_at drv $x [ty drv]
reach drv [ty drv] $x
reach out [ty out] [expr {$right_edge - 0.5}]

# ---------------------------------------------------------------- lanes
# vdda, vss and ibias join their tracks down the left edge.
lane vdda  0.75 [ty vdda/t] [ty vdda/1]
lane vdda  0.75 [ty vdda/1] [ty vdda/b]
lane vss   1.65 [ty vss/1] [ty vss/b]
lane ibias 2.55 [ty ibias] [ty ibias/b]
foreach net {vl vh i0 i0b i1 i1b i2 i2b ibias vdda vss} {
    foreach key [dict keys $tracks] {
        lassign $key track_net y
        if {$track_net eq $net} { reach $net $y 0.75 }
    }
}

dict for {key span} $tracks {
    lassign $key net y
    lassign $span x1 x2
    hwire metal4 $net $y $x1 $x2 $track_w
}

# ---------------------------------------------------------------- paint
paint_shapes

# ---------------------------------------------------------------- labels
# Ports in the schematic's order, then the inner nets on their tracks
set port_track {vdda vdda/t vss vss/b}
foreach net {vl vh i0 i0b i1 i1b i2 i2b out ibias vdda vss} {
    set key [expr {[dict exists $port_track $net] ? [dict get $port_track $net] : $net}]
    lassign [dict get $tracks [list $net [ty $key]]] x1 x2
    label_at $net [expr {$net eq "out" ? $x2 : $x1}] [ty $key] 1
}
foreach net {fb drv xn xd xp nr nb1 nb2 pb1 pb2 tail0 tail1 tail2 tail3 g1 g2 g3} {
    lassign [dict get $tracks [list $net [ty $net]]] x1 x2
    label_at $net $x1 [ty $net] 0
}
label_at zn $zn_x $zn_y 0

write_cell interp_buffer
quit -noprompt
