source [file join [file dirname [file normalize [info script]]] model.tcl]

# One line "name = N" of the testbench's log, a count, and exactly one.
proc logic_count {text name path} {
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] != 1} {
        error "logic_tb printed [llength $lines] lines for $name, expected one; see $path"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> value]} {
        error "logic_tb printed \"[lindex $lines 0]\", not a count; see $path"
    }
    return $value
}

measure::main logic {
    set folder [model::environment SIGNOFF_DIR]
    set parameters [model::fit [file join $folder fit]]

    # COMPILE
    set simulation [file join $folder logic]
    file mkdir $simulation
    model::compile $simulation/logic.vvp logic_tb $parameters {rtl/th_seq.sv model/atinc_model.sv model/logic_tb.sv}

    # RUN
    set log [file join $simulation logic.log]
    set text [model::run_logged $simulation "vvp -n logic.vvp" $log "vvp of logic_tb"]
    foreach line [split $text \n] {
        if {[regexp {^(ERROR|FATAL|WARNING):} $line]} {
            error "vvp reported \"[string trim $line]\"; see $log"
        }
        if {[string match "FAIL *" $line]} {
            puts stderr $line
        }
    }

    # LOG
    set failures [logic_count $text failures $log]
    set unknown [logic_count $text unknown_outputs $log]
    set samples [logic_count $text hold_samples $log]
    set errors [regexp -all -inline -line {^hold_err_mv = .*$} $text]
    if {$samples > 0} {
        if {[llength $errors] != 1 || ![regexp {^hold_err_mv = (\S+)$} [lindex $errors 0] -> error_mv]
                || ![measure::number $error_mv]} {
            error "logic_tb checked $samples hold samples but printed no worst error; see $log"
        }
    } elseif {[llength $errors]} {
        error "logic_tb printed a worst hold error with no hold sample checked; see $log"
    } else {
        puts stderr "logic: no hold sample was checked, counted among the failures"
    }

    # FIGURES
    measure::report failures {set failures}
    measure::report unknown_outputs {set unknown}
    measure::report hold_samples {set samples}
    if {$samples > 0} {
        measure::report hold_err_mv {set error_mv}
    }
}
