# ------------------------------------------------------------------- tgsw.tcl
# Tree transmission gate layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
begin tgsw

# ------------------------------------------------------------------ floorplan
# Kit cells at the bottom, the gate tracks above them, the switch pair, and
# the A and B tracks on top, so that the path leaves on the upper edge with
# the logic below it.
set yCell 0.5
set xNor  0.8
set xInv  2.72
set top [channel Cg 5.2 {} {PG NG}]
set ySw [expr {$top + 1.57}]
set top [channel Cs [expr {$ySw + 1.4}] {A - B} {}]
set yTop [expr {$top + 0.8}]

# ------------------------------------------------------------------ kit cells
stdcell x1 sg13g2_nor2_1 $xNor $yCell
stdcell x2 sg13g2_inv_1  $xInv $yCell

# ------------------------------------------------------------------ switch
# NMOS and PMOS side by side, sized as the leaf switch. The PMOS well joins
# the kit cells' well, whose rail taps tie it to VDD.
device xm1 nmos 1 0.5 1 1.5 $ySw Cs Cg {A B} {NG}
device xm2 pmos 0.15 0.13 1 4.4 $ySw Cs Cg {A B} {PG}
rect nwell 3.2 [expr {$yCell + 3.7}] 5.6 [expr {$ySw + 0.8}]

# ------------------------------------------------------------------ gates
# PG from the NOR output to the inverter and the PMOS, NG from the inverter
# Each stub starts 0.17 um below its via for the Metal2 end cap.
foreach {x y key} [list \
        [expr {$xNor + 1.41}] [expr {$yCell + 2.9}]   Cg:u:PG \
        [expr {$xInv + 0.47}] [expr {$yCell + 1.685}] Cg:u:PG \
        [expr {$xInv + 0.97}] [expr {$yCell + 2.5}]   Cg:u:NG] {
    via via1 $x $y
    stub $x [expr {$y - 0.17}] $key
}

# ------------------------------------------------------------------ inputs
# G and PRE leave on the lower edge, as the tree's control lines do
foreach {net dx} {G 0.515 PRE 1.41} {
    set x [expr {$xNor + $dx}]
    via via1 $x [expr {$yCell + 1.685}]
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$yCell + 1.855}]
    pin $net metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
}

# ------------------------------------------------------------------ path pins
foreach {net x} {A 0.8 B 5.4} {
    set y [dict get $track Cs:l:$net]
    reach Cs:l:$net $x
    via via3 $x $y
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $yTop
    pin $net metal4 [expr {$x - 0.1}] [expr {$yTop - 0.4}] [expr {$x + 0.1}] $yTop
}
tracks

# ------------------------------------------------------------------ supplies
set xEnd [expr {$xInv + 1.44}]
pin VSS metal1 $xNor [expr {$yCell - 0.22}] $xEnd [expr {$yCell + 0.22}]
pin VDD metal1 $xNor [expr {$yCell + 3.56}] $xEnd [expr {$yCell + 4.0}]

finish tgsw
