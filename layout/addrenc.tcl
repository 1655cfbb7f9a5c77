# ---------------------------------------------------------------- addrenc.tcl
# Address encoder layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
set width 19.2
begin addrenc

# ------------------------------------------------------------------ floorplan
# One kit row, every track inside it. The grants that reach an input D of
# a NOR4 run below the pins, because D stands next to the output. The others
# and VALID run between the pins and the outputs. The NOR4 pair sits beside
# the NAND that joins them.
channel Lo -0.21 {} {G6 G3 G5 G7}
channel Mid 1.68 {} {G1 G2 {G4 VALID G0}}
channel Hi 3.15 {{A0 A1 A2 NONEHIGH} NONELOW} {}

stdcell x1 sg13g2_or4_1  0     0
stdcell x2 sg13g2_or4_1  3.84  0
stdcell x3 sg13g2_or4_1  7.68  0
stdcell x5 sg13g2_nor4_1 11.52 0
stdcell x6 sg13g2_nand2_1 14.4 0
stdcell x4 sg13g2_nor4_1 16.32 0

# ------------------------------------------------------------------ wiring
# Input C of the NOR4 is taken on its upper arm, clear of B.
foreach net {G6 G3 G5 G7} { set side($net) Lo:u }
foreach net {G1 G2 G4 VALID G0} { set side($net) Mid:u }
foreach {inst a b c d output} {
    x1 G1 G3 G5 G7 A0
    x2 G2 G3 G6 G7 A1
    x3 G4 G5 G6 G7 A2
} {
    attach $inst A $side($a):$a
    attach $inst B $side($b):$b
    attach $inst C $side($c):$c
    attach $inst D $side($d):$d
    attach $inst X Hi:l:$output
}
foreach {inst a b c d output} {
    x4 G0 G1 G2 G3 NONELOW
    x5 G4 G5 G6 G7 NONEHIGH
} {
    attach $inst A $side($a):$a
    attach $inst B $side($b):$b
    attach $inst C $side($c):$c {1.45 2.12}
    attach $inst D $side($d):$d
    attach $inst Y Hi:l:$output
}
attach x6 A Hi:l:NONELOW
attach x6 B Hi:l:NONEHIGH
attach x6 Y Mid:u:VALID

# ------------------------------------------------------------------ rails
rails $width
tracks
foreach net {G0 G1 G2 G3 G4 G5 G6 G7 VALID} { trackpin $net $side($net):$net }
foreach net {A0 A1 A2} { trackpin $net Hi:l:$net }

finish addrenc
