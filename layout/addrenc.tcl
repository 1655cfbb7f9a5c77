# ---------------------------------------------------------------- addrenc.tcl
# Address encoder layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
set width 19.2
begin addrenc

# ------------------------------------------------------------------ floorplan
# One kit row with the grant inputs on tracks below the pins and the outputs
# above them. The NOR4 pair sits beside the NAND that joins them.
channel Lo -1.26 {} {{G4 VALID G0} G2 G6 G1 G3 G5 G7}
channel Hi 2.95 {{A0 A1 A2 NONEHIGH} NONELOW} {}

stdcell x1 sg13g2_or4_1  0     0
stdcell x2 sg13g2_or4_1  3.84  0
stdcell x3 sg13g2_or4_1  7.68  0
stdcell x5 sg13g2_nor4_1 11.52 0
stdcell x6 sg13g2_nand2_1 14.4 0
stdcell x4 sg13g2_nor4_1 16.32 0

# ------------------------------------------------------------------ wiring
# Input C of the NOR4 is taken on its upper arm, clear of B.
foreach {inst a b c d output} {
    x1 G1 G3 G5 G7 A0
    x2 G2 G3 G6 G7 A1
    x3 G4 G5 G6 G7 A2
} {
    attach $inst A Lo:u:$a
    attach $inst B Lo:u:$b
    attach $inst C Lo:u:$c
    attach $inst D Lo:u:$d
    attach $inst X Hi:l:$output
}
foreach {inst a b c d output} {
    x4 G0 G1 G2 G3 NONELOW
    x5 G4 G5 G6 G7 NONEHIGH
} {
    attach $inst A Lo:u:$a
    attach $inst B Lo:u:$b
    attach $inst C Lo:u:$c {1.45 2.12}
    attach $inst D Lo:u:$d
    attach $inst Y Hi:l:$output
}
attach x6 A Hi:l:NONELOW
attach x6 B Hi:l:NONEHIGH
attach x6 Y Lo:u:VALID

# ------------------------------------------------------------------ rails
rails $width
tracks
foreach net {G0 G1 G2 G3 G4 G5 G6 G7 VALID} { trackpin $net Lo:u:$net }
foreach net {A0 A1 A2} { trackpin $net Hi:l:$net }

finish addrenc
