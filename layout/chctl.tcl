# ------------------------------------------------------------------ chctl.tcl
# Channel controller layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
set width 33.6
begin chctl

# ------------------------------------------------------------------ floorplan
# One kit row in the order of the state walk: WAIT, its delayed arm, TRK,
# FLAG, then the switch drivers. Every track lies inside the row. FLAGI
# takes the lowest track, because the NOR that drives it has its input B
# straight above its output.
channel Lo 0.21 {} {{BLB FLAGI} {CLR WAITB ARM BL FSETB} {CMPB TRKB CONNECT} {CMP GNT}}
channel Hi 3.0 {{WAIT FLAG CHG SEL SELB} {WAITBD TRK CHGB}} {}

set x 0
foreach {inst type} {
    x1  inv_1   x2  a21o_1  x3  inv_1   x15 dlygate4sd3_1 x16 and2_1
    x4  o21ai_1 x5  inv_1   x11 inv_1   x12 inv_1         x6  a21oi_1
    x7  nor2_1  x8  buf_1   x9  nor2_1  x10 inv_1         x13 and2_1
    x14 nand2_1
} {
    stdcell $inst sg13g2_$type $x 0
    set x [expr {$x + [dict get {inv_1 1.44 a21o_1 3.36 dlygate4sd3_1 4.32 and2_1 2.4
        o21ai_1 2.4 a21oi_1 2.4 nor2_1 1.92 buf_1 1.92 nand2_1 1.92} $type]}]
}

# ------------------------------------------------------------------ wiring
# The outputs of x6 and x7 are taken on their lower arms, clear of the
# inputs above them.
foreach {inst pin key} {
    x1  A  Lo:u:CMP     x1  Y  Lo:u:CMPB
    x2  A1 Hi:l:WAIT    x2  A2 Lo:u:CMPB    x2  B1 Lo:u:CLR     x2  X  Hi:l:WAIT
    x3  A  Hi:l:WAIT    x3  Y  Lo:u:WAITB
    x15 A  Lo:u:WAITB   x15 X  Hi:l:WAITBD
    x16 A  Lo:u:WAITB   x16 B  Hi:l:WAITBD  x16 X  Lo:u:ARM
    x4  A1 Lo:u:CMPB    x4  A2 Hi:l:TRK     x4  B1 Lo:u:ARM     x4  Y  Lo:u:TRKB
    x5  A  Lo:u:TRKB    x5  Y  Hi:l:TRK
    x11 A  Hi:l:TRK     x11 Y  Lo:u:BL
    x12 A  Lo:u:BL      x12 Y  Lo:u:BLB
    x6  A1 Lo:u:CMP     x6  A2 Hi:l:TRK     x6  B1 Lo:u:FLAGI
    x7  A  Lo:u:FSETB   x7  B  Hi:l:WAIT
    x8  A  Lo:u:FLAGI   x8  X  Hi:l:FLAG
    x9  A  Lo:u:TRKB    x9  B  Lo:u:FLAGI   x9  Y  Hi:l:CHG
    x10 A  Hi:l:CHG     x10 Y  Hi:l:CHGB
    x13 A  Lo:u:GNT     x13 B  Lo:u:CONNECT x13 X  Hi:l:SEL
    x14 A  Lo:u:GNT     x14 B  Lo:u:CONNECT x14 Y  Hi:l:SELB
} {
    attach $inst $pin $key
}
attach x6 Y Lo:u:FSETB {0.965 1.02}
attach x7 Y Lo:u:FLAGI {1.02 0.9}

# ------------------------------------------------------------------ rails
rails $width
tracks
foreach net {CMP CLR GNT CONNECT BL BLB} { trackpin $net Lo:u:$net }
foreach net {FLAG CHG CHGB SEL SELB} { trackpin $net Hi:l:$net }

finish chctl
