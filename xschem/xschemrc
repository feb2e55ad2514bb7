# ------------------------------------------------------------------------------
# xschemrc    Symbol paths for the TUSMI schematics
# ------------------------------------------------------------------------------
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
