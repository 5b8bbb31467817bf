# ----------------------------------------------------------------------------
# weimod_mirror.tcl   Current mirror array, cascodes and bias leg
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] weimod_common.tcl]

# ============================================================================
# Sizes
# ============================================================================

set UNIT_W   2.0
set UNIT_L   4.0
set CASC_W   2.0       ;# a cascode finger, at unit density
set CASC_L   1.0
set REF_UNITS 9        ;# fingers of the reference cascode MRC
set LEG_W    1.0       ;# vbc leg mirror MB2, MB3
set LEG_L    4.0
set VBC_W    0.42      ;# vbc diode MB4
set VBC_L    16.0
set SWITCH_L 0.15

# Unit array, one letter a unit: I for I1 (x), R reference (xr), J for I2
# (y), B the vbc leg (nb), C comparator bias (icmp).  J sits at the centre,
# R round it, and I1 in two equal blocks on either side; the ninth R and B
# pair off on the centre column.
set PATTERN {
    IIIIICRRRCIIIII
    IIIIIRRJRRIIIII
    IIIIICRBRCIIIII
}
set DUMMIES 1          ;# at each end of every row

# ============================================================================
# Spacing
# ============================================================================

set UNIT_GAP       1.0   ;# diffusion to diffusion between units
set DEVICE_GAP     1.0   ;# between the boxes of the other devices
set RING_CLEARANCE 1.0   ;# device box to its ring centreline
set WELL_MARGIN    0.5   ;# n-well past the n-tap ring centreline
set GROUP_GAP      2.5   ;# between the two rings of the bias row
set SPINE_OFFSET   1.5   ;# outermost ring or device to the first spine
set SPINE_PITCH    0.8
set PIN_SIZE       0.5

start_cell weimod_mirror

array set NET {I x R xr J y B nb C icmp}
set half_bus [expr {$BUS_WIDTH / 2.0}]

# Stub to the track KEY, noting where that track must reach
proc stub_to {x y key {along v}} {
    global track reach
    stub $x $y $track($key) $along
    lappend reach($key) $x
}

# ============================================================================
# Unit array
# ============================================================================

set rows [llength $PATTERN]
set columns [string length [lindex $PATTERN 0]]
set pitch [expr {$UNIT_L + 2 * $DIFF_REACH + $UNIT_GAP}]
set pad_reach [expr {$UNIT_W / 2.0 + $PGATE_OFFSET + $PAD_HALF}]
set strip_x [expr {$UNIT_L / 2.0 + $SD_OFFSET}]
set gate_dy [expr {$UNIT_W / 2.0 + $PGATE_OFFSET}]
set last_column [expr {($columns - 1) / 2 + $DUMMIES}]

# Channels between the rows, top down: vbp above the array, then the drain
# buses of the row above, in the order below, and the vdd bus of the row
# below, nearest that row.  A drain net missing from its channel stops the
# script at its stub.  xr follows vdd, so it keeps clear of nb and icmp,
# which would shift the mirror on a supply step.  x falls by about 1 V when
# M1 takes all of I1, so it keeps clear of y, I2's cascode source.
set CHANNEL_NETS {
    {vbp}
    {xr x icmp}
    {x xr y}
    {xr x nb icmp}
}
set cursor 0.0
for {set row 0} {$row <= $rows} {incr row} {
    set nets [lindex $CHANNEL_NETS $row]
    if {$row < $rows} {lappend nets vdd}
    channel $nets $row
    if {$row < $rows} {
        set row_y($row) [expr {$cursor - $pad_reach}]
        set cursor [expr {$row_y($row) - $pad_reach}]
    }
}
set array_bottom $cursor

for {set column [expr {-$last_column}]} {$column <= $last_column} {incr column} {
    set column_x($column) [expr {$column * $pitch}]
}
set gate_via_x [expr {$column_x([expr {$last_column - $DUMMIES}]) + $pitch / 2.0}]
set first_drain [expr {$column_x([expr {-$last_column + $DUMMIES}]) - $strip_x}]

array set count {I 0 R 0 J 0 B 0 C 0}
set dummy 0
for {set row 0} {$row < $rows} {incr row} {
    set y $row_y($row)
    set letters [lindex $PATTERN $row]
    for {set column [expr {-$last_column}]} {$column <= $last_column} {incr column} {
        set x $column_x($column)
        set index [expr {$column + ($columns - 1) / 2}]
        if {$index < 0 || $index >= $columns} {
            # dummy: gate, source and drain to vdd
            incr dummy
            set unit_size [device pfet_01v8 XMD$dummy $x $y w $UNIT_W l $UNIT_L nf 1 guard 0]
            rect metal1 [expr {$x - $strip_x - $PAD_HALF}] [expr {$y + $UNIT_W / 2.0 - $TIE_OVERLAP}] \
                [expr {$x - $UNIT_L / 2.0 + $TIE_OVERLAP}] [expr {$y + $gate_dy + $PAD_HALF}]
            foreach strip [list [expr {$x - $strip_x}] [expr {$x + $strip_x}]] {
                stub_to $strip $y $row,vdd
            }
            continue
        }
        set letter [string index $letters $index]
        set name XM$letter[incr count($letter)]
        if {$letter eq "J"} {set name XMJ}
        device pfet_01v8 $name $x $y w $UNIT_W l $UNIT_L nf 1 guard 0
        stub_to [expr {$x + $strip_x}] $y $row,vdd
        stub_to [expr {$x - $strip_x}] $y [expr {$row + 1}],$NET($letter)
    }

    # gate line to vbp
    set gate_y [expr {$y + $gate_dy}]
    rect metal1 [expr {$first_drain + $strip_x - $UNIT_L / 2.0 + $PAD_TRIM}] \
        [expr {$gate_y - $PAD_HALF}] $gate_via_x [expr {$gate_y + $PAD_HALF}]
    via1 $gate_via_x $gate_y h
}
rect metal2 [expr {$gate_via_x - $STUB}] [expr {$row_y([expr {$rows - 1}]) + $gate_dy}] \
    [expr {$gate_via_x + $STUB}] $track(0,vbp)
via2 $gate_via_x $track(0,vbp)
lappend reach(0,vbp) $gate_via_x

# ring and well
set array_right [expr {$column_x($last_column) + [lindex $unit_size 0] / 2.0 + $RING_CLEARANCE}]
set array_ring_bottom [expr {$array_bottom - $CHANNEL_MARGIN}]
guard_ring n -$array_right $array_ring_bottom $array_right 0
rect nwell [expr {-$array_right - $WELL_MARGIN}] [expr {$array_ring_bottom - $WELL_MARGIN}] \
    [expr {$array_right + $WELL_MARGIN}] $WELL_MARGIN

# ============================================================================
# Cascodes, vbc leg and power-down switches
# ============================================================================

# name model w l nf drain gate source, left to right
set BIAS_NFETS [list \
    XMNI  nfet_01v8 0.5     $SWITCH_L 1 pdb   pd  vss \
    XMB5  nfet_01v8 0.5     $SWITCH_L 1 nb    pd  vss \
    XMB3  nfet_01v8 $LEG_W  $LEG_L    1 vbc   nb  vss \
    XMB2  nfet_01v8 $LEG_W  $LEG_L    1 nb    nb  vss \
    XMSI  nfet_01v8 1.0     $SWITCH_L 1 ibias pdb vbp \
]
set BIAS_PFETS [list \
    XMPI  pfet_01v8_hvt 1.0 $SWITCH_L 1 pdb   pd  vdd \
    XMPU  pfet_01v8 1.0     $SWITCH_L 1 vbp   pdb vdd \
    XMB6  pfet_01v8 0.5     $SWITCH_L 1 vbc   pdb vdd \
    XMB4  pfet_01v8 $VBC_W  $VBC_L    1 vbc   vbc vdd \
    XMJC  pfet_01v8 $CASC_W $CASC_L   1 ramp  vbc y \
    XMRC  pfet_01v8 $CASC_W $CASC_L   $REF_UNITS vbp vbc xr \
]
set GATE_NETS {pd pdb vbc nb}

# ibias follows vbp through MSI, so it lies between vdd and vbp, clear of nb
set TERMINAL_NETS {vdd ibias vbp xr y vbc pdb nb vss ramp}

# packed left to right on y = 0, then moved down once the tallest is known
set tallest 0.0
set x [expr {-$array_right}]
foreach group {nfet pfet} devices [list $BIAS_NFETS $BIAS_PFETS] {
    set ring_start($group) $x
    set x [expr {$x + $RING_CLEARANCE}]
    foreach {name model w l nf drain gate source} $devices {
        set size [device $model $name $x 0 w $w l $l nf $nf guard 0]
        set bias_x($name) [expr {$x + [lindex $size 0] / 2.0}]
        select cell $name
        move [on_grid [expr {[lindex $size 0] / 2.0}]] 0
        select clear
        set x [expr {$x + [lindex $size 0] + $DEVICE_GAP}]
        set tallest [expr {max($tallest, [lindex $size 1])}]
    }
    set x [expr {$x - $DEVICE_GAP + $RING_CLEARANCE}]
    set ring_right($group) $x
    set x [expr {$x + $GROUP_GAP}]
}

set cursor [expr {$array_ring_bottom - $WELL_MARGIN}]
channel $GATE_NETS gates
set bias_ring_top [expr {$cursor - $WELL_MARGIN}]
set bias_y [expr {$bias_ring_top - $RING_CLEARANCE - $tallest / 2.0}]
set bias_ring_bottom [expr {$bias_y - $RING_CLEARANCE - $tallest / 2.0}]
set cursor $bias_ring_bottom
channel $TERMINAL_NETS terminals
set track(shield,vss) [expr {$track(terminals,ramp) - $BUS_PITCH}]

foreach group {nfet pfet} devices [list $BIAS_NFETS $BIAS_PFETS] {
    foreach {name model w l nf drain gate source} $devices {
        select cell $name
        move 0 [on_grid $bias_y]
        select clear
        set centre $bias_x($name)

        # sources and drains down, the drain on the left of every even finger
        set finger_pitch [expr {$l + 2 * $SD_OFFSET}]
        for {set region 0} {$region <= $nf} {incr region} {
            set strip [expr {$centre + ($region - $nf / 2.0) * $finger_pitch}]
            set net [expr {$region % 2 ? $source : $drain}]
            stub_to $strip $bias_y terminals,$net
        }

        # gate up from the upper poly contacts, joined across fingers
        set gate_offset [expr {$group eq "nfet" ? $NGATE_OFFSET : $PGATE_OFFSET}]
        set gate_y [expr {$bias_y + $w / 2.0 + $gate_offset}]
        if {$nf > 1} {
            set span [expr {($nf - 1) / 2.0 * $finger_pitch + $l / 2.0 - $PAD_TRIM}]
            rect metal1 [expr {$centre - $span}] [expr {$gate_y - $PAD_HALF}] \
                [expr {$centre + $span}] [expr {$gate_y + $PAD_HALF}]
        }
        stub_to $centre $gate_y gates,$gate h
        gate_pad $centre [expr {2 * $bias_y - $gate_y}] $l -1
    }
}

# rings, tied down to the vss and vdd tracks
foreach {group kind net} {nfet p vss pfet n vdd} {
    guard_ring $kind $ring_start($group) $bias_ring_bottom $ring_right($group) $bias_ring_top
    set tie_x [expr {$ring_start($group) + $RING_CLEARANCE / 2.0}]
    stub_to $tie_x $bias_ring_bottom terminals,$net
}
rect nwell [expr {$ring_start(pfet) - $WELL_MARGIN}] [expr {$bias_ring_bottom - $WELL_MARGIN}] \
    [expr {$ring_right(pfet) + $WELL_MARGIN}] [expr {$bias_ring_top + $WELL_MARGIN}]

# ============================================================================
# Spines, buses and pins
# ============================================================================

set SPINES {vdd vbp x xr y icmp nb vbc pdb}
set spine_x [expr {max($array_right, $ring_right(pfet)) + $SPINE_OFFSET}]
foreach net $SPINES {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $SPINE_PITCH}]
}
set cell_right $spine_x

# array ring to the vdd buses where they cross it
foreach key [array names track *,vdd] {
    if {$key ne "terminals,vdd"} {
        foreach x [list -$array_right $array_right] {
            stack $x $track($key) 1 3
            lappend reach($key) $x
        }
    }
}

# The ramp runs at the bottom of the channel between two vss tracks, away
# from the nets that follow vdd.  The lower one is tied to the upper one
# just short of the ramp's first stub.
set shield_x [expr {[tcl::mathfunc::min {*}$reach(terminals,ramp)] - $BUS_PITCH}]
foreach key {terminals,vss shield,vss} {
    via2 $shield_x $track($key)
}
rect metal2 [expr {$shield_x - $STUB}] $track(shield,vss) [expr {$shield_x + $STUB}] \
    $track(terminals,vss)
lappend reach(shield,vss) $shield_x

# every track from its first stub to its last, then on to its spine or pin
foreach key [array names track] {
    lassign [split $key ,] channel net
    set y $track($key)
    set start [tcl::mathfunc::min {*}$reach($key)]
    if {[info exists spine($net)]} {
        bus $y $start $spine($net)
        via2 $spine($net) $y
        lappend spine_ys($net) $y
    } else {
        bus $y $start $cell_right
    }
}
foreach net $SPINES {
    set ys [lsort -real $spine_ys($net)]
    rect metal2 [expr {$spine($net) - $STUB}] [lindex $ys 0] [expr {$spine($net) + $STUB}] [lindex $ys end]
}

foreach net {pdb vbp vbc x icmp} {
    set bottom [lindex [lsort -real $spine_ys($net)] 0]
    pin $net metal2 [expr {$spine($net) - $STUB}] $bottom [expr {$spine($net) + $STUB}] \
        [expr {$bottom + $PIN_SIZE}]
}
foreach {net channel} {pd gates ramp terminals ibias terminals vss terminals} {
    set y $track($channel,$net)
    pin $net metal3 [expr {$cell_right - $PIN_SIZE}] [expr {$y - $half_bus}] \
        $cell_right [expr {$y + $half_bus}]
}
pin vdd metal1 [expr {-$array_right - $RING_HALF}] -$PIN_SIZE [expr {-$array_right + $RING_HALF}] 0

finish_cell weimod_mirror
