# ---------------------------------------------------------------- arbnode.tcl
# Mutex tree node layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
set width 21.6
set axis  3.78
begin arbnode

# ------------------------------------------------------------------ floorplan
# Two kit rows on a shared VDD rail. The lower row holds side 0 (mask NAND3,
# request AND, latch NAND, filter, grant AND), the upper row the same cells
# for side 1 flipped about the rail, so that each side is the mirror image
# of the other. The pointer latch and the request OR fill the left end.
set upper [expr {2 * $axis}]

foreach {inst type x} {
    x14 inv_1 0  x13 dlhrq_1 1.44
    x2 nand3_1 10.08  x4 and2_1 12.48  x6 nand2_1 14.88  x8 and2_1 19.2
} { stdcell $inst sg13g2_$type $x 0 }
foreach {inst type x} {
    x15 inv_1 0  x12 nor2_1 1.44  x11 nor3_1 3.36  x10 nor2_1 5.76  x1 or2_1 7.68
    x3 nand3_1 10.08  x5 and2_1 12.48  x7 nand2_1 14.88  x9 and2_1 19.2
} { stdcell $inst sg13g2_$type $x $upper v }

# --------------------------------------------------------------- filter
# Each filter sits between its latch NAND and its grant AND, its NMOS gate
# contact facing the PMOS gate contact, so that one M2 line joins them. The
# gap of 2.4 um keeps the PMOS implant clear of the kit cells' implant.
set xf 18.0
set yn 0.95
set yp 2.45
place xm2 sg13_lv_nmos $xf $yn {w 0.42 l 0.13 nf 1 topc 0 botc 1 gate_to_polycont 0.35} v
place xm1 sg13_lv_pmos $xf $yp {w 0.84 l 0.13 nf 1 topc 0 botc 1}
place xm4 sg13_lv_nmos $xf [expr {$upper - $yn}] {w 0.42 l 0.13 nf 1 topc 0 botc 1 gate_to_polycont 0.35}
place xm3 sg13_lv_pmos $xf [expr {$upper - $yp}] {w 0.84 l 0.13 nf 1 topc 0 botc 1} v
rect nwell 16.8 1.75 19.2 [expr {$upper - 1.75}]

# ------------------------------------------------------------------ tracks
# Pairs of side nets lie at mirrored heights about the rail. Nets of both
# rows meet on the middle tracks or through an M4 riser.
foreach {key y} {
    R0l 0.21  M0l 0.21  R1l 0.63  PB 1.05  Q0 1.05  P 1.47  N0 1.47
    K0 2.96  N1l 2.96  G0 2.96  RSTB 2.96  M0h 3.38  M0p 3.38  IDLE 3.80  G 3.80
    R1u 4.18  M1p 4.18  C 4.60  K1 4.60  N0u 4.60  ROUT 4.60  G1 4.60
    N1 6.09  Q1 6.51  R0u 6.51  RST 6.51  CB 6.93  Pu 6.93  M1l 7.35
} { dict set track $key $y }

# ------------------------------------------------------------------ wiring
# Inputs that stand straight below an output of the same cell (x2 and x3 A,
# x1 A, the NOR B inputs) leave away from the rail; x12 takes its output on
# the lower arm, clear of its input B.
foreach {inst pin key} {
    x14 A P     x14 Y PB
    x13 D C     x13 GATE IDLE  x13 RESET_B RSTB  x13 Q P
    x2  C N0    x2  B R1l      x2  A PB          x2  Y K0
    x4  A R0l   x4  B K0       x4  X Q0
    x6  B N1l   x6  Y N0       x6  A Q0
    x8  A M0l   x8  B G        x8  X G0
    x15 A RST   x15 Y RSTB
    x12 A M1l   x12 B C
    x11 A M0h   x11 B RST      x11 C CB          x11 Y C
    x10 A M0h   x10 B M1l      x10 Y IDLE
    x1  A R0u   x1  B R1u      x1  X ROUT
    x3  C N1    x3  B R0u      x3  A Pu          x3  Y K1
    x5  A R1u   x5  B K1       x5  X Q1
    x7  B N0u   x7  Y N1       x7  A Q1
    x9  A M1l   x9  B G        x9  X G1
} {
    attach $inst $pin $key
}
attach x12 Y CB {1.02 0.9}

# Filter strips and gates. The NMOS strips get more M1 for its minimum area,
# and their sources drop onto the VSS rails.
foreach {side ygate ystrip ypstrip vss} [list \
    0 1.47                   0.61                   2.83                   0 \
    1 [expr {$upper - 1.47}] [expr {$upper - 0.61}] [expr {$upper - 2.83}] $upper] {
    set grow    [expr {$side ? -0.46 : 0.46}]
    set m1strip [expr {$side ? $upper - 0.47 : 0.47}]
    set drain [expr {$side ? "M1" : "M0"}]
    set far   [expr {$side ? "N0u" : "N1l"}]
    set gate  [expr {$side ? "N1" : "N0"}]
    foreach dx {-0.255 0.255} {
        set x [expr {$xf + $dx}]
        rect metal1 [expr {$x - 0.15}] [expr {min($m1strip, $m1strip + $grow)}] [expr {$x + 0.15}] [expr {max($m1strip, $m1strip + $grow)}]
    }
    stub [expr {$xf - 0.255}] $ystrip ${drain}l
    stub [expr {$xf - 0.255}] $ypstrip ${drain}p
    stub [expr {$xf + 0.255}] $ypstrip $far
    rect metal2 [expr {$xf + 0.155}] [expr {min($ystrip, $vss) - 0.15}] [expr {$xf + 0.355}] [expr {max($ystrip, $vss) + 0.15}]
    via via1 [expr {$xf + 0.255}] $vss
    set y1 [expr {$side ? $upper - 2.05 : 1.205}]
    set y2 [expr {$side ? $upper - 1.205 : 2.05}]
    rect metal2 [expr {$xf - 0.1}] $y1 [expr {$xf + 0.1}] $y2
    via via2 $xf $ygate
    reach $gate $xf
}

# ------------------------------------------------------------------ risers
# The latch nodes cross the rail side by side, each riser as long as the
# other. M0 reaches the pointer cells along the bottom of the lower row and
# up at x4, so that it runs beside neither latch node.
riser N0 16.0 {N0 N0u}
riser N1 16.6 {N1l N1}
riser M0 [expr {$xf - 0.255}] {M0l M0p}
riser M1 [expr {$xf - 0.255}] {M1p M1l}
riser M0 14.5 {M0l M0h}
riser P  9.8  {P Pu}
riser R1 11.3 {R1l R1u}
riser R0 12.0 {R0l R0u}

# VSS of the upper row joins the lower rail through the gap beside x1
rect metal2 9.1 -0.15 9.3 [expr {$upper + 0.15}]
via via1 9.2 0
via via1 9.2 $upper

# ------------------------------------------------------------------ rails
rails $width 2
tracks
foreach {net key} {R0 R0l R1 R1l G G RST RST ROUT ROUT G0 G0 G1 G1} { trackpin $net $key }

finish arbnode
