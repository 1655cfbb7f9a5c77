# -------------------------------------------------------- trial/pairnode.tcl
# Trial pair node: two slices, their tree switch, L and a stub of M
# ---------------------------------------------------------------------------

source layout/draw.tcl
set out build/layout/pairnode
file mkdir $out

# ------------------------------------------------------------------ cells
# The drawn cells are read back from their GDS. Cells of the same name in
# both files are the same kit cell or the same generated device.
gds readonly true
gds read [file normalize build/layout/slice.gds]
gds read [file normalize build/layout/tgsw.gds]
cellname rename (UNNAMED) pairnode
load pairnode
snap internal
drc off

# ------------------------------------------------------------------ placement
# The odd slice is mirrored, so the two OUT pins (55 um from each slice's
# left edge) face each other 10 um apart across the pair's boundary. The
# switch stands under that boundary, its top 4 um below the slices.
set pitch   60.0
set xOut    55.0
set yL      -1.5
set yM      -3.0
set ySwTop  -4.0
set ySw     [expr {$ySwTop - 10.65}]
set xSw     [expr {$pitch - 3.08}]
set lengthM 120.0

getcell slice 0 child 0 0 parent 0um 0um
identify xs0
getcell slice h child 0 0 parent [grid [expr {2 * $pitch}]]um 0um
identify xs1
getcell tgsw 0 child 0 0 parent [grid $xSw]um [grid $ySw]um
identify xsw
select clear

# ------------------------------------------------------------------ path
# L joins both OUT pins and the switch's A on Metal3 below the slices. M
# leaves B on a track 1.3 um below L and runs for lengthM toward the
# middle node.
set xA [expr {$xSw + 0.8}]
set xB [expr {$xSw + 5.4}]
foreach x [list $xOut [expr {2 * $pitch - $xOut}]] {
    rect metal4 [expr {$x - 0.1}] [expr {$yL - 0.15}] [expr {$x + 0.1}] 0.2
    via via3 $x $yL
}
rect metal4 [expr {$xA - 0.1}] [expr {$ySwTop - 0.2}] [expr {$xA + 0.1}] [expr {$yL + 0.15}]
via via3 $xA $yL
rect metal3 [expr {$xOut - 0.15}] [expr {$yL - 0.1}] [expr {2 * $pitch - $xOut + 0.15}] [expr {$yL + 0.1}]
pin L metal3 [expr {$xOut - 0.15}] [expr {$yL - 0.1}] [expr {$xOut + 0.25}] [expr {$yL + 0.1}]

rect metal4 [expr {$xB - 0.1}] [expr {$ySwTop - 0.2}] [expr {$xB + 0.1}] [expr {$yM + 0.15}]
via via3 $xB $yM
rect metal3 [expr {$xB - 0.15}] [expr {$yM - 0.1}] [expr {$xB + $lengthM}] [expr {$yM + 0.1}]
pin M metal3 [expr {$xB + $lengthM - 0.4}] [expr {$yM - 0.1}] [expr {$xB + $lengthM}] [expr {$yM + 0.1}]

# ------------------------------------------------------------------ extraction
# Capacitance only, once with the cells as subcircuits for the parts of each
# node, once flat for its whole
gds write $out/pairnode.gds
cd $out
select top cell
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice hierarchy on
ext2spice -o pairnode.hier.spice
ext2spice hierarchy off
ext2spice -o pairnode.flat.spice
quit -noprompt
