# Pixel model package index

package ifneeded pixelmodel 1.0 [list source [file join $dir pixelmodel.tcl]]
