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
set PIN_SIZE       0.5

start_cell weimod_steer

# ============================================================================
# Cascode MS
# ============================================================================

set ms_finger_w [expr {$MS_W / $MS_FINGERS}]
set ms_pitch [expr {$MS_L + 2 * $SD_OFFSET}]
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
set m1_unit_w [expr {$M1_W / $M1_UNITS}]
set m1_pitch [expr {$M1_L + 2 * $SD_OFFSET}]
set size [device nfet_01v8 XM1 0 0 w $m1_unit_w l $M1_L nf $m1_gates guard 0]
set m1_ring_x [expr {[lindex $size 0] / 2.0 + $RING_CLEARANCE}]
set m1_ring_y [expr {[lindex $size 1] / 2.0 + $RING_CLEARANCE}]
set m1_y [expr {-$ms_ring_y - $RING_GAP - $m1_ring_y}]
select cell XM1
move 0 [on_grid $m1_y]
select clear
set m1_bottom [expr {$m1_y - $m1_ring_y}]
guard_ring p -$m1_ring_x $m1_bottom $m1_ring_x [expr {$m1_y + $m1_ring_y}]

# Sources and drains between unit gates alternate from vss; every other one
# is vss too and goes down to the ring, so the dummies are shorted.
for {set region 0} {$region <= $m1_gates} {incr region} {
    set x [expr {($region - $m1_gates / 2.0) * $m1_pitch}]
    via1 $x $m1_y
    set unit_side [expr {$region - $M1_DUMMIES}]
    if {$unit_side > 0 && $unit_side < $M1_UNITS && $unit_side % 2} {
        rect metal2 [expr {$x - $STUB}] $m1_y [expr {$x + $STUB}] $x_y
    } else {
        rect metal2 [expr {$x - $STUB}] $m1_y [expr {$x + $STUB}] $m1_bottom
        via1 $x $m1_bottom
    }
}

# unit gates to vctrl along the lower poly contacts
set m1_gate_y [expr {$m1_y - $m1_unit_w / 2.0 - $NGATE_OFFSET}]
set first_unit [expr {($M1_DUMMIES - ($m1_gates - 1) / 2.0) * $m1_pitch}]
set last_unit [expr {-$first_unit}]
rect metal1 [expr {$first_unit - $M1_L / 2.0 + $PAD_TRIM}] [expr {$m1_gate_y - $PAD_HALF}] \
    [expr {$last_unit + $M1_L / 2.0 - $PAD_TRIM}] [expr {$m1_gate_y + $PAD_HALF}]
via1 $first_unit $m1_gate_y h
set cell_bottom [expr {$m1_bottom - $BAR_OFFSET}]
rect metal2 [expr {$first_unit - $STUB}] $m1_gate_y [expr {$first_unit + $STUB}] $cell_bottom

# dummy gates to their outer diffusion, over the upper poly contacts
set dummy_gate_y [expr {$m1_y + $m1_unit_w / 2.0 + $NGATE_OFFSET}]
for {set dummy 0} {$dummy < $M1_DUMMIES} {incr dummy} {
    foreach side {-1 1} {
        set gate_x [expr {$side * (($m1_gates - 1) / 2.0 - $dummy) * $m1_pitch}]
        set outer_x [expr {$gate_x + $side * $m1_pitch / 2.0}]
        set inner_x [expr {$gate_x - $side * ($M1_L / 2.0 - $TIE_OVERLAP)}]
        rect metal1 [expr {$outer_x + $side * $PAD_HALF}] \
            [expr {$m1_y + $m1_unit_w / 2.0 - $TIE_OVERLAP}] \
            $inner_x [expr {$dummy_gate_y + $PAD_HALF}]
    }
}

# ============================================================================
# Node x and pins
# ============================================================================

set cell_right [expr {max($m1_ring_x, $well) + $BAR_OFFSET}]
rect metal2 [expr {-$m1_ring_x + $RING_CLEARANCE}] [expr {$x_y - $half_bar}] \
    $cell_right [expr {$x_y + $half_bar}]

set cell_top [expr {$ramp_y + $BAR_OFFSET}]
rect metal2 [expr {$vbc_x - $STUB}] $ms_gate_y [expr {$vbc_x + $STUB}] $cell_top

pin ramp  metal2 -$half_bar [expr {$ramp_y - $half_bar}] $half_bar [expr {$ramp_y + $half_bar}]
pin vbc   metal2 [expr {$vbc_x - $STUB}] [expr {$cell_top - $PIN_SIZE}] \
    [expr {$vbc_x + $STUB}] $cell_top
pin x     metal2 [expr {$cell_right - $PIN_SIZE}] [expr {$x_y - $half_bar}] \
    $cell_right [expr {$x_y + $half_bar}]
pin vctrl metal2 [expr {$first_unit - $STUB}] $cell_bottom [expr {$first_unit + $STUB}] \
    [expr {$cell_bottom + $PIN_SIZE}]
pin vdd   metal1 [expr {$ms_ring_x - $RING_HALF}] [expr {$ms_ring_y - $PIN_SIZE}] \
    [expr {$ms_ring_x + $RING_HALF}] $ms_ring_y
pin vss   metal1 [expr {$m1_ring_x - $RING_HALF}] $m1_bottom \
    [expr {$m1_ring_x + $RING_HALF}] [expr {$m1_bottom + $PIN_SIZE}]

finish_cell weimod_steer
