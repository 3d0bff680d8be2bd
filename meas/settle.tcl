# Usage: tclsh meas/settle.tcl ?-tol VOLTS? ?FILE|DIR? T0 FROM TO ?T0 FROM TO ...?
# Times are in seconds. Each step starts at T0 and settles to the mean of
# v(hold) from FROM to TO. The file (settle.dat by default) holds time and v(hold).
source [file join [file dirname [info script]] measure.tcl]

measure::main settle {
    lassign [measure::settle_arguments $argv] location tolerance steps
    set path [measure::locate settle.dat $location]
    set rows [measure::read_rows $path 2]
    set times [measure::column $rows 0]
    set values [measure::column $rows 1]
    measure::check_times $path $times

    set worst -1
    set step 0
    foreach {start from to} $steps {
        incr step
        set settle [measure::settle_ns $times $values $start $from $to $tolerance]
        if {$settle > $worst} {
            set worst $settle
            set worst_step $step
        }
    }

    measure::report t_settle_ns {set worst}
    measure::report worst_step {set worst_step}
}
