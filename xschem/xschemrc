# TowPixel xschem configuration

# search project, PDK and devices
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices
