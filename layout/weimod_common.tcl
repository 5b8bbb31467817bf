# ----------------------------------------------------------------------------
# weimod_common.tcl   Drawing helpers for the leaf-cell scripts
# ----------------------------------------------------------------------------

# All figures are in um on the 5 nm grid.

# ============================================================================
# Kit device geometry
# ============================================================================

# Offsets inside a device drawn by the kit's generator with nf 1 and both
# poly contacts, measured from the gate edge (sky130A.tcl ruleset)
set SD_OFFSET     0.145   ;# to the source and drain contact centre
set DIFF_REACH    0.29    ;# to the diffusion edge
set NGATE_OFFSET  0.275   ;# to the poly contact centre, nfet_01v8
set PGATE_OFFSET  0.32    ;# to the poly contact centre, pfet_01v8

set PAD_HALF      0.115   ;# half height of a poly contact's metal1 pad
set PAD_TRIM      0.02    ;# pad end short of the gate end, for L >= 0.33
set PAD_MIN_WIDTH 0.29    ;# pad on a shorter gate
set PAD_MIN_AREA  0.083   ;# metal1 minimum area (met1.6)
set FINGER_MIN_L  0.185   ;# fingers of a shorter gate keep this pitch
set SPLIT_PAD_L   0.26    ;# fingers of a shorter gate get one pad each
set STUB          0.13    ;# half width of a via1 pad and its metal2 stub
set TIE_OVERLAP   0.3     ;# a dummy's gate tie onto its strip and its pad

set TAP_WIDTH     0.17    ;# tap contact strip of a guard ring
set RING_M1_WIDTH 0.29    ;# metal1 over it, 0.06 past the mcon each side
set RING_HALF     [expr {$RING_M1_WIDTH / 2.0}]
set CORNER_INSET  0.35    ;# ring corner to the end of its contacts

set BUS_WIDTH      0.4
set BUS_PITCH      0.8
set CHANNEL_MARGIN 0.6    ;# poly contact or ring to the nearest bus

# ============================================================================
# Cell set-up and output
# ============================================================================

proc start_cell {cell} {
    file mkdir build/layout
    cd build/layout
    file delete -force $cell.mag $cell.gds
    cellname create $cell
    load $cell
    cellname delete (UNNAMED)
    units microns
    snap internal
    box values 0 0 0 0
}

proc finish_cell {cell} {
    select top cell
    writeall force
    gds write $cell.gds
    quit -noprompt
}

# ============================================================================
# Paint
# ============================================================================

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    set left  [on_grid [expr {min($x0, $x1)}]]
    set right [on_grid [expr {max($x0, $x1)}]]
    set lower [on_grid [expr {min($y0, $y1)}]]
    set upper [on_grid [expr {max($y0, $y1)}]]
    box values $left $lower $right $upper
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Vias with their landing metal, at the minimum sizes of the kit's via rules.
# Each pad is long enough in y for the directional enclosure rules (a via1
# in x with "h"), so a via may end a strip of either direction.
proc mcon {x y} {
    centred mcon   $x $y 0.17 0.17
    centred metal1 $x $y 0.23 0.29
}

proc via1 {x y {along v}} {
    if {$along eq "v"} {
        centred metal1 $x $y 0.26 0.32
        centred metal2 $x $y 0.26 0.32
    } else {
        centred metal1 $x $y 0.32 0.26
        centred metal2 $x $y 0.32 0.26
    }
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.37
    centred metal3 $x $y 0.33 0.37
    centred via2   $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.32 0.38
    centred metal4 $x $y 0.33 0.38
    centred via3   $x $y 0.32 0.32
}

# Stack from metal BOTTOM up to metal TOP; metal3 in between gets the pad
# that its minimum area (0.24 um2) needs.
proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        via$level $x $y
        if {$level == 2 && $top > 3} {
            centred metal3 $x $y 0.5 0.5
        }
    }
}

# Metal3 bus at height Y from X0 to X1
proc bus {y x0 x1} {
    global BUS_WIDTH
    rect metal3 $x0 [expr {$y - $BUS_WIDTH / 2.0}] $x1 [expr {$y + $BUS_WIDTH / 2.0}]
}

# Metal2 stub from a via1 at (X, Y0) to a via2 on a bus at Y1
proc stub {x y0 y1 {along v}} {
    global STUB
    via1 $x $y0 $along
    rect metal2 [expr {$x - $STUB}] $y0 [expr {$x + $STUB}] $y1
    via2 $x $y1
}

# Gives each of NETS a bus height in track(KEY,net), from the cursor down
proc channel {nets key} {
    global cursor BUS_PITCH CHANNEL_MARGIN track
    set cursor [expr {$cursor - $CHANNEL_MARGIN}]
    foreach net $nets {
        set track($key,$net) $cursor
        set cursor [expr {$cursor - $BUS_PITCH}]
    }
    set cursor [expr {$cursor + $BUS_PITCH - $CHANNEL_MARGIN}]
}

# ============================================================================
# Devices, taps and ports
# ============================================================================

# Places a kit device with its bounding box centred on (x, y) and returns
# the box's width and height.  With both poly contacts the generator draws
# a transistor symmetric, so its gate centre is at (x, y) too.
proc device {model name x y args} {
    global generated

    # Magic names a generated cell by a hash of its parameter values, and
    # two devices can hash alike (pfet 4/1 and two fingers of 8/1 do), so the
    # second would redraw the first.  The width then gets another trailing
    # zero, which changes the name and not the device.
    set parameters [dict create {*}$args]
    while 1 {
        set full [magic::gencell_defaults sky130_fd_pr__$model sky130 $parameters]
        set full [sky130::sky130_fd_pr__${model}_check $full]
        set cell sky130_fd_pr__${model}_[magic::get_gencell_hash $full]
        if {![info exists generated($cell)] || $generated($cell) eq $full} break
        dict set parameters w "[dict get $parameters w]0"
    }
    set generated($cell) $full

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    select cell $name
    if {[instance list celldef] ne $cell} {error "$name: drawn as [instance list celldef], not $cell"}
    set bounds [box values]
    move [on_grid [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]] \
         [on_grid [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
    select clear
    return [list [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
                 [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
}

# Mirrors a placed device left to right about its own centre
proc mirror_x {name} {
    select cell $name
    sideways
    select clear
}

# Guard ring whose tap contacts are centred on the rectangle's edges, with
# local interconnect and metal1 all round; KIND is p (substrate tap) or n
# (well tap).  The contacts stop short of the corners, where the tap must
# enclose them by 0.12 um along the side (licon.7).
proc guard_ring {kind x0 y0 x1 y1} {
    global TAP_WIDTH RING_M1_WIDTH CORNER_INSET
    set tap     [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set half  [expr {$TAP_WIDTH / 2.0}]
    set metal [expr {$RING_M1_WIDTH / 2.0}]
    foreach {xa ya xb yb dx dy} [list $x0 $y0 $x1 $y0 1 0  $x0 $y1 $x1 $y1 1 0 \
                                      $x0 $y0 $x0 $y1 0 1  $x1 $y0 $x1 $y1 0 1] {
        rect $tap [expr {$xa - $half}] [expr {$ya - $half}] \
            [expr {$xb + $half}] [expr {$yb + $half}]
        rect locali [expr {$xa - $half}] [expr {$ya - $half}] \
            [expr {$xb + $half}] [expr {$yb + $half}]
        rect metal1 [expr {$xa - $metal}] [expr {$ya - $metal}] \
            [expr {$xb + $metal}] [expr {$yb + $metal}]
        set xs [expr {$xa + $dx * $CORNER_INSET}]
        set ys [expr {$ya + $dy * $CORNER_INSET}]
        set xe [expr {$xb - $dx * $CORNER_INSET}]
        set ye [expr {$yb - $dy * $CORNER_INSET}]
        foreach layer [list $contact mcon] {
            rect $layer [expr {$xs - $half}] [expr {$ys - $half}] \
                [expr {$xe + $half}] [expr {$ye + $half}]
        }
    }
}

# Source to drain pitch of a device with FINGERS fingers
proc finger_pitch {l {fingers 2}} {
    global FINGER_MIN_L SD_OFFSET
    if {$fingers == 1} {return [expr {$l + 2 * $SD_OFFSET}]}
    return [expr {max($l, $FINGER_MIN_L) + 2 * $SD_OFFSET}]
}

proc pad_width {l} {
    global PAD_TRIM PAD_MIN_WIDTH
    return [expr {max($l - 2 * $PAD_TRIM, $PAD_MIN_WIDTH)}]
}

# Poly contact rows of finger FINGER (from 0 on the left) of a device with
# FINGERS fingers.  Below SPLIT_PAD_L the generator alternates a single pad,
# bottom on the first finger, because two pads side by side break poly
# spacing.
proc pad_rows {l fingers finger} {
    global SPLIT_PAD_L
    if {$fingers == 1 || $l >= $SPLIT_PAD_L} {return {top bottom}}
    return [expr {$finger % 2 ? "top" : "bottom"}]
}

# Widens the metal1 of a short gate's poly contact where it alone is under
# the minimum area; UP is 1 to grow it upwards, -1 downwards.
proc gate_pad {x y l up} {
    global PAD_HALF PAD_MIN_AREA
    set width [pad_width $l]
    if {$width * 2 * $PAD_HALF >= $PAD_MIN_AREA} {return}
    # two grid steps over, against rounding
    set height [expr {$PAD_MIN_AREA / $width + 0.01}]
    rect metal1 [expr {$x - $width / 2.0}] [expr {$y - $up * $PAD_HALF}] \
        [expr {$x + $width / 2.0}] [expr {$y + $up * ($height - $PAD_HALF)}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
