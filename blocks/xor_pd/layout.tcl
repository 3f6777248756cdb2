# xor_pd layout: drawn from blocks/xor_pd/xor_pd.spice by lb::draw (tcl/layout_blocks.tcl); see LAYOUT.md
source [file join [file dirname [file normalize [info script]]] .. .. tcl layout_blocks.tcl]
lb::draw xor_pd
quit -noprompt
