# Corners, defined once. A corner name is process_temp_supply, e.g. tt_27_1.80.
namespace eval corners {
    variable vnom 1.8
    variable process {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable supplies {1.71 1.80 1.89}        ;# nominal and +-5 %
    # CI set: typical plus the two extremes that bound ring speed
    variable ci {tt_27_1.80 ss_125_1.71 ff_-40_1.89}
    # Monte Carlo: fixed seeds; process+mismatch section 'mc' at tt, 27 C, nominal
    variable mc_seeds_ci {11 12 13}
    variable mc_seeds_full {}
    for {set s 11} {$s <= 40} {incr s} { lappend mc_seeds_full $s }
}
proc corners::signoff {} {
    variable process; variable temps; variable supplies
    set l {}
    foreach p $process { foreach t $temps { foreach v $supplies { lappend l ${p}_${t}_$v } } }
    return $l
}
proc corners::ci {} { variable ci; return $ci }
# split a corner name into a dict {lib tt temp 27 vdd 1.80 seed 0}.
# Monte Carlo corners are named mcS_T_V (e.g. mc11_27_1.80): kit section "mc" (process)
# with mismatch switched on too, seed S.
proc corners::parse {name} {
    if {[regexp {^(tt|ss|ff|sf|fs)_(-?[0-9]+)_([0-9.]+)$} $name -> p t v]} {
        return [dict create lib $p temp $t vdd $v seed 0]
    }
    if {[regexp {^mc([0-9]+)_(-?[0-9]+)_([0-9.]+)$} $name -> s t v]} {
        return [dict create lib mc temp $t vdd $v seed $s]
    }
    error "corners: bad corner name '$name'"
}
proc corners::mc {seeds {temp 27} {vdd 1.80}} { set l {}; foreach s $seeds { lappend l mc${s}_${temp}_$vdd }; return $l }
