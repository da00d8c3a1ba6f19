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
    pmirror_load  {mirror -device pfet_01v8 -w 2 -l 1 -fingers 2 -ratios {3 1} -ring 0.34 -ring_size {24 6}}
    pmirror_odd   {mirror -device pfet_01v8 -w 0.655 -l 0.185 -fingers 6 -ratios {1} -ring 0.175}
    npair_min     {pair -device nfet_01v8 -w 0.42 -l 0.15 -fingers 4}
    npair_lvt     {pair -device nfet_01v8_lvt -w 1 -l 1 -fingers 4}
    npair_grid    {pair -device nfet_01v8_lvt -w 1 -l 0.5 -fingers 8 -pattern ABBA/BAAB}
    ppair_load    {pair -device pfet_01v8 -w 1 -l 0.5 -fingers 4 -ring 0.34}
    ppair_odd     {pair -device pfet_01v8 -w 0.655 -l 0.185 -fingers 8 -pattern ABBA/BAAB -ring 0.175}
    res_min       {res_array -w 0.35 -l 0.51 -segments 1}
    res_bias      {res_array -w 0.35 -l 17 -segments 8}
    res_wide      {res_array -w 0.69 -l 5 -segments 4}
    res_odd       {res_array -w 1.41 -l 2.345 -segments 3 -dummies 0 -ring 0.175}
    mim_min       {mim_array -w 2 -l 2}
    mim_pixel     {mim_array -w 3.5 -l 3.5}
    mim_hold      {mim_array -w 3.2 -l 3.2 -rows 2 -columns 2}
    mim_matched   {mim_array -w 4 -l 3 -rows 2 -columns 3 -dummies 1}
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
