# ----------------------------------------------------------------- buffer.tcl
# Output buffer layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
begin buffer


# ------------------------------------------------------------------ floorplan
# Rows from the bottom: the NMOS row, its substrate tie, then the PMOS row
# with the input pair in its own well, and the strips of the PMOS row on top.
set top [channel C0 0.9 {} {VSINK VBN VCN VCNLOW}]
set yN [expr {$top + 2.72}]
set yPtap [expr {$yN + 3.0}]
set top [channel C1 [expr {$yPtap + 0.5}] \
    {VSS VSINK FOLDP FOLDN VCN VCNLOW VCP FIRST MIRROR OUT} \
    {VBP TAIL INP INN VCP MIRROR FIRST VBN}]
set yP [expr {$top + 3.22}]
set yNtap [expr {$yP + 3.25}]
set top [channel C2 [expr {$yNtap + 0.5}] \
    {VDD TAIL FOLDP FOLDN VSINK VCN LOADP LOADN VCP MIRROR FIRST OUT VSS} {}]
set height [expr {$top + 0.45}]

# ------------------------------------------------------------------ placement
# PMOS row: the input pair in its own well, 2 um beyond its dummies on both
# sides, then the VDD well, then one half of Msink outside it
set cursor 2.3
set xPair [next 18 0.3]
set pairWell [list 0.3 [expr {$cursor - $gap + 2.0}]]
set cursor [expr {[lindex $pairWell 1] + 3.2}]
set vddWell [expr {$cursor - 1.0}]
set xTail [next 22 1]
set xVcp [next 1 2]
set xCasp [next 8 0.3]
set xLoad [next 4 0.5]
set xCasn [next 8 0.3]
set xOut [next 28 0.3]
set vddWellEnd [expr {$cursor - $gap + 1.0}]
set cursor [expr {$vddWellEnd + 1.2}]
set xSinkUp [next 14 1]
set rowEnd [expr {$cursor - $gap}]

# NMOS row
set cursor 0.8
set xFold [next 16 4]
set xFoldref [next 1 4]
set xCasnp [next 5 0.5]
set xCasnn [next 5 0.5]
set xVcn [next 5 0.5]
set xVcnref [next 2 1]
set xVcpfeed [next 1 1]
set xSinkLow [next 13 1]
set rowEnd [expr {max($rowEnd, $cursor - $gap)}]

# ---------------------------------------------------------------- wells, taps
tap C1 VSS p 0.3 [expr {$rowEnd - 0.3}] $yPtap

lassign $pairWell x1 x2
rect nwell $x1 [expr {$yP - 3.0}] $x2 [expr {$yNtap + 0.5}]
tap C2 TAIL n [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $yNtap
rect nwell $vddWell [expr {$yP - 3.0}] $vddWellEnd [expr {$yNtap + 0.5}]
tap C2 VDD n [expr {$vddWell + 0.6}] [expr {$vddWellEnd - 0.6}] $yNtap

# ------------------------------------------------------------------ PMOS row
# Input pair in common centroid, Mpos (INP, FOLDP) and Mneg (INN, FOLDN) in
# two-finger units ABBAABBA, a dummy at each end
device xpair pmos 5 0.3 18 $xPair $yP C2 C1 \
    {TAIL TAIL FOLDP TAIL FOLDN TAIL FOLDN TAIL FOLDP TAIL FOLDP TAIL FOLDN TAIL FOLDN TAIL FOLDP TAIL TAIL} \
    {TAIL INP INP INN INN INN INN INP INP INP INP INN INN INN INN INP INP TAIL}

# Tail, then the VCN and fold-sink feeds, all VBP units sharing VDD strips
device xtail pmos 4 1 22 $xTail $yP C2 C1 \
    {VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD VSINK VDD VCN VDD} \
    [lrepeat 22 VBP]
device xvcp pmos 2 2 1 $xVcp $yP C2 C1 {VDD VCP} {VCP}

# Cascodes and the mirror load, interleaved Mloadp Mloadn Mloadn Mloadp
device xcasp pmos 5 0.3 8 $xCasp $yP C2 C1 \
    {LOADP FIRST LOADP FIRST LOADP FIRST LOADP FIRST LOADP} [lrepeat 8 VCP]
device xload pmos 5 0.5 4 $xLoad $yP C2 C1 {LOADP VDD LOADN VDD LOADP} [lrepeat 4 MIRROR]
device xcasn pmos 5 0.3 8 $xCasn $yP C2 C1 \
    {LOADN MIRROR LOADN MIRROR LOADN MIRROR LOADN MIRROR LOADN} [lrepeat 8 VCP]

# Second stage: Mout, then one half of Msink
proc alternate {nf even odd} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $odd : $even}] }
    return $strips
}
device xout pmos 5 0.3 28 $xOut $yP C2 C1 [alternate 28 VDD OUT] [lrepeat 28 FIRST]
device xsinkup nmos 4 1 14 $xSinkUp $yP C2 C1 [alternate 14 VSS OUT] [lrepeat 14 VBN]

# ------------------------------------------------------------------ NMOS row
# Fold sinks interleaved like the pair, Mfoldp on FOLDP and Mfoldn on FOLDN,
# then their reference Mfoldref, narrower for the 9:1 ratio
device xfold nmos 4 4 16 $xFold $yN C1 C0 \
    {VSS FOLDP VSS FOLDN VSS FOLDN VSS FOLDP VSS FOLDP VSS FOLDN VSS FOLDN VSS FOLDP VSS} \
    [lrepeat 16 VSINK]
device xfoldref nmos 3.56 4 1 $xFoldref $yN C1 C0 {VSS VSINK} {VSINK}

# NMOS cascodes and their bias diodes
device xcasnp nmos 4 0.5 5 $xCasnp $yN C1 C0 {FOLDP FIRST FOLDP FIRST FOLDP FIRST} [lrepeat 5 VCN]
device xcasnn nmos 4 0.5 5 $xCasnn $yN C1 C0 {FOLDN MIRROR FOLDN MIRROR FOLDN MIRROR} [lrepeat 5 VCN]
device xvcn nmos 4 0.5 5 $xVcn $yN C1 C0 {VCNLOW VCN VCNLOW VCN VCNLOW VCN} [lrepeat 5 VCN]
device xvcnref nmos 2 1 2 $xVcnref $yN C1 C0 {VSS VCNLOW VSS} {VCNLOW VCNLOW}
device xvcpfeed nmos 2 1 1 $xVcpfeed $yN C1 C0 {VSS VCP} {VBN}

# The other half of Msink
device xsinklow nmos 4 1 13 $xSinkLow $yN C1 C0 [alternate 13 VSS OUT] [lrepeat 13 VBN]

# ---------------------------------------------------------------- zero resistor
# Rnull stands along the right edge. Its lower head carries ZERO straight up
# a via stack to the island of the Miller capacitor's top plate, and its upper
# head FIRST down to the FIRST track. The lower head is kept 12.74 um below
# the middle of the cell, so that the ZERO stack stays clear of the Miller
# capacitor's bottom plate.
set xNull [expr {$rowEnd + 1.5}]
set width [expr {$xNull + 2.2}]
set lNull 19.0
set yNull [expr {$height / 2 - 12.5 + $lNull / 2}]
place xnull rppd $xNull $yNull [list w 1 l $lNull bar 0 guard 0]
set yZero [expr {$yNull - $lNull / 2 - 0.24}]
set yFirst [expr {$yNull + $lNull / 2 + 0.24}]
stub $xNull $yFirst C2:l:FIRST

# ------------------------------------------------------------- capacitors
# MIM plates over the devices, 25.2 um tall. Each top plate leaves on a
# TopMetal1 tab to a Metal5 island below its plate; each bottom plate takes a
# Metal5 tab down to a via onto its riser.
set yCap [expr {($height + 2.4) / 2}]
set lCap 24.0
proc island {x y} {
    global yCap lCap
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x $y
    rect metal6 [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] [expr {$yCap - $lCap / 2 + 1.0}]
}
proc plate {x y} {
    global yCap lCap
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$yCap - $lCap / 2}]
    via via4 $x $y
}

# Miller capacitor over the second stage, top plate ZERO, bottom plate OUT
set wMiller 22.04
set xMiller [expr {$xNull + 1.3 - $wMiller / 2}]
place xcmiller cap_cmim $xMiller $yCap [list w $wMiller l $lCap wmax 60 lmax 60]
set yIsland 1.3
foreach layer {via2 via3} { via $layer $xNull $yZero }
foreach layer {metal3 metal4} {
    rect $layer [expr {$xNull - 0.3}] [expr {$yZero - 0.3}] [expr {$xNull + 0.3}] [expr {$yZero + 0.3}]
}
island $xNull $yZero

# Cascode gate capacitors over the tail and the cascodes
set wGate 13.5
set xVcpCap [expr {$xTail - 7.8}]
set xVcnCap [expr {$xTail + 7.8}]
place xcvcp cap_cmim $xVcpCap $yCap [list w $wGate l $lCap wmax 60 lmax 60]
place xcvcn cap_cmim $xVcnCap $yCap [list w $wGate l $lCap wmax 60 lmax 60]

# ------------------------------------------------------------------ risers
# The fold nodes stand apart from each other and from OUT.
riser TAIL  [expr {$xPair - 5.6}] {C1:u:TAIL C2:l:TAIL}
riser FOLDP [expr {$xPair - 2.0}] {C1:l:FOLDP C2:l:FOLDP}
riser INP   [expr {$xPair - 0.6}] {C1:u:INP} 1
riser INN   [expr {$xPair + 0.6}] {C1:u:INN} 1
riser FOLDN [expr {$xPair + 2.0}] {C1:l:FOLDN C2:l:FOLDN}
riser VBP   [expr {$xPair + 6.0}] {C1:u:VBP} 1

set xr [expr {$xVcpCap - 4.0}]
riser VDD   $xr {C2:l:VDD}
rect metal4 [expr {$xr - 0.1}] [expr {$yCap - $lCap / 2 - 0.6}] [expr {$xr + 0.1}] [dict get $track C2:l:VDD]
plate $xr [expr {$yCap - $lCap / 2 - 0.4}]
set xr [expr {$xVcpCap + 2.0}]
riser VCP   $xr {C1:l:VCP C1:u:VCP C2:l:VCP}
rect metal4 [expr {$xr - 0.1}] [expr {$yIsland - 0.2}] [expr {$xr + 0.1}] [dict get $track C1:l:VCP]
island $xr $yIsland

set xr [expr {$xVcnCap - 2.0}]
riser VCN   $xr {C0:u:VCN C1:l:VCN C2:l:VCN}
rect metal4 [expr {$xr - 0.1}] [expr {$yIsland - 0.2}] [expr {$xr + 0.1}] [dict get $track C0:u:VCN]
island $xr $yIsland
set xr [expr {$xVcnCap + 4.0}]
riser VSS   $xr {C1:l:VSS C2:l:VSS}
rect metal4 [expr {$xr - 0.1}] [expr {$yCap - $lCap / 2 - 0.6}] [expr {$xr + 0.1}] [dict get $track C1:l:VSS]
plate $xr [expr {$yCap - $lCap / 2 - 0.4}]

riser VSINK  [expr {$xFold + 20.0}] {C0:u:VSINK C1:l:VSINK C2:l:VSINK}
riser VCNLOW [expr {$xVcnref}] {C0:u:VCNLOW C1:l:VCNLOW}
riser MIRROR [expr {$xCasnn}] {C1:l:MIRROR C1:u:MIRROR C2:l:MIRROR}
riser FIRST  [expr {$xCasnp}] {C1:l:FIRST C1:u:FIRST C2:l:FIRST}
riser VBN    [expr {$xVcpfeed}] {C0:u:VBN C1:u:VBN} 1

set xr [expr {$xSinkLow + 4.0}]
riser OUT   $xr {C1:l:OUT C2:l:OUT} 1
plate $xr [expr {$yCap - $lCap / 2 - 0.4}]
rect metal4 [expr {$xr - 0.1}] [expr {$yCap - $lCap / 2 - 0.6}] [expr {$xr + 0.1}] [dict get $track C1:l:OUT]
riser VSS   [expr {$xSinkLow - 4.0}] {C1:l:VSS C2:l:VSS}

# ------------------------------------------------------------------ tracks
set rails {C1:l:VSS C2:l:VDD}
railtracks $rails
puts "buffer outline: [format %.2f $width] x [format %.2f $height] um"

finish buffer
