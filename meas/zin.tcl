# Usage: tclsh meas/zin.tcl ?FILE ...?  (zin.dat in $SIGNOFF_DIR by default)
# With several files, one per line level, Q at 30 MHz and the capacitance are
# the smallest over them, and the -45 degree figures come from the first.
source [file join [file dirname [info script]] measure.tcl]

proc smallest {figures} {
    tcl::mathfunc::min {*}[lmap script $figures {uplevel 1 $script}]
}

measure::main zin {
    set qualities {}
    set capacitances {}
    foreach path [measure::locate_all zin.dat $argv] {
        lassign [measure::read_ac $path 2] frequencies impedance node_x
        lappend qualities [list measure::quality $frequencies $impedance 30e6]
        lappend capacitances [list measure::negative_capacitance_pf $frequencies $impedance 10e6]
        if {![info exists first]} {
            set first [list $frequencies $impedance $node_x]
        }
    }
    lassign $first frequencies impedance node_x

    # 1 A into the input, so v(in) is Z_IN
    set transfer [lmap x $node_x z $impedance {measure::divide $x $z}]

    measure::report q_30mhz {smallest $qualities}
    measure::report cneg_pf {smallest $capacitances}
    measure::report cneg_spread_pf {
        set values [lmap script $capacitances {{*}$script}]
        expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
    }
    measure::report f45_mhz {expr {[measure::phase_crossing $frequencies $transfer -45] / 1e6}}
    measure::report q_at_f45 {measure::quality $frequencies $impedance [measure::phase_crossing $frequencies $transfer -45]}
}
