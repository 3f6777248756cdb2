# cp layout: drawn from blocks/cp/cp.spice by lb::draw (tcl/layout_blocks.tcl); see LAYOUT.md.
# Matched groups (interleaved units A B C C B A ..., dummy poly at both ends): the nfet mirror
# (N1, N2, DN) and its cascodes, the pfet mirror (P1, UP) and its cascodes, each steering pair,
# each OTA input pair and mirror load. The vdum reservoir is one lone MIM unit (no array).
source [file join [file dirname [file normalize [info script]]] .. .. tcl layout_blocks.tcl]
lb::draw cp array 0 mim inside wmaxf 7.5 match {
    {XN1 XN2 XDN} {XN1C XN2C XDNC} {XSDO XSDD} {XA1 XA2} {XB3 XB4}
    {XP1 XUP} {XP1C XUPC} {XSUO XSUD} {XA3 XA4} {XB1 XB2}
}
quit -noprompt
