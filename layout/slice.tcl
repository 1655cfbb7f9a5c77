# ------------------------------------------------------------------ slice.tcl
# Channel slice layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
set width 60.0
begin slice

set rails  {Ch0:l:VSS Ch0:l:VBN Ch1:l:VBL Ch5:u:VBP Ch6:l:VDD}

# ------------------------------------------------------------------ floorplan
# Rows from the bottom: OTA loads and switches, OTA load outputs and cascodes,
# the two halves of the comparator latch, OTA pair and PMOS, comparator pair
# and PMOS, and the comparator's threshold resistor on top.
set top [channel Ch0 1.0 {VSS VBN} {DN - DP CLR BL CHG CHGB}]
set yN1 [expr {$top + 1.72}]
set top [channel Ch1 [expr {$yN1 + 1.365}] {VSS DN - DP HOLD BLR VBL IN INA} {DN - DP VCN NC}]
set yN2 [expr {$top + 1.72}]
set yPtap [expr {$yN2 + 2.0}]
set top [channel Ch2 [expr {$yPtap + 0.5}] {VSS N1 - N2 MIR VCN GATE NC} {A CLR B SEL}]
set yN3 [expr {$top + 1.22}]
set top [channel Ch3 [expr {$yN3 + 0.865}] {A VSS B X - PD - HOLD OUT} {A - B X - XB}]
set yN4 [expr {$top + 1.22}]
set top [channel Ch4 [expr {$yN4 + 0.865}] {A VSS B XB - CMP} {VBP FB INA MIR TAILO GATE CHG SELB}]
set yP1 [expr {$top + 2.72}]
set yNtap1 [expr {$yP1 + 2.75}]
set top [channel Ch5 [expr {$yNtap1 + 0.5}] {TAILO DN - DP MIR VCN GATE VDD HOLD OUT} {HOLD VBP IN PD X TAILC XB CMP}]
set yP2 [expr {$top + 2.72}]
set yNtap2 [expr {$yP2 + 2.75}]
set top [channel Ch6 [expr {$yNtap2 + 0.5}] {TAILC S2 HS A VDD B X - XB PD CMP} {}]
set yRt [expr {$top + 1.2}]

# ---------------------------------------------------------------- wells, taps
# The lone substrate tie runs the width of the cell between the NMOS rows.
tap Ch2 VSS p 0.3 57.5 $yPtap

# Each pair's well lies on its common source, its edges 2 um from the
# dummies on all four sides. The left edges keep 0.9 um from the cell
# edge, so that mirrored neighbours leave 1.8 um between their wells.
rect nwell 0.9 [expr {$yP1 - 4.0}] 19.0 [expr {$yP1 + 4.2}]
tap Ch5 TAILO n 1.3 18.6 $yNtap1
rect nwell 0.9 [expr {$yP2 - 2.3}] 27.86 [expr {$yNtap2 + 0.5}]
tap Ch6 TAILC n 1.3 27.4 $yNtap2

# Hysteresis switches on an island of the comparator's common source
rect nwell 29.7 [expr {$yP2 - 0.8}] 32.65 [expr {$yNtap2 + 0.5}]
tap Ch6 TAILC n 29.95 32.4 $yNtap2

# Every other PMOS shares VDD
rect nwell 20.8 [expr {$yP1 - 2.5}] 51.0 [expr {$yNtap1 + 0.5}]
tap Ch5 VDD n 21.1 50.5 $yNtap1
rect nwell 34.5 $yNtap1 52.3 [expr {$yP2 + 2.5}]

# ------------------------------------------------------------------ row N1
# OTA diode loads, interleaved in common centroid: MN1 MN1 MN2 x4 MN1 MN1
device xla nmos 2 4 8 19.0 $yN1 Ch1 Ch0 {VSS DN VSS DP VSS DP VSS DN VSS} {DN DN DP DP DP DP DN DN}
# reset stack, baseline switch, OTA input switches
device xrs nmos 1 0.13 2 39.0 $yN1 Ch1 Ch0 {HOLD - VSS} {CLR -}
device xbl nmos 0.5 0.13 1 41.0 $yN1 Ch1 Ch0 {BLR VBL} {BL}
device xsi nmos 0.3 0.13 1 43.5 $yN1 Ch1 Ch0 {IN INA} {CHG}
device xsh nmos 0.15 0.13 1 46.0 $yN1 Ch1 Ch0 {HOLD INA} {CHGB}

# ------------------------------------------------------------------ row N2
# mirror outputs MN1B MN2B in the same pattern, cascodes, cascode bias
device xlb nmos 2 4 8 19.0 $yN2 Ch2 Ch1 {VSS N1 VSS N2 VSS N2 VSS N1 VSS} {DN DN DP DP DP DP DN DN}
device xc1 nmos 2 1 2 39.5 $yN2 Ch2 Ch1 {MIR N1 MIR} {VCN VCN}
device xc2 nmos 2 1 2 43.5 $yN2 Ch2 Ch1 {GATE N2 GATE} {VCN VCN}
device xcd nmos 2 1 2 47.5 $yN2 Ch2 Ch1 {VCN NC VSS} {VCN NC}

# ------------------------------------------------------------------ row P1
# OTA pair in common centroid: M1 M1 M2 x4 M1 M1, INN on M1 and INP on M2,
# with a dummy finger at each end on the common source
device xpa pmos 4 1 10 9.95 $yP1 Ch5 Ch4 \
    {TAILO TAILO DN TAILO DP TAILO DP TAILO DN TAILO TAILO} \
    {TAILO INA INA FB FB FB FB INA INA TAILO}
# bias diode MB and tail MT, mirror MP3 MP3B, replica, hold stage
device xmt pmos 4 1 5 24.76 $yP1 Ch5 Ch4 {VCN VDD TAILO VDD TAILO VDD} {VBP VBP VBP VBP VBP}
device xmp pmos 4 1 4 32.66 $yP1 Ch5 Ch4 {MIR VDD GATE VDD MIR} {MIR MIR MIR MIR}
device xmr pmos 0.5 1 2 37.66 $yP1 Ch5 Ch4 {GATE VDD GATE} {GATE GATE}
device xcs pmos 0.5 1 4 42.36 $yP1 Ch5 Ch4 {HOLD VDD HOLD VDD HOLD} {GATE GATE GATE GATE}
device xpu pmos 2 0.13 1 46.56 $yP1 Ch5 Ch4 {GATE VDD} {CHG}
device xsp pmos 0.15 0.13 1 50.0 $yP1 Ch5 Ch4 {OUT HOLD} {SELB}

# ------------------------------------------------------------ rows N3, N4
# Comparator latch in two rows, each drain side split between them so that
# A and B share a centroid: row N3 holds A on the left and B on the right,
# row N4 the reverse. MLA and MXB take gate A, MXA and MLB gate B.
device xl1 nmos 0.5 3 12 21.5 $yN3 Ch3 Ch2 \
    {VSS A VSS A VSS A VSS B VSS B VSS B VSS} \
    {A B A B A B A B A B A B}
device xl2 nmos 0.5 3 12 21.5 $yN4 Ch4 Ch3 \
    {VSS B VSS B VSS B VSS A VSS A VSS A VSS} \
    {B A B A B A B A B A B A}
# output followers MO and MOB, clear switches, inverters
device xmo nmos 0.75 1.5 2 46.6 $yN3 Ch3 Ch2 {X VSS PD} {A B}
device xfx nmos 0.5 0.13 2 51.8 $yN3 Ch3 Ch2 {B VSS X} {CLR -}
device xi1n nmos 0.3 0.13 1 45.0 $yN4 Ch4 Ch3 {XB VSS} {X}
device xi2n nmos 0.5 0.13 1 46.6 $yN4 Ch4 Ch3 {CMP VSS} {XB}
# leaf switch NMOS, next to the PMOS half and the OUT riser
device xsn nmos 1 0.5 1 55.6 $yN3 Ch3 Ch2 {HOLD OUT} {SEL}

# ------------------------------------------------------------------ row P2
# Comparator pair in common centroid, M1 M2 M2 M1, five fingers each and a
# dummy finger at each end. M2 has its own source S2 behind RT, so the
# halves share no diffusion.
device xp1a pmos 0.5 0.5 6 5.69 $yP2 Ch6 Ch5 {TAILC TAILC A TAILC A TAILC A} {TAILC HOLD HOLD HOLD HOLD HOLD}
device xp2a pmos 0.5 0.5 5 11.63 $yP2 Ch6 Ch5 {B S2 B S2 B S2} {IN IN IN IN IN}
device xp2b pmos 0.5 0.5 5 17.13 $yP2 Ch6 Ch5 {S2 B S2 B S2 B} {IN IN IN IN IN}
device xp1b pmos 0.5 0.5 6 23.07 $yP2 Ch6 Ch5 {A TAILC A TAILC A TAILC TAILC} {HOLD HOLD HOLD HOLD HOLD TAILC}
# hysteresis switches MHT and MHS on their island, source MH
device xht pmos 0.5 0.13 1 30.5 $yP2 Ch6 Ch5 {TAILC HS} {CMP}
device xhs pmos 0.5 0.13 1 31.9 $yP2 Ch6 Ch5 {S2 HS} {XB}
# tail, hysteresis source, output stage with its diode, inverters
device xct pmos 4 1 5 38.41 $yP2 Ch6 Ch5 {TAILC VDD TAILC VDD TAILC VDD} {VBP VBP VBP VBP VBP}
device xmh pmos 2 1 1 43.61 $yP2 Ch6 Ch5 {HS VDD} {VBP}
device xpo pmos 2 1 2 46.5 $yP2 Ch6 Ch5 {X VDD PD} {PD PD}
device xi1p pmos 0.5 0.13 1 49.5 $yP2 Ch6 Ch5 {XB VDD} {X}
device xi2p pmos 1 0.13 1 51.1 $yP2 Ch6 Ch5 {CMP VDD} {XB}

# Threshold resistor RT, rppd across the top, its ends down to Ch6
# Its contacts land on the outer TAILC strip of M1 and an S2 strip of M2,
# which sets its length: 13.16 um. Each contact sits 0.24 um past the
# body's end.
set xRt 9.87
set lRt 13.16
place xrt rppd $xRt $yRt [list w 0.5 l $lRt bar 0 guard 0] 90
stub [expr {$xRt - $lRt / 2 - 0.24}] $yRt Ch6:l:TAILC
stub [expr {$xRt + $lRt / 2 + 0.24}] $yRt Ch6:l:S2

# ---------------------------------------------------------- baseline resistor
# rhigh, about 92 kOhm, along the right edge from BLR in Ch1 up to HOLD in Ch5
set xRes 58.7
set yRes [expr {[dict get $track Ch1:l:BLR] + 17.24}]
place xrb rhigh $xRes $yRes {w 0.5 l 34 bar 0 guard 0}
via via2 $xRes [dict get $track Ch1:l:BLR]
rect metal2 [expr {$xRes - 0.1}] [expr {$yRes - 17.24 - 0.4}] [expr {$xRes + 0.1}] [expr {$yRes - 17.24 + 0.4}]
reach Ch1:l:BLR $xRes
stub $xRes [expr {$yRes + 17.24}] Ch5:l:HOLD

# ------------------------------------------------------------ hold capacitor
# 5 pF MIM over every device row, bottom plate on VSS. The top plate leaves
# through a tab on TopMetal1 and TopVia1 onto a Metal5 island below the plate,
# where the HOLD riser ends.
# The generator's 30 um limit is lifted, since the kit's rules set none.
place xch cap_cmim [expr {$width / 2}] 34.2 {w 57.7 l 57.7 wmax 60 lmax 60}

set xHold 57.0
set yIsland 3.4
rect via5 [expr {$xHold - 0.31}] [expr {$yIsland - 0.31}] [expr {$xHold + 0.31}] [expr {$yIsland + 0.31}]
via via4 $xHold $yIsland
rect metal6 [expr {$xHold - 1.0}] 2.6 [expr {$xHold + 1.0}] 8.0

# ------------------------------------------------------------------ risers
# Each riser stands beside the devices it joins. Nets that must not couple
# (the latch sides, the OTA sides, its mirror and output) stand apart.
riser VSS  0.9  {Ch0:l:VSS Ch1:l:VSS Ch2:l:VSS Ch3:l:VSS Ch4:l:VSS}
riser TAILO 1.8 {Ch4:u:TAILO Ch5:l:TAILO}
riser TAILC 2.4 {Ch5:u:TAILC Ch6:l:TAILC}
via via4 0.9 [dict get $track Ch2:l:VSS]
riser FB   11.0 {Ch4:u:FB} 1
riser A    11.8 {Ch2:u:A Ch3:l:A Ch3:u:A Ch4:l:A Ch6:l:A}
riser DN   13.6 {Ch0:u:DN Ch1:l:DN Ch1:u:DN Ch5:l:DN}
riser DP   14.6 {Ch0:u:DP Ch1:l:DP Ch1:u:DP Ch5:l:DP}
riser B    16.0 {Ch2:u:B Ch3:l:B Ch3:u:B Ch4:l:B Ch6:l:B}

# The input, the feedback pin and the leaf switch output keep quiet lines
# beside them, because every femtofarad to IN couples into the held peak.
riser IN   17.4 {Ch1:l:IN Ch5:u:IN}
select top cell
set yTop [lindex [box values] 3]
select clear
rect metal4 17.3 [dict get $track Ch5:u:IN] 17.5 $yTop
pin IN metal4 17.3 [expr {$yTop - 0.4}] 17.5 $yTop
riser VBP  20.0 {Ch4:u:VBP Ch5:u:VBP}
riser VDD  24.0 {Ch5:l:VDD Ch6:l:VDD}
riser MIR  35.0 {Ch2:l:MIR Ch4:u:MIR Ch5:l:MIR}
riser VCN  37.0 {Ch1:u:VCN Ch2:l:VCN Ch5:l:VCN}
riser GATE 39.0 {Ch2:l:GATE Ch4:u:GATE Ch5:l:GATE}
riser CLR  40.0 {Ch0:u:CLR Ch2:u:CLR} 1
riser CHG  40.6 {Ch0:u:CHG Ch4:u:CHG} 1
riser INA  41.2 {Ch1:l:INA Ch4:u:INA}
riser CHGB 41.8 {Ch0:u:CHGB} 1
riser BL   42.4 {Ch0:u:BL} 1
riser SEL  43.0 {Ch2:u:SEL} 1
riser SELB 43.6 {Ch4:u:SELB} 1
rect metal4 44.1 0 44.3 1.0
pin BLB metal4 44.1 0 44.3 0.4
riser NC   44.8 {Ch1:u:NC Ch2:l:NC}
riser X    50.6 {Ch3:l:X Ch3:u:X Ch5:u:X Ch6:l:X}
riser XB   51.4 {Ch3:u:XB Ch4:l:XB Ch5:u:XB Ch6:l:XB}
riser PD   52.2 {Ch3:l:PD Ch5:u:PD Ch6:l:PD}
riser CMP  53.0 {Ch4:l:CMP Ch5:u:CMP Ch6:l:CMP} 1

# OUT leaves on the lower edge for the path corridor below the slices. The
# odd slice of a pair is mirrored, so the two OUT pins face each other 10 um
# apart across the pair's boundary.
riser OUT  55.0 {Ch3:l:OUT Ch5:l:OUT} 1
riser HOLD $xHold {Ch1:l:HOLD Ch3:l:HOLD Ch5:l:HOLD Ch5:u:HOLD} 1

# ------------------------------------------------------------------ tracks
railtracks $rails

finish slice
