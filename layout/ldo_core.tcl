# DEVICE SIZES
# Each entry is one generated unit: device, w and l in um, fingers, and any options of
# the generator. A schematic device is a whole number of units, and the rows of the cell
# tables set how many and in which order.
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
    dummy_nvt_long {nfet_05v0_nvt  2     1.2  1}
    dummy_n2      {nfet_g5v0d10v5  2     2    1}
    dummy_p2      {pfet_g5v0d10v5  2     2    1}
}

# Discharge sensor
# The units on pd_in and beside it carry metal1 over part of each strip only, through
# the generator's via coverage, to keep pd_in light. The generator counts the outer strips
# as drains, and a + puts the metal at the lower end of a strip and a - at the upper end.
array set size {
    discharge_pair          {pfet_g5v0d10v5  12    1    1}
    discharge_mirror        {nfet_g5v0d10v5  6     2    1}
    discharge_slope_diode   {pfet_g5v0d10v5  16    1    1  {viadrn +30 viasrc 30}}
    discharge_slope         {pfet_g5v0d10v5  12    1    2  {viadrn +30 viasrc -30}}
    discharge_tail          {pfet_g5v0d10v5  4     2    1}
    discharge_tail_switch   {pfet_g5v0d10v5  4     0.5  1}
    discharge_adapt_diode   {pfet_g5v0d10v5  4     0.5  1}
    discharge_adapt_copy    {pfet_g5v0d10v5  4     0.5  1}
    discharge_level_drive   {pfet_g5v0d10v5  6     0.8  1}
    discharge_hold_bias     {pfet_g5v0d10v5  0.8   4    1}
    discharge_enable_p      {pfet_g5v0d10v5  1     0.5  1}
    discharge_park          {pfet_g5v0d10v5  2     0.5  1}
    discharge_enable_n      {nfet_g5v0d10v5  1     0.5  1}
    discharge_pd_master     {nfet_g5v0d10v5  2     0.5  2}
    discharge_lv_master     {nfet_g5v0d10v5  2     0.5  1}
    discharge_stack_diode   {nfet_g5v0d10v5  1     0.5  1}
    discharge_native_diode  {nfet_05v0_nvt   2     1.2  1}
    discharge_native_follower {nfet_05v0_nvt 2     1.2  4  {viadrn +60 viasrc +60}}
    discharge_driver_sink   {nfet_g5v0d10v5  2     2    1}
    discharge_lv_surplus    {nfet_g5v0d10v5  1     4    1}
    discharge_pd_off        {nfet_g5v0d10v5  1     0.5  1}
    discharge_level_diode   {nfet_g5v0d10v5  2     0.5  1}
    discharge_level_off     {nfet_g5v0d10v5  1     0.5  1}
    discharge_source_drive  {nfet_g5v0d10v5  2     0.5  1}
    discharge_share         {nfet_g5v0d10v5  2     0.5  1}
    discharge_adapt_sink    {nfet_g5v0d10v5  1.5   0.5  1}
    discharge_boost         {nfet_g5v0d10v5  1.6   0.5  1}
    discharge_cancel        {nfet_g5v0d10v5  4.7   2    1  {viadrn 40 viasrc 40}}
    discharge_diode_bias    {nfet_g5v0d10v5  6     8    1}
    discharge_dead_zone     {nfet_g5v0d10v5  2     8    1}
    discharge_share_limit   {nfet_g5v0d10v5  2.5   2    1}
    discharge_rest          {nfet_g5v0d10v5  7.5   0.5  4}
    discharge_hold          {nfet_g5v0d10v5  0.42  1    1}
    discharge_follower      {nfet_g5v0d10v5  1     4    1}
    discharge_follower_pd   {nfet_g5v0d10v5  2     1    1}
    discharge_arm_ref       {pfet_g5v0d10v5  16    1    1}
    discharge_arm           {pfet_g5v0d10v5  4     1    1}
    discharge_arm_bias      {nfet_g5v0d10v5  1     8    1}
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
    charge_slope_diode      {nfet_g5v0d10v5  4.5   1    3}
    charge_slope_copy       {nfet_g5v0d10v5  4.5   1    3}
    charge_hold_bias        {nfet_g5v0d10v5  2     8    1}
    charge_tail             {pfet_g5v0d10v5  4     2    1}
    charge_slope_bias       {pfet_g5v0d10v5  3     2    1}
    charge_rest_source      {pfet_g5v0d10v5  4.5   2    1}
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
    lv_limit   {0.5 9.2}
}
array set high_po_size {
    discharge_filter     {0p69  9.4}
    discharge_dead_zone  {0p69  72}
    discharge_cancel     {0p69  36}
    charge_dead_zone     {0p35  30}
    pass_zero            {5p73  9.3}
}
array set mim_size {
    discharge_couple  {30    30}
    discharge_hold    {30    30}
    discharge_cancel  {16    16}
    charge_couple     {26.5  26.5}
}
set cc_unit {28.2 28.2}
set cc_rows {3 2}             ;# units in each row of C_c, 8.06 pF in all

# CELL TABLES
# Each cell is one table, read by one placing pass and one wiring pass. Its entries are
#   ports   the schematic's ports
#   columns nets with a metal3 column of their own right of the rows, in this order (the
#           supplies and biases). Every other net stays in its row group and climbs a
#           short riser beside the rings, over the rows that join it only.
#   lines   nets whose passives meet their first row track straight, in metal4 at its height
#   row     NAME RING SUPPLY KINDS PATTERN JOINS, a row of units in its own guard ring on
#           SUPPLY (p ties the substrate, n sits in a well), stacked above the row before.
#           KINDS gives each letter's entry of size (D is a dummy, tied to the ring) and
#           PATTERN the units from left to right. JOINS has a line for each net, with
#           LETTERS TERMINAL for each terminal on it, the terminals being
#             s0@Y, s1@Y  even (outer) or odd strips onto a metal2 track Y um off the centre
#             g+, g-      gates on the row's upper or lower contact line
#             tie         a one-finger diode's drain, joined to its upper gate
#   place   PROC, something other than a row of units, placed at this point of the stack
#   ends    NAME {TERMINAL NET ...}, a passive's terminals (MIM top and bottom, resistor
#           end 1 above and -1 below)
#   ring    NAME NET LAYER SIDE, a passive's guard ring to its supply column, over metal2
#           or metal4 from its top or bottom right corner
# Every net is labelled on metal, at the top of its column or riser or on its line.
array set cell_table {}

set cell_table(ldo_error_amp) {
    ports {vin vss vref fb gate nbias boost}
    columns {vin vss}
    # tail, three bias units as two generated units of one finger
    row tail p vss {D tail T tail} {D T T D} {
        vss    T s0@-0.6
        boost  T s1@0.6
        nbias  T g+
    }
    # input pair, fb on the diode side
    row pair p vss {D pair A pair B pair} {D A B B A D} {
        boost   AB s0@-1.2
        mirror  A s1@0
        gate    B s1@1.2
        fb      A g+
        vref    B g-
    }
    # load mirror, XM3 diode-connected
    row load n vin {D load A load B load} {D A B B A D} {
        vin     AB s0@-0.6
        mirror  A s1@0   AB g+
        gate    B s1@0.6
    }
}

set cell_table(ldo_pass_comp) {
    ports {vin vss gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias}
    columns {vout gate vin vss nbias pbias}
    lines {cc_top}
    # R_z and C_c
    ends zero {1 cc_top -1 gate}
    ends cc {top cc_top bottom vout}
    ring zero vss metal2 bottom
    # MN_SK
    row sink p vss {D dummy_n05 K sink} {D K K K K K D} {
        vss     K s0@-0.6
        vout    K s1@0.6
        drv_sk  K g+
    }
    # MN_PD, drv_pd at the riser end
    row pull_down p vss {D dummy_n05 P pull_down} {D P P D} {
        pd_src  P s0@-0.6
        gate    P s1@0.6
        drv_pd  P g+
    }
    # MN_LV on a source line of its own
    row pull_level p vss {D dummy_n05 V pull_down} {D V D} {
        lv_src  V s0@-0.6
        gate    V s1@0.6
        drv_lv  V g+
    }
    # the three poly source resistors, MN_LV's, MN_PD's and MP_SRC's
    place source_resistors
    ends rlv {1 lv_src -1 vss}
    ends rpd {1 pd_src -1 vss}
    ends rsrc {1 src_src -1 vin}
    ring resistors vss metal2 top
    # native clamp MN_CL and its diode
    row clamp p vss {D dummy_nvt C clamp M clamp_diode} {D C C M C C C D} {
        gate     C s0@-0.6
        pullup   C s1@0
        replica  M s0@0.6
        vclamp   M tie   CM g+
    }
    # clamp reference, NMOS bias
    row refn p vss {D dummy_n2 R replica_bias} {D R D} {
        vss      R s0@-0.6
        replica  R s1@0.6
        nbias    R g+
    }
    # MP_SRC and its master
    row source n vin {D dummy_p05 S source M source_master} {D S S S S S M S S S S S D} {
        src_src  S s0@-0.6
        vout     S s1@0
        vin      M s0@0.6
        drv_src  M tie   SM g+
    }
    # MP_CH, its master and the bleed, whose drain climbs to the gate line
    row pull_up n vin {D dummy_p05 L bleed C pull_up M pull_master} {D L C C M C C C D} {
        vin     CM s0@-0.6   L s1@-0.6
        pullup  C s1@0.6
        drv_ch  L s0@1.275   M tie   CM g+
        pbias   L g-
    }
    # clamp reference, PMOS replica and clamp bias
    row refp n vin {D dummy_p2 R replica B clamp_bias} {D R R B D} {
        vin      RB s0@-0.6
        replica  R s1@0   R g+
        vclamp   B s1@0.6
        pbias    B g-
    }
}

set cell_table(ldo_discharge_sensor) {
    ports {vin vss vref fb vout nbias pbias enb_h drv_pd drv_lv boost drv_src}
    columns {vss vin nbias pbias enb_h slope_bias vref_dz}
    lines {slope}
    # slope stage capacitors and resistors
    ends couple {top vout bottom slope}
    ends hold {top slope_bias bottom vin}
    ends filter {1 slope -1 slope_bias}
    ends zone {1 vref -1 vref_dz}
    ends cancel_couple {top vout bottom cancel_g}
    ends cancel_filter {1 cancel_g -1 nbias}
    ring filter vss metal4 bottom
    ring zone vss metal4 top
    ring cancel_filter vss metal4 top
    # The copy, the driver and the cancel stand together at the foot, so pd_in takes the
    # first riser over three rows, and drv_pd the next. C_F stands beside the copy, and the
    # slope line runs from its edge through R_F's upper end to MP_SLOPE's upper gate line.
    # slope copy MP_SLOPE around its diode
    row discharge_slope n vin {D discharge_slope A discharge_slope_diode S discharge_slope} {D S S A S S D} {
        vin         AS s0@-4
        slope_bias  A s1@0   A g-
        pd_in       S s1@4
        slope       S g+
    }
    # native diode XMA and follower XMF, with XM24 at the left on pd_in's gate line
    row discharge_driver p vss {D dummy_nvt_long P discharge_follower_pd A discharge_native_diode F discharge_native_follower} {D P F A F D} {
        pd_in   A tie   AF g+   P s0@1.275
        drv_pd  F s0@-0.6
        pd_mid  A s0@0.6
        vin     P s1@0   F s1@0
        hold    P g-
    }
    # slope cancel on its coupled gate line, with the enable pull-down XM6 on pd_in
    row discharge_cancel p vss {D dummy_n2 E discharge_pd_off C discharge_cancel} {D E C C C D} {
        vss       EC s0@-0.6
        pd_in     E s1@0.6   C s1@0.6
        cancel_g  C g+
        enb_h     E g-
    }
    # drv_lv and drv_pd sinks, enable pull-down XM6B, the slope diode bias and the arm bias
    # No track may pass a narrow unit between its centre line and its own tracks, and that
    # sets the offsets. XM30's drain is its left strip, so drv_lv runs under the whole row.
    row discharge_sinks p vss {D dummy_n2 V discharge_lv_surplus B discharge_diode_bias Q discharge_pd_off K discharge_driver_sink A discharge_arm_bias} {D V B Q K A D} {
        vss         V s1@-0.6   BQKA s0@-0.6
        drv_lv      V s0@-1.2
        arm_ref     A s1@0.6
        drv_pd      Q s1@1.2   K s1@1.2
        slope_bias  B s1@-1.8
        nbias       VKBA g+
        enb_h       Q g-
    }
    # drv_pd master XM5 around the stack's 5 V diode XMB
    row discharge_master p vss {D dummy_n05 M discharge_pd_master B discharge_stack_diode} {D M B M D} {
        drv_pd  M s1@0.6   M g-
        pd_mid  B tie   B g+
        vss     MB s0@-0.6
    }
    # level pull-down master XM28, its enable pull-down XM29 and the enable inverter's NMOS
    row discharge_pull p vss {D dummy_n05 P discharge_lv_master E discharge_pd_off N discharge_enable_n} {D E N P D} {
        vss      PEN s0@-0.6
        drv_lv   E s1@0.6   P tie   P g+
        enabled  N s1@0
        enb_h    EN g-
    }
    # adaptive tail mirror, the level drive XM27 and the rest clamp bias XM20
    row discharge_adapt n vin {D dummy_p05 A discharge_adapt_diode B discharge_adapt_copy H discharge_hold_bias X discharge_level_drive} {D A B H X D} {
        vin     ABHX s0@-0.6
        tail    B s1@0.6
        hold    H s1@0
        drv_lv  X s1@1.2
        adapt   A tie   ABX g+
        pbias   H g-
    }
    # rest clamp follower XM23 with the hold diode XM21
    row discharge_hold p vss {D dummy_n05 H discharge_hold L discharge_follower} {D H L D} {
        rest   H s0@-0.75
        vin    L s0@-0.25
        level  L s1@0.25
        hold   H tie   HL g+
    }
    # level diode XM7 with XM8, source drive XM19 and level share XM25
    row discharge_level p vss {D dummy_n05 E discharge_level_off L discharge_level_diode S discharge_source_drive H discharge_share} {D E L S H D} {
        vss      ELSH s0@-0.75
        level    E s1@0.25   L tie   LSH g+
        drv_src  S s1@-0.25
        share    H s1@0.75
        enb_h    E g-
    }
    # adaptive tail sink XM15 and boost XM18
    row discharge_copies p vss {D dummy_n05 A discharge_adapt_sink B discharge_boost} {D A B D} {
        vss    AB s0@-0.6
        adapt  A s1@0
        boost  B s1@0.6
        level  AB g+
    }
    # current comparison mirror, XM3 diode-connected, vss between its two drains
    row discharge_mirror p vss {D discharge_mirror A discharge_mirror B discharge_mirror} {D A B D} {
        vss     AB s0@0
        mirror  A s1@-0.6   AB g+
        level   B s1@0.6
    }
    # input pair in a well of its own on tail, vref_dz on the XM1 side
    row discharge_pair n tail {D discharge_pair A discharge_pair B discharge_pair} {D A B B A A B B A D} {
        tail     AB s0@-1.2
        mirror   A s1@0
        level    B s1@1.2
        vref_dz  A g+
        fb       B g-
    }
    # standby tail and its enable switch XM14
    row discharge_tail n vin {D dummy_p2 T discharge_tail W discharge_tail_switch} {D T W T T D} {
        vin      T s0@-0.6
        tail_on  T s1@0   W s0@0
        tail     W s1@0.6
        pbias    T g+
        enb_h    W g-
    }
    # dead-zone sink and the 2.5 uA share limit XM26
    row discharge_zone p vss {D dummy_n2 Z discharge_dead_zone S discharge_share_limit} {D Z S D} {
        vss         Z s0@-0.75
        vref_dz     Z s1@-0.25
        slope_bias  S s1@0.25
        share       S s0@0.75
        nbias       ZS g+
    }
    # enable inverter's PMOS and the slope park switch
    row discharge_enable n vin {D dummy_p05 E discharge_enable_p P discharge_park} {D E P D} {
        vin         EP s0@-0.6
        enabled     E s1@0.6   P g-
        slope_bias  P s1@0
        enb_h       E g+
    }
    # arming clamp MP_ARM beside its replica, two diodes below VIN
    row discharge_arm n vin {D dummy_p05 R discharge_arm_ref M discharge_arm_ref A discharge_arm} {D R R M A D} {
        vin         R s0@-4
        arm_mid     R s1@0   M s0@0   R g-
        slope_bias  A s0@-1.2
        arm_sink    A s1@1.2
        arm_ref     M tie   MA g+
    }
    # MP_ARM's enable switch
    row discharge_arm_switch p vss {D dummy_n05 S discharge_enable_n} {D S D} {
        vss       S s0@-0.6
        arm_sink  S s1@0.6
        enabled   S g+
    }
    # rest clamp diode XM22
    row discharge_rest p vss {D dummy_n05 R discharge_rest} {D R R R R D} {
        vss   R s0@-0.6
        rest  R s1@0.6   R g+
    }
}

set cell_table(ldo_charge_sensor) {
    ports {vin vss vref fb vout nbias pbias enb_h drv_sk boost drv_ch}
    columns {vss vin nbias pbias enb_h}
    lines {slope}
    # slope stage capacitor and dead-zone resistor
    ends couple {top vout bottom slope}
    ends zone {1 vref -1 ref_dz}
    ring resistors vss metal4 top
    # Rows in signal order, so that slope, drv_ch, drv_sk and mirror each climb a short
    # riser, and C_F's edge meets the slope row's gate line straight
    # slope diode among the units of its copy, drv_ch kept away from slope
    # Three diode fingers against nine copy fingers have no common centroid in one row.
    row charge_slope p vss {D charge_slope_copy S charge_slope_diode O charge_slope_copy} {D O S O O D} {
        vss     SO s0@0
        drv_ch  O s1@-1.2
        slope   SO g+   S s1@1.2
    }
    # drv_ch follower XMHF, alone in a small well on drv_ch to keep the well off drv_ch's load
    row charge_follower n drv_ch {F charge_follower} {F} {
        drv_ch   F s0@-0.6
        vss      F s1@0.6
        hold_ch  F g+
    }
    # pbias units: dead-zone source, standby tail, slope bias, and the rest source at the riser end
    row charge_bias n vin {D dummy_p2 T charge_tail B charge_slope_bias R charge_rest_source Z charge_dead_zone} {D Z T B T T R R R R D} {
        vin      TBRZ s0@0
        tail_on  T s1@1.2
        slope    B s1@-0.6
        drv_ch   R s1@0.6
        ref_dz   Z s1@-1.2
        pbias    TBRZ g+
    }
    # output diode XM5, its enable pull-down XM6 and the weak drv_ch copy XM17
    row charge_output p vss {D dummy_n05 E charge_output_off O charge_output_diode W charge_pull_drive} {D E O W D} {
        vss     EOW s0@-0.6
        drv_sk  E s1@0.6   O tie   OW g+
        drv_ch  W s1@0
        enb_h   E g-
    }
    # adaptive tail sink XM13 and boost XM16
    row charge_copies p vss {D dummy_n05 A charge_adapt_sink B charge_boost} {D A B D} {
        vss     AB s0@-0.6
        adapt   A s1@0
        boost   B s1@0.6
        drv_sk  AB g+
    }
    # current comparison mirror, XM3 diode-connected, vss between its two drains
    row charge_mirror p vss {D charge_mirror A charge_mirror B charge_mirror} {D A B D} {
        vss     AB s0@0
        mirror  A s1@-0.6   AB g+
        drv_sk  B s1@0.6
    }
    # input pair in a well of its own on tail, ref_dz on the XM2 side
    row charge_pair n tail {D charge_pair A charge_pair B charge_pair} {D A B B A A B B A D} {
        tail    AB s0@-1.2
        mirror  A s1@0
        drv_sk  B s1@1.2
        fb      A g+
        ref_dz  B g-
    }
    # tail enable switch XM12 and the adaptive tail mirror
    row charge_switch n vin {D dummy_p05 W charge_tail_switch A charge_adapt_diode C charge_adapt_copy} {D W A C D} {
        tail_on  W s0@0
        tail     WC s1@0.6
        vin      AC s0@-0.6
        adapt    A tie   AC g+
        enb_h    W g-
    }
    # hold_ch bias
    row charge_hold_bias p vss {D dummy_n2 B charge_hold_bias} {D B D} {
        vss      B s0@-0.6
        hold_ch  B s1@0.6
        nbias    B g+
    }
    # hold diode XMHD in a well on rest_ch
    row charge_hold n rest_ch {D dummy_p05 H charge_hold_diode} {D H D} {
        rest_ch  H s0@-0.6
        hold_ch  H tie   H g+
    }
    # drv_ch rest diode XMHR
    row charge_rest n vin {D dummy_p05 R charge_rest} {D R R R R D} {
        vin      R s0@-0.6
        rest_ch  R s1@0.6   R g+
    }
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
    lassign $::size($kind) device w l nf options
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 0 {*}$options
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

# TABLES
# Comment lines may stand in a table; each entry starts with its keyword
proc entries {text} {
    set clean [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    set arity {ports 1 columns 1 lines 1 row 6 place 1 ends 2 ring 4}
    set result {}
    for {set i 0} {$i < [llength $clean]} {incr i [expr {$n + 1}]} {
        set n [dict get $arity [lindex $clean $i]]
        lappend result [lrange $clean $i [expr {$i + $n}]]
    }
    return $result
}

proc table_value {key} {
    foreach entry $::entries {
        if {[lindex $entry 0] eq $key} {return [lindex $entry 1]}
    }
}

proc begin_cell {name} {
    if {[info exists ::cell_name]} {cellname create $name} else {cellname rename (UNNAMED) $name}
    load $name
    set ::cell_name $name
    set ::entries [entries $::cell_table($name)]
    set ::tracks {}
    array unset ::column
    array unset ::column_ys
}

# PLACING PASS
# The rows stand right of x_left, right-aligned, from y_start up
proc place_rows {x_left y_start} {
    set widest 0
    foreach entry [lsearch -all -inline -index 0 $::entries row] {
        lassign $entry - name type supply kinds pattern
        set widest [expr {max($widest, [lindex [row_span $kinds $pattern] 0])}]
    }
    set ::rows_right [expr {$x_left + $::ring_width + 0.6 + 2 * $::ring_gap + $widest}]
    set ::y_cursor $y_start
    foreach entry $::entries {
        lassign $entry key name type supply kinds pattern
        if {$key eq "row"} {set ::placed($name) [place_row $type $kinds $name $::rows_right $pattern]}
        if {$key eq "place"} {$name}
    }
}

# WIRING PASS
# Tracks are drawn once the columns are placed
proc run_to {net y x_from {layer metal2} {width 0.3} {x_to {}}} {
    if {$x_to eq {}} {set x_to $x_from}
    lappend ::tracks [list $net $layer $y $x_from $width $x_to]
}

# Metal4 from a passive at x y to its column, or along its line
proc link {net x y} {
    run_to $net $y $x [expr {$net in [table_value lines] ? "line" : "metal4"}] 1.0
}

# A line net's passives meet its first row track, or the first of them, at its height
proc line_y {net} {
    if {$net ni [table_value lines]} return
    set mine [lsearch -all -inline -index 0 $::tracks $net]
    foreach layer {metal2 line} {
        set track [lsearch -inline -index 1 $mine $layer]
        if {$track ne {}} {return [lindex $track 2]}
    }
}

proc row_track {net y xs} {
    run_to $net $y [tcl::mathfunc::min {*}$xs] metal2 0.3 [tcl::mathfunc::max {*}$xs]
}

# Strips of the given parity, at offset from the row centre, onto one track
proc sd {names parity offset net} {
    set y [expr {[lindex $::unit([lindex $names 0]) 1] + $offset}]
    set xs {}
    foreach name $names {
        strap $name $parity $y
        lappend xs {*}[strips $name $parity]
    }
    row_track $net $y $xs
    return $y
}

# Gate track on the row's outer contact line; a shorter unit climbs to it in metal1
proc gt {names side net} {
    set first [lindex $names 0]
    set y [expr {[lindex $::unit($first) 1] + $side * ($::row_half($first) - 0.165)}]
    set xs {}
    foreach name $names {
        set own [gate_bar $name $side]
        foreach x [gates $name] {
            if {abs($own - $y) > 0.001} {vwire metal1 $x $own $y 0.32}
            via1 $x $y x
            lappend xs $x
        }
    }
    row_track $net $y $xs
    return $y
}

# One row's joins, a line for each net; two nets may not share a track
proc wire_row {row joins} {
    set taken {}
    foreach line [split $joins \n] {
        foreach {letters terminal} [lassign $line net] {
            set names [of $::placed($row) [split $letters ""]]
            if {$names eq {}} {error "$row: no units $letters"}
            if {[regexp {^s([01])@(-?[0-9.]+)$} $terminal - parity offset]} {
                set y [sd $names $parity $offset $net]
            } elseif {$terminal in {g+ g-}} {
                set y [gt $names [expr {$terminal eq "g+" ? 1 : -1}] $net]
            } elseif {$terminal eq "tie"} {
                foreach name $names {diode_tie $name}
                continue
            } else {
                error "$row: unknown terminal $terminal"
            }
            set key [format %.3f $y]
            if {[dict exists $taken $key] && [dict get $taken $key] ne $net} {
                error "$row: $net and [dict get $taken $key] share the track at $key"
            }
            dict set taken $key $net
        }
    }
}

# Ring to its supply column from the top right corner
proc ring_link {prefix net {layer metal2} {side top}} {
    lassign $::ring_box($prefix) x1 y1 x2 y2
    set x [expr {$x2 + $::ring_width / 2.0}]
    set y [expr {$side eq "top" ? $y2 + $::ring_width / 2.0 : $y1 - $::ring_width / 2.0}]
    if {$layer eq "metal2"} {
        via1 $x $y
        run_to $net $y $x
    } else {
        stack $x $y
        link $net $x $y
    }
}

# Rows first, so that a line net's track is there when its passives join it
proc wire_cell {} {
    foreach entry [lsearch -all -inline -index 0 $::entries row] {
        lassign $entry - name type supply kinds pattern joins
        wire_row $name $joins
        ring_link $name $supply
    }
    foreach entry $::entries {
        lassign $entry key name terminals layer side
        if {$key eq "ring"} {ring_link $name $terminals $layer $side}
        if {$key ne "ends"} continue
        foreach {terminal net} $terminals {
            if {$name eq "cc"} {
                cc_end $terminal $net
            } elseif {[info exists ::mim($name)]} {
                mim_$terminal $name $net
            } elseif {[info exists ::poly($name)]} {
                poly_end $name $terminal $net
            } else {
                resistor_end $name $terminal $net
            }
        }
    }
}

# COLUMNS AND RISERS
# Risers are packed nearest the rings in the order the rows first join their nets, each
# on the first track that is free from 0.5 um under its lowest via to 0.5 um over its
# label. A line net with no other track on the rows gets no riser and is labelled on the line.
proc column_top {net} {
    return [expr {[tcl::mathfunc::max {*}$::column_ys($net)] + 1.5}]
}

proc draw_columns {} {
    set nets {}
    foreach track $::tracks {
        lassign $track net layer y
        if {$net ni $nets} {lappend nets $net}
        if {$layer ne "line"} {lappend ::column_ys($net) $y}
    }
    set listed [table_value columns]
    set lines [table_value lines]
    set ports [table_value ports]
    set x0 [expr {$::rows_right + $::ring_width + 2.1}]
    set risers {}
    foreach net $nets {
        if {$net in $listed || ![info exists ::column_ys($net)]} continue
        if {$net in $lines && [llength $::column_ys($net)] == 1} continue
        set low [expr {[tcl::mathfunc::min {*}$::column_ys($net)] - 0.5}]
        set high [expr {[column_top $net] + 0.5}]
        for {set k 0} {1} {incr k} {
            set free 1
            foreach {a b} [lindex $risers $k] {
                if {$low < $b && $a < $high} {set free 0}
            }
            if {$free} break
        }
        if {$k == [llength $risers]} {lappend risers {}}
        lset risers $k [concat [lindex $risers $k] $low $high]
        set ::column($net) [expr {$x0 + $k * $::column_pitch}]
    }
    foreach net $listed {
        set ::column($net) [expr {$x0 + ([llength $risers] + [lsearch $listed $net]) * $::column_pitch}]
    }

    foreach net $lines {
        set y [line_y $net]
        set mine [lsearch -all -inline -index 0 $::tracks $net]
        set xs {}
        foreach track [lsearch -all -inline -index 1 $mine line] {lappend xs [lindex $track 3]}
        set row [lsearch -inline -index 1 $mine metal2]
        if {$row ne {}} {
            lappend xs [lindex $row 3]
            stack [lindex $row 3] $y
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        hwire metal4 $y $x1 [tcl::mathfunc::max {*}$xs] 1.0
        if {![info exists ::column($net)]} {
            pin $net metal4 $x1 [expr {$y - 0.5}] [expr {$x1 + 1.0}] [expr {$y + 0.5}] [expr {$net in $ports}]
        }
    }
    foreach track $::tracks {
        lassign $track net layer y x_from width x_to
        if {$layer eq "line"} continue
        if {![info exists ::column($net)]} {
            hwire $layer $y $x_from $x_to $width
            continue
        }
        set x $::column($net)
        hwire $layer $y $x_from $x $width
        if {$layer eq "metal2"} {via2 $x $y}
        if {$layer eq "metal4"} {via3 $x $y}
    }
    foreach net $ports {
        if {$net ni $nets} {error "port $net joins nothing"}
    }
    foreach net [array names ::column] {
        set x $::column($net)
        if {![info exists ::column_ys($net)]} continue
        set top [column_top $net]
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$::column_ys($net)] - 0.2}] $top 0.4
        pin $net metal3 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top [expr {$net in $ports}]
    }
}

proc end_cell {} {
    wire_cell
    draw_columns
    select top cell
    gds write build/layout/$::cell_name.gds
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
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
    set y_link [line_y $net]
    if {$y_link eq {}} {
        set y_link [expr {$y + ($l + 0.4) / 2.0}]
    } elseif {$y_link < $y + 1.0 || $y_link > $y + $l - 0.6} {
        error "$name: line $net misses the bottom plate's edge"
    }
    link $net [expr {$x + $w + 1.6}] $y_link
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

# A resistor in a tap ring of its own, named after it
proc ringed_resistor {name size x y} {
    set half_x [resistor_half $size]
    set half_y [expr {[lindex $size 1] / 2.0 + 2.98}]
    resistor $name $size $x $y
    set ::ring_box($name) [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
    ring p {*}$::ring_box($name)
}

proc resistor_half {size} {
    return [expr {[string map {p .} [lindex $size 0]] / 2.0 + 1.2}]
}

# End contact of a resistor body, side 1 on top, to a column
proc resistor_end {name side net} {
    lassign $::resistor($name) x y l
    set y_end [expr {$y + $side * ($l / 2.0 + 1.0)}]
    set y_line [line_y $net]
    if {$y_line ne {} && abs($y_line - $y_end) > 0.005} {error "$name: end off the line $net"}
    stack $x $y_end
    link $net $x $y_end
}

# ERROR AMPLIFIER
begin_cell ldo_error_amp
place_rows 0.0 0.0
end_cell

# PASS COMPENSATION
begin_cell ldo_pass_comp

# C_c, equal MIM units
# The generator leaves the units of an array unconnected whatever bconnect and tconnect
# say, so bottom plates are bridged in metal3 and top plates joined by metal4 tabs to a
# bar above each row. Its outline is 1.86 um wider than w, with the top plate 0.395 um in
# from the left edge and 1.855 um from the right, where the bottom plate's own via strip sits.
proc cc_array {} {
    lassign $::cc_unit cc_w cc_l
    set unit_width [expr {$cc_w + 1.86}]
    set pitch [expr {$unit_width + 1.2}]
    set top [expr {$cc_l + 0.4}]
    set row_pitch [expr {$top + 4.0}]
    set ::cc_width [expr {[tcl::mathfunc::max {*}$::cc_rows] * $pitch - 1.2}]
    set ::x_link [expr {$::cc_width + 1.5}]
    set tab [expr {min(5.0, $cc_w / 4.0)}]
    set index 0
    foreach count $::cc_rows {
        set y0 [expr {$index * $row_pitch}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc$index w $cc_w l $cc_l nx $count ny 1
        select cell cc$index
        move to 0um ${y0}um
        select clear
        set y_bar [expr {$y0 + $top + 1.3}]
        for {set k 0} {$k < $count} {incr k} {
            set ux1 [expr {$k * $pitch}]
            set plate_x [expr {$ux1 + ($unit_width + 0.395 - 1.855) / 2.0}]
            rect metal4 [expr {$plate_x - $tab}] [expr {$y0 + $top - 1.5}] [expr {$plate_x + $tab}] $y_bar
            if {$k == 0} {
                set bar_x1 [expr {$plate_x - $tab}]
            } else {
                rect metal3 [expr {$ux1 - 1.2}] $y0 $ux1 [expr {$y0 + $top}]
            }
        }
        hwire metal4 [expr {$y_bar - 0.5}] $bar_x1 $::x_link 1.0
        if {$index > 0} {
            rect metal3 0 [expr {$y0 - 4.0}] 2.0 $y0
        }
        incr index
    }
    set ::cc_bar_top [expr {$y_bar - 0.5}]
}

# C_c's links leave under the rows, the top plates' by a bar down the right edge
proc cc_end {terminal net} {
    if {$terminal eq "top"} {
        set y [line_y $net]
        if {$y eq {}} {set y 2.5}
        vwire metal4 [expr {$::x_link - 0.5}] [expr {$y - 0.5}] $::cc_bar_top 1.0
        link $net [expr {$::x_link - 1.0}] $y
    } else {
        run_to $net 1.0 [expr {$::cc_width - 2.0}] metal3 1.0
    }
}

# The three generic poly source resistors side by side in a ring of their own at the
# current height; each end's via sits at its own height so their tracks pass each other
proc source_resistors {} {
    lassign $::resistor_size(pd_limit) rpd_w rpd_l
    lassign $::resistor_size(src_limit) rsrc_w rsrc_l
    lassign $::resistor_size(lv_limit) rlv_w rlv_l
    set half [expr {max($rpd_l, $rsrc_l, $rlv_l) / 2.0 + 2.15}]
    set y [expr {$::y_cursor + $::row_space + $half + $::ring_gap + $::ring_width}]
    set ::y_cursor [expr {$y + $half + $::ring_gap + $::ring_width}]
    set x_rsrc [expr {$::rows_right - 2.0 - $rsrc_w / 2.0}]
    set x_rpd [expr {$x_rsrc - 6.0}]
    set x_rlv [expr {$x_rpd - 6.0}]
    foreach {name x w l end} [list rlv $x_rlv $rlv_w $rlv_l 0.625 rpd $x_rpd $rpd_w $rpd_l 1.625 \
            rsrc $x_rsrc $rsrc_w $rsrc_l 0.625] {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l $l guard 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        move to [expr {$x - ($bx2 - $bx1) / 2.0}]um [expr {$y - ($by2 - $by1) / 2.0}]um
        select clear
        set ::poly($name) [list $x $y [expr {$l / 2.0 + $end}]]
    }
    set ::ring_box(resistors) [list [expr {$x_rlv - $rlv_w / 2.0 - $::ring_gap - 1.0}] \
        [expr {$y - $half - $::ring_gap}] [expr {$x_rsrc + $rsrc_w / 2.0 + $::ring_gap + 1.0}] \
        [expr {$y + $half + $::ring_gap}]]
    ring p {*}$::ring_box(resistors)
}

proc poly_end {name side net} {
    lassign $::poly($name) x y end
    set y_end [expr {$y + $side * $end}]
    via1 $x $y_end
    run_to $net $y_end $x
}

# R_z beside C_c, its lower end level with the gate link under the rows
proc zero_resistor {} {
    set size $::high_po_size(pass_zero)
    set x [expr {$::x_link + 0.5 + $::ring_width + [resistor_half $size]}]
    ringed_resistor zero $size $x [expr {2.5 + [lindex $size 1] / 2.0 + 1.0}]
    return [expr {[lindex $::ring_box(zero) 2] + $::ring_width}]
}

cc_array
place_rows [expr {[zero_resistor] + 2.0}] 3.0
end_cell

# DISCHARGE SENSOR
begin_cell ldo_discharge_sensor
place_rows 0.0 0.0

# C_F and R_F beside the copy row
set first [lindex $placed(discharge_slope) 0]
set y_line [expr {[lindex $unit($first) 1] + $row_half($first) - 0.165}]
lassign $ring_box(discharge_slope) slope_x1 - - slope_y2
set x_filter [expr {$slope_x1 - 2 * $ring_width - 2.1 - [resistor_half $high_po_size(discharge_filter)]}]
ringed_resistor filter $high_po_size(discharge_filter) $x_filter \
    [expr {$y_line - [lindex $high_po_size(discharge_filter) 1] / 2.0 - 1.0}]
lassign $mim_size(discharge_couple) couple_w couple_l
set couple_x [expr {[lindex $ring_box(filter) 0] - $ring_width - 1.0 - $couple_w - 1.86}]
set couple_y [expr {$slope_y2 + $ring_width + 1.6 - $couple_l - 0.4}]
mim couple $mim_size(discharge_couple) $couple_x $couple_y

# C_HOLD and R_DZ left of the wider rows above
lassign $mim_size(discharge_hold) hold_w hold_l
set hold_x [expr {-2.0 - $hold_w - 1.86}]
mim hold $mim_size(discharge_hold) $hold_x [expr {$couple_y + $couple_l + 4.4}]
set x_zone [expr {min($couple_x, $hold_x) - $ring_width - 1.0 - [resistor_half $high_po_size(discharge_dead_zone)]}]
ringed_resistor zone $high_po_size(discharge_dead_zone) $x_zone \
    [expr {$couple_y - 0.5 + [lindex $high_po_size(discharge_dead_zone) 1] / 2.0}]

# C_X and R_X above R_DZ, clear of its link
lassign $mim_size(discharge_cancel) cancel_w cancel_l
set cancel_x [expr {-2.0 - $cancel_w - 1.86}]
set cancel_y [expr {[lindex $ring_box(zone) 3] + $ring_width + 4.0}]
mim cancel_couple $mim_size(discharge_cancel) $cancel_x $cancel_y
ringed_resistor cancel_filter $high_po_size(discharge_cancel) \
    [expr {$cancel_x - $ring_width - 1.0 - [resistor_half $high_po_size(discharge_cancel)]}] \
    [expr {$cancel_y + [lindex $high_po_size(discharge_cancel) 1] / 2.0}]
end_cell

# CHARGE SENSOR
begin_cell ldo_charge_sensor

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

place_rows [expr {$x_zone + 1.5 + $ring_width + 3.0}] \
    [expr {$y_res - $half - $ring_gap - $ring_width - $row_space}]
end_cell

quit -noprompt
