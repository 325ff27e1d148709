# ============================================================================
# channel.tcl                  drawn channel at a 60 um pitch, Magic batch script
# ============================================================================
# Run from the project root (make layout). Coordinates are in um. With PAIR
# set in the environment the channel is drawn as channel_unit, unlabelled,
# and placed twice, abutted at the pitch, in the labelled cell channel_pair.

set pair [info exists env(PAIR)]
set top_cell [expr {$pair ? "channel_unit" : "channel"}]
source layout/common.tcl
set work_dir build/layout/channel
file mkdir $work_dir
cd $work_dir

set pitch 60.0

# ================================================================ floorplan
load $top_cell -force
snap internal

# ---------------------------------------------------------------- array
# CX and CY are two columns of 23 um by 27.2 um MIM units (1.27 pF each),
# rows X Y and Y X about the centre, with a vss dummy at both ends of each
# column. The column of a unit's own strap faces its top plate, and its
# other side shows the generator's bottom-plate contact, a vss metal4 strip
# that screens the strap of the other capacitor. So X units are drawn as
# generated and Y units mirrored, and the two columns are mirror images
# with X and Y exchanged.
set unit_w     23.0
set unit_l     27.2
set row_pitch  28.2
set column_x   {3.45 33.55}
set column_use {{D X Y Y X D} {D Y X X Y D}}
set units {}
foreach column {0 1} {
    set c [lindex $column_x $column]
    foreach use [lindex $column_use $column] row {0 1 2 3 4 5} {
        set flip [expr {$use eq "Y" || ($use eq "D" && $column == 1)}]
        set y [expr {$row * $row_pitch}]
        set name C$use[expr {$column ? "B" : "A"}]$row
        set nets [dict get {X {cx vss} Y {cy vss} D {vss vss}} $use]
        if {$flip} {
            place $name $mim [list w $unit_w l $unit_l] $nets [expr {$c - 1.66}] [expr {$y - 0.2}] flip
        } else {
            place $name $mim [list w $unit_w l $unit_l] $nets [expr {$c - 0.2}] [expr {$y - 0.2}]
        }
        lappend units [list $name $use $column $row $c $y $flip]
    }
}
set array_top [expr {5 * $row_pitch + $unit_l}]

# ---------------------------------------------------------------- straps
# Straps on metal4 between the outer guards and the columns, and either side
# of the centre vss track: cx at the left edge and right of the centre, cy
# left of the centre and at the right edge, so that the two capacitors'
# straps are mirror images. Below the array cx joins on the upper track
# and cy on the lower one, and cy crosses the upper track on metal3.
set strap_x  {cx_a 1.25 cy_a 28.65 cx_b 31.35 cy_b 58.75}
set cx_track -3.0
set cy_track -6.0
set strap_w  0.5

proc unit_middle {row} {
    global row_pitch unit_l
    return [expr {$row * $row_pitch + $unit_l / 2.0}]
}

foreach unit $units {
    lassign $unit name use column row c y flip
    set middle [unit_middle $row]
    if {$use eq "D"} { continue }
    set strap [string tolower "c${use}_[expr {$column ? "b" : "a"}]"]
    set x [dict get $strap_x $strap]
    if {$flip} {
        set plate [expr {$c + 21.8}]
    } else {
        set plate [expr {$c + 1.2}]
    }
    shape metal4 [string tolower c$use] [expr {$x - $strap_w / 2}] [expr {$middle - 1.0}] $plate [expr {$middle + 1.0}]
}

dict for {strap x} $strap_x {
    set net [string range $strap 0 1]
    set rows [expr {[string index $strap 3] eq [expr {$net eq "cx" ? "a" : "b"}] ? 4 : 3}]
    set bottom [dict get {cx_a -3.0 cx_b -3.0 cy_a -2.0 cy_b -6.0} $strap]
    vwire metal4 $net $x $bottom [unit_middle $rows] $strap_w
}
hwire metal4 cx $cx_track [dict get $strap_x cx_a] [dict get $strap_x cx_b] $strap_w
hwire metal4 cy $cy_track [dict get $strap_x cy_a] [dict get $strap_x cy_b] $strap_w
set x [dict get $strap_x cy_a]
via3_at cy $x -2.0
vwire metal3 cy $x -2.0 $cy_track $riser_w
via3_at cy $x $cy_track

# ---------------------------------------------------------------- screens
# One metal3 sheet joins every bottom plate. vss metal4 lines run between
# the rows of each column and meet the bottom-plate strips, dummy top
# plates tie to them, and guards run along both outer edges and down the
# centre. The sheet reaches the vss track below on metal3 at the centre.
shape metal3 vss 0 -0.3 $pitch [expr {$array_top + 0.3}]
foreach c $column_x {
    foreach row {0 1 2 3 4} {
        set gap [expr {$row * $row_pitch + $unit_l}]
        hwire metal4 vss [expr {$gap + 0.5}] [expr {$c - 1.39}] [expr {$c + 24.39}] 0.5
        foreach strip [list [expr {$c - 1.64}] [expr {$c + 24.16}]] {
            shape metal4 vss $strip [expr {$gap - 0.2}] [expr {$strip + 0.48}] [expr {$gap + 1.2}]
        }
    }
    shape metal4 vss [expr {$c + 10}] [expr {$unit_l - 0.5}] [expr {$c + 13}] [expr {$unit_l + 0.75}]
    set gap [expr {4 * $row_pitch + $unit_l}]
    shape metal4 vss [expr {$c + 10}] [expr {$gap + 0.25}] [expr {$c + 13}] [expr {$gap + 1.5}]
}
foreach x1 {0 29.25 59.35} x2 {0.65 30.75 60} {
    shape metal4 vss $x1 -0.3 $x2 [expr {$array_top + 0.3}]
    for {set y 2.0} {$y < $array_top} {set y [expr {$y + 14.1}]} {
        via3_at vss [expr {($x1 + $x2) / 2}] $y
    }
}
shape metal3 vss 29.6 -7.45 30.4 0

# ---------------------------------------------------------------- controls
# The bus and the mux controls run below the strap tracks across the whole
# pitch, since every channel shares them, between two vss tracks. The mux
# controls are ordered mx, my, mxb, myb so that the four edges of a
# hand-over couple equally onto the cx and the cy risers that cross them:
# mx and myb, which rise together, take the outer places.
set control_y {vss -7.2 bus -8.1 mx -9.0 my -9.9 mxb -10.8 myb -11.7 sx -13.5 sy -13.5 sxb -14.4 syb -14.4}
set control_shield -12.6
proc cy {net} {
    global control_y
    return [dict get $control_y $net]
}
via3_at vss 30.0 [cy vss]
reach vss [cy vss] 30.0

# ---------------------------------------------------------------- switches
# Sample, dummy and mux switches, the CY group the mirror image of the CX
# group about the centre, gates on top. Each column reaches its riser one
# micron out from the device's centre line on metal2.
set switch_top -14.4
set switches {
    MSX {w 6 l 0.5}    {bus sx cx vss}   15.5
    MDX {w 3.5 l 0.5}  {cx sxb cx vss}   19.5
    MNX {w 0.42 l 0.5} {cx mxb cx vss}   23.5
    MMX {w 0.42 l 0.5} {cx mx gate vss}  27.5
    MMY {w 0.42 l 0.5} {gate my cy vss}  32.5
    MNY {w 0.42 l 0.5} {cy myb cy vss}   36.5
    MDY {w 3.5 l 0.5}  {cy syb cy vss}   40.5
    MSY {w 6 l 0.5}    {cy sy bus vss}   44.5
}
foreach {name size nets centre} $switches {
    set flip [expr {$centre > 30 ? "flip" : ""}]
    place $name $nmos [concat $size {nf 1 topc 1 botc 0}] $nets [expr {$centre - 1.21}] $switch_top top {*}$flip
}


# ---------------------------------------------------------------- core rows
# Below the switches: the gate wire between two out tracks, the input pair
# as BAAB islands (wells on s1 and s2, a dummy finger inside each end
# island), the cascodes as ABBA islands (wells on d1 and d2), then the
# mirror, the class-AB stage, the bias mirrors and the Miller network. Each
# row's pins rise or drop to the tracks of the channel next to it, and nets
# that reach several channels run down lanes at the edges.
set track_y {
    out_a -18.7 gate -19.6 out_b -20.5
    s1 -39.7 s2 -40.6 d1 -41.5 d2 -42.4
    cg -62.0 gn -62.9 n1 -63.8
    vss_m -75.7 out_m -76.6 nb -77.5 gp -78.4 abn -79.3 abp -80.2 gn_m -81.1
    vdda_o -89.8 ibias_o -90.7
    tail -96.4 cg_t -97.3 s1_t -98.2 s2_t -99.1 gn_t -100.0
    out_p -132.1 ibias_p -133.0 abp_p -133.9 abn_p -134.8 vdda_p -135.7 vss_p -136.6
}
proc ty {name} {
    global track_y
    return [dict get $track_y $name]
}
set pair_top    -21.3
set cascode_top -43.2
set mirror_top  -64.6
set output_top  -81.9
set tail_top    -91.7
set network_top -100.8

place M2A $pmos {w 15 l 1 nf 2 topc 1 botc 0} {d2 out s2 s2} 18.4  $pair_top top {{s2 s2 d2} {s2 out}}
place M1A $pmos {w 15 l 1 nf 1 topc 1 botc 0} {d1 gate s1 s1} 25.37 $pair_top top
place M1B $pmos {w 15 l 1 nf 1 topc 1 botc 0} {d1 gate s1 s1} 31.05 $pair_top top
place M2B $pmos {w 15 l 1 nf 2 topc 1 botc 0} {d2 out s2 s2} 36.73 $pair_top top {{d2 s2 s2} {out s2}}

place MC1A $pmos {w 15 l 0.5 nf 2} {gn cg d1 d1} 19.9  $cascode_top top {{d1 d1 gn} {d1 cg}}
place MC2A $pmos {w 15 l 0.5 nf 1} {n1 cg d2 d2} 25.87 $cascode_top top
place MC2B $pmos {w 15 l 0.5 nf 1} {n1 cg d2 d2} 31.05 $cascode_top top
place MC1B $pmos {w 15 l 0.5 nf 2} {gn cg d1 d1} 36.23 $cascode_top top {{gn d1 d1} {cg d1}}

# Rows of the amplifier, each device one gap after the previous one
proc place_row {x gap top entries} {
    foreach {name generator parameters nets} $entries {
        lassign [place $name $generator $parameters $nets $x $top top] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
    }
}
place_row 4.6 0.58 $mirror_top [list \
    M6  $nmos {w 5 l 1 nf 7 topc 1 botc 0} {out gn vss vss} \
    M3  $nmos {w 8 l 2 nf 2 topc 1 botc 0} {n1 n1 vss vss} \
    M4  $nmos {w 8 l 2 nf 2 topc 1 botc 0} {gn n1 vss vss} \
    MS  $nmos {w 2 l 4 nf 2}               {gn nb vss vss} \
    MND $nmos {w 2 l 4 nf 1}               {nb nb vss vss} \
    MAN $nmos {w 4 l 1 nf 1}               {gp abn gn vss}]
place_row 6.0 2.1 $output_top [list \
    M7  $pmos {w 5 l 1 nf 7 topc 1 botc 0} {out gp vdda vdda} \
    MF  $pmos {w 1.5 l 2 nf 2}             {gp ibias vdda vdda} \
    MFN $pmos {w 1.5 l 2 nf 1}             {nb ibias vdda vdda} \
    MB0 $pmos {w 1.5 l 2 nf 2}             {ibias ibias vdda vdda} \
    MAP $pmos {w 4 l 1 nf 1 topc 1 botc 0} {gn abp gp gp}]
place_row 6.0 2.1 $tail_top [list \
    MT1 $pmos {w 1.5 l 2 nf 6 topc 1 botc 0} {tail ibias vdda vdda} \
    MT2 $pmos {w 1.5 l 2 nf 6 topc 1 botc 0} {tail ibias vdda vdda} \
    MCD $pmos {w 1.5 l 1.8 nf 1}             {cg cg tail tail}]
place_row 7.0 3.0 $network_top [list \
    CC  $mim  {w 23 l 23} {out nz} \
    RZ  $rhpo {l 16}      {gn nz vss} \
    R1  $rhpo {l 5.15}    {s1 tail vss} \
    R2  $rhpo {l 5.15}    {s2 tail vss}]

# ---------------------------------------------------------------- sinks
# The trim's unit current sinks, the reference diode and the cascode bias
# sink stand under the array, turned so that their fingers stack upwards.
# Under the MIM only metal1 and metal2 may run, so every terminal leaves on
# a metal2 line: gates, drains and sources each on their own line. The
# small sinks share one column, largest first, and each drain line steps
# right onto a lane of its own above its device.
set sink_bottom 0.3
set sink_top    166.0
set sink_columns {
    7.0  {MCS  8  {cg nref vss vss}}
    13.5 {MNR0 19 {nref nref vss vss}}
    20.0 {MU31A 16 {k5 nref vss vss}}
    26.5 {MU15 16 {k4 nref vss vss}}
    33.0 {MU31B 16 {k5 nref vss vss}}
    39.5 {MU7 8 {k3 nref vss vss} MU3 4 {k2 nref vss vss} MU1 2 {k1 nref vss vss}
          MU0 1 {k0 nref vss vss} MUF 1 {kf nref vss vss}}
}

# The k nets follow the pair's sources, and every micron of their lanes
# under the bottom plates loads the tail on a step. So the trim columns
# stand at the top of the array, next to the switches, and the small
# sinks' lanes pass only the sinks above them.
foreach {x stack} $sink_columns {
    set y $sink_bottom
    foreach {name fingers nets} $stack {
        lassign [place $name $nmos [list w 2 l 8 nf $fingers] $nets $x $y rotate] x1 y1 x2 y2
        set y [expr {$y2 + 1.0}]
    }
    if {[lindex $stack 2 0] ni {cg nref}} {
        set shift [expr {round(($sink_top - $y2) / $grid)}]
        foreach {name fingers nets} $stack {
            select cell $name
            move n $shift
            select clear
        }
    }
}

# ---------------------------------------------------------------- trim
# The steering switches stand in one well above the array, drains and
# sources down to the sink lines' tracks and gates up to the trim ports.
set trim_bottom 180.2
set trim_row {}
foreach bit {0 1 2 3 4 5} {
    lappend trim_row MA$bit $pmos {w 1 l 0.5 nf 1 topc 1 botc 0} [list k$bit tb$bit s1 vdda]
    lappend trim_row MP$bit $pmos {w 1 l 0.5 nf 1 topc 1 botc 0} [list k$bit t$bit s2 vdda]
}
lappend trim_row MPF $pmos {w 1 l 0.5 nf 1 topc 1 botc 0} {kf vss s2 vdda}
place_row 8.3 0.0 [expr {$trim_bottom + 3.62}] $trim_row

# ---------------------------------------------------------------- rails
# The generator covers one side of each guard ring with metal1. Every ring
# of a row is tapped there and joined on a metal2 rail.
proc bridge_row {names net y end} {
    set xs {}
    foreach name $names {
        lassign [tap_pin $name $net $end] tap_y x
        if {$end eq "rail"} {
            via1_at $net $x $y
        } else {
            vwire metal2 $net $x $tap_y $y 0.3
        }
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire metal2 $net $y $x1 $x2 0.3
    return [list $y $x1 $x2]
}

# ---------------------------------------------------------------- switch wiring
# Placement is read back from the written cells.
proc refresh {} {
    global uses top_cell
    writeall force
    set uses [lindex [read_mag $top_cell.mag] 1]
}
refresh
set gate_track [ty gate]

set switch_pins {
    MSX {bus -1 cx 1 sx 0}  MDX {cx 1 sxb 0}  MNX {cx 1 mxb 0}  MMX {cx -1 gate 1 mx 0}
    MMY {gate -1 cy 1 my 0} MNY {cy -1 myb 0} MDY {cy -1 syb 0} MSY {cy -1 bus 1 sy 0}
}
foreach {name size nets centre} $switches {
    lassign $nets drain gate source
    foreach {net offset} [dict get $switch_pins $name] {
        if {$net eq $gate} {
            set pin [gate_pin $name $net [expr {$switch_top + 0.4}]]
        } else {
            set pin [sd_pin $name $net]
        }
        set target [dict get [concat $control_y [list cx $cx_track cy $cy_track gate $gate_track]] $net]
        hook $net $pin [expr {$centre + $offset}] $target
    }
}

# The guard rings join on a metal2 rail near the top, and both ends rise
# to the vss track.
set pin [bridge_row {MSX MDX MNX MNY MDY MSY} vss [expr {$switch_top - 0.6}] u]
lassign $pin y x1 x2

# The mux switches are too short for a tap above their source and drain
# pins, so their rings join the dummies' rings below them.
foreach {mux dummy} {MMX MNX MMY MNY} {
    set y [expr {[lindex [extent $mux] 1] + 0.45}]
    lassign [tap_pin $mux vss rail] y_tap x_mux
    lassign [tap_pin $dummy vss rail] y_tap x_dummy
    via1_at vss $x_mux $y
    via1_at vss $x_dummy $y
    hwire metal2 vss $y $x_mux $x_dummy 0.3
}
hook vss $pin [expr {$x1 - 1.3}] [cy vss]
hook vss $pin [expr {$x2 + 1.3}] [cy vss]

# ---------------------------------------------------------------- core wiring
# A dummy finger's gate comes out beside the real gate and joins its
# source or drain pin on metal2.
proc tie_dummy {name net y_gate pin} {
    global pad
    lassign [gate_pin $name $net $y_gate] y x
    vwire metal2 $net $x $y [lindex $pin 0] $pad
}

proc pin_top {name} { return [expr {[lindex [extent $name] 3] + 0.4}] }
proc pin_bottom {name} { return [expr {[lindex [extent $name] 1] - 0.4}] }

# Each entry: device, net, kind (s for a source or drain, g:top or g:bottom
# for a gate, t:l or t:u for the bulk tap near the ring's lower or upper
# end), the end of the pin the riser leaves from with its offset (same
# takes the previous riser's x), and the track it lands on.
set core_pins {
    M1A  gate  g:top    left  0     gate    M1A  d1    s    left  0     d1
    M1A  s1    s        left  0     s1      M1A  s1    t:ll left  -0.5  s1
    M1B  gate  g:top    left  0     gate    M1B  d1    s    left  0     d1
    M1B  s1    s        left  0     s1      M1B  s1    t:ll left  -0.5  s1
    M2A  out   g:top    left  0     out_b   M2A  s2    s    left  0     s2
    M2A  d2    s        left  0     d2      M2A  s2    t:ll left  -0.5  s2
    M2B  out   g:top    left  0     out_b   M2B  d2    s    left  0     d2
    M2B  s2    s        right 0     s2      M2B  s2    t:ll left  -0.5  s2
    MC1A cg    g:bottom left  0     cg      MC1A d1    s    left  0     d1
    MC1A gn    s        left  0.8   gn      MC1A d1    t:ul left  -0.5  d1
    MC2A cg    g:bottom left  0     cg      MC2A n1    s    left  -0.8  n1
    MC2A d2    s        left  0     d2      MC2A d2    t:ul left  -0.5  d2
    MC2B cg    g:bottom left  0     cg      MC2B n1    s    left  -0.8  n1
    MC2B d2    s        left  0     d2      MC2B d2    t:ul left  -0.5  d2
    MC1B cg    g:bottom left  0     cg      MC1B gn    s    left  -0.8  gn
    MC1B d1    s        right 0     d1      MC1B d1    t:ll left  -1.0  d1
    M6   gn    g:top    left  0     gn      M6   out   s    right 0     out_m
    M6   vss   s        right 0     vss_m   M3   n1    g:top left 0     n1
    M3   n1    s        left  0     n1      M3   vss   s    left  0     vss_m
    M4   n1    g:top    left  0.72  n1      M4   gn    s    right 0     gn
    M4   vss   s        left  0     vss_m   MS   nb    g:bottom left 0  nb
    MS   gn    s        right 0.22  gn      MS   vss   s    left  0     vss_m
    MND  nb    g:bottom left  0     nb      MND  nb    s    left  0     nb
    MND  vss   s        left  0     vss_m   MAN  abn   g:bottom left 0  abn
    MAN  gp    s        left  -1.2  gp      MAN  gn    s    left  0     gn
    M7   gp    g:top    left  0     gp      M7   out   s    right 0     out_m
    M7   vdda  s        right 0     vdda_o  M7   vdda  t:ll left  -0.5  vdda_o
    MF   ibias g:bottom left  0     ibias_o MF   gp    s    left  0     gp
    MF   vdda  s        left  0     vdda_o  MF   vdda  t:ll left  -0.5  vdda_o
    MFN  ibias g:bottom left  0     ibias_o MFN  nb    s    left  0     nb
    MFN  vdda  s        left  0     vdda_o  MFN  vdda  t:ll left  -0.5  vdda_o
    MB0  ibias g:bottom left  0     ibias_o MB0  ibias s    right 0     ibias_o
    MB0  vdda  s        left  0     vdda_o  MB0  vdda  t:ll left  -0.5  vdda_o
    MAP  abp   g:top    left  0     abp     MAP  gn    s    left  -0.8  gn_m
    MAP  gp    s        left  1.83  gp      MAP  gp    t:ul same  0     gp
    MT1  ibias g:top    left  0     ibias_o MT1  tail  s    right 0     tail
    MT1  vdda  s        right 0     vdda_o  MT1  vdda  t:ul left  -0.5  vdda_o
    MT2  ibias g:top    left  0     ibias_o MT2  tail  s    right 0     tail
    MT2  vdda  s        right -4.76 vdda_o  MT2  vdda  t:ul left  -0.5  vdda_o
    MCD  cg    g:bottom left  0     cg_t    MCD  cg    s    left  0     cg_t
    MCD  tail  s        left  0     tail    MCD  tail  t:ll left  -0.5  tail
}
set core_pin [dict create]
foreach {name net kind end offset track} $core_pins {
    switch -glob $kind {
        g:top    { set pin [gate_pin $name $net [pin_top $name]] }
        g:bottom { set pin [gate_pin $name $net [pin_bottom $name]] }
        s        { set pin [sd_pin $name $net] }
        t:*      { set pin [tap_pin $name $net [string range $kind 2 end]] }
    }
    if {$end ne "same"} {
        set x [expr {($end eq "left" ? [lindex $pin 1] : [lindex $pin 2]) + $offset}]
    }
    hook $net $pin $x [ty $track]
    if {$kind eq "s"} { dict set core_pin $name $net $pin }
}
foreach {name net side} {M2A s2 top M2B s2 top MC1A d1 bottom MC1B d1 bottom} {
    tie_dummy $name $net [pin_$side $name] [dict get $core_pin $name $net]
}

# The mirror row's guard rings join near the top, and the right end drops
# to vss.
hook vss [bridge_row {M6 M3 M4 MS MND MAN} vss [expr {$mirror_top - 0.6}] u] 53.5 [ty vss_m]

# ---------------------------------------------------------------- network
# Resistor ends are sorted by height: the first net is the upper end. The
# lower ends of R1 and R2 rise to the tail track beside the body.
proc resistor_pin {name net which} {
    set ends [lsort -real -index 1 [rects_of $name {xpolycontact}]]
    lassign [middle [lindex $ends [expr {$which eq "upper" ? 1 : 0}]]] x y
    via1_at $net $x $y
    return [list $y $x $x]
}
set pin [resistor_pin RZ gn upper]
hook gn $pin [lindex $pin 1] [ty gn_t]
foreach {name net track side} {R1 s1 s1_t -1.0 R2 s2 s2_t 1.0} {
    set pin [resistor_pin $name $net upper]
    hook $net $pin [lindex $pin 1] [ty $track]
    set pin [resistor_pin $name tail lower]
    hook tail $pin [expr {[lindex $pin 1] + $side}] [ty tail]
}
foreach name {RZ R1 R2} {
    set pin [tap_pin $name vss ll]
    hook vss $pin [expr {[lindex $pin 1] - 0.5}] [ty vss_p]
}

# The Miller capacitor's bottom plate meets the lower end of RZ on metal3,
# and its top plate reaches the out lane on metal4.
set pin [resistor_pin RZ nz lower]
lassign $pin y x
via2_at nz $x $y
lassign [extent CC] cc_x1 cc_y1 cc_x2 cc_y2
hwire metal3 nz $y [expr {$cc_x2 - 0.3}] $x 0.5
set cc_middle [expr {($cc_y1 + $cc_y2) / 2}]
shape metal4 out 0.75 [expr {$cc_middle - 1.0}] [expr {$cc_x1 + 1.5}] [expr {$cc_middle + 1.0}]

# ---------------------------------------------------------------- lanes
set lanes {
    out   1.0  {out_b out_m out_p}
    vss   1.9  {vss_m vss_p}
    ibias 2.8  {ibias_o ibias_p}
    s1    3.7  {s1 s1_t}
    abn   54.5 {abn abn_p}
    abp   55.4 {abp abp_p}
    s2    56.3 {s2 s2_t}
    cg    57.2 {cg cg_t}
    gn    58.1 {gn gn_m gn_t}
    vdda  59.0 {vdda_o vdda_p}
}
foreach {net x names} $lanes {
    set ys [lmap name $names {ty $name}]
    if {$net eq "vss"} { lappend ys [cy vss] $control_shield }
    set ys [lsort -real $ys]
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        lane $net $x $y1 $y2
    }
}
via3_at out 1.0 $cc_middle

# ---------------------------------------------------------------- sink wiring
set top_y {nref 170.3 k0 171.2 k1 172.1 k2 173.0 k3 173.9 k4 174.8 k5 175.7 kf 176.6
           s1 177.5 s2 178.4 vdda 179.3}
set port_y {t0 185.0 tb0 185.9 t1 186.8 tb1 187.7 t2 188.6 tb2 189.5 t3 190.4 tb3 191.3
            t4 192.2 tb4 193.1 t5 194.0 tb5 194.9 vss 195.8}
set gap_y [lmap row {0 1 2 3 4} {expr {$row * $row_pitch + $unit_l + 0.5}}]

foreach {x stack} $sink_columns {
    set lane_x {}
    foreach {name fingers nets} $stack {
        lassign $nets drain gate source
        set stripes [lsort -real -index 1 [rects_of $name {mvndiffc}]]
        lassign [extent_of $stripes] sx1 sy1 sx2 sy2
        set x_source [expr {$sx1 + 0.45}]
        set x_drain  [expr {$sx2 - 0.45}]
        # Drains take the inner stripes, which keeps their diffusion and
        # line short.
        set index 0
        set drain_y {}
        foreach stripe $stripes {
            lassign [middle $stripe] mx my
            if {$index % 2} {
                via1_at $drain $x_drain $my
                lappend drain_y $my
            } else {
                via1_at $source $x_source $my
            }
            incr index
        }
        set dy1 [expr {[tcl::mathfunc::min {*}$drain_y] - 0.2}]
        set dy2 [expr {[tcl::mathfunc::max {*}$drain_y] + 0.2}]

        # Gate contacts joined on metal1 down the left side and brought out
        # through the ring's side, which has no metal1
        lassign [extent_of [rects_of $name {polycont}]] gx1 gy1 gx2 gy2
        set x_gate [expr {$x - 0.5}]
        shape metal1 $gate [expr {$gx1 - 0.03}] [expr {$gy1 - 0.06}] [expr {$gx2 + 0.03}] [expr {$gy2 + 0.06}]
        hwire metal1 $gate [expr {$gy2 - 0.3}] $x_gate $gx2 0.23
        via1_at $gate $x_gate [expr {$gy2 - 0.3}]

        # Guard ring taps on the source line
        foreach tap [rects_of $name {mvpsubdiffcont}] {
            lassign $tap a b c d
            if {$c - $a > $d - $b && $a < $x_source && $c > $x_source} {
                via1_at vss $x_source [expr {($b + $d) / 2}]
            }
        }
        lappend lane_x [list $name $drain $x_drain $dy1 $dy2 $x_gate $x_source]
    }

    # Lines: gate and source run the column's height, each drain its own
    set top [dict get $top_y nref]
    lassign [lindex $lane_x 0] name drain x_drain y1 y2 x_gate x_source
    vwire metal2 nref $x_gate $sink_bottom $top 0.3
    set column_top [lindex [extent [lindex $lane_x end 0]] 3]
    vwire metal2 vss $x_source $sink_bottom $column_top 0.3
    riser nref $x_gate $top $top
    foreach y $gap_y {
        if {$y > $column_top - 0.5} { continue }
        pad_at metal2 vss $x_source $y 0.44
        pad_at via2 vss $x_source $y $v2_size
    }
    set count [llength $lane_x]
    set step 0
    foreach entry $lane_x {
        lassign $entry name drain x_drain y1 y2
        incr step
        set lane [expr {$x_drain + 0.7 * ($count - $step)}]
        if {$name eq "MCS"} {
            vwire metal2 cg $x_drain [ty cg] $y2 0.3
            riser cg $x_drain [ty cg] [ty cg]
            continue
        }
        vwire metal2 $drain $x_drain $y1 [expr {$y2 + 0.5}] 0.2
        hwire metal2 $drain [expr {$y2 + 0.5}] $x_drain $lane 0.2
        set target [dict get $top_y $drain]
        vwire metal2 $drain $lane [expr {$y2 + 0.5}] $target 0.2
        riser $drain $lane $target $target
    }
}

# ---------------------------------------------------------------- trim wiring
foreach {name generator parameters nets} $trim_row {
    lassign $nets drain gate source
    set pin [gate_pin $name $gate [expr {$trim_bottom + 4.02}]]
    if {$gate eq "vss"} {
        hook vss $pin [lindex $pin 1] [dict get $port_y vss]
    } else {
        hook $gate $pin [lindex $pin 1] [dict get $port_y $gate]
    }

    # The two columns stand 0.79 um apart, so their risers are narrower.
    set riser_w 0.44
    set via_pad 0.44
    set pin [sd_pin $name $drain]
    hook $drain $pin [lindex $pin 1] [dict get $top_y $drain]
    set pin [sd_pin $name $source]
    hook $source $pin [lindex $pin 1] [dict get $top_y $source]
    set riser_w 0.50
    set via_pad 0.50
}
set pin [bridge_row [lmap {name generator parameters nets} $trim_row {set name}] vdda [expr {$trim_bottom + 0.75}] rail]
hook vdda $pin [expr {[lindex $pin 2] + 3.5}] [dict get $top_y vdda]

# s1, s2 and vdda reach the amplifier on lines down the edges, and the
# trim's vss joins the sheet. Under the array s1 and s2 drop to narrow
# metal1, away from the bottom plates and off the layer of the nref line
# beside s1, since they follow the pair's sources on a step.
set sheet_bottom -1.0
set sheet_top    [expr {$array_top + 1.3}]
foreach {net x bottom} [list s1 5.6 [ty s1] s2 53.5 [ty s2] vdda 59.3 [ty vdda_o]] {
    set top [dict get $top_y $net]
    if {$net eq "vdda"} {
        vwire metal2 $net $x $bottom $top 0.3
    } else {
        vwire metal2 $net $x $bottom $sheet_bottom 0.3
        vwire metal1 $net $x $sheet_bottom $sheet_top 0.2
        vwire metal2 $net $x $sheet_top $top 0.3
        via1_at $net $x $sheet_bottom
        via1_at $net $x $sheet_top
    }
    riser $net $x $top $top
    if {$net eq "vdda"} {
        via2_at vdda $x $bottom
    } else {
        riser $net $x $bottom $bottom
    }
}
set x 0.5
vwire metal3 vss $x $array_top [dict get $port_y vss] 0.5
via3_at vss $x [dict get $port_y vss]
reach vss [dict get $port_y vss] $x

# ---------------------------------------------------------------- tracks
# Nets that every channel shares run the whole pitch, so that abutted
# channels join them. The gate track's shields reach a micron past it.
set through {
    vss   -7.2   bus  -8.1   mx   -9.0   my   -9.9   mxb  -10.8  myb  -11.7  vss -12.6
    abp   -133.9 abn  -134.8 vdda -135.7 vss  -136.6
}
foreach {net y} $through {
    reach $net $y 0
    reach $net $y $pitch
}
# The shield above the gate track stays short and joins the one below at
# its left end, so that out does not run beside the CX switches' pins. The
# one below reaches the out lane and, to keep the CY switches' side the
# same, as far again to the right.
lassign [dict get $tracks [list gate [ty gate]]] gate_x1 gate_x2
reach out [ty out_a] [expr {$gate_x2 + 1.0}]
reach out [ty out_b] [expr {$pitch - 1.0}]
lane out [expr {$gate_x1 - 1.0}] [ty out_b] [ty out_a]

# Ports of one channel, with the x at which each is labelled
set ports {
    sx   -13.5 5.0   sxb  -14.4 5.0   sy   -13.5 55.0  syb  -14.4 55.0
    out  -132.1 8.0  ibias -133.0 8.0 nref 170.3 5.0
}
foreach {net y x} $ports {
    reach $net $y $x
}
foreach bit {0 1 2 3 4 5} {
    foreach net [list t$bit tb$bit] {
        set y [dict get $port_y $net]
        lassign [dict get $tracks [list $net $y]] x1 x2
        lappend ports $net $y $x1
    }
}
set named {}
foreach {net y x} $ports { lappend named $net }
foreach {net y} $through {
    if {$net ni $named} {
        lappend ports $net $y 30.0
        lappend named $net
    }
}

dict for {key span} $tracks {
    lassign $key net y
    lassign $span x1 x2
    if {$x1 == 0 && $x2 == $pitch} {
        shape metal4 $net 0 [expr {$y - $track_w / 2}] $pitch [expr {$y + $track_w / 2}]
    } else {
        hwire metal4 $net $y $x1 $x2 $track_w
    }
}

# ---------------------------------------------------------------- paint
paint_shapes

# ---------------------------------------------------------------- labels
foreach {net y x} $ports {
    label_at $net $x $y 1
}

# Inner nets take the flattened schematic names (xsampler.cx becomes
# xsampler_cx), so that benches probe the extracted channel as they probe
# the schematic.
set inner {
    gate gate gate   cx xsampler_cx out_a   cy xsampler_cy s2
    s1 xamp_s1 s1    s2 xamp_s2 s2    d1 xamp_d1 d1    d2 xamp_d2 d2
    cg xamp_cg cg    gn xamp_gn gn    n1 xamp_n1 n1    gp xamp_gp gp
    nb xamp_nb nb    tail xamp_tail tail  nz xamp_nz -
}
foreach {net name track} $inner {
    switch $net {
        cx      { label_at $name [dict get $strap_x cx_a] $cx_track 0 }
        cy      { label_at $name [dict get $strap_x cy_b] $cy_track 0 }
        nz      { label_at $name [expr {$cc_x2 - 0.2}] [lindex [resistor_pin RZ nz lower] 0] 0 metal3 }
        default {
            lassign [dict get $tracks [list $net [ty $track]]] x1 x2
            label_at $name $x1 [ty $track] 0
        }
    }
}
if {!$pair} {
    write_cell channel
    quit -noprompt
}

# ================================================================ pair
# Channel A at the origin and channel B one pitch to its right. The nets
# that run the whole pitch join by abutment and keep their names; the
# others take the suffix of their channel, and inner nets the instance's
# prefix, as in the flattened pair schematic.
select top cell
writeall force
load channel_pair -force
foreach side {a b} offset {0 1} {
    box [to_um [expr {$offset * $pitch}]] 0 [to_um [expr {$offset * $pitch}]] 0
    getcell $top_cell child 0 0
    identify x$side
}
set shared [lsort -unique [lmap {net y} $through {set net}]]
foreach side {a b} offset {0 1} {
    set dx [expr {$offset * $pitch}]
    foreach entry $labels {
        lassign $entry name x y port layer
        if {!$port} {
            set name x${side}_$name
        } elseif {$name in $shared} {
            if {$side eq "b"} { continue }
        } else {
            set name ${name}_$side
        }
        draw_label $name [expr {$x + $dx}] $y $port $layer
    }
}
select top cell
writeall force
gds write ../channel_pair.gds
puts "channel_pair: two channels of [dict size $devices] devices"
quit -noprompt
