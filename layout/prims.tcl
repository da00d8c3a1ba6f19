# Primitive library

set prim_folder [file join [file dirname [file normalize [info script]]] prims]
foreach part {common ring mirror pair resistor mim} {
    source [file join $prim_folder $part.tcl]
}
