# ----------------------------------------------------------------------------
# weimod_comp.tcl   Ramp comparator with folded pair and resistor loads
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] weimod_common.tcl]

# ============================================================================
# Unit rows and resistor arrays
# ============================================================================

# Resistor columns: C for RCB, Q for RQ, A and B for RDA and RDB, E and F for
# R2A and R2B, D for a dummy.  Columns marked 1 in RES_RISE stand LIFT higher,
# so that no head of one load faces one of the other (0.3 fF apiece, counted
# twice across the pair).  The o1b and o1 units stay level to keep o1 and o1b
# alike.  R2B starts on its second unit, so that o2a and o2b end level on
# either side of a lifted column.
set RES_ROW  "DCCCCQQD[string repeat ABBA 6]D[string repeat EFFE 4]D"
set RES_RISE "00000000[string repeat 1001 5]100000101[string repeat 1001 3]0"
# columns with a named bottom end, bottom ends joined in pairs
array set END {ibias 1 vq 4 vbn 6 vdd1 8 o1b 30 o1 31 o2a 33 o2b 35 vdd2 47}
set JOINS {4 5 -1 8 9 -1 47 48 -1}
set MIRROR_ROWS {DATBBMAATBD DNUBADUBAUND}
array set MIRROR_NETS {A sa B sb T tail3 U tail2 N vbn M vbp}

set UNIT_PITCH 4.5     ;# vbn mirror units, on end
set N2_X       0.415   ;# o1b and o1 units straddle N2, over its gate leads
set LIFT       2.4     ;# a head and a gap
set PDB_X      16.0    ;# pdb riser, a micron inside the right edge

start_cell weimod_comp

# row with the o1b and o1 units over N2, series links, joins
res_row [list $RES_ROW res_high_po_0p35 0.35 40 0] $END(o1b) $END(o1) $N2_X \
    [lmap rise [split $RES_RISE ""] {expr {$rise * $LIFT}}]
res_series {C Q A B E}
res_chain [lreplace [lsearch -all $res_letters F] 0 1 $END(o2b) [expr {$END(o2b) - 1}]]
res_links $JOINS
set head [tcl::mathfunc::max {*}$res_halves]
set crown [expr {$head + [tcl::mathfunc::max {*}$res_lifts]}]
lassign [list [expr {$crown + 0.7}] [expr {$crown + 2.0}]] pdb_y vdd_y

# dummies shorted to vdd, the loads' vdd ends taken up on metal4
foreach column [lsearch -all $res_letters D] {
    vbar metal1 [res_x $column] [res_end $column -1 0] [res_end $column 1 0] 0.125
    stub [res_x $column] [res_end $column 1] $vdd_y
}
foreach column [list $END(vdd1) $END(vdd2)] {
    stack [res_x $column] [res_end $column -1 1.5] 1 4
    vbar metal4 [res_x $column] [res_end $column -1 1.5] $vdd_y 0.2
    stack [res_x $column] $vdd_y 3 4
}

# ============================================================================
# Second and third stages
# ============================================================================

# N2 under the o1b and o1 ends with CB and CA below it, N3 under R2A and R2B
# with P3 and P4B below it; heights from N2's and N3's top pads
set top [expr {-$head - 1.0}]
lassign [list [expr {$N2_X - 0.645}] [expr {$N2_X + 0.645}] [res_x $END(o2a)] [res_x $END(o2b)]] o1b_x o1_x o2a_x o2b_x
foreach {name dy} {n2_y -1.025 n3_y -0.525 cb_y -4.425 p3_y -2.2 p4b_y -3.9 o2b_y 0.45 o2a_y 0.85 \
    tail3_y -1.345 cb_pad -3.15 p3_pad -1.63 p4b_pad -3.33 n56_pad -3.375 mpm_pad -2.73 mh_pad -1.38 \
    m_y -3.02 vs3_y -2.65 n5_y -4.8 vdd_tap -0.5 out_y -0.1 vs3_top 0.7 pd_y 1.5 vq_y -0.4 \
    ibias_y -1.2 ptap_y -6.475} {
    set $name [expr {$top + $dy}]
}

# devices whose unused gate contacts are left off, saving pads on fast nets
set TOP_ONLY    {XN2 XN3 XP4A XP4B XN56 XMNO XMH XMND}
set BOTTOM_ONLY {XMPO XMPM}
foreach {name model w l fingers x y} [list \
    XN2  nfet_01v8     1.5  1    2 $N2_X  $n2_y        XN3  nfet_01v8     0.5  0.5  2 3.6    $n3_y \
    XCB  nfet_01v8     2    0.5  1 -0.625 $cb_y        XCA  nfet_01v8     2    0.5  1 1.455  $cb_y \
    XQA  nfet_01v8_lvt 2    0.5  4 -3.6   $cb_y        XQB  nfet_01v8_lvt 2    0.5  4 -7.325 $cb_y \
    XP3  pfet_01v8_lvt 0.5  0.5  2 3.6    $p3_y        XP4B pfet_01v8_lvt 0.5  0.5  2 3.6    $p4b_y \
    XP4A pfet_01v8_lvt 0.5  0.5  2 7.65   $p3_y        XMPO pfet_01v8_hvt 1    0.15 1 9.55   $p3_y \
    XMPM pfet_01v8_hvt 0.42 0.15 1 10.68  $p3_y        XMH  pfet_01v8_hvt 1    0.15 1 12.1   $p3_y \
    XN56 nfet_01v8     0.5  0.5  2 6.86   $p4b_y       XMNO nfet_01v8     0.5  0.15 1 8.56   $p4b_y \
    XMND nfet_01v8     0.5  0.15 1 13.8   $p3_y] {
    set contacts [expr {$name in $TOP_ONLY ? {botc 0} : $name in $BOTTOM_ONLY ? {topc 0} : {}}]
    device $model $name $x $y w $w l $l nf $fingers guard 0 {*}$contacts
}

# vss shields between f1 and f1b and between sa and sb, since coupling across
# a pair reads as offset; out and pdb share f1's and f1b's tracks on the right
set cursor [expr {$ptap_y - 0.25}]
channel {f1 shield1 f1b shield2 sa vbn sb shield3 tail2 tail3} lower

# ============================================================================
# Input pair, tail row and vbn mirror
# ============================================================================

# caps beside the array, the pair left of them, tail row above, mirror below
set cap_right [expr {[res_x 0] - 1.675}]
foreach {name base dx} {cell_bottom cursor -1.5  vss_y cell_bottom 0.7  cap_x cap_right -6.18 \
    cap_left cap_right -12.36  ring_right cap_left -3.4  ring_left ring_right -53.84  pair_x ring_right -26.92 \
    f1_x cap_left -1.5  inm_x cap_left -2.2  inp_x ring_left -1.2  vbp_x ring_left -2.0  cell_left ring_left -2.8 \
    f1_down cap_x 2.0  f1b_down cap_right 0.75  mpd_x pair_x 12.0  mt_left pair_x -11.47 \
    shield_x pair_x 25.75  mt_y pdb_y -2.6  gate_y pdb_y -1.78  cell_right PDB_X 1.0} {
    set $name [expr {[set $base] + $dx}]
}
set cursor [expr {$mt_y - 2.5}]
channel {vbp tail inm inp} upper
set pair_top [expr {$cursor - 0.5}]
set cursor [expr {$pair_top - 5.935}]
channel {tailu f1 tailm f1b taill} pair
set pair_bottom [expr {$cursor - 5.935}]
set cursor [expr {$pair_bottom - 0.5}]
channel {inp inm} under

# Pair rows (A for MA, B for MB) have their drains on the left in the upper
# row and on the right in the lower, so that their stubs pass each other.
# The tail row's gates (T for MT, B for MBT) share one line.
foreach {row model w l pitch y side key drains source gates} [list \
    DABBAD  pfet_01v8_lvt 4 7.5 8.68 [expr {$pair_top - 3.5}]    1  pair  {A f1 B f1b D tailu} tailu {A inp B inm} \
    DBAABD  pfet_01v8_lvt 4 7.5 8.68 [expr {$pair_bottom + 3.5}] -1 pair  {A f1 B f1b D taill} taill {A inp B inm} \
    DTTBTTD pfet_01v8     1 2   3.0  $mt_y                       1  upper {T tail B vbp D vdd}  vdd   {}] {
    set strip [expr {$l / 2.0 + $SD_OFFSET}]
    set pad [expr {$y + $side * ($w / 2.0 + $PGATE_OFFSET)}]
    set count [string length $row]
    for {set slot 0} {$slot < $count} {incr slot} {
        set letter [string index $row $slot]
        set x [expr {$pair_x + ($slot - ($count - 1) / 2.0) * $pitch}]
        device $model X$key$source$slot $x $y w $w l $l nf 1 guard 0
        foreach net [list $source [dict get $drains $letter]] dx [list $strip -$strip] {
            stub [expr {$x + $side * $dx}] $y [expr {$net eq "vdd" ? $vdd_y : $track($key,$net)}]
        }
        if {$letter eq "D"} {
            rect metal1 [expr {$x - $strip - $PAD_HALF}] $y [expr {$x - $l / 2.0 + $TIE_OVERLAP}] \
                [expr {$pad + $side * $PAD_HALF}]
        } elseif {[dict exists $gates $letter]} {
            stub $x $pad $track([expr {$side > 0 ? "upper" : "under"}],[dict get $gates $letter]) h
        }
    }
}
set cna_y $track(pair,f1b)
set cnb_y [expr {$cna_y - 13.0}]
device pfet_01v8_hvt XMPD $mpd_x $mt_y w 0.5 l 0.15 nf 1 guard 0
device cap_mim_m3_1 XCNA $cap_x $cna_y w 10.5 l 10.5
device cap_mim_m3_1 XCNB $cap_x $cnb_y w 10.5 l 10.5

# Mirror units stand on end.  The rows are half a pitch apart, so vbn leaves
# from the end of a pad, clear of the other row's drains.
lassign {4.145 1.775} strip pad_x

# guard ring round the longer lower row, risers outside it
set v_half [expr {([string length [lindex $MIRROR_ROWS 1]] - 1) / 2.0 * $UNIT_PITCH + 2.75}]
set rise_x [expr {$pair_x + $v_half + 1.0}]
set v1_y [expr {$cursor - 5.89}]
set cursor [expr {$v1_y - $strip - 0.2}]
channel {sa vbn sb vbp tail2 tail3} mirror
set v2_y [expr {$cursor - 0.2 - $strip}]
foreach row $MIRROR_ROWS y [list $v1_y $v2_y] side {1 -1} {
    set count [string length $row]
    for {set slot 0} {$slot < $count} {incr slot} {
        set letter [string index $row $slot]
        set x [expr {$pair_x + ($slot - ($count - 1) / 2.0) * $UNIT_PITCH}]
        device nfet_01v8 XM$side$slot $x $y w 3 l 8 nf 1 guard 0
        turn XM$side$slot $x $y
        rect metal1 [expr {$x - 1.0}] [expr {$y + $side * $strip}] [expr {$x + 1.0}] [expr {$y + $side * 5.29}]
        if {$letter eq "D"} {
            foreach end {1 -1} {
                rect metal1 [expr {$x + 1.2}] [expr {$y + $end * 3.7}] [expr {$x + 1.89}] [expr {$y + $end * 4.26}]
            }
            continue
        }
        stub $x [expr {$y - $side * $strip}] $track(mirror,$MIRROR_NETS($letter))
        lappend reach($MIRROR_NETS($letter)) $x

        # gates joined along each run of units, vbn from the first of a run
        if {[string index $row [expr {$slot + 1}]] ne "D"} {
            hbar metal1 [expr {$x + $pad_x - $PAD_HALF}] [expr {$x + $UNIT_PITCH - $pad_x + $PAD_HALF}] $y
        }
        if {[string index $row [expr {$slot - 1}]] eq "D"} {
            stub [expr {$x + $pad_x}] [expr {$y - $side * 3.5}] $track(mirror,vbn)
            lappend reach(vbn) [expr {$x + $pad_x}]
        }
    }
}

# ============================================================================
# Wiring, power and pins
# ============================================================================

# o1b and o1 straight down over N2's gates to CB and CA, o2b on metal1 and
# o2a on metal2 to N2 and N3, m on one short line
foreach {x y0 y1 end0 end1} [list \
    $o1b_x [res_end $END(o1b) -1] $top v {}    $o1b_x $top $cb_y h v    -0.875 $o2b_y $n2_y v v \
    $o1_x [res_end $END(o1) -1] $top v {}      $o1_x $top $cb_y h v     $o2a_x [res_end $END(o2a) -1] $o2a_y v {} \
    1.705 $n2_y $o2a_y v {}         3.205 $top $o2a_y h {}          2.81 $n3_y $p3_y v v \
    4.39 $n3_y $p3_y v v            3.6 $n3_y $tail3_y v {}         2.81 $p3_pad $p3_pad v v \
    4.39 $p3_pad $p3_pad v v        3.6 $p3_y $vs3_y v {}           3.6 $p4b_y $vs3_y v {} \
    2.81 $p4b_y $n5_y v {}          4.39 $p4b_y $n5_y v {}          6.07 $p4b_y $n5_y v {} \
    7.65 $p3_y $m_y v {}            10.46 $p3_y $m_y v {}           7.65 $p4b_y $m_y v {} \
    8.56 $n56_pad $m_y h {}         5.57 $n56_pad $n56_pad h h      6.86 $p4b_y $ptap_y v v \
    8.78 $p4b_y $ptap_y v v         14.02 $p3_y $ptap_y v v         5.0 $vs3_y $vs3_y v v \
    9.55 $m_y $m_y h h              [expr {$pair_x - 0.6}] $gate_y $gate_y h h] {
    lead $x $y0 $y1 $end0 $end1
}
foreach x {6.86 8.44 9.33 10.90 11.88} {lead $x $p3_y $vdd_tap}
foreach {command a b c d e} [list \
    hbar metal1 [res_x $END(o1b)] $o1b_x [res_end $END(o1b) -1] 0.13 \
    hbar metal1 [res_x $END(o1)] $o1_x [res_end $END(o1) -1] 0.13 \
    hbar metal1 -1.005 [expr {$o2b_x + 0.125}] $o2b_y 0.115   hbar metal2 1.575 3.335 $o2a_y 0.13 \
    hbar metal1 2.68 3.435 $p3_pad 0.115   hbar metal1 3.765 8.275 $p3_pad 0.115 \
    hbar metal1 2.975 4.225 $p4b_pad 0.115   hbar metal2 3.6 5.0 $vs3_y 0.13   hbar metal2 2.81 6.07 $n5_y 0.13 \
    hbar metal2 7.65 10.46 $m_y 0.13   hbar metal1 5.41 7.485 $n56_pad 0.115   hbar metal1 10.68 11.46 $mpm_pad 0.115 \
    hbar metal1 12.1 12.98 $mh_pad 0.115   hbar metal1 -8.74 -2.185 $cb_pad 0.115 \
    hbar metal1 -1.68 1.685 $cb_pad 0.115 \
    hbar metal1 [expr {$pair_x - 6.98}] [expr {$pair_x + 6.98}] $gate_y 0.115 \
    hbar metal1 $mpd_x [expr {$mpd_x + 0.88}] [expr {$mt_y + 0.57}] 0.115 \
    hbar metal3 $f1_x [expr {$cap_left + 0.5}] [expr {$cnb_y + 4.0}] 0.2 \
    hbar metal4 [expr {$inm_x - 0.5}] $cap_x $track(under,inm) 0.2 \
    hbar metal4 [expr {$ring_right - 3.0}] $cap_x $track(upper,inp) 0.2 \
    hbar metal4 $cell_left $inp_x $track(under,inp) 0.2 \
    vbar metal1 $o2b_x $o2b_y [res_end $END(o2b) -1 0.1] 0.125   vbar metal1 3.995 $top $o2b_y 0.115 \
    vbar metal1 3.205 [expr {$p4b_pad - $PAD_HALF}] [expr {2 * $p3_y - $p3_pad}] 0.115 \
    vbar metal4 $inp_x $track(under,inp) $track(upper,inp) 0.2 \
    vbar metal4 $cap_x [expr {$cna_y + 4.0}] [expr {$track(upper,inp) + 0.2}] 0.2 \
    vbar metal4 7.65 $vdd_tap $vdd_y 0.2   vbar metal4 $PDB_X $track(lower,f1b) $pdb_y 0.2 \
    rect metal2 5.41 [expr {$p4b_y - 0.16}] 6.2 [expr {$n56_pad + 0.13}] \
    rect metal2 [expr {$pair_x - 1.275}] [expr {$mt_y - 0.16}] [expr {$pair_x - 0.44}] [expr {$gate_y + 0.13}] \
    rect metal3 [expr {$f1_down - 0.3}] [expr {$cnb_y - 6.1}] [expr {$f1_down + 0.3}] [expr {$cnb_y - 5.35}] \
    rect metal3 [expr {$cap_right - 0.5}] [expr {$cna_y - 5.85}] [expr {$f1b_down + 0.3}] [expr {$cna_y - 5.1}] \
    rect nwell 2.485 [expr {$p4b_y - 0.75}] 5.265 [expr {$p3_y + 0.75}] \
    rect nwell 6.535 [expr {$p3_y - 1.0}] 12.9 [expr {$vdd_tap + 0.265}] \
    rect nwell [expr {$mt_left - 0.5}] [expr {$mt_y - 2.5}] [expr {$mpd_x + 2.1}] [expr {$mt_y + 2.5}] \
    rect nwell [expr {$ring_left - 0.5}] $pair_bottom [expr {$ring_right + 0.5}] $pair_top \
    tap_strip n 5.0 [expr {$p4b_y - 0.4}] 5.0 [expr {$p3_y + 0.1}]   tap_strip n 6.8 $vdd_tap 12.5 $vdd_tap \
    tap_strip p -9.8 $ptap_y 14.5 $ptap_y \
    guard_ring n $mt_left [expr {$mt_y - 2.0}] [expr {$mpd_x + 1.6}] [expr {$mt_y + 2.0}] \
    guard_ring n $ring_left [expr {$pair_bottom + 0.5}] $ring_right [expr {$pair_top - 0.5}] \
    guard_ring p [expr {$pair_x - $v_half}] [expr {$v2_y - 5.29}] [expr {$pair_x + $v_half}] [expr {$v1_y + 5.29}]] {
    $command $a $b $c $d $e
}

foreach {command a b c d} [list \
    stub 5.0 [expr {$p3_y + 0.1}] $vs3_top v   stub 12.32 $p3_y $vs3_top v   stub 9.77 $p3_y $out_y v \
    stub 12.82 $mh_pad $pd_y h   stub 13.8 [expr {$p3_y + 0.525}] $pd_y h   stub -5.46 $cb_pad $vq_y h \
    stub -1.52 $cb_pad $ibias_y h   stub [res_x $END(vq)] [res_end $END(vq) -1] $vq_y v \
    stub [res_x $END(ibias)] [res_end $END(ibias) -1] $ibias_y v   stub -9.6 $ptap_y $vss_y v \
    stub [res_x $END(vbn)] [res_end $END(vbn) -1] $track(lower,vbn) v   stub 5.5 $ptap_y $vss_y v \
    stub 11.3 $mpm_pad $track(lower,f1b) h   stub $N2_X $n2_y $track(lower,tail2) v \
    stub 8.34 $p4b_y $track(lower,f1) v   stub 13.58 $p3_y $track(lower,vbn) v \
    stub [expr {$mpd_x - 0.22}] $mt_y $track(upper,vbp) v   stub [expr {$mpd_x + 0.22}] $mt_y $vdd_y v \
    stub [expr {$mpd_x + 0.72}] [expr {$mt_y + 0.57}] $pdb_y h \
    stub $pair_x [expr {$pair_top - 0.5}] $track(upper,tail) v \
    stub [expr {$mt_left + 0.5}] [expr {$mt_y + 2.0}] $vdd_y v   gate_pad $mpd_x [expr {$mt_y - 0.57}] 0.15 -1 \
    stack 7.65 $vdd_tap 1 4   stack 7.65 $vdd_y 3 4   stack $PDB_X $track(lower,f1b) 3 4   stack $PDB_X $pdb_y 3 4 \
    stack $inp_x $track(upper,inp) 3 4   stack $inp_x $track(under,inp) 3 4   stack 3.6 $tail3_y 2 3 \
    stack [expr {$inm_x - 0.5}] $track(under,inm) 3 4   stack [expr {$ring_right - 3.0}] $track(upper,inp) 3 4] {
    $command $a $b $c $d
}
foreach {x net} {-8.905 f1b -8.115 sb -7.325 f1b -6.535 sb -5.745 f1b -5.18 f1 -4.39 sa -3.6 f1 -2.81 sa -2.02 f1 \
    -1.02 f1b 1.85 f1} {
    stub $x $cb_y $track(lower,$net)
}
foreach x [list [expr {$pair_x - 20.0}] [expr {$pair_x + 20.0}]] {stub $x [expr {$v2_y - 5.29}] $vss_y}
foreach net {tailu tailm taill} {
    bus $track(pair,$net) $ring_left $ring_right
    foreach x [list $ring_left $ring_right] {stack $x $track(pair,$net) 1 3}
}
foreach {command a b c} [list \
    riser 15.4 $tail3_y $track(lower,tail3)   riser 14.8 $out_y $track(lower,f1) \
    riser $vbp_x $track(mirror,vbp) $track(upper,vbp)   riser $f1_x $track(pair,f1) [expr {$cnb_y + 4.0}] \
    riser $inm_x $track(under,inm) $track(upper,inm)   riser $f1_down $track(lower,f1) [expr {$cnb_y - 5.85}] \
    riser $f1b_down $track(lower,f1b) [expr {$cna_y - 5.6}]   riser $shield_x $track(lower,shield1) $vss_y \
    riser $shield_x $track(lower,shield2) $vss_y   riser $shield_x $track(lower,shield3) $vss_y \
    bus $track(lower,f1) $f1_down 1.85   bus $track(lower,f1b) $f1b_down -1.02 \
    bus $track(lower,shield1) $shield_x 2.0   bus $track(lower,shield2) $shield_x 2.0 \
    bus $track(lower,shield3) $shield_x 2.0   bus $track(lower,f1) 8.34 14.8 \
    bus $track(lower,f1b) 11.3 $cell_right   bus $tail3_y 3.6 15.4   bus $vs3_top 5.0 12.32 \
    bus $vq_y [res_x $END(vq)] -5.46   bus $ibias_y $cell_left -1.52   bus $out_y 9.77 $cell_right \
    bus $pd_y 12.82 $cell_right   bus $pdb_y [expr {$mpd_x + 0.72}] $PDB_X \
    bus $track(upper,vbp) $vbp_x [expr {$mpd_x - 0.22}] \
    bus $track(upper,tail) [expr {$pair_x - 7.145}] [expr {$pair_x + 4.855}] \
    bus $track(pair,f1b) [expr {$ring_left + 3.0}] $cap_x \
    bus $track(pair,f1) [expr {$ring_left + 3.0}] $f1_x   bus $track(upper,inm) [expr {$ring_left + 3.0}] $inm_x \
    bus $track(under,inm) $cell_left $inm_x   bus $track(upper,inp) $inp_x [expr {$ring_right - 3.0}] \
    bus $track(under,inp) $inp_x [expr {$ring_right - 3.0}]   bus $track(mirror,vbp) $vbp_x $pair_x] {
    $command $a $b $c
}
foreach net {sa vbn sb tail2 tail3} dx {0 1.0 2.0 4.0 5.0} end [list -2.81 13.58 -6.535 $N2_X 15.4] {
    set x [expr {$rise_x + $dx}]
    riser $x $track(lower,$net) $track(mirror,$net)
    bus $track(mirror,$net) [tcl::mathfunc::min {*}$reach($net)] $x
    bus $track(lower,$net) $x $end
}

# straps along the top and the bottom, ports on the side edges
pin vdd metal3 $cell_left [expr {$vdd_y - 0.7}] $cell_right [expr {$vdd_y + 0.7}]
pin vss metal3 $cell_left $cell_bottom $cell_right [expr {$vss_y + 0.7}]
foreach {net layer y edge side} [list inp metal4 $track(under,inp) $cell_left 1 \
    inm metal3 $track(under,inm) $cell_left 1  ibias metal3 $ibias_y $cell_left 1  out metal3 $out_y $cell_right -1 \
    pd metal3 $pd_y $cell_right -1  pdb metal3 $track(lower,f1b) $cell_right -1] {
    pin $net $layer $edge [expr {$y - 0.2}] [expr {$edge + $side * 0.5}] [expr {$y + 0.2}]
}

finish_cell weimod_comp
