# ------------------------------------------------------------------ xschemrc
# Kit settings plus the project root for its own symbols
# ---------------------------------------------------------------------------
# Run from the project root: own symbols are named xschem/NAME.sym.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[pwd]
