# ----------------------------------------------------------------------------
# weimod_comp.tcl   Ramp comparator, common-centroid pair and resistor loads
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] weimod_common.tcl]

# ============================================================================
# Sizes
# ============================================================================

set PAIR_W        5.0     ;# one of four units of MP1 and of MP2
set PAIR_L        2.0
set TAIL_W        9.0     ;# a finger of MT
set UNIT_W        4.0     ;# MT2A and MT2B, MT3A to MT3D
set TAIL_L        1.0
set TAIL_FINGERS  2
set DIODE_W       4.0     ;# MBT
set DIODE_L       1.0
set LEG_L         2.0     ;# MN1 and MN2
set STANDING_W    0.5     ;# MS3 and MS4
set STANDING_L    2.0
set STAGE_W       2.0     ;# MP30 and MP40
set STAGE_L       1.0
set MIRROR_W      0.5     ;# MN5, MN6, MN7A to MN7D
set MIRROR_L      0.75
set COPIES        4       ;# MN7 and MT3 units, one finger each
set SWITCH_W      0.5
set SWITCH_L      0.15
set RES_W         0.35    ;# a load unit
set RES_L         20.0
set RES_UNITS     8       ;# a side, in series

# Unit rows, one letter a unit: A for MP1 (inp, o1) and B for MP2 (inm, o1b).
# Every row has a dummy at each end on its own diffusion with all its
# terminals on the source net, so that it loads neither drain.
set PAIR_ROWS {ABBA BAAB}
array set PAIR_NETS {A {inp o1} B {inm o1b}}

# ============================================================================
# Spacing
# ============================================================================

set RING_CLEARANCE 1.0   ;# device box to its ring centreline
set WELL_MARGIN    0.5   ;# n-well past the n-tap ring centreline
set DEVICE_GAP     0.7   ;# between the boxes of neighbouring devices
set DUMMY_GAP      0.3   ;# diffusion of a unit row to its dummies'
set GROUP_GAP      2.5   ;# between two rings side by side
set OUTPUT_GAP     1.4   ;# pull-down ring to output well, the m crossing
set SPINE_OFFSET   1.5   ;# ring or device to the nearest spine
set SPINE_PITCH    0.8
set NEAR_PITCH     1.2   ;# spines beside the pair, o1 and o1b apart
set BUS_WIDTH      0.3   ;# the minimum, to keep o1 and o1b light
set BUS_PITCH      1.3   ;# wider than the shared pitch, against coupling
set BUS_MIN_LENGTH 1.0   ;# a track alone, over the metal3 minimum area
set STRIP_END      0.16  ;# via1 centre inside the end of a source or drain strip
set HEAD_NEAR      0.5   ;# resistor head end to its outer via1
set HEAD_FAR       1.6   ;# resistor head end to its inner via1
set HEAD_HALF      0.125 ;# half width of a resistor head's metal1
set PIN_SIZE       0.5
set LOCAL_WIDTH    0.38  ;# covers a via2 pad, so no notch at a corner

# Wide devices on o1, o1b, n3, n4, tail2 and m are contacted on the middle
# quarter of each source and drain only, and their stubs land there.  Full
# straps would add their sidewall to the neighbouring strips and gates.
foreach part {XPAIRU XPAIRL XMP30 XMP40 XMT2 XMT3} {
    set SHORT_STRAPS($part) {diffcov 25 viasrc 25 viadrn 25}
}

# m slews on about 1 uA, so it stays off the channels and takes a short
# metal3 path over the second-stage row.
set LOCAL_NETS {m}

start_cell weimod_comp

# ============================================================================
# Placement and wiring procedures
# ============================================================================

# Stub from (X, Y) to the track of NET in channel KEY, which then reaches it.
# A net of LOCAL_NETS takes a via stack there instead, for its own path.
proc join {x y key net {along v}} {
    global track reach LOCAL_NETS stops
    if {$net in $LOCAL_NETS} {
        via1 $x $y $along
        via2 $x $y
        lappend stops($net) [list $x $y]
        return
    }
    stub $x $y $track($key,$net) $along
    lappend reach($key,$net) $x
}

# Metal3 path through the stops of a local net, left to right, over the row
proc local_path {net} {
    global stops LOCAL_WIDTH
    set half [expr {$LOCAL_WIDTH / 2.0}]
    set points [lsort -real -index 0 $stops($net)]
    lassign [lindex $points 0] xa ya
    foreach point [lrange $points 1 end] {
        lassign $point xb yb
        rect metal3 [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$ya + $half}]
        rect metal3 [expr {$xb - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$yb + $half}]
        set xa $xb
        set ya $yb
    }
}

proc gate_offset {model} {
    global NGATE_OFFSET PGATE_OFFSET
    return [expr {[string match nfet* $model] ? $NGATE_OFFSET : $PGATE_OFFSET}]
}

# Nets of the sources and drains of a unit row, left to right: every even
# one is the drain of the units on both sides, every odd one the source
proc region_nets {letters units source} {
    upvar #0 $units unit
    set nets {}
    for {set region 0} {$region <= [string length $letters]} {incr region} {
        if {$region % 2} {
            lappend nets $source
            continue
        }
        set left  [string index $letters [expr {$region - 1}]]
        set right [string index $letters $region]
        if {$left ne "" && $right ne "" && $left ne $right} {
            error "$letters: units $left and $right would share a drain"
        }
        lappend nets [lindex $unit([expr {$left ne "" ? $left : $right}]) 1]
    }
    return $nets
}

proc move_to {name x y} {
    global centre placed
    select cell $name
    move [on_grid [expr {$x - $centre($name)}]] [on_grid [expr {$y - $placed($name)}]]
    select clear
    set centre($name) $x
    set placed($name) $y
}

# Places DEVICES (name model w l fingers nets ...) left to right from the
# ring at X0 on height Y, and returns the ring's right end and the tallest
# box.  Fingers is a count, or the letters of a unit row, which gets a
# dummy named with L or R added at each end.
proc place {devices x0 {y 0.0}} {
    global RING_CLEARANCE DEVICE_GAP DUMMY_GAP DIFF_REACH SD_OFFSET centre placed width SHORT_STRAPS
    set x [expr {$x0 + $RING_CLEARANCE}]
    set tallest 0.0
    foreach {name model w l fingers nets} $devices {
        if {[string is integer $fingers]} {
            set parts [list $name $fingers]
        } else {
            set parts [list ${name}L 1 $name [string length $fingers] ${name}R 1]
        }
        set previous ""
        foreach {part nf} $parts {
            set options [expr {[info exists SHORT_STRAPS($part)] ? $SHORT_STRAPS($part) : {}}]
            set size [device $model $part $x $y w $w l $l nf $nf guard 0 {*}$options]
            set placed($part) $y
            set centre($part) $x
            set width($part) [lindex $size 0]
            set half [expr {[lindex $size 0] / 2.0}]
            if {$previous eq ""} {
                set target [expr {$x + $half}]
            } else {
                # diffusion edges DUMMY_GAP apart
                set target [expr {$centre($previous) + $previous_reach + $DUMMY_GAP + \
                    ($nf / 2.0) * [finger_pitch $l $nf] - $SD_OFFSET + $DIFF_REACH}]
            }
            move_to $part $target $y
            set previous $part
            set previous_reach [expr {($nf / 2.0) * [finger_pitch $l $nf] - $SD_OFFSET + $DIFF_REACH}]
            set tallest [expr {max($tallest, [lindex $size 1])}]
            set right [expr {$target + $half}]
        }
        set x [expr {$right + $DEVICE_GAP}]
    }
    return [list [expr {$x - $DEVICE_GAP + $RING_CLEARANCE}] $tallest]
}

# Moves DEVICES to height Y and wires them: sources and drains down to the
# channel BELOW, gates up to the channel ABOVE.  A plain device has its
# drains on the outer regions if it has an odd number of fingers, else on
# the inner ones, and its gates joined over the upper pads.  A diode ties
# its gate to its drain on metal1, and a device of LOCAL_GATES is left for
# a bar drawn by the caller.  A unit row takes its nets from the array
# UNITS, and leaves its drains to a strap if STRAPPED.
proc wire {devices y below above {units ""} {strapped 0}} {
    global centre PAD_HALF SD_OFFSET STRIP_END SHORT_STRAPS DIODES LOCAL_GATES
    foreach {name model w l fingers nets} $devices {
        set gate_y [expr {$y + $w / 2.0 + [gate_offset $model]}]
        set via_y [expr {$y - $w / 2.0 + $STRIP_END}]
        if {[info exists SHORT_STRAPS($name)]} {
            set via_y $y
        }

        if {[string is integer $fingers]} {
            move_to $name $centre($name) $y
            set x0 $centre($name)
            lassign $nets drain gate source
            set pitch [finger_pitch $l $fingers]
            set drains [expr {$fingers % 2 ? 0 : 1}]
            for {set region 0} {$region <= $fingers} {incr region} {
                set x [expr {$x0 + ($region - $fingers / 2.0) * $pitch}]
                join $x $via_y $below [expr {$region % 2 == $drains ? $drain : $source}]
            }
            if {$fingers > 1} {
                set span [expr {($fingers - 1) / 2.0 * $pitch + [pad_width $l] / 2.0}]
                rect metal1 [expr {$x0 - $span}] [expr {$gate_y - $PAD_HALF}] \
                    [expr {$x0 + $span}] [expr {$gate_y + $PAD_HALF}]
            }
            if {$name in $DIODES} {
                # drain strip up to a bar over the upper pad
                set strip_x [expr {$x0 - $pitch / 2.0}]
                rect metal1 [expr {$strip_x - $PAD_HALF}] $y [expr {$strip_x + $PAD_HALF}] \
                    [expr {$gate_y + $PAD_HALF}]
                rect metal1 [expr {$strip_x - $PAD_HALF}] [expr {$gate_y - $PAD_HALF}] \
                    $x0 [expr {$gate_y + $PAD_HALF}]
            } elseif {$name ni $LOCAL_GATES} {
                join $x0 $gate_y $above $gate h
            }
            gate_pad $x0 [expr {2 * $y - $gate_y}] $l -1
            continue
        }

        upvar #0 $units unit
        set source $nets
        set count [string length $fingers]
        set pitch [finger_pitch $l $count]
        foreach part [list ${name}L $name ${name}R] {
            move_to $part $centre($part) $y
        }
        set x0 $centre($name)
        set region 0
        foreach net [region_nets $fingers $units $source] {
            if {!$strapped || $net eq $source} {
                join [expr {$x0 + ($region - $count / 2.0) * $pitch}] $via_y $below $net
            }
            incr region
        }
        for {set finger 0} {$finger < $count} {incr finger} {
            set letter [string index $fingers $finger]
            join [expr {$x0 + ($finger + 0.5 - $count / 2.0) * $pitch}] $gate_y $above \
                [lindex $unit($letter) 0] h
        }

        # dummies: both strips up to a bar over the upper pad, one down
        foreach part [list ${name}L ${name}R] side {-1 1} {
            set x $centre($part)
            set strip [expr {$l / 2.0 + $SD_OFFSET}]
            foreach strip_x [list [expr {$x - $strip}] [expr {$x + $strip}]] {
                rect metal1 [expr {$strip_x - $PAD_HALF}] $y [expr {$strip_x + $PAD_HALF}] \
                    [expr {$gate_y + $PAD_HALF}]
            }
            rect metal1 [expr {$x - $strip}] [expr {$gate_y - $PAD_HALF}] \
                [expr {$x + $strip}] [expr {$gate_y + $PAD_HALF}]
            join [expr {$x + $side * $strip}] $via_y $below $source
        }
    }
}

# Ring round a group, tied to NET on channel KEY from its EDGE (top or
# bottom)
proc ring {kind net x0 x1 top bottom key edge} {
    global RING_CLEARANCE WELL_MARGIN
    guard_ring $kind $x0 $bottom $x1 $top
    join [expr {$x0 + $RING_CLEARANCE / 2.0}] [expr {$edge eq "top" ? $top : $bottom}] $key $net
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - $WELL_MARGIN}] [expr {$bottom - $WELL_MARGIN}] \
            [expr {$x1 + $WELL_MARGIN}] [expr {$top + $WELL_MARGIN}]
    }
}

# ============================================================================
# Devices
# ============================================================================

# name model w l fingers {drain gate source}, left to right
set BIAS_PFETS [list \
    XMPD pfet_01v8 $SWITCH_W $SWITCH_L 1             {vbt pdb vdd} \
    XMBT pfet_01v8 $DIODE_W  $DIODE_L  1             {vbt vbt vdd} \
    XMT  pfet_01v8 $TAIL_W   $TAIL_L   $TAIL_FINGERS {tail vbt vdd} \
]
set BIAS_NFETS [list \
    XMND nfet_01v8 $SWITCH_W $SWITCH_L 1 {ibias pd vss} \
    XMN1 nfet_01v8 1.0       $LEG_L    1 {ibias ibias vss} \
    XMN2 nfet_01v8 1.0       $LEG_L    1 {vbt ibias vss} \
]
set STAGE_PAIR [list \
    XMP30 pfet_01v8_lvt $STAGE_W $STAGE_L 1 {n3 o1 tail2} \
    XMP40 pfet_01v8_lvt $STAGE_W $STAGE_L 1 {n4 o1b tail2} \
]
set TAIL2_PFETS [list \
    XMS4 pfet_01v8 $STANDING_W $STANDING_L 1 {n4 vbt vdd} \
    XMT2 pfet_01v8 $UNIT_W     $TAIL_L     2 {tail2 vbt vdd} \
    XMS3 pfet_01v8 $STANDING_W $STANDING_L 1 {n3 vbt vdd} \
]
set STAGE_NFETS [list \
    XMN6 nfet_01v8_lvt $MIRROR_W $MIRROR_L 1       {n4 n4 vss} \
    XMN5 nfet_01v8_lvt $MIRROR_W $MIRROR_L 1       {n3 n3 vss} \
    XMN7 nfet_01v8_lvt $MIRROR_W $MIRROR_L $COPIES {m n3 vss} \
    XMNO nfet_01v8     $SWITCH_W $SWITCH_L 1       {out m vss} \
]
set STAGE_PFETS [list \
    XMPO pfet_01v8_hvt 1.0         $SWITCH_L   1       {out m vdd} \
    XMPM pfet_01v8     $SWITCH_W   $SWITCH_L   1       {m pdb vdd} \
    XMT3 pfet_01v8     $UNIT_W     $TAIL_L     $COPIES {m vbt vdd} \
    XMSR pfet_01v8     $STANDING_W $STANDING_L [expr {$COPIES + 1}] {m vbt vdd} \
]

# The diode loads tie their gates to their drains on metal1, and MN7 takes
# its gate from MN5 on a metal1 bar, so n3 and n4 stay in one channel.
set DIODES      {XMN5 XMN6}
set LOCAL_GATES {XMN7}
set UPPER_PAIR [list XPAIRU pfet_01v8_lvt $PAIR_W $PAIR_L [lindex $PAIR_ROWS 0] tail]
set LOWER_PAIR [list XPAIRL pfet_01v8_lvt $PAIR_W $PAIR_L [lindex $PAIR_ROWS 1] tail]

# ============================================================================
# Placement
# ============================================================================

# Rows top down: bias and tails, the two pair rows with the loads beside
# them, and the second stage with the output stage.  o1, o1b, tail, inp and
# inm have their spines between the pair and the loads, and MP30 and MP40
# sit under them, so that o1 and o1b stay short.  Every device on m is in
# the pull-down ring and the output well on either side of one gap.
lassign [place $BIAS_PFETS 0.0] bias_right bias_tallest
set bias_nfet_left [expr {$bias_right + $GROUP_GAP}]
lassign [place $BIAS_NFETS $bias_nfet_left] bias_nfet_right tallest
set bias_tallest [expr {max($bias_tallest, $tallest)}]

set pair_tallest 0.0
foreach device [list $UPPER_PAIR $LOWER_PAIR] height {-100.0 -200.0} {
    lassign [place $device 0.0 $height] pair_right tallest
    set pair_tallest [expr {max($pair_tallest, $tallest)}]
}

# Both loads share one kit array of unit resistors, R1 on the odd columns
# and R2 on the even ones from a dummy at each end.
set columns [expr {2 * $RES_UNITS + 2}]
lassign [device res_high_po_0p35 XRLOAD 0.0 -300.0 w $RES_W l $RES_L nx $columns guard 0] \
    res_width res_height
set res_pitch [expr {($res_width - $RES_W) / ($columns - 1)}]

set near_spines {o1 tail inm o1b inp}
set spine_x [expr {$pair_right + $SPINE_OFFSET}]
foreach net $near_spines {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $NEAR_PITCH}]
}
set res_left [expr {max($spine_x - $NEAR_PITCH + $SPINE_OFFSET, $bias_nfet_right + $GROUP_GAP)}]
set res_right [expr {$res_left + $res_width + 2 * $RING_CLEARANCE}]

set stage_tallest 0.0
lassign [place $STAGE_PAIR 0.0 -400.0] stage_pair_right stage_pair_tallest
set tallest $stage_pair_tallest
set stage_left [expr {$spine(o1) - $centre(XMP30)}]
foreach {name model w l fingers nets} $STAGE_PAIR {
    move_to $name [expr {$centre($name) + $stage_left}] -400.0
}
set stage_pair_right [expr {$stage_pair_right + $stage_left}]
set stage_tallest [expr {max($stage_tallest, $tallest)}]
set stage_nfet_left [expr {$stage_pair_right + $GROUP_GAP}]
lassign [place $STAGE_NFETS $stage_nfet_left -400.0] stage_nfet_right tallest
set stage_tallest [expr {max($stage_tallest, $tallest)}]
set stage_pfet_left [expr {$stage_nfet_right + $OUTPUT_GAP}]
lassign [place $STAGE_PFETS $stage_pfet_left -400.0] stage_pfet_right tallest
set stage_tallest [expr {max($stage_tallest, $tallest)}]

# MT2 and the standing-current devices go left of MP30, under the pair,
# with MS3 next to it.
lassign [place $TAIL2_PFETS 0.0 -400.0] tail2_pfet_right tallest
set stage_tallest [expr {max($stage_tallest, $tallest)}]
set shift [expr {$stage_left - $GROUP_GAP - $tail2_pfet_right}]
if {$shift < 0} {error "no room for MT2, MS3 and MS4 left of MP30"}
foreach {name model w l fingers nets} $TAIL2_PFETS {
    move_to $name [expr {$centre($name) + $shift}] -400.0
}
set tail2_pfet_left $shift
set tail2_pfet_right [expr {$tail2_pfet_right + $shift}]


# ============================================================================
# Bias leg and tails
# ============================================================================

set cursor 0.0
channel {pdb vbt ibias pd} bias_gates
set top $cursor
set y [expr {$top - $RING_CLEARANCE - $bias_tallest / 2.0}]
set bottom [expr {$y - $bias_tallest / 2.0 - $RING_CLEARANCE}]
set cursor $bottom

# tail comes last, so that its spine clears every stub from above
channel {vdd vbt ibias vss tail} bias
wire $BIAS_PFETS $y bias bias_gates
wire $BIAS_NFETS $y bias bias_gates
ring n vdd 0.0 $bias_right $top $bottom bias bottom
ring p vss $bias_nfet_left $bias_nfet_right $top $bottom bias bottom

# ============================================================================
# Input pair
# ============================================================================

# Each row has a well of its own, so that o1 and o1b pass between them over
# the substrate.  Tracks that follow the input are kept apart from o1.
set pair_top $cursor
channel {inp inm} pair_gates
set top $cursor
set upper_y [expr {$top - $RING_CLEARANCE - $pair_tallest / 2.0}]
set bottom [expr {$upper_y - $pair_tallest / 2.0 - $RING_CLEARANCE}]
set cursor [expr {$bottom - $WELL_MARGIN}]
channel {o1 vdd o1b tail inm inp} pair_middle
wire $UPPER_PAIR $upper_y pair_middle pair_gates PAIR_NETS
ring n vdd 0.0 $pair_right $top $bottom pair_middle bottom

set top [expr {$cursor - $WELL_MARGIN}]
set lower_y [expr {$top - $RING_CLEARANCE - $pair_tallest / 2.0}]
set bottom [expr {$lower_y - $pair_tallest / 2.0 - $RING_CLEARANCE}]
set cursor [expr {$bottom - $WELL_MARGIN}]
channel {o1 vdd o1b tail} lower
wire $LOWER_PAIR $lower_y lower pair_middle PAIR_NETS
ring n vdd 0.0 $pair_right $top $bottom lower bottom

# ============================================================================
# Resistor loads
# ============================================================================

# Each load runs from its bottom end on column 1 or 2 up and down the array
# in series to vss at the bottom of column 15 or 16, so that o1 and o1b meet
# the second stage straight below.  Links of R1 and of R2 cross, so they
# take metal2 at two heights in the heads: R1 nearer the end.
set res_bottom $cursor
set res_y [expr {$res_bottom + $RING_CLEARANCE + $res_height / 2.0}]
set res_top [expr {$res_y + $res_height / 2.0 + $RING_CLEARANCE}]
if {$res_top > $pair_top && $res_left < $bias_nfet_right + $GROUP_GAP} {
    error "loads reach the bias row"
}
select cell XRLOAD
move [on_grid [expr {$res_left + $RING_CLEARANCE + $res_width / 2.0}]] [on_grid [expr {$res_y + 300.0}]]
select clear
set head_top [expr {$res_y + $res_height / 2.0}]
set head_bottom [expr {$res_y - $res_height / 2.0}]

proc column_x {column} {
    global RING_CLEARANCE RES_W res_pitch res_left
    return [expr {$res_left + $RING_CLEARANCE + $RES_W / 2.0 + $column * $res_pitch}]
}

# link between units UNIT and UNIT + 1 of a load, at the END (top or bottom)
proc link {first unit} {
    global head_top head_bottom HEAD_NEAR HEAD_FAR STUB
    set x0 [column_x [expr {$first + 2 * $unit}]]
    set x1 [column_x [expr {$first + 2 * $unit + 2}]]
    set depth [expr {$first == 1 ? $HEAD_NEAR : $HEAD_FAR}]
    set y [expr {$unit % 2 ? $head_bottom + $depth : $head_top - $depth}]
    via1 $x0 $y
    via1 $x1 $y
    rect metal2 $x0 [expr {$y - $STUB}] $x1 [expr {$y + $STUB}]
}

foreach first {1 2} {
    for {set unit 0} {$unit < $RES_UNITS - 1} {incr unit} {
        link $first $unit
    }
}

# vss ends and both dummies to the ring
set vss_heads [list 0 top 0 bottom [expr {$columns - 1}] top [expr {$columns - 1}] bottom \
    [expr {2 * $RES_UNITS - 1}] bottom [expr {2 * $RES_UNITS}] bottom]
foreach {column side} $vss_heads {
    set x [column_x $column]
    set edge [expr {$side eq "top" ? $res_top : $res_bottom}]
    set head [expr {$side eq "top" ? $head_top - $HEAD_NEAR : $head_bottom + $HEAD_NEAR}]
    rect metal1 [expr {$x - $HEAD_HALF}] $head [expr {$x + $HEAD_HALF}] $edge
}

# ============================================================================
# Second stage and output
# ============================================================================

# o1 and o1b come first, a vss track apart, so that their spines clear every
# stub from below.
channel {o1 vss o1b vbt pdb} stage_gates
set top $cursor
set y [expr {$top - $RING_CLEARANCE - $stage_tallest / 2.0}]
set bottom [expr {$y - $stage_tallest / 2.0 - $RING_CLEARANCE}]
set cursor $bottom
channel {n3 vdd n4 tail2 out vss} stage
ring p vss $res_left $res_right $res_top $res_bottom stage_gates bottom
foreach first {1 2} net {o1 o1b} {
    set depth [expr {$first == 1 ? $HEAD_NEAR : $HEAD_FAR}]
    join [column_x $first] [expr {$head_bottom + $depth}] stage_gates $net
}
wire $STAGE_PAIR $y stage stage_gates
wire $STAGE_NFETS $y stage stage_gates
# MN7 gates from MN5
set gate_y [expr {$y + $MIRROR_W / 2.0 + $NGATE_OFFSET}]
rect metal1 $centre(XMN5) [expr {$gate_y - $PAD_HALF}] $centre(XMN7) [expr {$gate_y + $PAD_HALF}]
wire $STAGE_PFETS $y stage stage_gates
wire $TAIL2_PFETS $y stage stage_gates
# the stage pair's well is on vdd, its own ring
set half [expr {$stage_pair_tallest / 2.0 + $RING_CLEARANCE}]
ring n vdd $stage_left $stage_pair_right [expr {$y + $half}] [expr {$y - $half}] stage bottom
ring p vss $stage_nfet_left $stage_nfet_right $top $bottom stage bottom
ring n vdd $stage_pfet_left $stage_pfet_right $top $bottom stage bottom
ring n vdd $tail2_pfet_left $tail2_pfet_right $top $bottom stage bottom
foreach net $LOCAL_NETS {
    local_path $net
}

# ============================================================================
# Spines, buses and pins
# ============================================================================

# every other net on more than one channel gets a spine past the right edge
foreach key [array names track] {
    lassign [split $key ,] channel net
    lappend channels($net) $track($key)
}
set spine_x [expr {max($bias_nfet_right, $stage_pfet_right, $spine_x) + $SPINE_OFFSET}]
foreach net [lsort [array names channels]] {
    if {[llength $channels($net)] > 1 && ![info exists spine($net)]} {
        set spine($net) $spine_x
        set spine_x [expr {$spine_x + $SPINE_PITCH}]
    }
}

foreach key [array names track] {
    lassign [split $key ,] channel net
    set y $track($key)
    set xs [lsort -real $reach($key)]
    set start [expr {[lindex $xs 0] - $BUS_WIDTH / 2.0}]
    if {[info exists spine($net)]} {
        set start [expr {min($start, $spine($net))}]
        bus $y $start [expr {max([lindex $xs end] + $BUS_WIDTH / 2.0, $spine($net))}]
        via2 $spine($net) $y
    } else {
        set end($net) [expr {max([lindex $xs end] + $BUS_WIDTH / 2.0, $start + $BUS_MIN_LENGTH)}]
        bus $y $start $end($net)
    }
}
foreach net [array names spine] {
    set ys [lsort -real $channels($net)]
    rect metal2 [expr {$spine($net) - $STUB}] [lindex $ys 0] \
        [expr {$spine($net) + $STUB}] [lindex $ys end]
}

foreach net {vdd vss inp inm ibias pd pdb out} {
    if {[info exists spine($net)]} {
        set bottom [lindex [lsort -real $channels($net)] 0]
        pin $net metal2 [expr {$spine($net) - $STUB}] $bottom [expr {$spine($net) + $STUB}] \
            [expr {$bottom + $PIN_SIZE}]
    } else {
        set y [lindex $channels($net) 0]
        pin $net metal3 [expr {$end($net) - $PIN_SIZE}] [expr {$y - $BUS_WIDTH / 2.0}] \
            $end($net) [expr {$y + $BUS_WIDTH / 2.0}]
    }
}

# inner nets that the benches probe
foreach net {tail o1 o1b vbt} {
    set top [lindex [lsort -real $channels($net)] end]
    rect metal2 [expr {$spine($net) - $STUB}] [expr {$top - $PIN_SIZE}] \
        [expr {$spine($net) + $STUB}] $top
    label $net c metal2
}
foreach net $LOCAL_NETS {
    lassign [lindex $stops($net) 0] x y
    centred metal3 $x $y $LOCAL_WIDTH $LOCAL_WIDTH
    label $net c metal3
}

finish_cell weimod_comp
