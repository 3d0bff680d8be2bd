# Usage: tclsh meas/bw.tcl ?FILE|DIR?  (bw.dat in DIR or in $SIGNOFF_DIR)
# Each row holds frequency, input amplitude and output amplitude.
source [file join [file dirname [info script]] measure.tcl]

measure::main bw {
    set path [measure::locate bw.dat $argv]
    measure::report f3db_mhz {measure::bandwidth_mhz $path [measure::read_rows $path 3]}
}
