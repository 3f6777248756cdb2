# tests/test_10_budget.tcl -- the jitter budget's arithmetic (calc/budget.tcl) against closed forms.
# Pure Tcl, no simulation. Sourced by tests/run.tcl.
# No simulation: nothing to plan (the suite's plan passes would run the whole calculator each time)
if {[info exists ::bench::planning] && $::bench::planning} { return }
set ::budget_calc [file join [file dirname [file dirname [file normalize [info script]]]] calc budget.tcl]
source $::budget_calc
set ::pi [expr {acos(-1)}]

# White FM VCO through a first-order loop G = fc/(j f): |1-H|^2 = f^2/(f^2+fc^2), S_phi = A/f^2, so
# sigma_phi^2 = A pi/(2 fc) and TIE = sqrt(A pi/(2 fc))/(2 pi f0). No estimator window (trec = 0).
# Tolerance 0.5 %: the integral stops at 1 kHz and 10 GHz (3e-4 of the variance) plus the trapezoid.
test budget_whitefm_first_order {
    set fc 2e6; set f0 960e6; set A 4200.0
    set G [list apply {{fc f} { list 0.0 [expr {-$fc/$f}] }} $fc]
    set t [budget::tie_of [list apply {{G A f} { expr {[budget::svco $A 0.0 $f]*[budget::hp2 $G $f]} }} $G $A] $f0 0]
    set cf [expr {sqrt($A*$::pi/(2*$fc))/(2*$::pi*$f0)}]
    puts -nonewline [format "TIE %.4f ps, closed form %.4f ps ... " [expr {$t*1e12}] [expr {$cf*1e12}]]
    assert_near $t $cf [expr {5e-3*$cf}]
}

# The least-squares clock's window W(f): a free-running white-FM VCO (time error a Wiener process,
# Var = D tau, one-sided S_x = D/(2 pi^2 f^2)) leaves a mean-square residual of D T/15 after the best
# line over a record T (phase and period fitted). Also W -> x^4/45 at low f and -> 1 at high f.
test budget_ls_window {
    set D 1e-15; set T 1e-6
    set v [budget::integrate [list apply {{D T f} { expr {$D/(2*acos(-1)**2*$f*$f)*[budget::win_ls $f $T]} }} $D $T] 1e2 1e12 400]
    puts -nonewline [format "residual %.5g s^2, D T/15 = %.5g ... " $v [expr {$D*$T/15}]]
    assert_near $v [expr {$D*$T/15}] [expr {1e-3*$D*$T/15}]
    set x 0.05; set f [expr {$x/($::pi*$T)}]
    assert_near [budget::win_ls $f $T] [expr {$x**4/45}] [expr {1e-2*$x**4/45}]
    assert {[budget::win_ls 1e9 $T] > 0.999}
}

# A noise voltage at Vcont through the same first-order loop: phi = 2 pi KVCO v/(j w) (1-H), so
# sigma_phi^2 = S_v KVCO^2 pi/(2 fc): the kT/C path of budget::terms, rebuilt on the test loop.
test budget_vcont_noise_first_order {
    set fc 2e6; set f0 960e6; set kv 175e6; set sv 2.07e-16
    set G [list apply {{fc f} { list 0.0 [expr {-$fc/$f}] }} $fc]
    set lp [dict create G $G kvco $kv sv $sv]
    set t [dict get [budget::terms $lp A {0.0 0.0} $f0 0] ktc]
    set cf [expr {sqrt($sv*$kv*$kv*$::pi/(2*$fc))/(2*$::pi*$f0)}]
    puts -nonewline [format "kT/C term %.4f ps, closed form %.4f ps ... " [expr {$t*1e12}] [expr {$cf*1e12}]]
    assert_near $t $cf [expr {5e-3*$cf}]
}

# The L(f) fit returns the white-FM and flicker-FM coefficients of noiseless synthetic points.
test budget_fit_pn_exact {
    set a 4200.0; set b 2.5e9; set pts {}
    for {set f 1e6} {$f <= 50e6} {set f [expr {$f + 0.5e6}]} { lappend pts [list $f [expr {10*log10([budget::svco $a $b $f]/2)}]] }
    set d [budget::fit_pn $pts 1e6 50e6]
    assert_near [dict get $d a] $a [expr {1e-6*$a}]
    assert_near [dict get $d b] $b [expr {1e-6*$b}]
}

# The loops the budget uses are the sized loops: the same f_n,VCO as reports/sizing.md's model
# (|1-H| through 1/sqrt2 of budget::hp2 at the calculator's f_nvco).
test budget_loops_as_sized {
    set lp [budget::loops]
    foreach r {A B C} {
        set d [dict get $lp $r]
        assert_near [budget::hp2 [dict get $d G] [dict get $d f_nvco]] 0.5 1e-6 "rival $r"
    }
}
