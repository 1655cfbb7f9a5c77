# ------------------------------------------------------------------- bias.tcl
# Bias cell layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
begin bias


# Two-finger units sharing a source strip, one drain net per unit
proc shared {source drains} {
    set strips [list $source]
    foreach drain $drains { lappend strips $drain $source }
    return $strips
}

# ------------------------------------------------------------------ floorplan
# One device row, the ladder above it, and the four MIM over the whole cell
set height 28.6
set top [channel C0 0.9 {} {VBP IREF VBN}]
set yRow [expr {$top + 2.72}]
set yTap [expr {$yRow + 2.75}]
set top [channel C1 [expr {$yTap + 0.5}] {VDD VSS VBP VMID IREF VBN MIRROR} {VSS TAP}]
set yLadder [expr {$top + 1.05}]
set top [channel C2 [expr {$yLadder + 11.1}] {VSS VBL VMID} {}]

# ------------------------------------------------------------------ placement
set cursor 1.3
set xPmos [next 50 1]
set wellEnd [expr {$cursor - $gap + 1.0}]
set cursor [expr {$wellEnd + 1.2}]
set xMircas [next 10 1]
set xRefcas [next 10 1]
set xMirror [next 20 1]
set rowEnd [expr {$cursor - $gap}]

# ---------------------------------------------------------------- wells, taps
rect nwell 0.3 [expr {$yRow - 2.5}] $wellEnd [expr {$yTap + 0.5}]
tap C1 VDD n 0.9 [expr {$wellEnd - 0.6}] $yTap
tap C1 VSS p [expr {$wellEnd + 1.2}] $rowEnd $yTap

# ------------------------------------------------------------------ devices
# Mpref and Mladder interleaved, one Mpref unit in every five, centred
set drains {}
for {set u 0} {$u < 25} {incr u} { lappend drains [expr {$u % 5 == 2 ? "VBP" : "VMID"}] }
device xpmos pmos 4 1 50 $xPmos $yRow C1 C0 [shared VDD $drains] [lrepeat 50 VBP]

# Cascodes Mmircas and Mrefcas, then Mref and Mmirror interleaved
device xmircas nmos 2 1 10 $xMircas $yRow C1 C0 [shared MIRROR [lrepeat 5 VBP]] [lrepeat 10 IREF]
device xrefcas nmos 2 1 10 $xRefcas $yRow C1 C0 [shared VBN [lrepeat 5 IREF]] [lrepeat 10 IREF]
device xmirror nmos 2 1 20 $xMirror $yRow C1 C0 \
    [shared VSS {VBN MIRROR VBN MIRROR VBN MIRROR VBN MIRROR VBN MIRROR}] [lrepeat 20 VBN]

# ------------------------------------------------------------------ ladder
# Rbottom, Rmiddle and Rtop side by side from VSS up to VMID, their lower
# ends level, with a dummy segment at each end tied to VSS at both heads
set xLadder 100.0
set k 0
foreach {name l bottom upper} {
    xrdummy1 10.0 VSS VSS
    xrbottom 10.0 VSS VBL
    xrmiddle 8.86 TAP VBL
    xrtop    8.86 TAP VMID
    xrdummy2 10.0 VSS VSS
} {
    set x [expr {$xLadder + 2.0 * $k}]
    place $name rppd $x [expr {$yLadder + 0.24 + $l / 2}] [list w 1 l $l bar 0 guard 0]
    stub $x $yLadder C1:u:$bottom
    stub $x [expr {$yLadder + 0.48 + $l}] C2:l:$upper
    incr k
}

# ------------------------------------------------------------- capacitors
# Bottom plates on the bias lines, top plates on the supplies: Cvbp's on
# VDD, the other three joined on TopMetal1 to VSS. Each supply leaves through
# a TopVia1 island at one end of the cell.
set lCap 26.8
set yCap [expr {$height / 2}]
set x 3.0
foreach {name w space} {xcvbp 25.225 2.1 xcvmid 49.71 1.9 xcvbl 49.71 1.9 xcvbn 25.225 0} {
    place $name cap_cmim [expr {$x + $w / 2}] $yCap [list w $w l $lCap wmax 60 lmax 60]
    dict set plate $name [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + $space}]
}
set width [expr {$x + 3.0}]

proc island {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x $y
    rect metal6 [expr {$x - 1.0}] [expr {$y - 0.9}] [expr {$x + 1.0}] [expr {$y + 0.9}]
}
set xVdd 1.3
island $xVdd $yCap
rect metal6 $xVdd [expr {$yCap - 0.9}] [expr {[lindex [dict get $plate xcvbp] 0] + 1.0}] [expr {$yCap + 0.9}]
set xVss [expr {$width - 1.3}]
island $xVss $yCap
rect metal6 [expr {[lindex [dict get $plate xcvbn] 1] - 1.0}] [expr {$yCap - 0.9}] $xVss [expr {$yCap + 0.9}]
foreach {left right} {xcvmid xcvbl xcvbl xcvbn} {
    rect metal6 [expr {[lindex [dict get $plate $left] 1] - 1.0}] [expr {$yCap - 2.0}] \
        [expr {[lindex [dict get $plate $right] 0] + 1.0}] [expr {$yCap + 2.0}]
}

# ------------------------------------------------------------------ risers
# Each bias line rises under its own plate and takes a Via4 onto it.
proc toplate {x key} {
    global track
    via via4 $x [dict get $track $key]
}
riser VDD $xVdd {C1:l:VDD}
rect metal4 [expr {$xVdd - 0.1}] [dict get $track C1:l:VDD] [expr {$xVdd + 0.1}] [expr {$yCap + 0.3}]
riser VSS $xVss {C1:l:VSS}
rect metal4 [expr {$xVss - 0.1}] [dict get $track C1:l:VSS] [expr {$xVss + 0.1}] [expr {$yCap + 0.3}]
riser VSS [expr {$xLadder - 2.0}] {C1:l:VSS C1:u:VSS C2:l:VSS}

riser VBP  10.0 {C0:u:VBP C1:l:VBP} 1
toplate 10.0 C1:l:VBP
riser VMID 78.0 {C1:l:VMID C2:l:VMID} 1
toplate 78.0 C1:l:VMID
riser IREF 86.0 {C0:u:IREF C1:l:IREF} 1
riser VBL  [expr {$xLadder + 12.0}] {C2:l:VBL} 1
toplate [expr {$xLadder + 12.0}] C2:l:VBL
riser VBN  [expr {[lindex [dict get $plate xcvbn] 0] + 2.0}] {C0:u:VBN C1:l:VBN} 1
toplate [expr {[lindex [dict get $plate xcvbn] 0] + 2.0}] C1:l:VBN

# ------------------------------------------------------------------ tracks
set rails {C1:l:VDD C1:l:VSS}
railtracks $rails
puts "bias outline: [format %.2f $width] x [format %.2f $height] um"

finish bias
