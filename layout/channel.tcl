# ============================================================================
# channel.tcl                  drawn channel, Magic batch script
# ============================================================================
# Run from the project root (make layout). Coordinates are in um, except
# where a name ends in _int (Magic's internal units of 5 nm).

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# ---------------------------------------------------------------- rules
set grid       0.005
set gap        4.5
set pad        0.40
set v1_size    0.26
set v2_size    0.28
set v3_size    0.32
set drop_width 0.40
set via_pad    0.50
set track_w    0.50
set pitch      0.90
set space      {metal2 0.14 metal3 0.30 metal4 0.30}
set capm_space 1.40
set channel_top -3.5
set gate_drop  -0.6
set plate_drop -2.2

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc to_um {value} {
    return [format "%.3fum" [on_grid $value]]
}

# ---------------------------------------------------------------- devices
# name  generator  parameters  nets
# FET nets are drain gate source bulk, with w per finger, and an optional
# fifth field lists the column nets and the finger nets from left to right.
# Resistor nets are the top end, bottom end and bulk. MIM nets are top plate
# and bottom plate.
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
set rhpo sky130_fd_pr__res_high_po_0p35
set mim  sky130_fd_pr__cap_mim_m3_1
set unit {w 25 l 25}

# Hold capacitors in one common-centroid row, dummies at both ends
set devices {}
set order {DL X1 Y1 Y2 X2 X3 Y3 Y4 X4 DR}
foreach unit_name $order {
    switch -glob $unit_name {
        X* { set nets {cx vss} }
        Y* { set nets {cy vss} }
        D* { set nets {vss vss} }
    }
    lappend devices [list C$unit_name $mim $unit $nets]
}

# Sample, dummy and mux switches about the input pair. The pair is drawn
# as BAAB islands, each well on its own source, with the mux switches beside
# the inner islands, so the gate wire spans only those four cells. The end
# islands hold a dummy finger on their outer side, tied to the well.
lappend devices \
    [list MSX $nmos {w 6 l 0.5 nf 1}    {bus sx cx vss}] \
    [list MDX $nmos {w 3.5 l 0.5 nf 1}  {cx sxb cx vss}] \
    [list MNX $nmos {w 0.42 l 0.5 nf 1} {cx mxb cx vss}] \
    [list M2A $pmos {w 15 l 1 nf 2}     {d2 out s2 s2} {{s2 s2 d2} {s2 out}}] \
    [list MMX $nmos {w 0.42 l 0.5 nf 1} {cx mx gate vss}] \
    [list M1A $pmos {w 15 l 1 nf 1}     {d1 gate s1 s1}] \
    [list M1B $pmos {w 15 l 1 nf 1}     {d1 gate s1 s1}] \
    [list MMY $nmos {w 0.42 l 0.5 nf 1} {gate my cy vss}] \
    [list M2B $pmos {w 15 l 1 nf 2}     {d2 out s2 s2} {{d2 s2 s2} {out s2}}] \
    [list MNY $nmos {w 0.42 l 0.5 nf 1} {cy myb cy vss}] \
    [list MDY $nmos {w 3.5 l 0.5 nf 1}  {cy syb cy vss}] \
    [list MSY $nmos {w 6 l 0.5 nf 1}    {bus sy cy vss}]

# Trim resistors, cascodes as ABBA islands on d1 and d2, load and tail
lappend devices \
    [list R1  $rhpo {l 5.15}           {s1 tail vss}] \
    [list R2  $rhpo {l 5.15}           {s2 tail vss}] \
    [list MC1A $pmos {w 15 l 0.5 nf 2} {n2 cg d1 d1} {{d1 d1 n2} {d1 cg}}] \
    [list MC2A $pmos {w 15 l 0.5 nf 1} {n1 cg d2 d2}] \
    [list MC2B $pmos {w 15 l 0.5 nf 1} {n1 cg d2 d2}] \
    [list MC1B $pmos {w 15 l 0.5 nf 2} {n2 cg d1 d1} {{n2 d1 d1} {cg d1}}] \
    [list M3  $nmos {w 8 l 2 nf 2}     {n1 n1 vss vss}] \
    [list M4  $nmos {w 8 l 2 nf 2}     {n2 n1 vss vss}] \
    [list MCD $pmos {w 1.5 l 1.8 nf 1} {cg cg tail tail}] \
    [list MT  $pmos {w 10 l 2 nf 4}    {tail ibias vdda vdda}] \
    [list MB0 $pmos {w 1.5 l 2 nf 8}   {ibias ibias vdda vdda}]

# Second stage and compensation
lappend devices \
    [list M7  $pmos {w 29 l 2 nf 4}    {out ibias vdda vdda}] \
    [list M6  $nmos {w 16.75 l 1 nf 4} {out n2 vss vss}] \
    [list RZ  $rhpo {l 2}              {nz n2 vss}] \
    [list CC  $mim  {w 29 l 29}        {out nz}]

# Trim steering switches
foreach bit {0 1 2 3 4 5} {
    lappend devices \
        [list MA$bit $pmos {w 1 l 0.5 nf 1} [list k$bit tb$bit s1 vdda]] \
        [list MP$bit $pmos {w 1 l 0.5 nf 1} [list k$bit t$bit s2 vdda]]
}
lappend devices [list MPF $pmos {w 1 l 0.5 nf 1} {kf vss s2 vdda}]

# Unit current sinks, reference diode and cascode bias sink (L = 8)
set sinks {
    MU0   1 k0    MU1   2 k1    MU3   4 k2    MU7   8 k3
    MU15 16 k4    MU31A 16 k5   MU31B 16 k5   MUF   1 kf
}
foreach {name count net} $sinks {
    lappend devices [list $name $nmos [list w 2 l 8 nf $count] [list $net nref vss vss]]
}
lappend devices [list MNR0 $nmos {w 2 l 8 nf 19} {nref nref vss vss}]
foreach part {A B} {
    lappend devices [list MCS$part $nmos {w 2 l 8 nf 15} {cg nref vss vss}]
}

# The sinks are long and low, so they stand on two shelves at the end of the
# row, the upper one within the height of M7. Drops of the upper shelf pass
# over the lower one on metal3.
set shelves {
    {MU31A MU15 MNR0 MU7 MUF}
    {MU31B MCSA MCSB MU3 MU1 MU0}
}
set shelf_rise 21.5

# ---------------------------------------------------------------- placement
# Each cell is generated at the cursor, then moved so that its whole extent
# (wells included) starts one gap after the previous one, bottoms at y = 0
# or on its shelf.
load channel -force
snap internal
set cursor_int 0
set shelf_cursor {}
set base [dict create]
foreach device $devices {
    lassign $device name generator parameters nets
    set level 0
    foreach shelf $shelves {
        if {$name in $shelf} { break }
        incr level
    }
    set y_int 0
    if {$level < [llength $shelves]} {
        if {$shelf_cursor eq ""} {
            set shelf_cursor [lrepeat [llength $shelves] $cursor_int]
        }
        set y_int [expr {round($level * $shelf_rise / $grid)}]
        set row_cursor $cursor_int
        set cursor_int [lindex $shelf_cursor $level]
    }
    dict set base $name [expr {$y_int * $grid}]
    box $cursor_int $y_int $cursor_int $y_int
    set options $parameters
    if {$generator eq $mim} {
        lappend options nx 1 ny 1
    } elseif {$generator eq $rhpo} {
        lappend options hv_guard 1 viagl 100
    } else {
        lappend options m 1 viagl 100 topc 0
    }
    magic::gencell sky130::$generator $name {*}$options
    select cell $name
    lassign [box values] llx lly urx ury
    move by [expr {$cursor_int - $llx}] [expr {$y_int - $lly}]
    set cursor_int [expr {$cursor_int + $urx - $llx + round($gap / $grid)}]
    select clear
    if {$level < [llength $shelves]} {
        lset shelf_cursor $level $cursor_int
        set cursor_int $row_cursor
    }
}
writeall force

# ---------------------------------------------------------------- geometry
# Read back each instance's transform and its cell's rectangles.
proc read_mag {path} {
    global grid
    set layers [dict create]
    set uses {}
    set layer ""
    set file [open $path r]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} {
            set current [list $cell $instance]
            continue
        }
        if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            lappend uses [lindex $current 1] [list [lindex $current 0] [expr {$c * $grid}] [expr {$f * $grid}]]
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $grid}] [expr {$y1 * $grid}] \
                [expr {$x2 * $grid}] [expr {$y2 * $grid}]]
        }
    }
    close $file
    return [list $layers $uses]
}

set uses [lindex [read_mag channel.mag] 1]

proc layer_rects {layers names dx dy} {
    set result {}
    foreach name $names {
        if {![dict exists $layers $name]} { continue }
        foreach rect [dict get $layers $name] {
            lassign $rect x1 y1 x2 y2
            lappend result [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $result
}

proc extent_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------- shapes
# Shapes are kept per layer with their net, painted metals first and cuts
# last, so that no metal paints over a cut.
set shapes {}
proc shape {layer net x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

proc pad_at {layer net x y size} {
    set half [expr {$size / 2.0}]
    shape $layer $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A shape collides with one of another net on its layer, or with a MIM plate
# on metal3 unless it is that plate's own net.
proc blocked {layer net x1 y1 x2 y2} {
    global shapes space obstacles
    set margin [dict get $space $layer]
    foreach shape $shapes {
        lassign $shape other_layer other_net a b c d
        if {$other_layer ne $layer} { continue }
        if {$x1 < $c + $margin && $a < $x2 + $margin && $y1 < $d + $margin && $b < $y2 + $margin} {
            # A shape of the same net may touch, but must not stand close.
            if {$other_net eq $net && $x1 <= $c && $a <= $x2 && $y1 <= $d && $b <= $y2} { continue }
            return 1
        }
    }
    if {$layer eq "metal3"} {
        foreach obstacle $obstacles {
            lassign $obstacle other_net a b c d
            if {$other_net eq $net} { continue }
            if {$x1 < $c && $a < $x2 && $y1 < $d && $b < $y2} {
                return 1
            }
        }
    }
    return 0
}

# Two drops of one net that overlap share a cut where they land.
proc near_cut {layer x y} {
    global shapes
    foreach shape $shapes {
        lassign $shape other_layer other_net a b c d
        if {$other_layer ne $layer} { continue }
        if {abs(($a + $c) / 2.0 - $x) < 0.6 && abs(($b + $d) / 2.0 - $y) < 0.6} { return 1 }
    }
    return 0
}

# ---------------------------------------------------------------- pins
# A pin (net layer y x1 x2) is a metal2 segment, a metal3 plate edge or a
# metal4 plate lead, from which a drop may leave anywhere between x1 and x2.
set pins {}
set obstacles {}

proc via1_pad {net x y} {
    global pad v1_size
    pad_at metal1 $net $x $y $pad
    pad_at metal2 $net $x $y $pad
    pad_at via1   $net $x $y $v1_size
}

foreach device $devices {
    lassign $device name generator parameters nets
    lassign [dict get $uses $name] cell dx dy
    lassign [read_mag $cell.mag] layers
    if {$generator eq $mim} {
        lassign $nets top bottom
        lassign [extent_of [layer_rects $layers {mimcapcontact} $dx $dy]] tx1 ty1 tx2 ty2
        lassign [extent_of [layer_rects $layers {metal3} $dx $dy]] bx1 by1 bx2 by2
        lappend obstacles [list $bottom [expr {$bx1 - $capm_space}] [expr {$by1 + 0.1}] \
            [expr {$bx2 + $capm_space}] [expr {$by2 + $capm_space}]]
        # Bottom plate leaves on metal3 from its lower edge.
        lappend pins [list $bottom metal3 [expr {$by1 + 0.5}] [expr {$bx1 + 1.0}] [expr {$bx1 + 8.0}]]
        # Top plate comes down on metal4 past the plate, then to metal3.
        set x [expr {round(($tx1 + $tx2) / 2.0 / $pitch) * $pitch}]
        shape metal4 $top [expr {$x - 0.5}] [expr {$ty1 + 1.0}] [expr {$x + 0.5}] [expr {$plate_drop - 0.3}]
        lappend pins [list $top metal4 $plate_drop [expr {$x - 0.3}] [expr {$x + 0.3}]]
        continue
    }

    if {$generator eq $rhpo} {
        lassign $nets upper lower bulk
        set ends [lsort -real -index 1 [layer_rects $layers {xpolycontact} $dx $dy]]
        foreach end $ends net [list $lower $upper] {
            lassign $end x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            via1_pad $net $x $y
            lappend pins [list $net metal2 $y $x $x]
        }
    } else {
        lassign $nets drain gate source bulk
        set columns [lsort -real -index 0 [layer_rects $layers {mvndiffc mvpdiffc} $dx $dy]]
        set gates [lsort -real -index 0 [layer_rects $layers {polycont} $dx $dy]]

        # Source and drain columns alternate unless the device lists its own
        # column and finger nets (a dummy finger inside an island).
        set column_nets {}
        set finger_nets {}
        if {[llength $device] > 4} {
            lassign [lindex $device 4] column_nets finger_nets
        } else {
            foreach column $columns {
                lappend column_nets [expr {[llength $column_nets] % 2 == 0 ? $drain : $source}]
            }
            foreach contact $gates {
                lappend finger_nets $gate
            }
        }

        # Two columns take their pads in the middle. Wider devices strap the
        # first net's columns near the top and the other's near the bottom.
        set spans [dict create]
        foreach column $columns net $column_nets {
            lassign $column x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            if {[llength $columns] == 2} {
                set y [expr {($y1 + $y2) / 2.0}]
            } elseif {$net eq [lindex $column_nets 0]} {
                set y [expr {$y2 - 0.3}]
            } else {
                set y [expr {$y1 + 0.3}]
            }
            via1_pad $net $x $y
            dict lappend spans "$net $y" $x
        }
        dict for {key xs} $spans {
            lassign $key net y
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            shape metal2 $net [expr {$x1 - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x2 + $pad / 2}] [expr {$y + $pad / 2}]
            lappend pins [list $net metal2 $y $x1 $x2]
        }

        # Gate contacts along the bottom, joined on metal1 for each net and
        # brought below the well, clear of the source and drain columns. A
        # second gate net leaves one pitch lower.
        set fingers [dict create]
        foreach contact $gates net $finger_nets {
            dict lappend fingers $net $contact
        }
        set drop_y [expr {[dict get $base $name] + $gate_drop}]
        dict for {net contacts} $fingers {
            lassign [extent_of $contacts] gx1 gy1 gx2 gy2
            shape metal1 $net [expr {$gx1 - 0.06}] [expr {$gy1 - 0.06}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.01}]
            set first [lindex $contacts 0]
            set gx [expr {([lindex $first 0] + [lindex $first 2]) / 2.0}]
            shape metal1 $net [expr {$gx - 0.115}] $gy2 [expr {$gx + 0.115}] $drop_y
            via1_pad $net $gx $drop_y
            lappend pins [list $net metal2 $drop_y $gx $gx]
            set drop_y [expr {$drop_y - $pitch}]
        }
    }

    # Bulk from the lower end of the left side of the guard ring
    set taps [layer_rects $layers {mvpsubdiffcont mvnsubdiffcont psubdiffcont nsubdiffcont} $dx $dy]
    set left [lindex [lsort -real -index 0 $taps] 0]
    lassign $left x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y1 + 0.2}]
    via1_pad $bulk $x $y
    lappend pins [list $bulk metal2 $y $x $x]
}

# ---------------------------------------------------------------- tracks
# A shield track (NET:COVERED) belongs to NET and runs the length of the
# COVERED net's track. out runs on both sides of gate, so the gate wire sees
# mostly out, and vss runs between and beside cx and cy, so a capacitor that
# samples does not couple onto the one that is held.
set track_order {
    out gate out:gate vss:cx cx vss:cy cy vss:bus bus sx sxb sy syb mx mxb my myb
    s1 s2 d1 d2 tail n1 n2 nz cg nref ibias
    k0 k1 k2 k3 k4 k5 kf t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5
    vdda vss
}
set track_y [dict create]
set index 0
foreach net $track_order {
    dict set track_y $net [expr {$channel_top - $index * $pitch}]
    incr index
}

# ---------------------------------------------------------------- drops
# Each pin takes the nearest free column on the pitch grid. Wide pins are
# routed first, so narrow ones search around them.
set span [dict create]
proc stretch {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

proc drop_pin {pin} {
    global pitch pad drop_width track_w v2_size v3_size track_y via_pad keep_out quiet
    lassign $pin net layer y x1 x2
    set ty [dict get $track_y $net]
    set half [expr {$drop_width / 2}]
    set middle [expr {($x1 + $x2) / 2.0}]
    set first [expr {int(floor($x1 / $pitch))}]
    set candidates {}
    for {set k [expr {$first - 20}]} {$k <= [expr {int(ceil($x2 / $pitch)) + 20}]} {incr k} {
        set x [expr {$k * $pitch}]
        set distance [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
        lappend candidates [list $x $distance [expr {abs($x - $middle)}]]
    }
    foreach x [list $x1 $x2] {
        lappend candidates [list [on_grid $x] 0 [expr {abs($x - $middle)}]]
    }
    set candidates [lsort -real -index 2 $candidates]
    set candidates [lsort -real -index 1 $candidates]
    foreach candidate $candidates {
        lassign $candidate x distance
        if {$layer eq "metal2"} {
            set jx [expr {$x < $x1 ? $x1 : ($x > $x2 ? $x2 : $x)}]
            if {[blocked metal2 $net [expr {min($x, $jx) - $pad / 2}] [expr {$y - $pad / 2}] \
                    [expr {max($x, $jx) + $pad / 2}] [expr {$y + $pad / 2}]]} { continue }
        }
        if {$layer ne "metal2" && ($x < $x1 || $x > $x2)} { continue }
        if {$net ni $quiet && $keep_out ne "" && $ty < [dict get $track_y gate]} {
            lassign $keep_out kx1 kx2
            if {$x + $via_pad / 2 > $kx1 && $x - $via_pad / 2 < $kx2} { continue }
        }
        if {[blocked metal3 $net [expr {$x - $half}] [expr {$ty - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]} { continue }
        if {[blocked metal3 $net [expr {$x - $via_pad / 2}] [expr {$ty - $via_pad / 2}] \
                [expr {$x + $via_pad / 2}] [expr {$y + $via_pad / 2}]]} { continue }
        if {$layer eq "metal2"} {
            shape metal2 $net [expr {min($x, $jx) - $pad / 2}] [expr {$y - $pad / 2}] \
                [expr {max($x, $jx) + $pad / 2}] [expr {$y + $pad / 2}]
            pad_at metal2 $net $x $y [expr {$v2_size + 0.16}]
            pad_at via2 $net $x $y $v2_size
        } elseif {$layer eq "metal4"} {
            pad_at metal4 $net $x $y [expr {$v3_size + 0.16}]
            pad_at via3 $net $x $y $v3_size
        }
        shape metal3 $net [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$y + $half}]
        pad_at metal3 $net $x $y $via_pad
        pad_at metal3 $net $x $ty $via_pad
        pad_at metal4 $net $x $ty [expr {$v3_size + 0.16}]
        if {![near_cut via3 $x $ty]} {
            pad_at via3 $net $x $ty $v3_size
        }
        stretch $net $x
        return
    }
    error "no column for $net at $x1 $y"
}

# The gate pins go first. No drop of another net may then cross the gate
# track, except those of out and of the input device's own source and
# drain, which follow the gate.
set quiet {gate out s1 d1}
set keep_out ""
set wide {}
set narrow {}
foreach pin $pins {
    lassign $pin net layer y x1 x2
    if {$net eq "gate"} {
        drop_pin $pin
    } elseif {$x2 > $x1} {
        lappend wide $pin
    } else {
        lappend narrow $pin
    }
}
lassign [dict get $span gate] gate_x1 gate_x2
set keep_out [list [expr {$gate_x1 - 0.6}] [expr {$gate_x2 + 0.6}]]
foreach pin [concat $wide $narrow] {
    drop_pin $pin
}

# Each shield track joins its net's own track on metal3, left of its span.
foreach track $track_order {
    if {![regexp {^(\w+):(\w+)$} $track -> net covered]} { continue }
    lassign [dict get $span $covered] covered_x1 covered_x2
    set shield_y [dict get $track_y $track]
    set net_y    [dict get $track_y $net]
    set x [expr {(floor($covered_x1 / $pitch) - 2) * $pitch}]
    while {[blocked metal3 $net [expr {$x - $via_pad / 2}] [expr {min($shield_y, $net_y) - $via_pad / 2}] \
            [expr {$x + $via_pad / 2}] [expr {max($shield_y, $net_y) + $via_pad / 2}]]} {
        set x [expr {$x - $pitch}]
    }
    stretch $track $x
    stretch $track [expr {$covered_x2 + 2 * $pitch}]
    stretch $net $x
    shape metal3 $net [expr {$x - $drop_width / 2}] $shield_y [expr {$x + $drop_width / 2}] $net_y
    foreach y [list $net_y $shield_y] {
        pad_at metal3 $net $x $y $via_pad
        pad_at metal4 $net $x $y [expr {$v3_size + 0.16}]
        pad_at via3 $net $x $y $v3_size
    }
}

# Tracks, each from its leftmost to its rightmost drop
dict for {track extent} $span {
    lassign $extent x1 x2
    set y [dict get $track_y $track]
    set half [expr {$track_w / 2}]
    set net [lindex [split $track :] 0]
    shape metal4 $net [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------- paint
foreach layer {metal1 metal2 metal3 metal4 via1 via2 via3} {
    foreach shape $shapes {
        lassign $shape shape_layer net x1 y1 x2 y2
        if {$shape_layer ne $layer} { continue }
        box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
        paint $layer
    }
}

# ---------------------------------------------------------------- ports
set ports {
    bus sx sxb sy syb mx mxb my myb
    t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5 out ibias nref vdda vss
}
foreach net $ports {
    lassign [dict get $span $net] x1 x2
    set y [dict get $track_y $net]
    box [to_um [expr {$x1 - 0.2}]] [to_um [expr {$y - 0.2}]] [to_um [expr {$x1 + 0.2}]] [to_um [expr {$y + 0.2}]]
    label $net c metal4
    port make
}

# Inner nets take the flattened schematic names (xsampler.cx becomes
# xsampler_cx), so that benches probe the extracted channel as they probe
# the schematic.
foreach net $track_order {
    if {[string first : $net] >= 0 || $net in $ports} { continue }
    if {$net in {cx cy}} {
        set name xsampler_$net
    } elseif {$net eq "gate"} {
        set name gate
    } else {
        set name xamp_$net
    }
    lassign [dict get $span $net] x1 x2
    set y [dict get $track_y $net]
    box [to_um [expr {$x1 - 0.2}]] [to_um [expr {$y - 0.2}]] [to_um [expr {$x1 + 0.2}]] [to_um [expr {$y + 0.2}]]
    label $name c metal4
}

select top cell
writeall force
gds write channel.gds
puts "channel: [llength $devices] devices, [llength $pins] pins"
quit -noprompt
