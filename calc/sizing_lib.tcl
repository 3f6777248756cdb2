# calc/sizing_lib.tcl -- sizes the three sentry-ring rivals from one input dict.
#   sizing::inputs      -> the design-choice dict (the ONLY hand-typed numbers)
#   sizing::kit ?root?  -> SKY130 figures read from the kit, each with file:line
#   sizing::all ?inputs? -> dict rival(A|B|C) -> dict of figures (incl. area_mm2)
# Every figure in the report is computed from these; see calc/README.md.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] pll.tcl]
# spec limits (the loop-C search keeps its spur estimate below the spec row's limit)
if {![namespace exists ::spec]} { source [file join [file dirname [file dirname [file normalize [info script]]]] spec spec.tcl] }
package provide sizing 1.0

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable cache {}
}

# ============================================================ DESIGN CHOICES (inputs)
proc sizing::inputs {} {
    # one "key value  # comment" group per line; comments stripped below
    set txt {
    fref        20e6             # reference, Hz
    n           48               # divider
    vdd         1.8              # supply, V
    temp        300.0            # K, for kT
    kvco        191e6            # VCO fine-tune gain at 960 MHz, tt/27/1.80 (band 3, Vcont 1.00 V): vco_csr3 v2, blocks/vco_csr3/NOTES.md "Measured" table (schematic + 10 fF wiring per ring node); one VCO shared by all rivals
    corners {
        tt_27_1.80   191e6 1.00 1.80 1.000   # NOTES.md Measured table: band 3; CP Iup 40.96 uA (blocks/cp/NOTES.md, DC currents) = factor 1
        ss_125_1.71   76e6 0.78 1.71 0.895   # band 5; CP ss 36.65/40.96 uA
        ff_-40_1.89  277e6 1.11 1.89 1.086   # band 2, highest KVCO; CP ff 44.49/40.96 uA
        ss_-40_1.71   70e6 0.73 1.71 0.895   # band 10 (tightest top); CP ss figure applied (ss/-40 not measured)
        ff_125_1.89  242e6 0.72 1.89 1.086   # band 1 (bottom); CP ff figure applied (ff/125 not measured)
        sf_-40_1.71   62e6 0.93 1.71 0.895   # band 9, lowest KVCO; CP ss figure applied (sf not measured)
    }                            # per corner: name, KVCO Hz/V, Vcont at 960 MHz V, VDD V, ICP factor (loop C)
    vco_pole    10e6             # VCO control-path pole, Hz: nb's 5 pF MOS cap MCN on gm(MND), blocks/vco_csr3/NOTES.md "Bias noise and the nb filter" (~10 MHz)
    vco_frac    0.5              # fraction of KVCO behind that pole: the n starvers (nb) set about half of each stage's delay, pb (0.8 pF MIM, no R) the other half
    cp_td_frac  0.5              # loop C sampling delay, x T_REF: the PFD/CP's proportional kick is seen at the next sample (calc/README.md)
    vc_lo       0.5              # valid Vcont range, V
    vc_hi       1.3              # (0.5..1.3 V)
    tune_pct    10.0             # required +- tuning around N*fREF, %
    pvt_spread  0.35             # +- free-running ring frequency spread over sign-off corners
    band_overlap 0.30            # fraction of each band overlapping its neighbour
    l_vco_1m    -95.0            # VCO phase noise dBc/Hz at 1 MHz, 1/f^2 region, ring ~1 mW
    l_pd        -165.0           # XOR/PFD input-referred phase-noise floor, dBc/Hz (thesis XOR -171 at 1 V)
    jit_flo     500e3            # jitter integration low limit = 1/(2 us record), Hz
    jit_fhi     480e6            # high limit = f0/2, Hz
    pm_worst_min 45.0            # PM required at every corner (fast corner binds), deg; all rivals
    pm_sens_frac 1.0             # sensitivity: PM also printed with this fraction of KVCO behind vco_pole
    bw_min      2e6              # spec: closed-loop bandwidth, Hz
    bw_margin   1.05             # worst-corner bandwidth must exceed bw_min by this factor
    pm_tol      1.0              # when no design reaches pm_worst_min: designs within this many deg of the best worst-corner PM tie
    bw_tol      0.02             # when no design reaches bw_min*bw_margin: designs within this fraction of the best worst-corner f_bw tie
    spur_margin_db 10.0          # designs must estimate this far below the spec's spur limit (loop C search)
    mssf_c1_over_c2 16           # thesis: C1 10..20 x C2
    ktc_jitter_max 0.5e-12       # C2 chosen smallest with kT/C jitter below this, s
    c2_units    {1 2 4 8}        # loop A C2 candidates, in MIM units of the mssf array
    tau_grid    {2e-9 3e-9 4e-9 5e-9 6e-9 8e-9 10e-9 12e-9 16e-9 20e-9 25e-9 30e-9 40e-9}
    cb_units    16               # loop B single hold capacitor, MIM units of the ssf array (4.0 pF)
    unit_mssf   15.62            # MIM unit cell side, um: blocks/mssf/mssf.spice (0.4998 pF)
    unit_ssf    11.0             # blocks/ssf/ssf.spice (0.2504 pF)
    unit_rcf    11.1             # blocks/rcfilt/rcfilt.spice (0.2549 pF)
    r1_segments 4                # R1 drawn as this many equal res_high_po_0p69 segments (blocks/rcfilt/rcfilt.spice)
    tau_grid_b  {5e-9 10e-9 20e-9 50e-9 100e-9 200e-9 500e-9 1e-6 2e-6}  # loop B R_on*C candidates
    settle_ntau 7.0              # switch settling: n_tau time constants within the window
    settle_frac 0.5              # window = this fraction of T/2 (non-overlap, edges)
    lsw         0.15e-6          # switch L (nfet_01v8 minimum), m
    wp_over_wn  2.0              # transmission-gate PMOS/NMOS width ratio
    mob_derate  0.5              # effective/low-field mobility (vertical field, velocity sat.)
    vtp         0.6              # |Vtp| effective, V (pfet bin vth0 is not the effective Vt)
    wmin_sw     0.42e-6          # minimum switch width, m
    cds_off_per_w 0.1e-9         # off-switch drain-source coupling, F/m (0.1 fF/um)
    inj_resid   0.2              # uncancelled fraction of half the NMOS channel charge (TG)
    cp_icp      40e-6            # charge-pump current, A: the CP block as designed and measured (blocks/cp/NOTES.md, 41 uA)
    cp_c1_units {4 6 8 10 12 14 16 20 24 28 32 40 48}  # loop C search: C1, C2 in rcfilt MIM units, R1 on a log grid
    cp_c2_units {1 2 3 4}
    cp_r1_grid  {10e3 400e3 48}  # R1 lo, hi, points (log)
    cp_q_meas   2.85e-15         # largest CP charge excursion within a locked cycle, C: blocks/cp/NOTES.md block bench (ss, 1.3 V, peak+)
    cp_mismatch 0.05             # UP/DN current mismatch
    cp_ton      200e-12          # PFD reset (both-on) pulse, s
    cp_leak     1e-9             # leakage at Vcont, A
    cp_vov      0.2              # CP current-source overdrive, V (noise)
    cp_gamma    1.0              # channel-noise factor
    cp_bias_factor 2.0           # CP static current = factor x ICP (mirrors, both branches)
    res_w       0.69e-6          # res_high_po width used, m (kit model sky130_fd_pr__res_high_po_0p69)
    res_space   1.4e-6           # resistor stripe pitch allowance beyond width, m
    cap_overhead 1.3             # capacitor layout overhead factor (spacing, routing, guard)
    p_vco       1.0e-3           # W
    p_div       0.15e-3          # /48 divider, W
    p_xor       0.10e-3          # XOR PD at 1.8 V (thesis 86 uW at 1 V), W
    p_sw_drive  0.05e-3          # non-overlap clock + switch drivers
    p_pfd       0.08e-3          # PFD, W
    a_vco       0.004e-6         # VCO active area incl. band switches (m2) = 0.004 mm2
    a_xor       0.0003e-6        # XOR, m2
    a_sw        0.0005e-6        # switches + non-overlap generator
    a_pfdcp     0.0015e-6        # PFD + CP, m2
    lock_step   0.05             # reference frequency step (spec: 5 %)
    lock_ftol   1e-3             # lock: divided frequency within 0.1 %
    lock_ptol_deg 1.0            # and phase error within 1 deg of its final value
    }
    regsub -all -line {#.*$} $txt {} txt
    return [dict create {*}$txt]
}

# ============================================================ kit figures
proc sizing::_grab {file pattern} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set i 0
    foreach l $lines {
        incr i
        if {[regexp $pattern $l -> v]} { return [list $v "$file:$i"] }
    }
    error "sizing: pattern '$pattern' not found in $file"
}
proc sizing::kit {{root ""}} {
    variable cache
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)]} { error "sizing::kit: PDK_ROOT is not set" }
        set root $::env(PDK_ROOT)/sky130A
    }
    if {[dict exists $cache $root]} { return [dict get $cache $root] }
    set tech $root/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
    set mim  $root/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice
    set res  $root/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_0p69.model.spice
    set nf   $root/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice
    set pf   $root/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8__tt.pm3.spice
    set k {}
    foreach {key file pat scale} [list \
        camimc $tech {camimc\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1e12 \
        cpmimc $tech {cpmimc\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1e6 \
        carea_formula $mim {(carea\s*=.*)$} "" \
        res_w  $res  {\.param\s+w\s*=\s*([0-9.]+)} 1e-6 \
        rsheet $res  {rsheet\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1e6 \
        rcon   $res  {rcon\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1 \
        head_len $res {\(l\+2\*([0-9.]+)\)} 1e-6 \
        toxe_n $nf {toxe\s*=\s*\{([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1 \
        vth0_n $nf {vth0\s*=\s*\{([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1 \
        u0_n   $nf {^\+\s*u0\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1 \
        u0_p   $pf {^\+\s*u0\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)} 1 ] {
        lassign [_grab $file $pat] v where
        if {$scale ne ""} { set v [expr {$v*$scale}] }
        dict set k $key $v
        dict set k cite_$key $where
    }
    # camimc F/um^2 -> F/m^2 (x1e12); cpmimc F/um -> F/m (x1e6); rsheet ohm/um -> ohm/m
    dict set k cox_n [expr {3.9*8.854187817e-12/[dict get $k toxe_n]}]
    dict set cache $root $k
    return $k
}

# ============================================================ helpers
# worst-case (max over Vcont) TG on-resistance for W/L = 1
proc sizing::ron_unit {in kit} {
    set kn [expr {[dict get $kit u0_n]*[dict get $kit cox_n]*[dict get $in mob_derate]}]
    set kp [expr {[dict get $kit u0_p]*[dict get $kit cox_n]*[dict get $in mob_derate]}]
    set vdd [dict get $in vdd]; set vtn [dict get $kit vth0_n]; set vtp [dict get $in vtp]
    set worst 0.0
    for {set i 0} {$i <= 40} {incr i} {
        set v [expr {[dict get $in vc_lo] + $i*([dict get $in vc_hi]-[dict get $in vc_lo])/40.0}]
        set g [expr {$kn*max(0.0,$vdd-$v-$vtn) + $kp*[dict get $in wp_over_wn]*max(0.0,$v-$vtp)}]
        set r [expr {1.0/$g}]
        if {$r > $worst} { set worst $r }
    }
    dict create ron_unit $worst kn_eff $kn kp_eff $kp
}
proc sizing::switch_for {ron in kit} {
    set ru [dict get [ron_unit $in $kit] ron_unit]
    set wl [expr {$ru/$ron}]
    set w [expr {max([dict get $in wmin_sw], $wl*[dict get $in lsw])}]
    dict create ron_target $ron wl [expr {$w/[dict get $in lsw]}] wn $w wp [expr {$w*[dict get $in wp_over_wn]}] \
        l [dict get $in lsw] ron [expr {$ru*[dict get $in lsw]/$w}]
}
# square MIM capacitor of value c: side a with ca a^2 + 4 cp a = c
proc sizing::cap_area {c in kit} {
    set ca [dict get $kit camimc]; set cp [dict get $kit cpmimc]
    set a [expr {(-4*$cp + sqrt(16*$cp*$cp + 4*$ca*$c))/(2*$ca)}]
    expr {$a*$a*[dict get $in cap_overhead]}
}
proc sizing::res_geom {r in kit} {
    set len [expr {($r - [dict get $kit rcon])/[dict get $kit rsheet]}]
    set area [expr {($len + 2*[dict get $kit head_len])*([dict get $kit res_w] + [dict get $in res_space])}]
    dict create len $len area $area
}
proc sizing::bands {kvco in} {
    set f0 [expr {[dict get $in n]*[dict get $in fref]}]
    set t [expr {[dict get $in tune_pct]/100.0}]; set s [dict get $in pvt_spread]
    set flo [expr {$f0*(1-$t)/(1+$s)}]; set fhi [expr {$f0*(1+$t)/(1-$s)}]
    set span [expr {$fhi-$flo}]
    set brange [expr {$kvco*([dict get $in vc_hi]-[dict get $in vc_lo])}]
    set nb [expr {int(ceil($span/($brange*(1-[dict get $in band_overlap]))))}]
    dict create f_need_lo $flo f_need_hi $fhi span $span band_range $brange n_bands $nb
}
proc sizing::kpd_range {vdd tau fref in} {
    set kmin 1e99; set kmax 0; set T [expr {1.0/$fref}]
    for {set i 0} {$i <= 16} {incr i} {
        set v [expr {[dict get $in vc_lo] + $i*([dict get $in vc_hi]-[dict get $in vc_lo])/16.0}]
        set k [dict get [pll::kpd_mssf $vdd $tau $T $v] kpd]
        set kmin [expr {min($kmin,$k)}]; set kmax [expr {max($kmax,$k)}]
    }
    set vmid [expr {0.5*([dict get $in vc_lo]+[dict get $in vc_hi])}]
    dict create kmin $kmin kmax $kmax knom [dict get [pll::kpd_mssf $vdd $tau $T $vmid] kpd] vmid $vmid
}
# spur (dBc) of a Vcont harmonic of amplitude vk at k*fREF (narrow-band FM)
proc sizing::spur_db {kvco vk k fref} {
    if {$vk <= 0} { return -300.0 }
    expr {20*log10($kvco*$vk/(2.0*$k*$fref))}
}
# integrate one-sided S_phi(f) [cmd f] over log grid -> rad^2
proc sizing::integrate {cmd flo fhi} {
    set n [expr {int(100*log10($fhi/$flo))}]
    set s 0.0; set fp $flo; set yp [{*}$cmd $flo]
    for {set i 1} {$i <= $n} {incr i} {
        set f [expr {$flo*pow($fhi/$flo,double($i)/$n)}]
        set y [{*}$cmd $f]
        set s [expr {$s + 0.5*($y+$yp)*($f-$fp)}]
        set fp $f; set yp $y
    }
    return $s
}

# unit MIM cell of side a (um): camimc a^2 + cpmimc 4a (the blocks' arrays: blocks/*/ *.spice headers)
proc sizing::unit_cap {side kit} {
    expr {[dict get $kit camimc]*$side*$side*1e-12 + [dict get $kit cpmimc]*4.0*$side*1e-6}
}

# ============================================================ corners and extra loop terms
# the measured VCO corners (input "corners"): list of dicts name kvco vcont vdd icp_f
proc sizing::corners {in} {
    set l {}
    foreach {name kv vc vdd fi} [dict get $in corners] {
        lappend l [dict create name $name kvco $kv vcont $vc vdd $vdd icp_f $fi]
    }
    return $l
}
proc sizing::kvco_ext {in which} {
    set v [lmap c [corners $in] {dict get $c kvco}]
    expr {$which eq "max" ? [tcl::mathfunc::max {*}$v] : [tcl::mathfunc::min {*}$v]}
}
# extra loop terms (pll::_Gx): VCO control-path pole on a fraction of KVCO; td for loop C
proc sizing::xloop {in which {frac ""}} {
    if {$frac eq ""} { set frac [dict get $in vco_frac] }
    set x [dict create vco_pole [dict get $in vco_pole] vco_frac $frac]
    if {$which eq "C"} { dict set x td [expr {[dict get $in cp_td_frac]/[dict get $in fref]}] }
    return $x
}
# f_UGB and PM of a loop gain whose |G| falls monotonically over 1 kHz .. fhi (type II; type I below
# fREF): 48 bisections in log f. Used by the searches; the reported figures use pll::loop_eval.
proc sizing::pm_fast {G P {fhi 1e9}} {
    set lo 1e3; set hi $fhi
    if {[pll::_absG $G $lo] < 1.0 || [pll::_absG $G $hi] > 1.0} { return [list "" -999.0] }
    for {set k 0} {$k < 48} {incr k} {
        set m [expr {sqrt($lo*$hi)}]
        if {[pll::_absG $G $m] > 1.0} { set lo $m } else { set hi $m }
    }
    set f [expr {sqrt($lo*$hi)}]
    list $f [expr {180.0 + [pll::deg [{*}$P $f]]}]
}
# worst (lowest) value of key over a per-corner dict; "" counts as the worst
proc sizing::worst_of {per key} {
    set w 1e99; set wc ""
    dict for {c d} $per {
        set v [dict get $d $key]
        if {$v eq ""} { set v -1e99 }
        if {$v < $w} { set w $v; set wc $c }
    }
    list $w $wc
}
# Choice among candidates (dicts with worst_pm, worst_bw, score; lower score preferred):
# those with worst PM >= pm_worst_min (if none: those within pm_tol of the highest worst PM); of
# these, the ones whose worst-corner f_bw reaches bw_min*bw_margin if any, else the ones within
# bw_tol of the best worst-corner f_bw; then the lowest score. Adds pm_met, bw_met.
proc sizing::pick {in cands} {
    set pmmin [dict get $in pm_worst_min]; set bwreq [expr {[dict get $in bw_min]*[dict get $in bw_margin]}]
    set ok [lmap c $cands {expr {[dict get $c worst_pm] >= $pmmin ? $c : [continue]}}]
    set pmm 1
    if {![llength $ok]} {
        set top [tcl::mathfunc::max {*}[lmap c $cands {dict get $c worst_pm}]]
        set ok [lmap c $cands {expr {[dict get $c worst_pm] >= $top - [dict get $in pm_tol] ? $c : [continue]}}]
        set pmm 0
    }
    set met [lmap c $ok {expr {[dict get $c worst_bw] >= $bwreq ? $c : [continue]}}]
    if {[llength $met]} { set pool $met; set bwm 1 } else {
        set top [tcl::mathfunc::max {*}[lmap c $ok {dict get $c worst_bw}]]
        set pool [lmap c $ok {expr {[dict get $c worst_bw] >= (1-[dict get $in bw_tol])*$top ? $c : [continue]}}]
        set bwm 0
    }
    set best [lindex [lsort -command {apply {{a b} {expr {[dict get $a score] < [dict get $b score] ? -1 : ([dict get $a score] > [dict get $b score] ? 1 : 0)}}}} $pool] 0]
    dict merge $best [dict create pm_met $pmm bw_met $bwm]
}

# ============================================================ loop A/B (type I) at the corners
# per corner: KPD from eq. 3.5 at that corner's Vcont and VDD, the measured KVCO, the VCO pole
proc sizing::sampled_corners {in tau c1 c2 {what {f_bw f_ugb f_nvco pm peaking_db}} {frac ""}} {
    set fref [dict get $in fref]; set T [expr {1.0/$fref}]; set n [dict get $in n]
    set x [xloop $in AB $frac]
    set per {}
    foreach c [corners $in] {
        set kpd [dict get [pll::kpd_mssf [dict get $c vdd] $tau $T [dict get $c vcont]] kpd]
        set d [pll::sampled_loop $kpd [dict get $c kvco] $n $c1 $c2 $fref $tau $what $x]
        dict set per [dict get $c name] [dict merge $d [dict create kpd $kpd kvco [dict get $c kvco] vcont [dict get $c vcont]]]
    }
    set r [dict create per $per]
    if {"pm" in $what}   { lassign [worst_of $per pm] w wc;   dict set r worst_pm $w; dict set r pm_corner $wc }
    if {"f_bw" in $what} { lassign [worst_of $per f_bw] w wc; dict set r worst_bw $w; dict set r bw_corner $wc }
    return $r
}
# KVCO at which the corner `cname` reaches `tgt` on `key` (f_bw or pm) with the same KPD and filter,
# bisected over [lo, hi] x its measured KVCO; the measured KVCO itself when it already does, "" if
# the bracket holds no solution
proc sizing::_kvco_for_sampled {in tau c1 c2 cname key tgt lo hi} {
    set fref [dict get $in fref]; set T [expr {1.0/$fref}]; set n [dict get $in n]
    set x [xloop $in AB]
    foreach c [corners $in] { if {[dict get $c name] eq $cname} break }
    set kpd [dict get [pll::kpd_mssf [dict get $c vdd] $tau $T [dict get $c vcont]] kpd]
    set cmd [list apply {{kpd n c1 c2 fref tau x key kv} {
        dict get [pll::sampled_loop $kpd $kv $n $c1 $c2 $fref $tau $key $x] $key }} $kpd $n $c1 $c2 $fref $tau $x $key]
    set kv0 [dict get $c kvco]
    if {[{*}$cmd $kv0] >= $tgt} { return $kv0 }
    if {[catch {pll::bisect $cmd $tgt [expr {$lo*$kv0}] [expr {$hi*$kv0}] 40} kv]} { return "" }
    return $kv
}
# KVCO that the corner `cname` would need for f_bw = bw_min*bw_margin with the same KPD and filter
proc sizing::kvco_needed_sampled {in tau c1 c2 cname} {
    _kvco_for_sampled $in $tau $c1 $c2 $cname f_bw [expr {[dict get $in bw_min]*[dict get $in bw_margin]}] 1 20
}
# highest KVCO at which the corner `cname` keeps PM >= pm_worst_min with the same KPD and filter
# ("" when even a vanishing KVCO would not: cannot happen for these loops, PM -> 90 deg)
proc sizing::kvco_allowed_sampled {in tau c1 c2 cname} {
    _kvco_for_sampled $in $tau $c1 $c2 $cname pm [dict get $in pm_worst_min] 0.02 1
}
proc sizing::search_sampled {in c1 c2 grid {scorecmd ""}} {
    set cands {}
    foreach tau $grid {
        set e [sampled_corners $in $tau $c1 $c2 {f_bw pm}]
        set score [expr {$scorecmd eq "" ? -[dict get $e worst_pm] : [{*}$scorecmd $tau]}]
        lappend cands [dict create tau $tau worst_pm [dict get $e worst_pm] worst_bw [dict get $e worst_bw] score $score]
    }
    set best [pick $in $cands]; dict set best cands $cands
    return $best
}
# KPD over the valid Vcont window at VDD = vdd (report)
proc sizing::kpd_window {in tau} {
    set kr [kpd_range [dict get $in vdd] $tau [dict get $in fref] $in]
    set T [expr {1.0/[dict get $in fref]}]
    foreach c [corners $in] { dict set kr corner [dict get $c name] [dict get [pll::kpd_mssf [dict get $c vdd] $tau $T [dict get $c vcont]] kpd] }
    set c0 [lindex [corners $in] 0]
    dict set kr knom [dict get [pll::kpd_mssf [dict get $c0 vdd] $tau $T [dict get $c0 vcont]] kpd]
    dict set kr vmid [dict get $c0 vcont]
    return $kr
}
# the chosen sampled design at every corner, the VCO-pole sensitivity, the needed KVCO
proc sizing::sampled_report {in tau c1 c2} {
    set e [sampled_corners $in $tau $c1 $c2]
    set s [sampled_corners $in $tau $c1 $c2 pm [dict get $in pm_sens_frac]]
    dict set e sens_pm [dict get $s worst_pm]; dict set e sens_pm_corner [dict get $s pm_corner]
    dict set e kvco_needed [kvco_needed_sampled $in $tau $c1 $c2 [dict get $e bw_corner]]
    dict set e kvco_allowed [kvco_allowed_sampled $in $tau $c1 $c2 [dict get $e pm_corner]]
    return $e
}

# ============================================================ rivals
proc sizing::rival_A {in kit} {
    set fref [dict get $in fref]; set T [expr {1.0/$fref}]; set n [dict get $in n]
    set r [oneshot A]
    set u [unit_cap [dict get $in unit_mssf] $kit]
    # C2 from kT/C: the smallest unit count whose kT/C jitter is within the limit
    set ratio [dict get $in mssf_c1_over_c2]
    foreach nu [dict get $in c2_units] {
        set c2 [expr {$nu*$u}]; set c1 [expr {$ratio*$c2}]
        set d [search_sampled $in $c1 $c2 [dict get $in tau_grid]]
        set tau [dict get $d tau]
        dict set d kvco [dict get $in kvco]
        dict set d kpd [kpd_window $in $tau]
        set fig [loop_figures A $in $d $c1 $c2]
        if {[dict get $fig jit_ktc] <= [dict get $in ktc_jitter_max]} break
    }
    set ev [sampled_report $in $tau $c1 $c2]
    dict set d worst_pm [dict get $ev worst_pm]; dict set d worst_bw [dict get $ev worst_bw]
    set s1 [switch_for [expr {$tau/$c1}] $in $kit]
    set win [expr {$T/2*[dict get $in settle_frac]}]
    set s2 [switch_for [expr {$win/([dict get $in settle_ntau]*$c2)}] $in $kit]
    # ripple: VA swing couples through S2's off capacitance; TG injection residual
    set vapp 0.0
    for {set i 0} {$i <= 16} {incr i} {
        set v [expr {[dict get $in vc_lo] + $i*([dict get $in vc_hi]-[dict get $in vc_lo])/16.0}]
        set dphi [dict get [pll::kpd_mssf [dict get $in vdd] $tau $T $v] dphi]
        set vmin [expr {$v*exp(-($T/2 - $dphi*$T/(2*acos(-1)))/$tau)}]
        set vapp [expr {max($vapp, $v-$vmin)}]
    }
    set cds [expr {[dict get $in cds_off_per_w]*([dict get $s2 wn]+[dict get $s2 wp])}]
    set d_ft [expr {$vapp*$cds/($c2+$cds)}]
    set vov [expr {[dict get $in vdd]-[dict get $in vc_lo]-[dict get $kit vth0_n]}]
    set qch [expr {[dict get $kit cox_n]*[dict get $s2 wn]*[dict get $s2 l]*$vov}]
    set d_inj [expr {[dict get $in inj_resid]*0.5*$qch/$c2}]
    set delta [expr {$d_ft + $d_inj}]
    set v1 [expr {2.0*$delta/acos(-1)}]
    dict set r spur_dbc [spur_db [kvco_ext $in max] $v1 1 $fref]
    dict set r ripple [dict create va_pp $vapp cds_off $cds d_feedthrough $d_ft d_injection $d_inj v_fund $v1]
    set area_c [expr {[cap_area $c1 $in $kit] + [cap_area $c2 $in $kit]}]
    set act [expr {[dict get $in a_vco]+[dict get $in a_xor]+[dict get $in a_sw]}]
    dict set r area_cap_mm2 [expr {$area_c*1e6}]
    dict set r area_res_mm2 0.0
    dict set r area_act_mm2 [expr {$act*1e6}]
    dict set r area_mm2 [expr {($area_c+$act)*1e6}]
    dict set r power [expr {[dict get $in p_vco]+[dict get $in p_div]+[dict get $in p_xor]+[dict get $in p_sw_drive]}]
    dict set r c1 $c1; dict set r c2 $c2; dict set r s1 $s1; dict set r s2 $s2
    dict set r unit $u; dict set r n_c1 [expr {round($c1/$u)}]; dict set r n_c2 [expr {round($c2/$u)}]
    dict set r corners $ev
    dict set r capture [pll::capture $n $fref]
    return [dict merge $r $d $fig [dict create bands [bands [dict get $in kvco] $in]]]
}

# Loop B Vcont ripple (Fig. 3.3b, docs/refs/000_60f8d9d665645b71.txt:475-489): S0 is on
# for T/2 and Vcont = C follows VX through R_on: it discharges toward 0 for
# T/2 - dphi T/2pi, charges toward VDD for dphi T/2pi, then is held. Harmonics
# k = 1..4 of that periodic waveform -> FM sidebands at KVCO kv. Returns worst over Vcont.
proc sizing::spur_B {in tau kv {M 2000} {nv 8}} {
    set fref [dict get $in fref]; set T [expr {1.0/$fref}]; set pi [expr {acos(-1)}]
    set vdd [dict get $in vdd]
    set worst -300.0; set harm {}
    for {set i 0} {$i <= $nv} {incr i} {
        set v [expr {[dict get $in vc_lo] + $i*([dict get $in vc_hi]-[dict get $in vc_lo])/double($nv)}]
        set dphi [dict get [pll::kpd_mssf $vdd $tau $T $v] dphi]
        set t1 [expr {$T/2 - $dphi*$T/(2*$pi)}]
        set vm [expr {$v*exp(-$t1/$tau)}]
        set w {}
        for {set j 0} {$j < $M} {incr j} {
            set t [expr {$j*$T/$M}]
            if {$t < $t1} { lappend w [expr {$v*exp(-$t/$tau)}]
            } elseif {$t < $T/2} { lappend w [expr {$vdd + ($vm-$vdd)*exp(-($t-$t1)/$tau)}]
            } else { lappend w $v }
        }
        foreach k {1 2 3 4} {
            set re 0.0; set im 0.0; set j 0
            foreach x $w { set ph [expr {2*$pi*$k*$j/$M}]; set re [expr {$re+$x*cos($ph)}]; set im [expr {$im-$x*sin($ph)}]; incr j }
            set amp [expr {2.0*hypot($re,$im)/$M}]
            set sp [spur_db $kv $amp $k $fref]
            if {$sp > $worst} { set worst $sp; set harm [dict create vcont $v k $k amp $amp vpp [expr {$v-$vm}]] }
        }
    }
    dict set harm spur_dbc $worst
    return $harm
}

# Loop B design: the tau (S0 width) chosen by sizing::pick with the spur as the tie-break score.
proc sizing::rival_B {in kit} {
    set fref [dict get $in fref]; set T [expr {1.0/$fref}]; set n [dict get $in n]
    set r [oneshot B]
    set u [unit_cap [dict get $in unit_ssf] $kit]
    set cb [expr {[dict get $in cb_units]*$u}]
    set kvmax [kvco_ext $in max]
    set d [search_sampled $in $cb 0.0 [dict get $in tau_grid_b] \
               [list apply {{in kv tau} { dict get [sizing::spur_B $in $tau $kv 256 4] spur_dbc }} $in $kvmax]]
    set tau [dict get $d tau]
    dict set d kvco [dict get $in kvco]
    dict set d kpd [kpd_window $in $tau]
    set fig [loop_figures B $in $d $cb 0.0]
    set ev [sampled_report $in $tau $cb 0.0]
    dict set d worst_pm [dict get $ev worst_pm]; dict set d worst_bw [dict get $ev worst_bw]
    set s0 [switch_for [expr {$tau/$cb}] $in $kit]
    set rip [spur_B $in $tau $kvmax]
    dict set r spur_dbc [dict get $rip spur_dbc]
    dict set r ripple $rip
    set area_c [cap_area $cb $in $kit]
    set act [expr {[dict get $in a_vco]+[dict get $in a_xor]+[dict get $in a_sw]}]
    dict set r area_cap_mm2 [expr {$area_c*1e6}]
    dict set r area_res_mm2 0.0
    dict set r area_act_mm2 [expr {$act*1e6}]
    dict set r area_mm2 [expr {($area_c+$act)*1e6}]
    dict set r power [expr {[dict get $in p_vco]+[dict get $in p_div]+[dict get $in p_xor]+[dict get $in p_sw_drive]}]
    dict set r c1 $cb; dict set r c2 0.0; dict set r s0 $s0
    dict set r unit $u; dict set r n_c1 [dict get $in cb_units]
    dict set r corners $ev
    return [dict merge $r $d $fig [dict create bands [bands [dict get $in kvco] $in]]]
}

# ============================================================ loop C (type II) at the corners
proc sizing::cp_G {in icp kv r1 c1 c2 {frac ""}} {
    set pi [expr {acos(-1)}]; set n [dict get $in n]; set x [xloop $in C $frac]
    set a [list $icp [expr {2*$pi*$kv}] $n $r1 $c1 $c2]
    list [list pll::_Gx $x [list pll::_G2 {*}$a]] [list pll::_Px $x [list pll::_P2 {*}$a]]
}
# loop C spur: leakage impulse train (2 I_leak per harmonic) + a charge doublet q over the reset
# pulse, q = the larger of the mismatch model and the measured CP excursion, through |Z(j k wREF)|
proc sizing::cp_spur {in icp r1 c1 c2} {
    set fref [dict get $in fref]; set pi [expr {acos(-1)}]
    set q [expr {max([dict get $in cp_mismatch]*$icp*[dict get $in cp_ton], [dict get $in cp_q_meas])}]
    set worst -300.0
    foreach k {1 2 3 4} {
        set w [expr {2*$pi*$k*$fref}]
        set zm [pll::c::abs [pll::_Zf $r1 $c1 $c2 $w]]
        set ik [expr {2*[dict get $in cp_leak] + 2*$q*$fref*2*abs(sin($w*[dict get $in cp_ton]/2))}]
        set sp [spur_db [kvco_ext $in max] [expr {$ik*$zm}] $k $fref]
        if {$sp > $worst} { set worst $sp }
    }
    list $worst $q
}
# every corner: numerical figures with the VCO pole and the sampling delay; Gardner's stability
# ratio wn^2 / (wREF^2 / (pi (R1 C1 wREF + pi))) (Gardner 1980, C2 neglected; < 1 is stable)
proc sizing::cp_corners {in icp r1 c1 c2 {what {f_bw f_ugb f_nvco pm peaking_db}} {frac ""}} {
    set pi [expr {acos(-1)}]; set wr [expr {2*$pi*[dict get $in fref]}]; set n [dict get $in n]
    set per {}
    foreach c [corners $in] {
        set i [expr {$icp*[dict get $c icp_f]}]; set kv [dict get $c kvco]
        lassign [cp_G $in $i $kv $r1 $c1 $c2 $frac] G P
        set d [pll::loop_eval $G $P $what]
        # cross-check: the exact impulse-sampled loop (no delay term; pll::impulse_pm)
        if {"pm" in $what} {
            set G0 [list pll::_Gx [xloop $in AB $frac] [list pll::_G2 $i [expr {2*$pi*$kv}] $n $r1 $c1 $c2]]
            lassign [pll::impulse_pm $G0 [dict get $in fref]] fc pm0
            dict set d f_c_sampled $fc; dict set d pm_sampled $pm0
        }
        set wn2 [expr {$i*2*$pi*$kv/(2*$pi*$n*$c1)}]
        dict set d gardner [expr {$wn2/($wr*$wr/($pi*($r1*$c1*$wr + $pi)))}]
        dict set d kvco $kv; dict set d icp $i
        dict set per [dict get $c name] $d
    }
    set r [dict create per $per]
    if {"pm" in $what}   { lassign [worst_of $per pm] w wc;   dict set r worst_pm $w; dict set r pm_corner $wc }
    if {"f_bw" in $what} { lassign [worst_of $per f_bw] w wc; dict set r worst_bw $w; dict set r bw_corner $wc }
    return $r
}
# Search: C1, C2 in rcfilt MIM units; for each pair the largest R1 on the log grid at which every
# corner keeps PM >= pm_worst_min (larger R1 = wider loop) and the spur estimate is spur_margin_db
# below the spec limit; among those, sizing::pick with the capacitor + resistor area as the score.
proc sizing::search_cp {in kit} {
    set icp [dict get $in cp_icp]; set u [unit_cap [dict get $in unit_rcf] $kit]
    set pmmin [dict get $in pm_worst_min]
    set spmax [expr {[dict get [spec::row spur] limit] - [dict get $in spur_margin_db]}]
    lassign [dict get $in cp_r1_grid] rlo rhi np
    set cs [corners $in]
    # corners ordered fast first (highest ICP x KVCO): the cheapest rejection
    set cs [lsort -command {apply {{a b} {
        set ka [expr {[dict get $a kvco]*[dict get $a icp_f]}]; set kb [expr {[dict get $b kvco]*[dict get $b icp_f]}]
        expr {$ka > $kb ? -1 : ($ka < $kb ? 1 : 0)} }}} $cs]
    set slow [lindex $cs end]
    set cands {}
    foreach n2 [dict get $in cp_c2_units] {
        foreach n1 [dict get $in cp_c1_units] {
            set c1 [expr {$n1*$u}]; set c2 [expr {$n2*$u}]
            for {set i [expr {$np-1}]} {$i >= 0} {incr i -1} {
                set r1 [expr {$rlo*pow($rhi/$rlo, double($i)/($np-1))}]
                set pmw 1e9; set stop 0
                foreach c $cs {
                    lassign [cp_G $in [expr {$icp*[dict get $c icp_f]}] [dict get $c kvco] $r1 $c1 $c2] G P
                    set pm [lindex [pm_fast $G $P] 1]
                    set pmw [expr {min($pmw,$pm)}]
                    if {$pm < $pmmin} break
                }
                if {$pmw < $pmmin} {
                    # failing at a slower corner than the fastest: a smaller R1 only lowers its PM further
                    if {[dict get $c name] ne [dict get [lindex $cs 0] name]} break
                    continue
                }
                if {[lindex [cp_spur $in $icp $r1 $c1 $c2] 0] > $spmax} break
                lassign [cp_G $in [expr {$icp*[dict get $slow icp_f]}] [dict get $slow kvco] $r1 $c1 $c2] G P
                set bw [dict get [pll::loop_eval $G $P f_bw] f_bw]
                set area [expr {[cap_area $c1 $in $kit]+[cap_area $c2 $in $kit]+[dict get [res_geom $r1 $in $kit] area]}]
                lappend cands [dict create n1 $n1 n2 $n2 c1 $c1 c2 $c2 r1 $r1 worst_pm $pmw worst_bw $bw score $area]
                break
            }
        }
    }
    if {![llength $cands]} { error "sizing: no loop-C design keeps PM >= $pmmin at every corner" }
    set best [pick $in $cands]; dict set best cands $cands
    return $best
}
# KVCO the slow corner would need for f_bw = bw_min*bw_margin with the chosen filter
proc sizing::kvco_needed_cp {in icp r1 c1 c2 cname} {
    foreach c [corners $in] { if {[dict get $c name] eq $cname} break }
    set i [expr {$icp*[dict get $c icp_f]}]
    set cmd [list apply {{in i r1 c1 c2 kv} {
        lassign [sizing::cp_G $in $i $kv $r1 $c1 $c2] G P
        dict get [pll::loop_eval $G $P f_bw] f_bw }} $in $i $r1 $c1 $c2]
    set tgt [expr {[dict get $in bw_min]*[dict get $in bw_margin]}]
    if {[{*}$cmd [dict get $c kvco]] >= $tgt} { return [dict get $c kvco] }
    if {[catch {pll::bisect $cmd $tgt [dict get $c kvco] [expr {20*[dict get $c kvco]}] 40} kv]} { return "" }
    return $kv
}

proc sizing::rival_C {in kit} {
    set fref [dict get $in fref]; set n [dict get $in n]; set pi [expr {acos(-1)}]; set T [expr {1.0/$fref}]
    set r [oneshot C]
    set icp [dict get $in cp_icp]; set kv [dict get $in kvco]
    set best [search_cp $in $kit]
    set c1 [dict get $best c1]; set c2 [dict get $best c2]; set r1 [dict get $best r1]
    set ev [cp_corners $in $icp $r1 $c1 $c2]
    set s [cp_corners $in $icp $r1 $c1 $c2 pm [dict get $in pm_sens_frac]]
    dict set ev sens_pm [dict get $s worst_pm]; dict set ev sens_pm_corner [dict get $s pm_corner]
    dict set ev kvco_needed [kvco_needed_cp $in $icp $r1 $c1 $c2 [dict get $ev bw_corner]]
    set gw 0.0; dict for {cn cd} [dict get $ev per] { set gw [expr {max($gw, [dict get $cd gardner])}] }
    dict set ev gardner_max $gw
    set nom [pll::type2 $icp $kv $n $r1 $c1 $c2 [xloop $in C]]
    set wn [dict get $nom wn]
    set d [dict create kvco $kv icp $icp r1 $r1 wn_design $wn worst_pm [dict get $ev worst_pm] \
               worst_bw [dict get $ev worst_bw] rel25 [pll::rel25 $wn] pm_met [dict get $best pm_met] bw_met [dict get $best bw_met] \
               cands [dict get $best cands]]
    set fig [loop_figures C $in [dict merge $d [dict create nom $nom]] $c1 $c2]
    lassign [cp_spur $in $icp $r1 $c1 $c2] sp q
    dict set r spur_dbc $sp
    # ripple per reference period: the charge q lands on C2 (R1 C2 >> the pulse), then shares into C1
    set tau3 [expr {$r1*$c1*$c2/($c1+$c2)}]
    dict set r ripple [dict create q $q dv [expr {$q/$c2}] df [expr {[kvco_ext $in max]*$q/$c2}] tau3 $tau3 \
        dv_end [expr {$q/$c2*($c2/($c1+$c2) + $c1/($c1+$c2)*exp(-$T/$tau3))}] \
        dv_model [expr {[dict get $in cp_mismatch]*$icp*[dict get $in cp_ton]/$c2}]]
    set area_c [expr {[cap_area $c1 $in $kit]+[cap_area $c2 $in $kit]}]
    set rg [res_geom $r1 $in $kit]
    set ns [dict get $in r1_segments]
    set act [expr {[dict get $in a_vco]+[dict get $in a_pfdcp]}]
    dict set r r1_len [dict get $rg len]
    dict set r r1_seg_len [expr {($r1/$ns - [dict get $kit rcon])/[dict get $kit rsheet]}]
    dict set r area_cap_mm2 [expr {$area_c*1e6}]
    dict set r area_res_mm2 [expr {[dict get $rg area]*1e6}]
    dict set r area_act_mm2 [expr {$act*1e6}]
    dict set r area_mm2 [expr {($area_c+[dict get $rg area]+$act)*1e6}]
    dict set r power [expr {[dict get $in p_vco]+[dict get $in p_div]+[dict get $in p_pfd]+[dict get $in cp_bias_factor]*$icp*[dict get $in vdd]}]
    dict set r c1 $c1; dict set r c2 $c2
    dict set r unit [unit_cap [dict get $in unit_rcf] $kit]; dict set r n_c1 [dict get $best n1]; dict set r n_c2 [dict get $best n2]
    dict set r corners $ev
    return [dict merge $r $d $fig [dict create bands [bands $kv $in]]]
}

proc sizing::oneshot {name} { dict create rival $name }

# nominal (first corner, tt) loop figures, lock time and jitter budget for a sized rival
proc sizing::loop_figures {which in d c1 c2} {
    set fref [dict get $in fref]; set n [dict get $in n]; set pi [expr {acos(-1)}]
    set kv [dict get $d kvco]; set kvr [expr {2*$pi*$kv}]
    set f0 [expr {$n*$fref}]
    set T [expr {1.0/$fref}]
    set x [xloop $in [expr {$which eq "C" ? "C" : "AB"}]]
    if {$which eq "C"} {
        set nom [dict get $d nom]
        set icp [dict get $d icp]; set r1 [dict get $d r1]
        set G [list pll::_Gx $x [list pll::_G2 $icp $kvr $n $r1 $c1 $c2]]
        set lock [pll::lock_sim [dict create kind cp icp $icp r1 $r1 c1 $c1 c2 $c2 kvco $kv n $n fref $fref \
                     step [dict get $in lock_step] ftol [dict get $in lock_ftol] ptol [expr {[dict get $in lock_ptol_deg]*$pi/180}]]]
        set kpd [expr {$icp/(2*$pi)}]      ;# A/rad, used only in labels
    } else {
        set kr [dict get $d kpd]; set kpd [dict get $kr knom]
        set tau [dict get $d tau]
        set nom [pll::sampled_loop $kpd $kv $n $c1 $c2 $fref $tau {f_bw f_ugb f_nvco pm peaking_db} $x]
        set teq [dict get $nom tau_eq]
        set G [list pll::_Gx $x [list pll::_Gs [expr {$kpd*$kvr}] $n $c1 $c2 $fref $teq]]
        set lock [pll::lock_sim [dict create kind sampled kpd $kpd kvco $kv n $n fref $fref c1 $c1 c2 $c2 teq $teq \
                     step [dict get $in lock_step] ftol [dict get $in lock_ftol] ptol [expr {[dict get $in lock_ptol_deg]*$pi/180}]]]
    }
    set temp [dict get $in temp]
    # --- noise densities (one-sided S_phi, rad^2/Hz) at the output
    set lv [expr {2*pow(10,[dict get $in l_vco_1m]/10.0)}]
    set spd [expr {2*pow(10,[dict get $in l_pd]/10.0)*$n*$n}]
    set cmds [dict create]
    dict set cmds vco [list apply {{G lv f} {
        set s [pll::c::abs [pll::c::inv [pll::c::add {1.0 0.0} [{*}$G $f]]]]
        expr {$lv*(1e6/$f)**2*$s*$s}}} $G $lv]
    dict set cmds pd [list apply {{G spd f} {
        set g [{*}$G $f]; set h [pll::c::abs [pll::c::div $g [pll::c::add {1.0 0.0} $g]]]
        expr {$spd*$h*$h}}} $G $spd]
    if {$which eq "A"} {
        set sv [dict get [pll::ktc_noise $c2 $fref $n 1.0 $temp] sv]
    } elseif {$which eq "B"} {
        set sv [dict get [pll::ktc_noise_single $c1 $fref $n 1.0 $temp] sv]
    }
    if {$which in {A B}} {
        # noise voltage at Vcont -> phi_out = v KVCO H_vco/(jw) /(1+G)
        dict set cmds ktc [list apply {{G sv kvr x f} {
            set w [expr {2*acos(-1)*$f}]
            set s [pll::c::abs [pll::c::inv [pll::c::add {1.0 0.0} [{*}$G $f]]]]
            set hv [pll::c::abs [pll::vco_factor $x $f]]
            expr {$sv*($kvr*$hv/$w)**2*$s*$s}}} $G $sv $kvr $x]
    } else {
        set si [dict get [pll::cp_noise $icp [dict get $in cp_vov] [dict get $in cp_ton] $fref $n [dict get $in cp_gamma] $temp] si]
        dict set cmds cp [list apply {{G si kvr r1 c1 c2 x f} {
            set w [expr {2*acos(-1)*$f}]
            set z [pll::c::abs [pll::_Zf $r1 $c1 $c2 $w]]
            set s [pll::c::abs [pll::c::inv [pll::c::add {1.0 0.0} [{*}$G $f]]]]
            set hv [pll::c::abs [pll::vco_factor $x $f]]
            expr {$si*($z*$kvr*$hv/$w)**2*$s*$s}}} $G $si $kvr $r1 $c1 $c2 $x]
        dict set cmds r1 [list pll::r1_noise_x $x $icp $kv $n $r1 $c1 $c2]
    }
    set tot 0.0; set parts {}
    dict for {name cmd} $cmds {
        set v [integrate $cmd [dict get $in jit_flo] [dict get $in jit_fhi]]
        set tot [expr {$tot+$v}]
        dict set parts $name [expr {sqrt($v)/(2*$pi*$f0)}]
    }
    set out [dict create nom $nom lock $lock jitter [expr {sqrt($tot)/(2*$pi*$f0)}] jitter_parts $parts \
                 f_bw [dict get $nom f_bw] pm [dict get $nom pm] f_ugb [dict get $nom f_ugb] f_nvco [dict get $nom f_nvco] \
                 lock_time [dict get $lock t_lock] x $x]
    dict set out jit_ktc [expr {[dict exists $parts ktc] ? [dict get $parts ktc] : 0.0}]
    return $out
}

proc sizing::all {{in ""}} {
    if {$in eq ""} { set in [inputs] }
    set kit [kit]
    dict create A [rival_A $in $kit] B [rival_B $in $kit] C [rival_C $in $kit]
}
