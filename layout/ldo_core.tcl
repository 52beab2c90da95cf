# DEVICE SIZES
# Each entry is one generated unit: device, w and l in um, fingers. A schematic device
# is a whole number of units, and the patterns below set how many and in which order.
# Rows run their drain and source tracks 0.6 um either side of the centre line (1.2 um in
# the input pair), so every unit but the bleed needs w of at least 2 um.
array set size {
    pair          {nfet_05v0_nvt   4     4    2}
    load          {pfet_g5v0d10v5  2     4    2}
    tail          {nfet_g5v0d10v5  2     2    2}
    pull_down     {nfet_g5v0d10v5  2     0.5  14}
    source        {pfet_g5v0d10v5  2     0.5  5}
    source_master {pfet_g5v0d10v5  2     0.5  1}
    sink          {nfet_g5v0d10v5  2     0.5  5}
    pull_up       {pfet_g5v0d10v5  2     0.5  5}
    pull_master   {pfet_g5v0d10v5  2     0.5  1}
    bleed         {pfet_g5v0d10v5  0.42  20   1}
    clamp         {nfet_05v0_nvt   2     0.9  4}
    clamp_diode   {nfet_05v0_nvt   2     0.9  1}
    replica       {pfet_g5v0d10v5  2     0.5  5}
    clamp_bias    {pfet_g5v0d10v5  2     2    2}
    replica_bias  {nfet_g5v0d10v5  2     2    1}
    dummy_n05     {nfet_g5v0d10v5  2     0.5  1}
    dummy_p05     {pfet_g5v0d10v5  2     0.5  1}
    dummy_nvt     {nfet_05v0_nvt   2     0.9  1}
    dummy_n2      {nfet_g5v0d10v5  2     2    1}
    dummy_p2      {pfet_g5v0d10v5  2     2    1}
}
array set resistor_size {
    pd_limit   {4 4}
    src_limit  {2 4}
}
set cc_unit {28.2 28.2}
set cc_rows {3 2}             ;# units in each row of C_c, 8.06 pF in all

# Letters of each row and the entry of size behind each (D is a dummy), then the
# units of each row from left to right
array set row_kinds {
    pair       {D pair A pair B pair}
    load       {D load A load B load}
    tail       {D tail T tail}
    sink       {D dummy_n05 K sink}
    pull_down  {D dummy_n05 P pull_down}
    clamp      {D dummy_nvt C clamp M clamp_diode}
    refn       {D dummy_n2 R replica_bias}
    source     {D dummy_p05 S source M source_master}
    pull_up    {D dummy_p05 L bleed C pull_up M pull_master}
    refp       {D dummy_p2 R replica B clamp_bias}
}
array set pattern {
    pair       {D A B B A D}
    load       {D A B B A D}
    tail       {D T T D}
    sink       {D K K K K K D}
    pull_down  {D P D}
    clamp      {D C C M C C C D}
    refn       {D R R D}
    source     {D S S S S S M S S S S S D}
    pull_up    {D L C C M C C C D}
    refp       {D R R B D}
}

set unit_gap 0.8      ;# between unit outlines in a row
set ring_gap 0.8      ;# from unit outlines to the guard ring
set ring_width 0.5
set row_space 3.0     ;# between the outer edges of stacked rings
set column_pitch 1.2

units microns
drc off
file mkdir build/layout

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Metal pads reach past the cut, long along x on gate bars and along y on strips
proc via1 {x y {along y}} {
    if {$along eq "y"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {port make}
}

# UNITS
# Finger pitch of the kit's MOS generator: gate length plus one diffusion contact
proc pitch {l} {
    return [expr {$l + 0.29}]
}

proc unit_width {kind} {
    lassign $::size($kind) device w l nf
    return [expr {$nf * [pitch $l] + 0.29}]
}

# One generated device without guard ring, centred on cx cy
proc unit {kind name cx cy} {
    lassign $::size($kind) device w l nf
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
    set ::unit($name) [list $cx $cy $w $l $nf]
    set ::unit_kind($name) $kind
}

# Diffusion strips of a unit, even (outer) or odd
proc strips {name parity} {
    lassign $::unit($name) cx cy w l nf
    set result {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend result [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]
    }
    return $result
}

proc gates {name} {
    lassign $::unit($name) cx cy w l nf
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [expr {$cx + ($k - ($nf - 1) / 2.0) * [pitch $l]}]
    }
    return $result
}

# Centre line of the poly contact row above (side 1) or below (side -1)
proc gate_row {name side} {
    lassign $::unit($name) cx cy w l nf
    return [expr {$cy + $side * ($w / 2.0 + 0.275)}]
}

proc gate_bar {name side} {
    lassign $::unit($name) cx cy w l nf
    set y [gate_row $name $side]
    set xs [gates $name]
    set half [expr {($l - 0.04) / 2.0}]
    hwire metal1 $y [expr {[lindex $xs 0] - $half}] [expr {[lindex $xs end] + $half}] 0.23
    return $y
}

proc strap {name parity y} {
    foreach x [strips $name $parity] {
        via1 $x $y
    }
}

proc gate_strap {name side} {
    set y [gate_bar $name $side]
    foreach x [gates $name] {
        via1 $x $y x
    }
}

# Drain of a one-finger diode joined to its upper gate contact in metal1
proc diode_tie {name} {
    lassign $::unit($name) cx cy w l nf
    gate_bar $name 1
    set x_drain [lindex [strips $name 1] 0]
    rect metal1 $cx [expr {$cy + $w / 2.0 - 0.3}] \
        [expr {$x_drain + 0.115}] [expr {[gate_row $name 1] + 0.13}]
}

# A dummy's strips and gates in one metal1 block, run out to x_to on the ring
proc tie_dummy {name x_to} {
    lassign $::unit($name) cx cy w l nf
    set half [expr {[unit_width $::unit_kind($name)] / 2.0 - 0.145}]
    set reach [expr {[gate_row $name 1] + 0.115 - $cy}]
    rect metal1 [expr {$cx - $half}] [expr {$cy - $reach}] [expr {$cx + $half}] [expr {$cy + $reach}]
    hwire metal1 $cy $cx $x_to 1.0
}

proc of {names letters} {
    set result {}
    foreach name $names {
        foreach letter $letters {
            if {[regexp "_${letter}\[0-9\]+\$" $name]} {lappend result $name}
        }
    }
    return $result
}

# RINGS AND ROWS
# Tap ring around an inner box: p ties the substrate, n sits in an nwell of its own
proc ring {type x1 y1 x2 y2} {
    set width $::ring_width
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    if {$type eq "n"} {
        rect nwell [expr {$ox1 - 0.6}] [expr {$oy1 - 0.6}] [expr {$ox2 + 0.6}] [expr {$oy2 + 0.6}]
        set diff mvnsd
        set contact mvnsc
    } else {
        set diff mvpsd
        set contact mvpsc
    }
    foreach side [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set inset [expr {($width - 0.17) / 2.0}]
    foreach side [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]] {
        lassign $side a b c d
        set a [expr {$a + $inset}]
        set b [expr {$b + $inset}]
        set c [expr {$c - $inset}]
        set d [expr {$d - $inset}]
        rect $contact $a $b $c $d
        rect mcon $a $b $c $d
    }
}

proc row_span {kinds pattern} {
    set span [expr {-$::unit_gap}]
    set height 0
    foreach letter $pattern {
        set kind [dict get $kinds $letter]
        set span [expr {$span + [unit_width $kind] + $::unit_gap}]
        set height [expr {max($height, [lindex $::size($kind) 1] / 2.0 + 0.44)}]
    }
    return [list $span $height]
}

# Stacks a row of units in its own ring above the last one, the ring's inner right edge
# on x_right; dummies are tied to the ring
proc place_row {type kinds prefix x_right pattern} {
    lassign [row_span $kinds $pattern] span height
    set cx [expr {$x_right - $::ring_gap - $span / 2.0}]
    set half [expr {$height + $::ring_gap + $::ring_width + ($type eq "n" ? 0.6 : 0)}]
    set cy [expr {$::y_cursor + $::row_space + $half}]
    set ::y_cursor [expr {$cy + $half}]

    set x [expr {$cx - $span / 2.0}]
    set names {}
    set index 0
    foreach letter $pattern {
        set kind [dict get $kinds $letter]
        set width [unit_width $kind]
        set name ${prefix}_${letter}${index}
        unit $kind $name [expr {$x + $width / 2.0}] $cy
        lappend names $name
        set x [expr {$x + $width + $::unit_gap}]
        incr index
    }

    set x1 [expr {$cx - $span / 2.0 - $::ring_gap}]
    set x2 [expr {$cx + $span / 2.0 + $::ring_gap}]
    set y1 [expr {$cy - $height - $::ring_gap}]
    set y2 [expr {$cy + $height + $::ring_gap}]
    ring $type $x1 $y1 $x2 $y2
    set ::ring_box($prefix) [list $x1 $y1 $x2 $y2]
    foreach name [of $names D] {
        if {[lindex $::unit($name) 0] < $cx} {
            tie_dummy $name [expr {$x1 - $::ring_width / 2.0}]
        } else {
            tie_dummy $name [expr {$x2 + $::ring_width / 2.0}]
        }
    }
    return $names
}

# COLUMNS
# Every net that leaves a row climbs a metal3 column right of the rows
proc columns {x0 nets} {
    array unset ::column
    array unset ::column_ys
    set x $x0
    foreach net $nets {
        set ::column($net) $x
        set ::column_ys($net) {}
        set x [expr {$x + $::column_pitch}]
    }
}

proc run_to {net y x_from} {
    hwire metal2 $y $x_from $::column($net)
    via2 $::column($net) $y
    lappend ::column_ys($net) $y
}

# Strips of the given parity, at offset from the row centre, onto one track to a column
proc sd {names parity offset net} {
    set y [expr {[lindex $::unit([lindex $names 0]) 1] + $offset}]
    set x_from {}
    foreach name $names {
        strap $name $parity $y
        foreach x [strips $name $parity] {
            if {$x_from eq {} || $x < $x_from} {set x_from $x}
        }
    }
    run_to $net $y $x_from
}

proc gt {names side net} {
    set x_from {}
    foreach name $names {
        gate_strap $name $side
        set x [lindex [gates $name] 0]
        if {$x_from eq {} || $x < $x_from} {set x_from $x}
    }
    run_to $net [gate_row [lindex $names 0] $side] $x_from
}

# Ring to its supply column from the top right corner
proc ring_link {prefix net} {
    lassign $::ring_box($prefix) x1 y1 x2 y2
    set x [expr {$x2 + $::ring_width / 2.0}]
    set y [expr {$y2 + $::ring_width / 2.0}]
    via1 $x $y
    run_to $net $y $x
}

# Columns end 1.5 um above their last via, where the label sits
proc column_top {net} {
    return [expr {[tcl::mathfunc::max {*}$::column_ys($net)] + 1.5}]
}

proc draw_columns {} {
    foreach net [array names ::column] {
        set ys $::column_ys($net)
        if {$ys eq {}} continue
        set low [tcl::mathfunc::min {*}$ys]
        vwire metal3 $::column($net) [expr {$low - 0.2}] [column_top $net] 0.4
    }
}

proc column_pin {net {port 1}} {
    set x $::column($net)
    set top [column_top $net]
    pin $net metal3 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top $port
}

# ERROR AMPLIFIER
cellname rename (UNNAMED) ldo_error_amp
load ldo_error_amp
set y_cursor 0.0

set tail [place_row p $row_kinds(tail) tail 0 $pattern(tail)]
set input [place_row p $row_kinds(pair) pair 0 $pattern(pair)]
set mirror [place_row n $row_kinds(load) load 0 $pattern(load)]
columns 2.6 {vin vss vref fb gate nbias boost mirror}

# tail, four bias units as two generated units of two fingers
sd [of $tail T] 0 -0.6 vss
sd [of $tail T] 1 0.6 boost
gt [of $tail T] 1 nbias
ring_link tail vss

# input pair, fb on the diode side
sd [of $input {A B}] 0 -1.2 boost
sd [of $input A] 1 0 mirror
sd [of $input B] 1 1.2 gate
gt [of $input A] 1 fb
gt [of $input B] -1 vref
ring_link pair vss

# load mirror, XM3 diode-connected
sd [of $mirror {A B}] 0 -0.6 vin
sd [of $mirror A] 1 0 mirror
sd [of $mirror B] 1 0.6 gate
gt [of $mirror {A B}] 1 mirror
ring_link load vin

draw_columns
foreach net {vin vss vref fb gate nbias boost} {
    column_pin $net
}

select top cell
gds write build/layout/ldo_error_amp.gds

# PASS COMPENSATION
cellname create ldo_pass_comp
load ldo_pass_comp

# C_c, equal MIM units with top plates on gate
# The generator leaves the units of an array unconnected whatever bconnect and tconnect
# say, so bottom plates are bridged in metal3 and top plates joined by metal4 tabs to a
# bar above each row. Its outline is 1.86 um wider than w, with the top plate 0.395 um in
# from the left edge and 1.855 um from the right, where the bottom plate's own via strip sits.
lassign $cc_unit cc_w cc_l
set cc_unit_width [expr {$cc_w + 1.86}]
set cc_pitch [expr {$cc_unit_width + 1.2}]
set cc_top [expr {$cc_l + 0.4}]
set cc_row_pitch [expr {$cc_top + 4.0}]
set cc_width [expr {[tcl::mathfunc::max {*}$cc_rows] * $cc_pitch - 1.2}]
set x_link [expr {$cc_width + 1.5}]
set tab [expr {min(5.0, $cc_w / 4.0)}]
set index 0
foreach count $cc_rows {
    set y0 [expr {$index * $cc_row_pitch}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc$index w $cc_w l $cc_l nx $count ny 1
    select cell cc$index
    move to 0um ${y0}um
    select clear
    set y_bar [expr {$y0 + $cc_top + 1.3}]
    for {set k 0} {$k < $count} {incr k} {
        set ux1 [expr {$k * $cc_pitch}]
        set plate_x [expr {$ux1 + ($cc_unit_width + 0.395 - 1.855) / 2.0}]
        rect metal4 [expr {$plate_x - $tab}] [expr {$y0 + $cc_top - 1.5}] [expr {$plate_x + $tab}] $y_bar
        if {$k == 0} {
            set bar_x1 [expr {$plate_x - $tab}]
        } else {
            rect metal3 [expr {$ux1 - 1.2}] $y0 $ux1 [expr {$y0 + $cc_top}]
        }
    }
    hwire metal4 [expr {$y_bar - 0.5}] $bar_x1 $x_link 1.0
    if {$index > 0} {
        rect metal3 0 [expr {$y0 - 4.0}] 2.0 $y0
    }
    incr index
}
vwire metal4 [expr {$x_link - 0.5}] 2.0 [expr {$y_bar - 0.5}] 1.0

# Rows stand right of C_c and above its two links, which run along the bottom edge
set y_gate_link 2.5
set y_vout_link 1.0
set y_cursor 3.0
set widest 0
foreach row {sink pull_down clamp refn source pull_up refp} {
    set widest [expr {max($widest, [lindex [row_span $row_kinds($row) $pattern($row)] 0])}]
}
set rows_right [expr {$x_link + 2.0 + $ring_width + 0.6 + 2 * $ring_gap + $widest}]
set sink [place_row p $row_kinds(sink) sink $rows_right $pattern(sink)]
set pull_down [place_row p $row_kinds(pull_down) pull_down $rows_right $pattern(pull_down)]

# the two poly source resistors, MN_PD's and MP_SRC's
lassign $resistor_size(pd_limit) rpd_w rpd_l
lassign $resistor_size(src_limit) rsrc_w rsrc_l
set half [expr {max($rpd_l, $rsrc_l) / 2.0 + 2.15}]
set y_res [expr {$y_cursor + $row_space + $half + $ring_gap + $ring_width}]
set y_cursor [expr {$y_res + $half + $ring_gap + $ring_width}]
set x_rsrc [expr {$rows_right - 2.0 - $rsrc_w / 2.0}]
set x_rpd [expr {$x_rsrc - 6.0}]
foreach {name x w l} [list rpd $x_rpd $rpd_w $rpd_l rsrc $x_rsrc $rsrc_w $rsrc_l] {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l $l guard 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    move to [expr {$x - ($bx2 - $bx1) / 2.0}]um [expr {$y_res - ($by2 - $by1) / 2.0}]um
    select clear
}
set rx1 [expr {$x_rpd - $rpd_w / 2.0 - $ring_gap - 1.0}]
set rx2 [expr {$x_rsrc + $rsrc_w / 2.0 + $ring_gap + 1.0}]
set ry1 [expr {$y_res - $half - $ring_gap}]
set ry2 [expr {$y_res + $half + $ring_gap}]
ring p $rx1 $ry1 $rx2 $ry2
set ring_box(resistors) [list $rx1 $ry1 $rx2 $ry2]
set end_near [expr {$rpd_l / 2.0 + 0.625}]
set end_far [expr {$rpd_l / 2.0 + 1.625}]

set clamp [place_row p $row_kinds(clamp) clamp $rows_right $pattern(clamp)]
set refn [place_row p $row_kinds(refn) refn $rows_right $pattern(refn)]
set source [place_row n $row_kinds(source) source $rows_right $pattern(source)]
set pull_up [place_row n $row_kinds(pull_up) pull_up $rows_right $pattern(pull_up)]
set refp [place_row n $row_kinds(refp) refp $rows_right $pattern(refp)]

columns [expr {$rows_right + $ring_width + 0.6 + 1.5}] \
    {vout gate vin vss drv_pd drv_src drv_sk drv_ch nbias pbias pd_src src_src pullup vclamp replica}

# Miller capacitor links
hwire metal4 $y_gate_link [expr {$x_link - 1.0}] $column(gate) 1.0
via3 $column(gate) $y_gate_link
lappend column_ys(gate) $y_gate_link
hwire metal3 $y_vout_link [expr {$cc_width - 2.0}] $column(vout) 1.0
lappend column_ys(vout) $y_vout_link

# MN_SK
sd [of $sink K] 0 -0.6 vss
sd [of $sink K] 1 0.6 vout
gt [of $sink K] 1 drv_sk
ring_link sink vss

# MN_PD
sd [of $pull_down P] 0 -0.6 pd_src
sd [of $pull_down P] 1 0.6 gate
gt [of $pull_down P] 1 drv_pd
ring_link pull_down vss

# source resistors
via1 $x_rpd [expr {$y_res + $end_far}]
run_to pd_src [expr {$y_res + $end_far}] $x_rpd
via1 $x_rsrc [expr {$y_res + $end_near}]
run_to src_src [expr {$y_res + $end_near}] $x_rsrc
via1 $x_rsrc [expr {$y_res - $end_near}]
run_to vin [expr {$y_res - $end_near}] $x_rsrc
via1 $x_rpd [expr {$y_res - $end_far}]
via1 [expr {$rx1 - $ring_width / 2.0}] [expr {$y_res - $end_far}]
hwire metal2 [expr {$y_res - $end_far}] [expr {$rx1 - $ring_width / 2.0}] $x_rpd
ring_link resistors vss

# native clamp MN_CL and its diode
sd [of $clamp C] 0 -0.6 gate
sd [of $clamp C] 1 0 pullup
sd [of $clamp M] 0 0.6 replica
diode_tie [of $clamp M]
gt [of $clamp {C M}] 1 vclamp
ring_link clamp vss

# clamp reference, NMOS bias
sd [of $refn R] 0 -0.6 vss
sd [of $refn R] 1 0.6 replica
gt [of $refn R] 1 nbias
ring_link refn vss

# MP_SRC and its master
sd [of $source S] 0 -0.6 src_src
sd [of $source S] 1 0 vout
sd [of $source M] 0 0.6 vin
diode_tie [of $source M]
gt [of $source {S M}] 1 drv_src
ring_link source vin

# MP_CH, its master and the bleed
set bleed [of $pull_up L]
lassign $unit($bleed) bleed_x bleed_y
set bleed_drain [lindex [strips $bleed 0] 0]
set bleed_source [lindex [strips $bleed 1] 0]
sd [of $pull_up {C M}] 0 -0.6 vin
sd [of $pull_up C] 1 0 pullup
diode_tie [of $pull_up M]
gt [of $pull_up {C M}] 1 drv_ch
via1 $bleed_source $bleed_y
vwire metal2 $bleed_source $bleed_y [expr {$bleed_y - 0.6}]
hwire metal2 [expr {$bleed_y - 0.6}] $bleed_source [lindex [strips [lindex [of $pull_up C] 0] 0] 0]
via1 $bleed_drain $bleed_y
set y_gates [gate_row [lindex [of $pull_up C] 0] 1]
vwire metal2 $bleed_drain $bleed_y $y_gates
hwire metal2 $y_gates $bleed_drain [lindex [gates [lindex [of $pull_up C] 0]] 0]
set y_pad [gate_bar $bleed -1]
via1 $bleed_x $y_pad x
vwire metal2 $bleed_x $y_pad [expr {$bleed_y - 1.9}]
run_to pbias [expr {$bleed_y - 1.9}] $bleed_x
ring_link pull_up vin

# clamp reference, PMOS replica and clamp bias
sd [of $refp {R B}] 0 -0.6 vin
sd [of $refp R] 1 0 replica
sd [of $refp B] 1 0.6 vclamp
gt [of $refp R] 1 replica
gt [of $refp B] -1 pbias
ring_link refp vin

draw_columns
foreach net {vin vss gate vout drv_pd drv_ch drv_sk drv_src nbias pbias} {
    column_pin $net
}
column_pin pd_src 0
column_pin src_src 0

select top cell
gds write build/layout/ldo_pass_comp.gds

quit -noprompt
