# pfd layout: drawn from blocks/pfd/pfd.spice by lb::draw (tcl/layout_blocks.tcl); see LAYOUT.md
source [file join [file dirname [file normalize [info script]]] .. .. tcl layout_blocks.tcl]
lb::draw pfd
quit -noprompt
