# DEVICE SIZES
# Each entry is one generated unit: device, w and l in um, fingers. A schematic device
# is a whole number of units, and the patterns below set how many and in which order.
# Rows run their drain and source tracks at fixed offsets from the centre line, mostly
# 0.6 um and 1.2 um. A unit narrower than its track is cut at its centre and jogs to the
# track in metal2, so no track may cross it at the centre line.
array set size {
    pair          {nfet_05v0_nvt   4     4    2}
    load          {pfet_g5v0d10v5  2     4    2}
    tail          {nfet_g5v0d10v5  3     2    1}
    pull_down     {nfet_g5v0d10v5  2     0.5  14}
    source        {pfet_g5v0d10v5  2     0.5  5}
    source_master {pfet_g5v0d10v5  2     0.5  1}
    sink          {nfet_g5v0d10v5  2     0.5  5}
    pull_up       {pfet_g5v0d10v5  2     0.5  5}
    pull_master   {pfet_g5v0d10v5  1     0.5  1}
    bleed         {pfet_g5v0d10v5  0.42  20   1}
    clamp         {nfet_05v0_nvt   2     0.9  4}
    clamp_diode   {nfet_05v0_nvt   2     0.9  1}
    replica       {pfet_g5v0d10v5  2     0.5  5}
    clamp_bias    {pfet_g5v0d10v5  2     4    2}
    replica_bias  {nfet_g5v0d10v5  2     2    1}
    dummy_n05     {nfet_g5v0d10v5  2     0.5  1}
    dummy_p05     {pfet_g5v0d10v5  2     0.5  1}
    dummy_nvt     {nfet_05v0_nvt   2     0.9  1}
    dummy_n2      {nfet_g5v0d10v5  2     2    1}
    dummy_p2      {pfet_g5v0d10v5  2     2    1}
}

# Discharge sensor
array set size {
    discharge_pair          {pfet_g5v0d10v5  12    1    1}
    discharge_mirror        {nfet_g5v0d10v5  6     2    1}
    discharge_slope_diode   {pfet_g5v0d10v5  16    1    1}
    discharge_slope         {pfet_g5v0d10v5  12    1    2}
    discharge_tail          {pfet_g5v0d10v5  4     2    1}
    discharge_tail_switch   {pfet_g5v0d10v5  4     0.5  1}
    discharge_adapt_diode   {pfet_g5v0d10v5  4     0.5  1}
    discharge_adapt_copy    {pfet_g5v0d10v5  4     0.5  1}
    discharge_level_drive   {pfet_g5v0d10v5  4     0.8  1}
    discharge_hold_bias     {pfet_g5v0d10v5  0.8   4    1}
    discharge_enable_p      {pfet_g5v0d10v5  1     0.5  1}
    discharge_park          {pfet_g5v0d10v5  2     0.5  1}
    discharge_enable_n      {nfet_g5v0d10v5  1     0.5  1}
    discharge_pd_master     {nfet_g5v0d10v5  2     0.5  1}
    discharge_pd_off        {nfet_g5v0d10v5  1     0.5  1}
    discharge_level_diode   {nfet_g5v0d10v5  2     0.5  1}
    discharge_level_off     {nfet_g5v0d10v5  1     0.5  1}
    discharge_source_drive  {nfet_g5v0d10v5  2     0.5  1}
    discharge_share         {nfet_g5v0d10v5  2     0.5  1}
    discharge_adapt_sink    {nfet_g5v0d10v5  1.5   0.5  1}
    discharge_boost         {nfet_g5v0d10v5  1.6   0.5  1}
    discharge_cancel        {nfet_g5v0d10v5  3.8   2    1}
    discharge_diode_bias    {nfet_g5v0d10v5  1.5   2    1}
    discharge_dead_zone     {nfet_g5v0d10v5  2     8    1}
    discharge_share_limit   {nfet_g5v0d10v5  2.5   2    1}
    discharge_rest          {nfet_g5v0d10v5  7.5   0.5  4}
    discharge_hold          {nfet_g5v0d10v5  0.42  1    1}
    discharge_follower      {nfet_g5v0d10v5  1     4    1}
    discharge_follower_pd   {nfet_g5v0d10v5  2     1    1}
}

# Charge sensor
array set size {
    charge_pair             {pfet_g5v0d10v5  12    1    1}
    charge_mirror           {nfet_g5v0d10v5  4     2    1}
    charge_output_diode     {nfet_g5v0d10v5  2     0.5  1}
    charge_output_off       {nfet_g5v0d10v5  1     0.5  1}
    charge_pull_drive       {nfet_g5v0d10v5  0.42  6    1}
    charge_adapt_sink       {nfet_g5v0d10v5  1.5   0.5  1}
    charge_boost            {nfet_g5v0d10v5  1.6   0.5  1}
    charge_slope_diode      {nfet_g5v0d10v5  9     1    2}
    charge_slope_copy       {nfet_g5v0d10v5  6.75  1    2}
    charge_hold_bias        {nfet_g5v0d10v5  2     8    1}
    charge_tail             {pfet_g5v0d10v5  4     2    1}
    charge_slope_bias       {pfet_g5v0d10v5  4     2    1}
    charge_rest_source      {pfet_g5v0d10v5  4     2    1}
    charge_dead_zone        {pfet_g5v0d10v5  4     6    1}
    charge_tail_switch      {pfet_g5v0d10v5  4     0.5  1}
    charge_adapt_diode      {pfet_g5v0d10v5  4     0.5  1}
    charge_adapt_copy       {pfet_g5v0d10v5  4     0.5  1}
    charge_rest             {pfet_g5v0d10v5  7.5   0.5  4}
    charge_hold_diode       {pfet_g5v0d10v5  1     1    1}
    charge_follower         {pfet_g5v0d10v5  4     1    1}
}

array set resistor_size {
    pd_limit   {4 4}
    src_limit  {2 4}
}
array set high_po_size {
    discharge_filter     {0p69  9.4}
    discharge_dead_zone  {0p69  72}
    charge_dead_zone     {0p35  30}
}
array set mim_size {
    discharge_couple  {30    30}
    discharge_hold    {30    30}
    charge_couple     {26.5  26.5}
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
    refn       {D R D}
    source     {D S S S S S M S S S S S D}
    pull_up    {D L C C M C C C D}
    refp       {D R R B D}
}
array set row_kinds {
    discharge_mirror   {D discharge_mirror A discharge_mirror B discharge_mirror}
    discharge_pull     {D dummy_n05 P discharge_pd_master E discharge_pd_off N discharge_enable_n}
    discharge_level    {D dummy_n05 E discharge_level_off L discharge_level_diode S discharge_source_drive H discharge_share}
    discharge_copies   {D dummy_n05 A discharge_adapt_sink B discharge_boost}
    discharge_nbias    {D dummy_n2 C discharge_cancel B discharge_diode_bias}
    discharge_zone     {D dummy_n2 Z discharge_dead_zone S discharge_share_limit}
    discharge_rest     {D dummy_n05 R discharge_rest}
    discharge_hold     {D dummy_n05 H discharge_hold P discharge_follower_pd L discharge_follower}
    discharge_pair     {D discharge_pair A discharge_pair B discharge_pair}
    discharge_slope    {D discharge_slope A discharge_slope_diode S discharge_slope}
    discharge_tail     {D dummy_p2 T discharge_tail W discharge_tail_switch}
    discharge_adapt    {D dummy_p05 A discharge_adapt_diode B discharge_adapt_copy H discharge_hold_bias X discharge_level_drive}
    discharge_enable   {D dummy_p05 E discharge_enable_p P discharge_park}
    charge_mirror      {D charge_mirror A charge_mirror B charge_mirror}
    charge_output      {D dummy_n05 E charge_output_off O charge_output_diode W charge_pull_drive}
    charge_copies      {D dummy_n05 A charge_adapt_sink B charge_boost}
    charge_slope       {D charge_slope_copy S charge_slope_diode O charge_slope_copy}
    charge_hold_bias   {D dummy_n2 B charge_hold_bias}
    charge_pair        {D charge_pair A charge_pair B charge_pair}
    charge_bias        {D dummy_p2 T charge_tail B charge_slope_bias R charge_rest_source Z charge_dead_zone}
    charge_switch      {D dummy_p05 W charge_tail_switch A charge_adapt_diode C charge_adapt_copy}
    charge_rest        {D dummy_p05 R charge_rest}
    charge_hold        {D dummy_p05 H charge_hold_diode}
    charge_follower    {F charge_follower}
}
array set pattern {
    discharge_mirror   {D A B D}
    discharge_pull     {D E N P D}
    discharge_level    {D E L S H D}
    discharge_copies   {D A B D}
    discharge_nbias    {D B C C D}
    discharge_zone     {D Z S D}
    discharge_rest     {D R R R R D}
    discharge_hold     {D H L P D}
    discharge_pair     {D A B B A A B B A D}
    discharge_slope    {D S A S D}
    discharge_tail     {D T W T T D}
    discharge_adapt    {D A B H X D}
    discharge_enable   {D E P D}
    charge_mirror      {D A B D}
    charge_output      {D E O W D}
    charge_copies      {D A B D}
    charge_slope       {D O O S O O D}
    charge_hold_bias   {D B D}
    charge_pair        {D A B B A A B B A D}
    charge_bias        {D Z T B T T R R R R R R D}
    charge_switch      {D W A C D}
    charge_rest        {D R R R R D}
    charge_hold        {D H D}
    charge_follower    {F}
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
    lassign $::unit($name) cx cy w l nf
    foreach x [strips $name $parity] {
        if {abs($y - $cy) <= $w / 2.0 - 0.14} {
            via1 $x $y
        } else {
            via1 $x $cy
            vwire metal2 $x $cy $y
        }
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
        set ::row_half($name) $height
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

# Gate track on the row's outer contact line; a shorter unit climbs to it in metal1
proc gt {names side net} {
    set first [lindex $names 0]
    lassign $::unit($first) cx cy
    set y [expr {$cy + $side * ($::row_half($first) - 0.165)}]
    set x_from {}
    foreach name $names {
        set own [gate_bar $name $side]
        foreach x [gates $name] {
            if {abs($own - $y) > 0.001} {
                vwire metal1 $x $own $y 0.32
            }
            via1 $x $y x
        }
        set x [lindex [gates $name] 0]
        if {$x_from eq {} || $x < $x_from} {set x_from $x}
    }
    run_to $net $y $x_from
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

# Metal4 run from x y to a column, over the rows
proc link {net x y} {
    hwire metal4 $y $x $::column($net) 1.0
    via3 $::column($net) $y
    lappend ::column_ys($net) $y
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc ring_link4 {prefix net} {
    lassign $::ring_box($prefix) x1 y1 x2 y2
    set x [expr {$x2 + $::ring_width / 2.0}]
    set y [expr {$y2 + $::ring_width / 2.0}]
    stack $x $y
    link $net $x $y
}

proc column_pin {net {port 1}} {
    set x $::column($net)
    set top [column_top $net]
    pin $net metal3 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top $port
}

# MIM UNITS AND POLY RESISTORS
# A lone MIM unit, lower-left corner at x y, outline 1.86 um wider and 0.4 um taller than
# the plate. The top plate leaves by a metal4 tab to a bar above, the bottom plate by the
# metal4 strip along the right edge.
proc mim {name size x y} {
    lassign $size w l
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    move to ${x}um ${y}um
    select clear
    set ::mim($name) [list $x $y $w $l]
}

proc mim_top {name net} {
    lassign $::mim($name) x y w l
    set top [expr {$y + $l + 0.4}]
    set plate_x [expr {$x + ($w + 1.86 + 0.395 - 1.855) / 2.0}]
    set tab [expr {min(5.0, $w / 4.0)}]
    rect metal4 [expr {$plate_x - $tab}] [expr {$top - 1.5}] [expr {$plate_x + $tab}] [expr {$top + 1.3}]
    link $net [expr {$plate_x - $tab}] [expr {$top + 0.8}]
}

proc mim_bottom {name net} {
    lassign $::mim($name) x y w l
    link $net [expr {$x + $w + 1.6}] [expr {$y + ($l + 0.4) / 2.0}]
}

proc resistor {name size x y} {
    lassign $size code l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$code $name l $l guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
    set ::resistor($name) [list $x $y $l]
}

# End contact of a resistor body, side 1 on top, to a column
proc resistor_end {name side net} {
    lassign $::resistor($name) x y l
    set y_end [expr {$y + $side * ($l / 2.0 + 1.0)}]
    stack $x $y_end
    link $net $x $y_end
}

# Rows stand right of x_left and start at the current y_cursor
proc rows_right {x_left rows} {
    set widest 0
    foreach row $rows {
        set widest [expr {max($widest, [lindex [row_span $::row_kinds($row) $::pattern($row)] 0])}]
    }
    return [expr {$x_left + $::ring_width + 0.6 + 2 * $::ring_gap + $widest}]
}

# ERROR AMPLIFIER
cellname rename (UNNAMED) ldo_error_amp
load ldo_error_amp
set y_cursor 0.0

set tail [place_row p $row_kinds(tail) tail 0 $pattern(tail)]
set input [place_row p $row_kinds(pair) pair 0 $pattern(pair)]
set mirror [place_row n $row_kinds(load) load 0 $pattern(load)]
columns 2.6 {vin vss vref fb gate nbias boost mirror}

# tail, three bias units as two generated units of one finger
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
sd [of $pull_up C] 1 0.6 pullup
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

# DISCHARGE SENSOR
cellname create ldo_discharge_sensor
load ldo_discharge_sensor

# C_F below C_HOLD, R_F and R_DZ beside them
lassign $mim_size(discharge_couple) couple_w couple_l
lassign $mim_size(discharge_hold) hold_w hold_l
set hold_y [expr {$couple_l + 0.4 + 4.0}]
mim couple $mim_size(discharge_couple) 0 0
mim hold $mim_size(discharge_hold) 0 $hold_y
set caps_right [expr {max($couple_w, $hold_w) + 1.86}]
set y_res [expr {($hold_y + $hold_l + 0.4) / 2.0}]

set x_filter [expr {$caps_right + 3.0 + $ring_width + 1.5}]
set x_zone [expr {$x_filter + 3.0}]
resistor filter $high_po_size(discharge_filter) $x_filter $y_res
resistor zone $high_po_size(discharge_dead_zone) $x_zone $y_res
set half [expr {max([lindex $high_po_size(discharge_filter) 1], [lindex $high_po_size(discharge_dead_zone) 1]) / 2.0 + 2.15}]
set ring_box(resistors) [list [expr {$x_filter - 1.5}] [expr {$y_res - $half - $ring_gap}] \
    [expr {$x_zone + 1.5}] [expr {$y_res + $half + $ring_gap}]]
ring p {*}$ring_box(resistors)

# Rows in signal order, so that slope, drv_pd, level and mirror each climb a short column.
# drv_pd is the most sensitive node (about 0.4 mV of undershoot for each fF of wiring at
# tt), so its devices sit at the column end of their rows and its column comes first.
set rows {discharge_slope discharge_nbias discharge_pull discharge_hold discharge_level
    discharge_copies discharge_mirror discharge_pair discharge_tail discharge_adapt
    discharge_zone discharge_enable discharge_rest}
set rows_right [rows_right [expr {$x_zone + 1.5 + $ring_width + 3.0}] $rows]
set y_cursor [expr {$y_res - $half - $ring_gap - $ring_width - $row_space}]
foreach row $rows {
    set placed($row) [place_row [expr {[string match *_pair $row] || $row in {discharge_slope discharge_tail discharge_adapt discharge_enable} ? "n" : "p"}] \
        $row_kinds($row) $row $rows_right $pattern($row)]
}

columns [expr {$rows_right + $ring_width + 0.6 + 1.5}] \
    {drv_pd vss slope vout vin level nbias mirror pbias tail fb vref_dz vref slope_bias enb_h boost drv_src enabled tail_on adapt share hold rest}

# slope stage capacitors and resistors
mim_top couple vout
mim_bottom couple slope
mim_top hold slope_bias
mim_bottom hold vin
resistor_end filter -1 slope
resistor_end filter 1 slope_bias
resistor_end zone 1 vref
resistor_end zone -1 vref_dz
ring_link4 resistors vss

# current comparison mirror, XM3 diode-connected, vss between its two drains
set row $placed(discharge_mirror)
sd [of $row {A B}] 0 0 vss
sd [of $row A] 1 -0.6 mirror
sd [of $row B] 1 0.6 level
gt [of $row {A B}] 1 mirror
ring_link discharge_mirror vss

# pull-down master XM5, its enable pull-down XM6 and the enable inverter's NMOS
set row $placed(discharge_pull)
sd [of $row {P E N}] 0 -0.6 vss
sd [of $row E] 1 0.6 drv_pd
sd [of $row N] 1 0 enabled
diode_tie [of $row P]
gt [of $row P] 1 drv_pd
gt [of $row {E N}] -1 enb_h
ring_link discharge_pull vss

# level diode XM7 with XM8, source drive XM19 and level share XM25
set row $placed(discharge_level)
sd [of $row {E L S H}] 0 -0.75 vss
sd [of $row E] 1 0.25 level
sd [of $row S] 1 -0.25 drv_src
sd [of $row H] 1 0.75 share
diode_tie [of $row L]
gt [of $row {L S H}] 1 level
gt [of $row E] -1 enb_h
ring_link discharge_level vss

# adaptive tail sink XM15 and boost XM18
set row $placed(discharge_copies)
sd [of $row {A B}] 0 -0.6 vss
sd [of $row A] 1 0 adapt
sd [of $row B] 1 0.6 boost
gt [of $row {A B}] 1 level
ring_link discharge_copies vss

# slope cancel and slope diode bias
set row $placed(discharge_nbias)
sd [of $row {C B}] 0 -0.6 vss
sd [of $row C] 1 0.6 drv_pd
sd [of $row B] 1 0 slope_bias
gt [of $row {C B}] 1 nbias
ring_link discharge_nbias vss

# dead-zone sink and the 2.5 uA share limit XM26
set row $placed(discharge_zone)
sd [of $row Z] 0 -0.75 vss
sd [of $row Z] 1 -0.25 vref_dz
sd [of $row S] 1 0.25 slope_bias
sd [of $row S] 0 0.75 share
gt [of $row {Z S}] 1 nbias
ring_link discharge_zone vss

# rest clamp diode XM22
set row $placed(discharge_rest)
sd [of $row R] 0 -0.6 vss
sd [of $row R] 1 0.6 rest
gt [of $row R] 1 rest
ring_link discharge_rest vss

# rest clamp followers XM23 and XM24 with the hold diode XM21
set row $placed(discharge_hold)
sd [of $row H] 0 -0.75 rest
sd [of $row {P L}] 0 -0.25 vin
sd [of $row L] 1 0.25 level
sd [of $row P] 1 0.75 drv_pd
diode_tie [of $row H]
gt [of $row {H P L}] 1 hold
ring_link discharge_hold vss

# input pair in a well of its own on tail, vref_dz on the XM1 side
set row $placed(discharge_pair)
sd [of $row {A B}] 0 -1.2 tail
sd [of $row A] 1 0 mirror
sd [of $row B] 1 1.2 level
gt [of $row A] 1 vref_dz
gt [of $row B] -1 fb
ring_link discharge_pair tail

# slope diode MP_DIODE among the units of MP_SLOPE
set row $placed(discharge_slope)
sd [of $row {A S}] 0 -1.2 vin
sd [of $row A] 1 0 slope_bias
sd [of $row S] 1 1.2 drv_pd
gt [of $row A] 1 slope_bias
gt [of $row S] -1 slope
ring_link discharge_slope vin

# standby tail and its enable switch XM14
set row $placed(discharge_tail)
sd [of $row T] 0 -0.6 vin
sd [of $row T] 1 0 tail_on
sd [of $row W] 0 0 tail_on
sd [of $row W] 1 0.6 tail
gt [of $row T] 1 pbias
gt [of $row W] -1 enb_h
ring_link discharge_tail vin

# adaptive tail mirror and the rest clamp bias XM20
set row $placed(discharge_adapt)
sd [of $row {A B H X}] 0 -0.6 vin
sd [of $row B] 1 0.6 tail
sd [of $row H] 1 0 hold
sd [of $row X] 1 1.2 drv_pd
diode_tie [of $row A]
gt [of $row {A B X}] 1 adapt
gt [of $row H] -1 pbias
ring_link discharge_adapt vin

# enable inverter's PMOS and the slope park switch
set row $placed(discharge_enable)
sd [of $row {E P}] 0 -0.6 vin
sd [of $row E] 1 0.6 enabled
sd [of $row P] 1 0 slope_bias
gt [of $row E] 1 enb_h
gt [of $row P] -1 enabled
ring_link discharge_enable vin

draw_columns
foreach net {vin vss vref fb vout nbias pbias enb_h drv_pd boost drv_src} {
    column_pin $net
}
foreach net {slope slope_bias vref_dz enabled mirror level tail tail_on adapt share hold rest} {
    column_pin $net 0
}

select top cell
gds write build/layout/ldo_discharge_sensor.gds

# CHARGE SENSOR
cellname create ldo_charge_sensor
load ldo_charge_sensor

# C_F with R_DZ beside it
lassign $mim_size(charge_couple) couple_w couple_l
mim couple $mim_size(charge_couple) 0 0
set y_res [expr {($couple_l + 0.4) / 2.0}]
set x_zone [expr {$couple_w + 1.86 + 3.0 + $ring_width + 1.5}]
resistor zone $high_po_size(charge_dead_zone) $x_zone $y_res
set half [expr {[lindex $high_po_size(charge_dead_zone) 1] / 2.0 + 2.15}]
set ring_box(resistors) [list [expr {$x_zone - 1.5}] [expr {$y_res - $half - $ring_gap}] \
    [expr {$x_zone + 1.5}] [expr {$y_res + $half + $ring_gap}]]
ring p {*}$ring_box(resistors)

# Rows in signal order, so that slope, drv_ch, drv_sk and mirror each climb a short column
set rows {charge_slope charge_follower charge_bias charge_output charge_copies charge_mirror
    charge_pair charge_switch charge_hold_bias charge_hold charge_rest}
set rows_right [rows_right [expr {$x_zone + 1.5 + $ring_width + 3.0}] $rows]
set y_cursor [expr {$y_res - $half - $ring_gap - $ring_width - $row_space}]
foreach row $rows {
    set placed($row) [place_row [expr {[string match *_pair $row] || $row in {charge_bias charge_switch charge_rest charge_hold charge_follower} ? "n" : "p"}] \
        $row_kinds($row) $row $rows_right $pattern($row)]
}

columns [expr {$rows_right + $ring_width + 0.6 + 1.5}] \
    {drv_ch vss slope vout vin drv_sk nbias mirror pbias tail fb ref_dz vref enb_h boost tail_on adapt rest_ch hold_ch}

# slope stage capacitor and dead-zone resistor
mim_top couple vout
mim_bottom couple slope
resistor_end zone 1 vref
resistor_end zone -1 ref_dz
ring_link4 resistors vss

# current comparison mirror, XM3 diode-connected, vss between its two drains
set row $placed(charge_mirror)
sd [of $row {A B}] 0 0 vss
sd [of $row A] 1 -0.6 mirror
sd [of $row B] 1 0.6 drv_sk
gt [of $row {A B}] 1 mirror
ring_link charge_mirror vss

# output diode XM5, its enable pull-down XM6 and the weak drv_ch copy XM17
set row $placed(charge_output)
sd [of $row {E O W}] 0 -0.6 vss
sd [of $row E] 1 0.6 drv_sk
sd [of $row W] 1 0 drv_ch
diode_tie [of $row O]
gt [of $row {O W}] 1 drv_sk
gt [of $row E] -1 enb_h
ring_link charge_output vss

# adaptive tail sink XM13 and boost XM16
set row $placed(charge_copies)
sd [of $row {A B}] 0 -0.6 vss
sd [of $row A] 1 0 adapt
sd [of $row B] 1 0.6 boost
gt [of $row {A B}] 1 drv_sk
ring_link charge_copies vss

# slope diode among the units of its copy, drv_ch kept away from slope
set row $placed(charge_slope)
sd [of $row {S O}] 0 0 vss
sd [of $row S] 1 1.2 slope
sd [of $row O] 1 -1.2 drv_ch
gt [of $row {S O}] 1 slope
ring_link charge_slope vss

# hold_ch bias
set row $placed(charge_hold_bias)
sd [of $row B] 0 -0.6 vss
sd [of $row B] 1 0.6 hold_ch
gt [of $row B] 1 nbias
ring_link charge_hold_bias vss

# input pair in a well of its own on tail, ref_dz on the XM2 side
set row $placed(charge_pair)
sd [of $row {A B}] 0 -1.2 tail
sd [of $row A] 1 0 mirror
sd [of $row B] 1 1.2 drv_sk
gt [of $row A] 1 fb
gt [of $row B] -1 ref_dz
ring_link charge_pair tail

# pbias units: dead-zone source, standby tail, slope bias, and the rest source at the column end
set row $placed(charge_bias)
sd [of $row {T B R Z}] 0 0 vin
sd [of $row T] 1 1.2 tail_on
sd [of $row B] 1 -0.6 slope
sd [of $row R] 1 0.6 drv_ch
sd [of $row Z] 1 -1.2 ref_dz
gt [of $row {T B R Z}] 1 pbias
ring_link charge_bias vin

# tail enable switch XM12 and the adaptive tail mirror
set row $placed(charge_switch)
sd [of $row W] 0 0 tail_on
sd [of $row {W C}] 1 0.6 tail
sd [of $row {A C}] 0 -0.6 vin
diode_tie [of $row A]
gt [of $row {A C}] 1 adapt
gt [of $row W] -1 enb_h
ring_link charge_switch vin

# drv_ch rest diode XMHR
set row $placed(charge_rest)
sd [of $row R] 0 -0.6 vin
sd [of $row R] 1 0.6 rest_ch
gt [of $row R] 1 rest_ch
ring_link charge_rest vin

# hold diode XMHD in a well on rest_ch
set row $placed(charge_hold)
sd [of $row H] 0 -0.6 rest_ch
diode_tie [of $row H]
gt [of $row H] 1 hold_ch
ring_link charge_hold rest_ch

# drv_ch follower XMHF, alone in a small well on drv_ch to keep the well off drv_ch's load
set row $placed(charge_follower)
sd [of $row F] 0 -0.6 drv_ch
sd [of $row F] 1 0.6 vss
gt [of $row F] 1 hold_ch
ring_link charge_follower drv_ch

draw_columns
foreach net {vin vss vref fb vout nbias pbias enb_h drv_sk boost drv_ch} {
    column_pin $net
}
foreach net {slope ref_dz mirror tail tail_on adapt rest_ch hold_ch} {
    column_pin $net 0
}

select top cell
gds write build/layout/ldo_charge_sensor.gds

quit -noprompt
