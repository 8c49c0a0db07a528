# LugVband xschem set-up

# kit symbols and the project's cells
set PDK_ROOT $env(PDK_ROOT)
set PDK ihp-sg13g2
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$PDK_ROOT/$PDK/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
set top_is_subckt 1
