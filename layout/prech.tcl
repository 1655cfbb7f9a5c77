# ------------------------------------------------------------------ prech.tcl
# Precharge switch layout, drawn headless in Magic
# ---------------------------------------------------------------------------

source layout/draw.tcl
set width 4.32
begin prech

# ------------------------------------------------------------------ floorplan
# One kit row: the gate buffer, then the switch clear of the buffer's n-well.
# BUS and VMID run above the switch, PRE and its buffered gate below it.
channel Lo 0.0 {} {{PRE PG}}
channel Hi 2.95 {BUS VMID} {}

stdcell x1 sg13g2_buf_1 0 0
device xm1 nmos 1 0.5 1 3.1 1.3 Hi Lo {BUS VMID} {PG}

# ------------------------------------------------------------------ wiring
attach x1 A Lo:u:PRE
attach x1 X Lo:u:PG

# ------------------------------------------------------------------ rails
rails $width
tracks
foreach {net key} {PRE Lo:u:PRE BUS Hi:l:BUS VMID Hi:l:VMID} { trackpin $net $key }

finish prech
