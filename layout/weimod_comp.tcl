# ----------------------------------------------------------------------------
# weimod_comp.tcl   Ramp comparator, common-centroid pair and load
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] weimod_common.tcl]

# ============================================================================
# Sizes
# ============================================================================

set PAIR_W        5.0     ;# one of four units of MP1 and of MP2
set PAIR_L        2.0
set LOAD_W        2.0     ;# one of two units of MN3 and of MN4
set LOAD_L        2.0
set TAIL_W        8.0     ;# a finger of MT and of MP6
set TAIL_L        1.0
set TAIL_FINGERS  3
set STAGE_FINGERS 2       ;# MP6
set DIODE_W       4.0     ;# MBT
set DIODE_L       1.0
set STAGE_W       4.0     ;# MN5
set STAGE_L       1.0
set LEG_L         2.0     ;# MN1 and MN2
set SWITCH_W      0.5
set SWITCH_L      0.15

# Unit rows, one letter a unit: A for MP1 (inp, o1) and B for MP2 (inm, o1b)
# in the pair, A for the diode MN3 and B for MN4 in the load.  Every row has
# a dummy at each end on its own diffusion with all its terminals on the
# source net, so that it loads neither drain.
set PAIR_ROWS {ABBA BAAB}
set LOAD_ROW  ABBA
array set PAIR_NETS {A {inp o1} B {inm o1b}}
array set LOAD_NETS {A {o1b o1b} B {o1b o1}}

# ============================================================================
# Spacing
# ============================================================================

set RING_CLEARANCE 1.0   ;# device box to its ring centreline
set WELL_MARGIN    0.5   ;# n-well past the n-tap ring centreline
set DEVICE_GAP     1.0   ;# between the boxes of neighbouring devices
set DUMMY_GAP      0.3   ;# diffusion of a unit row to its dummies'
set GROUP_GAP      2.5   ;# between two rings side by side
set SPINE_OFFSET   1.5   ;# ring or device to the nearest spine
set SPINE_PITCH    0.8
set BUS_WIDTH      0.3   ;# the minimum, to keep o1 and o1b light
set BUS_MIN_LENGTH 1.0   ;# a track alone, over the metal3 minimum area
set STRIP_END      0.16  ;# via1 centre inside the end of a source or drain strip
set PIN_SIZE       0.5

start_cell weimod_comp

# ============================================================================
# Placement and wiring procedures
# ============================================================================

# Stub from (X, Y) to the track of NET in channel KEY, which then reaches it
proc join {x y key net {along v}} {
    global track reach
    stub $x $y $track($key,$net) $along
    lappend reach($key,$net) $x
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
    global RING_CLEARANCE DEVICE_GAP DUMMY_GAP DIFF_REACH SD_OFFSET centre placed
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
            set size [device $model $part $x $y w $w l $l nf $nf guard 0]
            set placed($part) $y
            set centre($part) $x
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
# the inner ones, and its gates joined over the upper pads.  A unit row
# takes its nets from the array UNITS, and leaves its drains to a strap if
# STRAPPED.
proc wire {devices y below above {units ""} {strapped 0}} {
    global centre PAD_HALF SD_OFFSET STRIP_END
    foreach {name model w l fingers nets} $devices {
        set gate_y [expr {$y + $w / 2.0 + [gate_offset $model]}]
        set via_y [expr {$y - $w / 2.0 + $STRIP_END}]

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
            join $x0 $gate_y $above $gate h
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

# Joins the drains of two aligned unit rows with the same drain pattern
# straight down in metal2, and to their tracks on channel KEY in between
proc strap {upper upper_units lower lower_units key} {
    global centre placed track reach STUB STRIP_END
    lassign $upper top - w l letters source
    lassign $lower bottom - lower_w lower_l lower_letters lower_source
    set upper_y [expr {$placed($top) - $w / 2.0 + $STRIP_END}]
    set lower_y [expr {$placed($bottom) + $lower_w / 2.0 - $STRIP_END}]
    set upper_nets [region_nets $letters $upper_units $source]
    set lower_nets [region_nets $lower_letters $lower_units $lower_source]
    set count [string length $letters]
    set pitch [finger_pitch $l $count]
    if {abs($centre($top) - $centre($bottom)) > 0.001 || $count != [string length $lower_letters] \
        || $pitch != [finger_pitch $lower_l $count]} {
        error "$top and $bottom are not aligned"
    }
    for {set region 0} {$region <= $count} {incr region 2} {
        set net [lindex $upper_nets $region]
        if {$net ne [lindex $lower_nets $region]} {
            error "$top and $bottom: $net over [lindex $lower_nets $region]"
        }
        set x [expr {$centre($bottom) + ($region - $count / 2.0) * $pitch}]
        via1 $x $upper_y
        via1 $x $lower_y
        rect metal2 [expr {$x - $STUB}] $lower_y [expr {$x + $STUB}] $upper_y
        via2 $x $track($key,$net)
        lappend reach($key,$net) $x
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
    XMN2 nfet_01v8 2.0       $LEG_L    1 {vbt ibias vss} \
]
set STAGE_NFETS [list \
    XMN5 nfet_01v8 $STAGE_W  $STAGE_L  1 {out o1 vss} \
    XMNO nfet_01v8 $SWITCH_W $SWITCH_L 1 {out pd vss} \
]
set STAGE_PFETS [list \
    XMP6 pfet_01v8 $TAIL_W   $TAIL_L   $STAGE_FINGERS {out vbt vdd} \
]
set LOAD [list XLOAD nfet_01v8 $LOAD_W $LOAD_L $LOAD_ROW vss]
set UPPER_PAIR [list XPAIRU pfet_01v8_lvt $PAIR_W $PAIR_L [lindex $PAIR_ROWS 0] tail]
set LOWER_PAIR [list XPAIRL pfet_01v8_lvt $PAIR_W $PAIR_L [lindex $PAIR_ROWS 1] tail]

# ============================================================================
# Placement
# ============================================================================

# The load lies under the pair with its drains in the same places as the
# lower pair row's, so that straps join them.  o1, o1b and the pair's nets
# have their spines just right of the pair, and the second stage sits past
# them with MP6 beside MN5, which keeps o1 and out short.
lassign [place $BIAS_PFETS 0.0] bias_right bias_tallest
set bias_nfet_left [expr {$bias_right + $GROUP_GAP}]
lassign [place $BIAS_NFETS $bias_nfet_left] bias_nfet_right tallest
set bias_tallest [expr {max($bias_tallest, $tallest)}]

lassign [place $LOAD 0.0 -100.0] load_right load_tallest
set pair_tallest 0.0
foreach device [list $UPPER_PAIR $LOWER_PAIR] height {-200.0 -300.0} {
    lassign [place $device 0.0 $height] pair_right tallest
    set pair_tallest [expr {max($pair_tallest, $tallest)}]
    set name [lindex $device 0]
    set dx [expr {$centre(XLOAD) - $centre($name)}]
    foreach part [list ${name}L $name ${name}R] {
        move_to $part [expr {$centre($part) + $dx}] $height
    }
}
set pair_left $dx
set pair_right [expr {$pair_right + $dx}]

set near_spines {o1 o1b tail inm inp}
set spine_x [expr {$pair_right + $SPINE_OFFSET}]
foreach net $near_spines {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $SPINE_PITCH}]
}
set stage_left [expr {$spine_x - $SPINE_PITCH + $SPINE_OFFSET - $RING_CLEARANCE}]
lassign [place $STAGE_NFETS $stage_left -100.0] load_right tallest
set load_tallest [expr {max($load_tallest, $tallest)}]
set stage_pfet_left [expr {$load_right + $GROUP_GAP}]
lassign [place $STAGE_PFETS $stage_pfet_left -100.0] stage_pfet_right tallest
set load_tallest [expr {max($load_tallest, $tallest)}]

# ============================================================================
# Bias leg and tail
# ============================================================================

set cursor 0.0
channel {pdb vbt ibias pd} bias_gates
set top $cursor
set y [expr {$top - $RING_CLEARANCE - $bias_tallest / 2.0}]
set bottom [expr {$y - $bias_tallest / 2.0 - $RING_CLEARANCE}]
set cursor $bottom

# tail comes last, so that the tail spine clears every stub from above
channel {vdd vbt ibias vss tail} bias
wire $BIAS_PFETS $y bias bias_gates
wire $BIAS_NFETS $y bias bias_gates
ring n vdd 0.0 $bias_right $top $bottom bias bottom
ring p vss $bias_nfet_left $bias_nfet_right $top $bottom bias bottom

# ============================================================================
# Input pair
# ============================================================================

# Each row has a well of its own, so that o1 and o1b pass between them over
# the substrate rather than over tail, which follows the input.  Tracks that
# follow the input are kept apart from o1.
channel {inp inm} pair_gates
set top $cursor
set upper_y [expr {$top - $RING_CLEARANCE - $pair_tallest / 2.0}]
set bottom [expr {$upper_y - $pair_tallest / 2.0 - $RING_CLEARANCE}]
set cursor [expr {$bottom - $WELL_MARGIN}]
channel {o1 o1b tail inm inp} pair_middle
wire $UPPER_PAIR $upper_y pair_middle pair_gates PAIR_NETS
ring n tail $pair_left $pair_right $top $bottom pair_middle bottom

set top [expr {$cursor - $WELL_MARGIN}]
set lower_y [expr {$top - $RING_CLEARANCE - $pair_tallest / 2.0}]
set bottom [expr {$lower_y - $pair_tallest / 2.0 - $RING_CLEARANCE}]
set cursor $bottom
channel {tail vbt pd o1b o1} lower
wire $LOWER_PAIR $lower_y lower pair_middle PAIR_NETS 1
ring n tail $pair_left $pair_right $top $bottom lower bottom

# ============================================================================
# Load and second stage
# ============================================================================

set top $cursor
set y [expr {$top - $RING_CLEARANCE - $load_tallest / 2.0}]
set bottom [expr {$y - $load_tallest / 2.0 - $RING_CLEARANCE}]
set cursor $bottom
channel {vss out vdd} load
wire $LOAD $y load lower LOAD_NETS 1
wire $STAGE_NFETS $y load lower
wire $STAGE_PFETS $y load lower
strap $LOWER_PAIR PAIR_NETS $LOAD LOAD_NETS lower
ring p vss 0.0 $load_right $top $bottom load bottom
ring n vdd $stage_pfet_left $stage_pfet_right $top $bottom load bottom

# ============================================================================
# Spines, buses and pins
# ============================================================================

# every other net on more than one channel gets a spine past the right edge
foreach key [array names track] {
    lassign [split $key ,] channel net
    lappend channels($net) $track($key)
}
set spine_x [expr {max($bias_nfet_right, $stage_pfet_right) + $SPINE_OFFSET}]
foreach net {vbt pd ibias vss vdd} {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $SPINE_PITCH}]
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
    } elseif {[llength $channels($net)] == 1} {
        set end($net) [expr {max([lindex $xs end] + $BUS_WIDTH / 2.0, $start + $BUS_MIN_LENGTH)}]
        bus $y $start $end($net)
    } else {
        error "$net: on more than one channel with no spine"
    }
}
foreach net [array names spine] {
    set ys [lsort -real $channels($net)]
    rect metal2 [expr {$spine($net) - $STUB}] [lindex $ys 0] \
        [expr {$spine($net) + $STUB}] [lindex $ys end]
}

foreach net {inp inm ibias pd vss vdd} {
    set bottom [lindex [lsort -real $channels($net)] 0]
    pin $net metal2 [expr {$spine($net) - $STUB}] $bottom [expr {$spine($net) + $STUB}] \
        [expr {$bottom + $PIN_SIZE}]
}
foreach net {out pdb} {
    set y [lindex $channels($net) 0]
    pin $net metal3 [expr {$end($net) - $PIN_SIZE}] [expr {$y - $BUS_WIDTH / 2.0}] \
        $end($net) [expr {$y + $BUS_WIDTH / 2.0}]
}

# inner nets that the benches probe
foreach net {tail o1 o1b vbt} {
    set top [lindex [lsort -real $channels($net)] end]
    rect metal2 [expr {$spine($net) - $STUB}] [expr {$top - $PIN_SIZE}] \
        [expr {$spine($net) + $STUB}] $top
    label $net c metal2
}

finish_cell weimod_comp
