# Usage: tclsh meas/bw.tcl ?FILE ...?  (bw.dat in $SIGNOFF_DIR by default)
# Each row holds frequency, input amplitude and output amplitude. With several
# files, one per line level, the figure is the smallest over them.
source [file join [file dirname [info script]] measure.tcl]

measure::main bw {
    set bandwidths {}
    foreach path [measure::locate_all bw.dat $argv] {
        lappend bandwidths [measure::bandwidth_mhz $path [measure::read_rows $path 3]]
    }
    measure::report f3db_mhz {tcl::mathfunc::min {*}$bandwidths}
}
