# Usage: tclsh meas/sfdr.tcl ?FILE|DIR?  (sfdr.dat in DIR or in $SIGNOFF_DIR)
# One sample per row, alone or after its time.
source [file join [file dirname [info script]] measure.tcl]

measure::main sfdr {
    set rows [measure::read_rows [measure::locate sfdr.dat $argv] {1 2}]
    lassign [measure::sfdr [measure::column $rows end]] decibels bin

    measure::report sfdr_db {set decibels}
    measure::report fund_bin {set bin}
}
