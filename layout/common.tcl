# ============================================================================
# common.tcl                   shapes, vias, tracks and device placement
# ============================================================================
# Sourced by every block script of layout/ after it has moved into its own
# folder under build/layout. Coordinates are in um.
# ---------------------------------------------------------------- rules
set grid      0.005
set pad       0.40
set v1_size   0.26
set v2_size   0.28
set v3_size   0.32
set riser_w   0.50
set via_pad   0.50
set track_w   0.50

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc to_um {value} {
    return [format "%.3fum" [on_grid $value]]
}

# ---------------------------------------------------------------- shapes
# Shapes are kept with their net and painted at the end, metals first and
# cuts last, so that no metal paints over a cut.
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

# A wire covers both of its end points, given in either order.
proc hwire {layer net y x1 x2 width} {
    set half [expr {$width / 2.0}]
    shape $layer $net [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer net x y1 y2 width} {
    set half [expr {$width / 2.0}]
    shape $layer $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1_at {net x y} {
    global pad v1_size
    pad_at metal1 $net $x $y $pad
    pad_at metal2 $net $x $y $pad
    pad_at via1   $net $x $y $v1_size
}

proc via2_at {net x y} {
    global via_pad v2_size
    pad_at metal2 $net $x $y [expr {$v2_size + 0.16}]
    pad_at metal3 $net $x $y $via_pad
    pad_at via2   $net $x $y $v2_size
}

proc via3_at {net x y} {
    global via_pad v3_size
    pad_at metal3 $net $x $y $via_pad
    pad_at metal4 $net $x $y [expr {$v3_size + 0.16}]
    pad_at via3   $net $x $y $v3_size
}

# ---------------------------------------------------------------- tracks
# A track is a metal4 wire of one net at one height. Every wire that lands
# on it widens it, and a port or a through net gives its own extent.
set tracks [dict create]
proc reach {net y x} {
    widen tracks [list $net $y] $x
}

# The span {low high} kept under key in the dict named by span_dict grows
# to hold value.
proc widen {span_dict key value} {
    upvar #0 $span_dict spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $value)}] [expr {max($b, $value)}]]
    } else {
        dict set spans $key [list $value $value]
    }
}

# A riser leaves a metal2 pin at x on metal3 and lands on the net's track.
proc riser {net x y_pin y_track} {
    global riser_w
    via2_at $net $x $y_pin
    vwire metal3 $net $x $y_pin $y_track $riser_w
    via3_at $net $x $y_track
    reach $net $y_track $x
}

# A lane joins two tracks of one net on metal3.
proc lane {net x y1 y2} {
    global riser_w
    vwire metal3 $net $x $y1 $y2 $riser_w
    foreach y [list $y1 $y2] {
        via3_at $net $x $y
        reach $net $y $x
    }
}

# ---------------------------------------------------------------- devices
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
set rhpo sky130_fd_pr__res_high_po_0p35
set mim  sky130_fd_pr__cap_mim_m3_1

# Each device is generated and moved so that its whole extent (wells and
# guard ring included) has its lower left corner at x y, or its upper left
# corner with the top option. A flipped device is mirrored left to right.
set devices [dict create]
proc place {name generator parameters nets x y args} {
    global grid devices mim rhpo
    set flip   [expr {"flip" in $args}]
    set top    [expr {"top" in $args}]
    set rotate [expr {"rotate" in $args}]
    set extra ""
    foreach arg $args {
        if {[llength $arg] == 2} { set extra $arg }
    }
    set options $parameters
    if {$generator eq $mim} {
        lappend options nx 1 ny 1
    } elseif {$generator eq $rhpo} {
        lappend options hv_guard 1 viagl 100
    } elseif {"topc" ni $parameters} {
        lappend options m 1 viagl 100 topc 0
    } else {
        lappend options m 1 viagl 100
    }
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$options
    select cell $name
    if {$flip} { sideways }
    if {$rotate} { clockwise 90 }
    lassign [box values] llx lly urx ury
    set x_int [expr {round($x / $grid)}]
    set y_int [expr {round($y / $grid)}]
    if {$top} { set y_int [expr {$y_int - ($ury - $lly)}] }
    move e [expr {$x_int - $llx}]
    move n [expr {$y_int - $lly}]
    select clear
    dict set devices $name [list $generator $parameters $nets $extra]
    return [list $x [expr {$y_int * $grid}] [expr {$x + ($urx - $llx) * $grid}] [expr {($y_int + $ury - $lly) * $grid}]]
}

# The extent of a placed device, read back from the selection
proc extent {name} {
    global grid
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    return [list [expr {$llx * $grid}] [expr {$lly * $grid}] [expr {$urx * $grid}] [expr {$ury * $grid}]]
}

# ---------------------------------------------------------------- geometry
# Each instance's transform and its cell's rectangles, read back from the
# written .mag files
proc read_mag {path} {
    global grid
    set layers [dict create]
    set uses [dict create]
    set layer ""
    set file [open $path r]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} { continue }
        if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            dict set uses $instance [list $cell $a $b [expr {$c * $grid}] $d $e [expr {$f * $grid}]]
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

# Rectangles of some layers of an instance, in the top cell's coordinates
proc rects_of {name layer_names} {
    global uses
    lassign [dict get $uses $name] cell a b c d e f
    lassign [read_mag $cell.mag] layers
    set result {}
    foreach layer $layer_names {
        if {![dict exists $layers $layer]} { continue }
        foreach rect [dict get $layers $layer] {
            lassign $rect x1 y1 x2 y2
            set u1 [expr {$a * $x1 + $b * $y1 + $c}]
            set v1 [expr {$d * $x1 + $e * $y1 + $f}]
            set u2 [expr {$a * $x2 + $b * $y2 + $c}]
            set v2 [expr {$d * $x2 + $e * $y2 + $f}]
            lappend result [list [expr {min($u1,$u2)}] [expr {min($v1,$v2)}] \
                [expr {max($u1,$u2)}] [expr {max($v1,$v2)}]]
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

proc middle {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ---------------------------------------------------------------- pins
# A transistor's source and drain columns alternate, drain first, unless
# the device lists its own column and finger nets (dummy fingers). Every
# column of a net takes a via1 pad at one height, joined on metal2, and the
# result is the pin {y x1 x2}. With two columns both pads sit mid-height;
# with more, the first net's pads sit near the top and the other's near the
# bottom.
proc column_nets {name} {
    global devices
    lassign [dict get $devices $name] generator parameters nets extra
    lassign $nets drain gate source bulk
    set columns [lsort -real -index 0 [rects_of $name {mvndiffc mvpdiffc}]]
    set gates [lsort -real -index 0 [rects_of $name {polycont}]]
    if {$extra ne ""} {
        lassign $extra column_nets finger_nets
    } else {
        set column_nets {}
        foreach column $columns {
            lappend column_nets [expr {[llength $column_nets] % 2 == 0 ? $drain : $source}]
        }
        set finger_nets [lrepeat [llength $gates] $gate]
    }
    return [list $columns $column_nets $gates $finger_nets]
}

# Source and drain pins mid-height with two columns; with more, the first
# net's pads sit near the top and the other's near the bottom.
proc sd_pin {name net} {
    lassign [column_nets $name] columns column_nets
    if {[llength $columns] == 2} {
        set fraction 0.5
    } elseif {$net eq [lindex $column_nets 0]} {
        set fraction 1.0
    } else {
        set fraction 0.0
    }
    return [column_pin $name $net $fraction]
}

# Source and drain pins at one fraction of the column's height, inside a
# margin at each end: every column of the net gets a via1 pad there, joined
# on metal2.
proc column_pin {name net fraction {margin 0.3}} {
    global pad
    lassign [column_nets $name] columns column_nets
    set xs {}
    foreach column $columns column_net $column_nets {
        if {$column_net ne $net} { continue }
        lassign $column x1 y1 x2 y2
        set y [expr {$y1 + $margin + $fraction * ($y2 - $y1 - 2 * $margin)}]
        set x [expr {($x1 + $x2) / 2.0}]
        via1_at $net $x $y
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire metal2 $net $y $x1 $x2 $pad
    return [list $y $x1 $x2]
}

# Gate contacts of one net are joined on metal1 and brought out at y_out,
# above or below the device, at the first contact.
proc gate_pin {name net y_out} {
    lassign [column_nets $name] columns column_nets gates finger_nets
    set contacts {}
    foreach contact $gates finger_net $finger_nets {
        if {$finger_net eq $net} { lappend contacts $contact }
    }
    lassign [extent_of $contacts] gx1 gy1 gx2 gy2
    shape metal1 $net [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    lassign [middle [lindex $contacts 0]] gx gy
    vwire metal1 $net $gx $gy $y_out 0.23
    via1_at $net $gx $y_out
    return [list $y_out $gx $gx]
}

# The bulk tap on the side of the guard ring that the generator covers
# with metal1, near its lower or upper end (l or u), or with rail only its
# position
proc tap_pin {name net end} {
    set layers {mvpsubdiffcont mvnsubdiffcont psubdiffcont nsubdiffcont}
    set strips [rects_of $name {metal1 viali}]
    set best ""
    foreach tap [rects_of $name $layers] {
        lassign $tap a b c d
        if {$c - $a > $d - $b} { continue }
        foreach strip $strips {
            lassign $strip p q r t
            if {$p < $c && $r > $a && $t - $q > 1.0} { set best $tap }
        }
    }
    lassign $best a b c d
    set x [expr {($a + $c) / 2.0}]
    set y [expr {[string index $end 0] eq "l" ? $b + 0.25 : $d - 0.25}]
    if {$end ne "rail"} { via1_at $net $x $y }
    return [list $y $x $x]
}

# A pin reaches x on metal2, then rises on metal3 to its track.
proc hook {net pin x y_track} {
    global pad
    lassign $pin y x1 x2
    if {$x < $x1 || $x > $x2} {
        hwire metal2 $net $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] $pad
    }
    riser $net $x $y $y_track
}

# ---------------------------------------------------------------- paint
proc paint_shapes {} {
    global shapes
    foreach layer {metal1 metal2 metal3 metal4 via1 via2 via3} {
        foreach shape $shapes {
            lassign $shape shape_layer net x1 y1 x2 y2
            if {$shape_layer ne $layer} { continue }
            box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
            paint $layer
        }
    }
}

# ---------------------------------------------------------------- labels
# Labels are drawn in the top cell with a patch of their own layer beneath.
set labels {}
proc label_at {name x y port {layer metal4}} {
    global labels
    lappend labels [list $name $x $y $port $layer]
}
proc draw_label {name x y port layer} {
    box [to_um [expr {$x - 0.2}]] [to_um [expr {$y - 0.2}]] [to_um [expr {$x + 0.2}]] [to_um [expr {$y + 0.2}]]
    paint $layer
    label $name c $layer
    if {$port} { port make }
}

# ---------------------------------------------------------------- output
# Labels drawn, every cell written, and the top cell's GDS beside the
# block's folder, with the line that the Makefile looks for.
proc write_cell {name {size ""}} {
    global labels devices shapes
    foreach entry $labels { draw_label {*}$entry }
    select top cell
    writeall force
    gds write ../$name.gds
    puts "$name: [dict size $devices] devices, [llength $shapes] shapes$size"
}
