# ----------------------------------------------------------------------------
# weimod_tcap.tcl   Timing capacitor and reset switch
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] weimod_common.tcl]

# ============================================================================
# Sizes
# ============================================================================

set PLATE_SIDE  14.8    ;# cap_mim_m3_1 W = L
set PLATE_ROWS  2       ;# plates per column, two columns
set RESET_W     2.0
set RESET_L     0.15

# ============================================================================
# Spacing
# ============================================================================

set PLATE_GAP      1.0   ;# between plate cells, filled with bottom plate
set BAR_REACH      1.5   ;# ramp bar into each plate cell, past its margin
set STACK_DROP     1.8   ;# array edge to the ramp via stack
set STACK_TO_RING  1.0   ;# ramp via stack to the reset guard ring
set RING_CLEARANCE 0.6   ;# reset device box to its ring centreline
set TAB_WIDTH      0.5   ;# bottom plate down to the switch
set PIN_SIZE       0.5

start_cell weimod_tcap

# ============================================================================
# Plates
# ============================================================================

# Two columns face the ramp bar with their top plates; each plate's bottom
# contact strip is on the outer side.
set size [device cap_mim_m3_1 C1 0 0 w $PLATE_SIDE l $PLATE_SIDE]
set cell_w [lindex $size 0]
set cell_h [lindex $size 1]
set pitch_x [expr {$cell_w + $PLATE_GAP}]
set pitch_y [expr {$cell_h + $PLATE_GAP}]
set array_top [expr {($PLATE_ROWS * $pitch_y - $PLATE_GAP) / 2.0}]
set array_right [expr {$pitch_x - $PLATE_GAP / 2.0}]

set plate 0
for {set row 0} {$row < $PLATE_ROWS} {incr row} {
    set y [expr {($row - ($PLATE_ROWS - 1) / 2.0) * $pitch_y}]
    foreach side {-1 1} {
        incr plate
        set x [expr {$side * $pitch_x / 2.0}]
        if {$plate == 1} {
            select cell C1
            move [on_grid $x] [on_grid $y]
            select clear
        } else {
            device cap_mim_m3_1 C$plate $x $y w $PLATE_SIDE l $PLATE_SIDE
        }
        if {$side < 0} {mirror_x C$plate}
    }
}

# bottom plates
rect metal3 -$array_right -$array_top $array_right $array_top

# ============================================================================
# Reset switch
# ============================================================================

set stack_y [expr {-$array_top - $STACK_DROP}]
set ring_top [expr {$stack_y - $STACK_TO_RING}]
set size [device nfet_01v8 XMRS 0 0 w $RESET_W l $RESET_L nf 1 guard 0]
set ring_x [expr {[lindex $size 0] / 2.0 + $RING_CLEARANCE}]
set ring_y [expr {[lindex $size 1] / 2.0 + $RING_CLEARANCE}]
set reset_y [expr {$ring_top - $ring_y}]
select cell XMRS
move 0 [on_grid $reset_y]
select clear
guard_ring p -$ring_x [expr {$reset_y - $ring_y}] $ring_x $ring_top

set drain_x [expr {-($RESET_L / 2.0 + $SD_OFFSET)}]
set source_x [expr {-$drain_x}]
set gate_y [expr {$reset_y - $RESET_W / 2.0 - $NGATE_OFFSET}]
gate_pad 0 [expr {2 * $reset_y - $gate_y}] $RESET_L 1

# source to the ring, ring to the bottom plates
via1 $source_x $reset_y
rect metal2 [expr {$source_x - $STUB}] $reset_y [expr {$source_x + $STUB}] $ring_top
via1 $source_x $ring_top
stack $ring_x $ring_top 1 3
rect metal3 [expr {$ring_x - $TAB_WIDTH / 2.0}] $ring_top [expr {$ring_x + $TAB_WIDTH / 2.0}] -$array_top

# drain up to the ramp bar
via1 $drain_x $reset_y
rect metal2 [expr {$drain_x - $STUB}] $reset_y [expr {$drain_x + $STUB}] $stack_y
stack $drain_x $stack_y 2 4

# ============================================================================
# Ramp bar and pins
# ============================================================================

set bar [expr {$PLATE_GAP / 2.0 + $BAR_REACH}]
rect metal4 -$bar $stack_y $bar $array_top

set cell_bottom [expr {$reset_y - $ring_y - 1.0}]
via1 0 $gate_y h
rect metal2 -$STUB $gate_y $STUB $cell_bottom

pin ramp metal4 -$bar [expr {$array_top - $PIN_SIZE}] $bar $array_top
pin vss  metal3 -$array_right [expr {$array_top - $PIN_SIZE}] \
    [expr {-$array_right + $PIN_SIZE}] $array_top
pin rst  metal2 -$STUB $cell_bottom $STUB [expr {$cell_bottom + $PIN_SIZE}]

finish_cell weimod_tcap
