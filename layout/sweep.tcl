# Primitive sweep

source [file join [file dirname [file normalize [info script]]] prims.tcl]

set folder build/layout
file mkdir $folder

set sweep {
    nmirror_min   {mirror -device nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -ratios {1}}
    nmirror_multi {mirror -device nfet_01v8 -w 1 -l 0.5 -fingers 4 -ratios {1 2}}
    nmirror_sink  {mirror -device nfet_01v8 -w 1 -l 2 -fingers 2 -ratios {1 1 1 1} -ring 0.5}
    nmirror_wide  {mirror -device nfet_01v8 -w 5 -l 0.15 -fingers 2 -ratios {1 4}}
    pmirror_min   {mirror -device pfet_01v8 -w 0.42 -l 0.15 -fingers 2 -ratios {1}}
    pmirror_multi {mirror -device pfet_01v8 -w 1 -l 0.5 -fingers 4 -ratios {1 2}}
    pmirror_load  {mirror -device pfet_01v8 -w 2 -l 1 -fingers 2 -ratios {3 1} -ring 0.34 -ring_size {20 6}}
    pmirror_odd   {mirror -device pfet_01v8 -w 0.655 -l 0.185 -fingers 6 -ratios {1} -ring 0.175}
    subring_min   {substrate_ring -inner {0 0 0.79 0.79} -width 0.17}
    subring_wide  {substrate_ring -inner {0 0 5 3} -width 0.5}
    subring_pixel {substrate_ring -inner {0 0 14 14} -width 0.34}
    subring_odd   {substrate_ring -inner {0 0 1.235 2.005} -width 0.175}
    nwring_min    {nwell_ring -inner {0 0 0.79 0.79} -width 0.17}
    nwring_wide   {nwell_ring -inner {0 0 5 3} -width 0.5}
    nwring_pixel  {nwell_ring -inner {0 0 14 14} -width 0.34}
    nwring_odd    {nwell_ring -inner {0 0 1.235 2.005} -width 0.175}
}

foreach {cell command} $sweep {
    puts "sweep: drawing $cell"
    set procedure [lindex $command 0]
    if {[catch {prim::$procedure -name $cell -folder $folder {*}[lrange $command 1 end]} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
puts "sweep: [expr {[llength $sweep] / 2}] cells in $folder"
quit -noprompt
