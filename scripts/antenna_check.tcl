# ----------------------------------------------------------------------------
# antenna_check.tcl   Magic antenna check of one drawn cell
# ----------------------------------------------------------------------------

# Run by scripts/antenna_check.py in an empty folder, with ANTENNA_CELL and
# ANTENNA_GDS set, and ANTENNA_TECH for a rule set other than the kit's.

set cell $env(ANTENNA_CELL)

if {[info exists env(ANTENNA_TECH)]} {
    tech load $env(ANTENNA_TECH)
}

crashbackups stop
drc off
gds readonly true
gds read $env(ANTENNA_GDS)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "antenna_check: no cell $cell in $env(ANTENNA_GDS)"
    quit -noprompt
}

# Flat copy, so that the extracted file holds every device and every net's
# areas in one cell
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
puts "antenna_check: unit [cif scale out]"

extract do local
extract all

# The debug option only arms the per-violation report for the next run.
antennacheck debug
antennacheck
puts "antenna_check: done"
quit -noprompt
