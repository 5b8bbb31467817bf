# ----------------------------------------------------------------------------
# weimod_steer.tcl   Steering device M1 and I1 cascode MS
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] weimod_common.tcl]

# ============================================================================
# Sizes
# ============================================================================

set M1_W       4.0
set M1_L       8.0
set M1_UNITS   2       ;# even, so that the row ends on vss
set M1_DUMMIES 1       ;# at each end of the row
set MS_W       60.0
set MS_L       1.0
set MS_FINGERS 10      ;# even, so that x is on both ends

# ============================================================================
# Spacing
# ============================================================================

set RING_CLEARANCE 1.0   ;# device box to its ring centreline
set WELL_MARGIN    0.5   ;# n-well past the n-tap ring centreline
set RING_GAP       2.4   ;# between the two rings' centrelines
set BAR_OFFSET     1.0   ;# ring centreline to a bar outside it
set BAR_WIDTH      0.5
set VIA_SETBACK    0.6   ;# outer source or drain to the gate's exit via
set LINE_GAP       0.25  ;# pad row to a gate line
set PIN_SIZE       0.5

start_cell weimod_steer

# ============================================================================
# Cascode MS
# ============================================================================

set ms_finger_w [expr {$MS_W / $MS_FINGERS}]
set ms_pitch [finger_pitch $MS_L]
set size [device pfet_01v8 XMS 0 0 w $ms_finger_w l $MS_L nf $MS_FINGERS guard 0]
set ms_ring_x [expr {[lindex $size 0] / 2.0 + $RING_CLEARANCE}]
set ms_ring_y [expr {[lindex $size 1] / 2.0 + $RING_CLEARANCE}]
guard_ring n -$ms_ring_x -$ms_ring_y $ms_ring_x $ms_ring_y
set well [expr {$ms_ring_x + $WELL_MARGIN}]
rect nwell -$well [expr {-$ms_ring_y - $WELL_MARGIN}] $well [expr {$ms_ring_y + $WELL_MARGIN}]

# Even sources and drains (both ends) are x and go down, odd ones are ramp
# and go up, which keeps the outer diffusion off the ramp.
set ramp_y [expr {$ms_ring_y + $BAR_OFFSET}]
set x_y [expr {-$ms_ring_y - $RING_GAP / 2.0}]
for {set region 0} {$region <= $MS_FINGERS} {incr region} {
    set x [expr {($region - $MS_FINGERS / 2.0) * $ms_pitch}]
    via1 $x 0
    set end [expr {$region % 2 ? $ramp_y : $x_y}]
    rect metal2 [expr {$x - $STUB}] 0 [expr {$x + $STUB}] $end
}
set ms_outer [expr {$MS_FINGERS / 2.0 * $ms_pitch}]
set ms_inner [expr {$ms_outer - $ms_pitch}]
set half_bar [expr {$BAR_WIDTH / 2.0}]
rect metal2 -$ms_inner [expr {$ramp_y - $half_bar}] $ms_inner [expr {$ramp_y + $half_bar}]

# gates to vbc along the upper poly contacts
set ms_gate_y [expr {$ms_finger_w / 2.0 + $PGATE_OFFSET}]
set vbc_x [expr {-$ms_outer - $VIA_SETBACK}]
rect metal1 $vbc_x [expr {$ms_gate_y - $PAD_HALF}] [expr {$ms_outer - $ms_pitch / 2.0}] \
    [expr {$ms_gate_y + $PAD_HALF}]
via1 $vbc_x $ms_gate_y h

# ============================================================================
# Steering device M1
# ============================================================================

set m1_gates [expr {$M1_UNITS + 2 * $M1_DUMMIES}]
set m1_unit_w [expr {double($M1_W) / $M1_UNITS}]
set m1_pitch [finger_pitch $M1_L]
set size [device nfet_01v8 XM1 0 0 w $m1_unit_w l $M1_L nf $m1_gates guard 0]
set m1_ring_x [expr {[lindex $size 0] / 2.0 + $RING_CLEARANCE}]
set m1_ring_y [expr {[lindex $size 1] / 2.0 + $RING_CLEARANCE}]
set m1_y [expr {-$ms_ring_y - $RING_GAP - $m1_ring_y}]
select cell XM1
move 0 [on_grid $m1_y]
select clear
set m1_bottom [expr {$m1_y - $m1_ring_y}]
guard_ring p -$m1_ring_x $m1_bottom $m1_ring_x [expr {$m1_y + $m1_ring_y}]

# x of source or drain REGION and of gate GATE, from 0 on the left
proc region_x {region} {
    global m1_gates m1_pitch
    return [expr {($region - $m1_gates / 2.0) * $m1_pitch}]
}

proc gate_x {gate} {
    global m1_pitch
    return [expr {[region_x $gate] + $m1_pitch / 2.0}]
}

# Sources and drains between unit gates alternate from vss; every other one
# is vss too and goes down to the ring, so the dummies are shorted.
set x_stubs [list -$ms_outer]
for {set region 0} {$region <= $m1_gates} {incr region} {
    set x [region_x $region]
    via1 $x $m1_y
    set unit_side [expr {$region - $M1_DUMMIES}]
    if {$unit_side > 0 && $unit_side < $M1_UNITS && $unit_side % 2} {
        rect metal2 [expr {$x - $STUB}] $m1_y [expr {$x + $STUB}] $x_y
        lappend x_stubs $x
    } else {
        rect metal2 [expr {$x - $STUB}] $m1_y [expr {$x + $STUB}] $m1_bottom
        via1 $x $m1_bottom
    }
}

set row_y(top)    [expr {$m1_y + $m1_unit_w / 2.0 + $NGATE_OFFSET}]
set row_y(bottom) [expr {$m1_y - $m1_unit_w / 2.0 - $NGATE_OFFSET}]
set line_offset   [expr {2 * $PAD_HALF + $LINE_GAP}]
set line_y(top)    [expr {$row_y(top) + $line_offset}]
set line_y(bottom) [expr {$row_y(bottom) - $line_offset}]
set pad_half [expr {[pad_width $M1_L] / 2.0}]

# dummy gates to their outer diffusion, over a pad row, the upper if it has one
for {set dummy 0} {$dummy < $M1_DUMMIES} {incr dummy} {
    foreach side {-1 1} {
        set gate [expr {$side < 0 ? $dummy : $m1_gates - 1 - $dummy}]
        set outer_x [region_x [expr {$side < 0 ? $gate : $gate + 1}]]
        set row [lindex [pad_rows $M1_L $m1_gates $gate] 0]
        set pad_y $row_y($row)
        set pad_edge [expr {$pad_y + ($row eq "top" ? $PAD_HALF : -$PAD_HALF)}]
        rect metal1 [expr {$outer_x - $PAD_HALF}] $m1_y [expr {$outer_x + $PAD_HALF}] $pad_edge
        rect metal1 $outer_x [expr {$pad_y - $PAD_HALF}] [gate_x $gate] [expr {$pad_y + $PAD_HALF}]
    }
}

# Unit gates to vctrl on a line outside the pad rows, which clears the
# dummies' pads.  Short gates have their pads on alternate rows, so units
# with only an upper pad get a second line, joined below the ring.
set ends(top) {}
set ends(bottom) {}
for {set gate $M1_DUMMIES} {$gate < $m1_gates - $M1_DUMMIES} {incr gate} {
    set row [lindex [pad_rows $M1_L $m1_gates $gate] end]
    set x [gate_x $gate]
    rect metal1 [expr {$x - $pad_half}] $row_y($row) [expr {$x + $pad_half}] $line_y($row)
    lappend ends($row) [expr {$x - $pad_half}] [expr {$x + $pad_half}]
}
# pads left open, up to the minimum area
for {set gate 0} {$gate < $m1_gates} {incr gate} {
    set rows [pad_rows $M1_L $m1_gates $gate]
    set dummy [expr {$gate < $M1_DUMMIES || $gate >= $m1_gates - $M1_DUMMIES}]
    set used [lindex $rows [expr {$dummy ? 0 : "end"}]]
    foreach row $rows {
        if {$row ne $used} {
            gate_pad [gate_x $gate] $row_y($row) $M1_L [expr {$row eq "top" ? 1 : -1}]
        }
    }
}

set cell_bottom [expr {$m1_bottom - $BAR_OFFSET}]
set vctrl_x [expr {[region_x $m1_gates] + $VIA_SETBACK}]
set y $line_y(bottom)
rect metal1 [tcl::mathfunc::min {*}$ends(bottom)] [expr {$y - $PAD_HALF}] \
    $vctrl_x [expr {$y + $PAD_HALF}]
via1 $vctrl_x $y h
rect metal2 [expr {$vctrl_x - $STUB}] $cell_bottom [expr {$vctrl_x + $STUB}] $y

if {$ends(top) ne {}} {
    set y $line_y(top)
    set left_x [expr {[region_x 0] - $VIA_SETBACK}]
    rect metal1 $left_x [expr {$y - $PAD_HALF}] \
        [tcl::mathfunc::max {*}$ends(top)] [expr {$y + $PAD_HALF}]
    via1 $left_x $y h
    rect metal2 [expr {$left_x - $STUB}] $cell_bottom [expr {$left_x + $STUB}] $y
    rect metal2 $left_x $cell_bottom $vctrl_x [expr {$cell_bottom + $BAR_WIDTH}]
}

# ============================================================================
# Node x and pins
# ============================================================================

set cell_right [expr {max($m1_ring_x, $well) + $BAR_OFFSET}]
rect metal2 [expr {[tcl::mathfunc::min {*}$x_stubs] - $STUB}] [expr {$x_y - $half_bar}] \
    $cell_right [expr {$x_y + $half_bar}]

set cell_top [expr {$ramp_y + $BAR_OFFSET}]
rect metal2 [expr {$vbc_x - $STUB}] $ms_gate_y [expr {$vbc_x + $STUB}] $cell_top

pin ramp  metal2 -$half_bar [expr {$ramp_y - $half_bar}] $half_bar [expr {$ramp_y + $half_bar}]
pin vbc   metal2 [expr {$vbc_x - $STUB}] [expr {$cell_top - $PIN_SIZE}] \
    [expr {$vbc_x + $STUB}] $cell_top
pin x     metal2 [expr {$cell_right - $PIN_SIZE}] [expr {$x_y - $half_bar}] \
    $cell_right [expr {$x_y + $half_bar}]
pin vctrl metal2 [expr {$vctrl_x - $STUB}] $cell_bottom [expr {$vctrl_x + $STUB}] \
    [expr {$cell_bottom + $PIN_SIZE}]
pin vdd   metal1 [expr {$ms_ring_x - $RING_HALF}] [expr {$ms_ring_y - $PIN_SIZE}] \
    [expr {$ms_ring_x + $RING_HALF}] $ms_ring_y
pin vss   metal1 [expr {$m1_ring_x - $RING_HALF}] $m1_bottom \
    [expr {$m1_ring_x + $RING_HALF}] [expr {$m1_bottom + $PIN_SIZE}]

finish_cell weimod_steer
