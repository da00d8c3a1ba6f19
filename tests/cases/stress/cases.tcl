# Stress finger cases

# Each case is a flat layout and its extraction, one nfet gate 30 by 84 grid steps on a diffusion
# that ends 40 steps before the gate and 30 steps after it. The refused cases change one thing each.
namespace eval stress_cases {
    variable layout_along_x {magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 40 84
rect 70 0 100 84
<< nmos >>
rect 40 0 70 84
<< end >>
}
    variable layout_along_y {magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 84 40
rect 0 70 84 100
<< nmos >>
rect 0 40 84 70
<< end >>
}
    variable extraction_along_x {tech sky130A
scale 1000 1 500000
device msubckt sky130_fd_pr__nfet_01v8 40 0 41 1 l=30 w=84 "VSS" "G" 60 0 "S" 84 0 "D" 84 0
}
    variable extraction_along_y {tech sky130A
scale 1000 1 500000
device msubckt sky130_fd_pr__nfet_01v8 0 40 1 41 l=30 w=84 "VSS" "G" 60 0 "D" 84 0 "S" 84 0
}
}

# Write every case's .mag and .ext into a folder
proc stress_cases::write {folder} {
    variable layout_along_x
    variable layout_along_y
    variable extraction_along_x
    variable extraction_along_y
    set cases [dict create \
        along_x [list $layout_along_x $extraction_along_x] \
        along_y [list $layout_along_y $extraction_along_y] \
        l_shaped [list [string map {"rect 70 0 100 84\n" "rect 70 0 100 84\nrect 100 0 120 40\n"} $layout_along_x] \
            $extraction_along_x] \
        wrong_length [list $layout_along_x [string map {l=30 l=32} $extraction_along_x]] \
        no_gate [list $layout_along_x [string map {" 40 0 41 1 " " 0 0 1 1 "} $extraction_along_x]] \
        garbled_ext [list $layout_along_x "${extraction_along_x}device msubckt \"unclosed\n"] \
        with_subcell [list [string map {"timestamp 0\n" "timestamp 0\nuse along_y along_y_0\ntransform 1 0 0 0 1 0\nbox 0 0 84 100\n"} \
            $layout_along_x] $extraction_along_x] \
        no_transistor [list $layout_along_x [join [lrange [split $extraction_along_x \n] 0 1] \n]\n]]
    dict for {name texts} $cases {
        foreach extension {mag ext} text $texts {
            set channel [open [file join $folder $name.$extension] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
}
