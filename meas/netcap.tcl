# Usage: tclsh meas/netcap.tcl ?FILE ...?  (netcap.dat in $SIGNOFF_DIR by default)
# With several files, one per line level, the figure is the smallest over them.
source [file join [file dirname [info script]] measure.tcl]

measure::main netcap {
    set capacitances {}
    foreach path [measure::locate_all netcap.dat $argv] {
        lassign [measure::read_ac $path 1] frequencies voltage

        # 1 A into the node, so Y = 1/v
        lappend capacitances [measure::net_capacitance_pf $frequencies $voltage 1e6 100e6]
    }
    measure::report cnet_pf {tcl::mathfunc::min {*}$capacitances}
}
