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

# Height that one row of poly contacts adds to such a device's box
set NGATE_ROW     0.31    ;# nfet
set PGATE_ROW     0.19    ;# pfet, whose well already covers part of the row

set PAD_HALF      0.115   ;# half height of a poly contact's metal1 pad
set PAD_TRIM      0.02    ;# pad end short of the gate end, for L >= 0.33
set PAD_MIN_WIDTH 0.29    ;# pad on a shorter gate
set PAD_MIN_AREA  0.083   ;# metal1 minimum area (met1.6)
set FINGER_MIN_L  0.185   ;# fingers of a shorter gate keep this pitch
set SPLIT_PAD_L   0.26    ;# fingers of a shorter gate get one pad each
set STUB          0.13    ;# half width of a via1 pad and its metal2 stub
set TIE_OVERLAP   0.3     ;# a dummy's gate tie onto its strip and its pad

set RES_SPACE     0.48    ;# between precision resistors (poly.9)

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

# Horizontal bar at height Y and vertical bar at X, HALF their width
proc hbar {layer x0 x1 y {half 0.115}} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vbar {layer x y0 y1 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Metal2 from (X, Y0) to (X, Y1) with a via1 at each end whose kind, v or h,
# is given; an empty kind leaves that end without one.
proc lead {x y0 y1 {end0 v} {end1 v}} {
    foreach y [list $y0 $y1] end [list $end0 $end1] {
        if {$end ne ""} {via1 $x $y $end}
    }
    vbar metal2 $x $y0 $y1 [expr {"h" in [list $end0 $end1] ? 0.16 : 0.13}]
}

# Metal2 from a metal3 track at Y0 to one at Y1, with via2 at both ends
proc riser {x y0 y1} {
    via2 $x $y0
    via2 $x $y1
    vbar metal2 $x $y0 $y1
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
# a transistor symmetric, so its gate centre is at (x, y) too.  With one row
# left off (topc or botc 0) the box is a row shorter, and the device is
# moved half a row to keep its gate centre there.
proc device {model name x y args} {
    global generated NGATE_ROW PGATE_ROW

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
    set row [expr {[string match nfet* $model] ? $NGATE_ROW : $PGATE_ROW}]
    foreach {key side} {botc 1 topc -1} {
        if {[dict exists $parameters $key] && ![dict get $parameters $key]} {
            set y [expr {$y + $side * $row / 2.0}]
        }
    }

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

# Stands a placed device on end, turned a quarter clockwise about (X, Y)
proc turn {name x y} {
    select cell $name
    clockwise 90
    lassign [box values] x0 y0 x1 y1
    move [on_grid [expr {$x - ($x0 + $x1) / 2.0}]] [on_grid [expr {$y - ($y0 + $y1) / 2.0}]]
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

# Tap strip of KIND n or p along one axis, drawn like one side of a guard ring
proc tap_strip {kind x0 y0 x1 y1} {
    global CORNER_INSET
    set dx [expr {$x1 > $x0 ? $CORNER_INSET : 0}]
    set dy [expr {$y1 > $y0 ? $CORNER_INSET : 0}]
    foreach layer [list ${kind}subdiff locali metal1 ${kind}subdiffcont mcon] \
        grow {0.085 0.085 0.145 0.085 0.085} inset {0 0 0 1 1} {
        rect $layer [expr {$x0 + $inset * $dx - $grow}] [expr {$y0 + $inset * $dy - $grow}] \
            [expr {$x1 - $inset * $dx + $grow}] [expr {$y1 - $inset * $dy + $grow}]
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

# ============================================================================
# Resistor rows
# ============================================================================

# Places kit resistor arrays side by side, centred on y = 0.  ARRAYS lists
# for each its row of unit letters, model, unit width, unit length and gap
# to the array before.  The row is then moved so that columns FIRST and
# SECOND straddle X.  LIFTS gives each column a height above the row, and
# each run of columns at one height is one kit device.  Each column's
# letter, centre, half length and height go to res_letters, res_centres,
# res_halves and res_lifts.
proc res_row {arrays first second x {lifts {}}} {
    global RES_SPACE res_letters res_centres res_halves res_lifts
    lassign {{} {} {} {} 0.0} res_letters res_centres res_halves res_lifts edge
    foreach {row model width length gap} $arrays {
        set centre [expr {$edge + $gap + $width / 2.0}]
        foreach letter [split $row ""] {
            set column [llength $res_letters]
            lappend res_letters $letter
            lappend res_lifts [expr {$column < [llength $lifts] ? [lindex $lifts $column] : 0.0}]
            lappend res_centres $centre
            set centre [expr {$centre + $width + $RES_SPACE}]
        }
        set edge [expr {$centre - $RES_SPACE - $width / 2.0}]
    }
    set shift [expr {$x - ([lindex $res_centres $first] + [lindex $res_centres $second]) / 2.0}]
    set res_centres [lmap centre $res_centres {expr {$centre + $shift}}]
    foreach {row model width length gap} $arrays {
        set column [llength $res_halves]
        set end [expr {$column + [string length $row]}]
        while {$column < $end} {
            set lift [lindex $res_lifts $column]
            for {set last $column} {$last + 1 < $end && [lindex $res_lifts $last+1] == $lift} {incr last} {}
            set centre [expr {([lindex $res_centres $column] + [lindex $res_centres $last]) / 2.0}]
            set size [device $model XR$column $centre $lift w $width l $length nx [expr {$last - $column + 1}] guard 0]
            lappend res_halves {*}[lrepeat [expr {$last - $column + 1}] [expr {[lindex $size 1] / 2.0}]]
            set column [expr {$last + 1}]
        }
    }
}

proc res_x {column} {
    return [lindex $::res_centres $column]
}

# Height on the contact of COLUMN's top end (SIDE 1) or bottom end (-1)
proc res_end {column side {inset 0.33}} {
    return [expr {[lindex $::res_lifts $column] + $side * ([lindex $::res_halves $column] - $inset)}]
}

# Joins the ends of columns FIRST and NEXT on SIDE for each triple in LINKS.
# Neighbours are joined on metal1, across at the inner of their two ends
# and then along the other column.  Other pairs are joined on metal2, which
# runs across at the outer end, beyond the heads of the columns between.
proc res_links {links} {
    foreach {first next side} $links {
        lassign [list [res_x $first] [res_x $next]] x0 x1
        set ends [list [res_end $first $side 1.5] [res_end $next $side 1.5]]
        if {abs($next - $first) == 1} {
            lassign $ends y0 y1
            set inner [expr {($side > 0) == ($y0 > $y1) ? $next : $first}]
            set y [res_end $inner $side]
            hbar metal1 [expr {min($x0, $x1) - 0.125}] [expr {max($x0, $x1) + 0.125}] $y 0.13
            if {$y0 != $y1} {
                set outer [expr {$first + $next - $inner}]
                vbar metal1 [res_x $outer] $y [res_end $outer $side 1.5] 0.13
            }
            continue
        }
        set y [expr {$side > 0 ? [tcl::mathfunc::max {*}$ends] : [tcl::mathfunc::min {*}$ends]}]
        foreach x [list $x0 $x1] end $ends {lead $x $end $y v {}}
        hbar metal2 $x0 $x1 $y 0.13
    }
}

# Links COLUMNS in series in the order given, at the top and the bottom
# ends in turn
proc res_chain {columns} {
    set side 1
    foreach first [lrange $columns 0 end-1] next [lrange $columns 1 end] {
        res_links [list $first $next $side]
        set side [expr {-$side}]
    }
}

# Links the units of each of LETTERS in series, left to right
proc res_series {letters} {
    foreach letter $letters {res_chain [lsearch -all $::res_letters $letter]}
}
