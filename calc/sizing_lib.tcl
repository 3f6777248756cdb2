# calc/sizing_lib.tcl -- sizes the three sentry-ring rivals from one input dict.
#   sizing::inputs      -> the design-choice dict (the ONLY hand-typed numbers)
#   sizing::kit ?root?  -> SKY130 figures read from the kit, each with file:line
#   sizing::all ?inputs? -> dict rival(A|B|C) -> dict of figures (incl. area_mm2)
# Every figure in the report is computed from these; see calc/README.md.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] pll.tcl]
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
    kvco        175e6            # VCO fine-tune gain per band, Hz/V: one VCO shared by all rivals (replace by measured value)
    kvco_spread 0.20             # +- fractional KVCO spread (PVT/band) for worst-case loop checks
    vc_lo       0.5              # valid Vcont range, V
    vc_hi       1.3              # (0.5..1.3 V)
    tune_pct    10.0             # required +- tuning around N*fREF, %
    pvt_spread  0.35             # +- free-running ring frequency spread over sign-off corners
    band_overlap 0.30            # fraction of each band overlapping its neighbour
    l_vco_1m    -95.0            # VCO phase noise dBc/Hz at 1 MHz, 1/f^2 region, ring ~1 mW
    l_pd        -165.0           # XOR/PFD input-referred phase-noise floor, dBc/Hz (thesis XOR -171 at 1 V)
    jit_flo     500e3            # jitter integration low limit = 1/(2 us record), Hz
    jit_fhi     480e6            # high limit = f0/2, Hz
    pm_worst_min 35.0            # loop A/B: PM required at the worst KPD*KVCO corner, deg
    bw_min      2e6              # spec: closed-loop bandwidth, Hz
    bw_margin   1.05             # worst-corner bandwidth must exceed bw_min by this factor
    mssf_c1_over_c2 16           # thesis: C1 10..20 x C2
    ktc_jitter_max 0.5e-12       # C2 chosen smallest with kT/C jitter below this, s
    c2_grid     {0.25e-12 0.5e-12 1e-12 2e-12 4e-12}
    tau_grid    {2e-9 3e-9 4e-9 5e-9 6e-9 8e-9 10e-9 12e-9 16e-9 20e-9}
    kvco_grid_step 25e6          # loop-A/B per-band KVCO search step, Hz/V
    cb          4e-12            # loop B single hold capacitor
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
    cp_bw_target 3.5e6           # loop C nominal closed-loop -3 dB bandwidth, Hz
    cp_zeta     1.0              # classic damping
    cp_icp      40e-6            # charge-pump current, A
    cp_c2_ratio 0.1              # C2 = C1/10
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

# ============================================================ loop A/B design search
# Choose (tau, KVCO per band <= input KVCO) maximising KVCO (fewest bands), then
# the smallest tau, such that the worst corner (KPDmax, KVCO(1+s)) has
# PM >= pm_worst_min and the slow corner (KPDmin, KVCO(1-s)) has f_bw >= bw_min*margin.
proc sizing::search_sampled {in c1 c2} {
    set s [dict get $in kvco_spread]; set fref [dict get $in fref]; set n [dict get $in n]
    set best {}
    for {set kv [dict get $in kvco]} {$kv > 0} {set kv [expr {$kv - [dict get $in kvco_grid_step]}]} {
        foreach tau [dict get $in tau_grid] {
            set kr [kpd_range [dict get $in vdd] $tau $fref $in]
            set hi [pll::sampled_loop [dict get $kr kmax] [expr {$kv*(1+$s)}] $n $c1 $c2 $fref $tau pm]
            if {[dict get $hi pm] eq "" || [dict get $hi pm] < [dict get $in pm_worst_min]} continue
            set lo [pll::sampled_loop [dict get $kr kmin] [expr {$kv*(1-$s)}] $n $c1 $c2 $fref $tau f_bw]
            if {[dict get $hi pm] eq "" || [dict get $lo f_bw] eq ""} continue
            if {[dict get $hi pm] >= [dict get $in pm_worst_min] &&
                [dict get $lo f_bw] >= [dict get $in bw_min]*[dict get $in bw_margin]} {
                return [dict create kvco $kv tau $tau kpd $kr worst_pm [dict get $hi pm] \
                            worst_bw [dict get $lo f_bw] worst_hi $hi worst_lo $lo]
            }
        }
    }
    error "sizing: no (tau, KVCO) meets the loop constraints"
}

# ============================================================ rivals
proc sizing::rival_A {in kit} {
    set fref [dict get $in fref]; set T [expr {1.0/$fref}]; set n [dict get $in n]
    set r [oneshot A]
    # C2 from kT/C: start from the smallest C2 on the grid; loop figures first need C1/C2
    set ratio [dict get $in mssf_c1_over_c2]
    foreach c2 [dict get $in c2_grid] {
        set c1 [expr {$ratio*$c2}]
        set d [search_sampled $in $c1 $c2]
        set fig [loop_figures A $in $d $c1 $c2]
        if {[dict get $fig jit_ktc] <= [dict get $in ktc_jitter_max]} break
    }
    set tau [dict get $d tau]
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
    set kv [dict get $d kvco]
    dict set r spur_dbc [spur_db [expr {$kv*(1+[dict get $in kvco_spread])}] $v1 1 $fref]
    dict set r ripple [dict create va_pp $vapp cds_off $cds d_feedthrough $d_ft d_injection $d_inj v_fund $v1]
    set area_c [expr {[cap_area $c1 $in $kit] + [cap_area $c2 $in $kit]}]
    set act [expr {[dict get $in a_vco]+[dict get $in a_xor]+[dict get $in a_sw]}]
    dict set r area_cap_mm2 [expr {$area_c*1e6}]
    dict set r area_res_mm2 0.0
    dict set r area_act_mm2 [expr {$act*1e6}]
    dict set r area_mm2 [expr {($area_c+$act)*1e6}]
    dict set r power [expr {[dict get $in p_vco]+[dict get $in p_div]+[dict get $in p_xor]+[dict get $in p_sw_drive]}]
    dict set r c1 $c1; dict set r c2 $c2; dict set r s1 $s1; dict set r s2 $s2
    dict set r capture [pll::capture $n $fref]
    return [dict merge $r $d $fig [dict create bands [bands $kv $in]]]
}

# Loop B Vcont ripple (Fig. 3.3b, docs/refs/000_60f8d9d665645b71.txt:475-489): S0 is on
# for T/2 and Vcont = C follows VX through R_on: it discharges toward 0 for
# T/2 - dphi T/2pi, charges toward VDD for dphi T/2pi, then is held. Harmonics
# k = 1..4 of that periodic waveform -> FM sidebands. Returns worst over Vcont.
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
            set sp [spur_db [expr {$kv*(1+[dict get $in kvco_spread])}] $amp $k $fref]
            if {$sp > $worst} { set worst $sp; set harm [dict create vcont $v k $k amp $amp vpp [expr {$v-$vm}]] }
        }
    }
    dict set harm spur_dbc $worst
    return $harm
}

# Loop B design: every (KVCO, tau) meeting the same PM/bandwidth rules as loop A
# is a candidate; the one with the lowest reference spur is kept.
proc sizing::rival_B {in kit} {
    set fref [dict get $in fref]; set T [expr {1.0/$fref}]; set n [dict get $in n]
    set r [oneshot B]
    set cb [dict get $in cb]
    set s [dict get $in kvco_spread]
    set best {}; set bestsp 1e9
    for {set kv [dict get $in kvco]} {$kv > 0} {set kv [expr {$kv - [dict get $in kvco_grid_step]}]} {
        foreach tau [dict get $in tau_grid_b] {
            set kr [kpd_range [dict get $in vdd] $tau $fref $in]
            set hi [pll::sampled_loop [dict get $kr kmax] [expr {$kv*(1+$s)}] $n $cb 0.0 $fref $tau pm]
            if {[dict get $hi pm] eq "" || [dict get $hi pm] < [dict get $in pm_worst_min]} continue
            set lo [pll::sampled_loop [dict get $kr kmin] [expr {$kv*(1-$s)}] $n $cb 0.0 $fref $tau f_bw]
            if {[dict get $lo f_bw] eq "" || [dict get $lo f_bw] < [dict get $in bw_min]*[dict get $in bw_margin]} continue
            set sp [dict get [spur_B $in $tau $kv 256 4] spur_dbc]
            if {$sp < $bestsp - 0.01} {
                set bestsp $sp
                set best [dict create kvco $kv tau $tau kpd $kr worst_pm [dict get $hi pm] worst_bw [dict get $lo f_bw]]
            }
        }
    }
    if {$best eq ""} { error "sizing: no loop-B design meets the loop constraints" }
    set d $best
    set fig [loop_figures B $in $d $cb 0.0]
    set tau [dict get $d tau]; set kv [dict get $d kvco]
    set s0 [switch_for [expr {$tau/$cb}] $in $kit]
    set rip [spur_B $in $tau $kv]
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
    return [dict merge $r $d $fig [dict create bands [bands $kv $in]]]
}

proc sizing::rival_C {in kit} {
    set fref [dict get $in fref]; set n [dict get $in n]; set pi [expr {acos(-1)}]
    set r [oneshot C]
    set icp [dict get $in cp_icp]; set kv [dict get $in kvco]; set z [dict get $in cp_zeta]
    set rat [dict get $in cp_c2_ratio]
    # find wn so that the numerical f_bw (C2 included) equals the target
    set fbw_of [list apply {{icp kv n z rat wn} {
        set c1 [expr {$icp*2*acos(-1)*$kv/(2*acos(-1)*$n*$wn*$wn)}]
        set r1 [expr {2*$z/($wn*$c1)}]
        dict get [pll::type2 $icp $kv $n $r1 $c1 [expr {$rat*$c1}]] f_bw
    }} $icp $kv $n $z $rat]
    set wn0 [expr {2*$pi*[dict get $in cp_bw_target]/2.5}]
    set wn [pll::bisect $fbw_of [dict get $in cp_bw_target] [expr {$wn0/3}] [expr {$wn0*3}]]
    set c1 [expr {$icp*$kv/($n*$wn*$wn)}]
    set r1 [expr {2*$z/($wn*$c1)}]
    set c2 [expr {$rat*$c1}]
    set s [dict get $in kvco_spread]
    set nom [pll::type2 $icp $kv $n $r1 $c1 $c2]
    set hi [pll::type2 $icp [expr {$kv*(1+$s)}] $n $r1 $c1 $c2]
    set lo [pll::type2 $icp [expr {$kv*(1-$s)}] $n $r1 $c1 $c2]
    set d [dict create kvco $kv icp $icp r1 $r1 wn_design $wn worst_pm [expr {min([dict get $hi pm],[dict get $lo pm])}] \
               worst_bw [dict get $lo f_bw] rel25 [pll::rel25 $wn]]
    set fig [loop_figures C $in [dict merge $d [dict create nom $nom]] $c1 $c2]
    # spur: leakage impulse train (2 Ileak per harmonic) + mismatch doublet
    set worst -300.0
    foreach k {1 2 3 4} {
        set w [expr {2*$pi*$k*$fref}]
        set zm [pll::c::abs [pll::_Zf $r1 $c1 $c2 $w]]
        set q [expr {[dict get $in cp_mismatch]*$icp*[dict get $in cp_ton]}]
        set ik [expr {2*[dict get $in cp_leak] + 2*$q*$fref*2*abs(sin($w*[dict get $in cp_ton]/2))}]
        set sp [spur_db [expr {$kv*(1+$s)}] [expr {$ik*$zm}] $k $fref]
        if {$sp > $worst} { set worst $sp }
    }
    dict set r spur_dbc $worst
    set area_c [expr {[cap_area $c1 $in $kit]+[cap_area $c2 $in $kit]}]
    set rg [res_geom $r1 $in $kit]
    set act [expr {[dict get $in a_vco]+[dict get $in a_pfdcp]}]
    dict set r r1_len [dict get $rg len]
    dict set r area_cap_mm2 [expr {$area_c*1e6}]
    dict set r area_res_mm2 [expr {[dict get $rg area]*1e6}]
    dict set r area_act_mm2 [expr {$act*1e6}]
    dict set r area_mm2 [expr {($area_c+[dict get $rg area]+$act)*1e6}]
    dict set r power [expr {[dict get $in p_vco]+[dict get $in p_div]+[dict get $in p_pfd]+[dict get $in cp_bias_factor]*$icp*[dict get $in vdd]}]
    dict set r c1 $c1; dict set r c2 $c2
    return [dict merge $r $d $fig [dict create bands [bands $kv $in]]]
}

proc sizing::oneshot {name} { dict create rival $name }

# nominal loop figures, lock time and jitter budget for a sized rival
proc sizing::loop_figures {which in d c1 c2} {
    set fref [dict get $in fref]; set n [dict get $in n]; set pi [expr {acos(-1)}]
    set kv [dict get $d kvco]; set kvr [expr {2*$pi*$kv}]
    set f0 [expr {$n*$fref}]
    set T [expr {1.0/$fref}]
    if {$which eq "C"} {
        set nom [dict get $d nom]
        set icp [dict get $d icp]; set r1 [dict get $d r1]
        set G [list pll::_G2 $icp $kvr $n $r1 $c1 $c2]
        set lock [pll::lock_sim [dict create kind cp icp $icp r1 $r1 c1 $c1 c2 $c2 kvco $kv n $n fref $fref \
                     step [dict get $in lock_step] ftol [dict get $in lock_ftol] ptol [expr {[dict get $in lock_ptol_deg]*$pi/180}]]]
        set kpd [expr {$icp/(2*$pi)}]      ;# A/rad, used only in labels
    } else {
        set kr [dict get $d kpd]; set kpd [dict get $kr knom]
        set tau [dict get $d tau]
        set nom [pll::sampled_loop $kpd $kv $n $c1 $c2 $fref $tau]
        set teq [dict get $nom tau_eq]
        set G [list pll::_Gs [expr {$kpd*$kvr}] $n $c1 $c2 $fref $teq]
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
        # noise voltage at Vcont -> phi_out = v KVCO/(jw) /(1+G)
        dict set cmds ktc [list apply {{G sv kvr f} {
            set w [expr {2*acos(-1)*$f}]
            set s [pll::c::abs [pll::c::inv [pll::c::add {1.0 0.0} [{*}$G $f]]]]
            expr {$sv*($kvr/$w)**2*$s*$s}}} $G $sv $kvr]
    } else {
        set si [dict get [pll::cp_noise $icp [dict get $in cp_vov] [dict get $in cp_ton] $fref $n [dict get $in cp_gamma] $temp] si]
        dict set cmds cp [list apply {{G si kvr r1 c1 c2 f} {
            set w [expr {2*acos(-1)*$f}]
            set z [pll::c::abs [pll::_Zf $r1 $c1 $c2 $w]]
            set s [pll::c::abs [pll::c::inv [pll::c::add {1.0 0.0} [{*}$G $f]]]]
            expr {$si*($z*$kvr/$w)**2*$s*$s}}} $G $si $kvr $r1 $c1 $c2]
        dict set cmds r1 [list pll::r1_noise $icp $kv $n $r1 $c1 $c2]
    }
    set tot 0.0; set parts {}
    dict for {name cmd} $cmds {
        set v [integrate $cmd [dict get $in jit_flo] [dict get $in jit_fhi]]
        set tot [expr {$tot+$v}]
        dict set parts $name [expr {sqrt($v)/(2*$pi*$f0)}]
    }
    set out [dict create nom $nom lock $lock jitter [expr {sqrt($tot)/(2*$pi*$f0)}] jitter_parts $parts \
                 f_bw [dict get $nom f_bw] pm [dict get $nom pm] f_ugb [dict get $nom f_ugb] f_nvco [dict get $nom f_nvco] \
                 lock_time [dict get $lock t_lock]]
    dict set out jit_ktc [expr {[dict exists $parts ktc] ? [dict get $parts ktc] : 0.0}]
    return $out
}

proc sizing::all {{in ""}} {
    if {$in eq ""} { set in [inputs] }
    set kit [kit]
    dict create A [rival_A $in $kit] B [rival_B $in $kit] C [rival_C $in $kit]
}
