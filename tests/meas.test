package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] atinc-meas-[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]
unset -nocomplain env(SIGNOFF_DIR)

# HELPERS

# Returns exit code, stdout and stderr of one entry point.
proc run {tool args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root meas $tool.tcl] {*}$args > $output 2> $errors} message options]
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $message
        }
        set code $status
    }
    list $code [slurp $output] [slurp $errors]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {result name} {
    if {![regexp -line "^$name = (\\S+)\$" [lindex $result 1] -> value]} {
        return missing
    }
    return $value
}

proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

proc write_case {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc row {args} {
    join [lmap value $args {format %15.8e $value}] " "
}

proc log_grid {start stop per_decade} {
    set first [expr {round($per_decade * log10($start))}]
    set last [expr {round($per_decade * log10($stop))}]
    for {set index $first} {$index <= $last} {incr index} {
        lappend grid [expr {pow(10, double($index) / $per_decade)}]
    }
    return $grid
}

proc multiply {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc reciprocal {x} {
    lassign $x a b
    set scale [expr {$a * $a + $b * $b}]
    list [expr {$a / $scale}] [expr {-$b / $scale}]
}

# NEUTRALISER INPUT

# Z = -s/(jwC) (1 + jw/w0), so s = 1 is a negative capacitor with Q = w0/w.
# A = 1/(1 + jw/wa), or its conjugate when rising is set.
proc zin_case {name capacitance zero pole args} {
    set options [dict merge {sign 1 form names rising 0 start 1e5 stop 2e9} $args]
    dict with options {}
    switch $form {
        names {set lines [list "frequency v(in) v(in) v(x) v(x)"]}
        repeated {set lines [list "frequency v(in) v(in) frequency v(x) v(x)"]}
        bare {set lines {}}
    }
    foreach frequency [log_grid $start $stop 50] {
        set omega [expr {2 * $::pi * $frequency}]
        set impedance [list [expr {-$sign / ($capacitance * 2 * $::pi * $zero)}] [expr {$sign / ($omega * $capacitance)}]]
        set ratio [expr {$frequency / $pole}]
        set transfer [list [expr {1 / (1 + $ratio ** 2)}] [expr {($rising ? 1 : -1) * $ratio / (1 + $ratio ** 2)}]]
        set node [multiply $transfer $impedance]
        if {$form eq "repeated"} {
            lappend lines [row $frequency {*}$impedance $frequency {*}$node]
        } else {
            lappend lines [row $frequency {*}$impedance {*}$node]
        }
    }
    write_case $name $lines
}

test zin-1.1 {negative capacitor, neutraliser pole at 400 MHz} -body {
    set result [run zin [zin_case zin_ideal.dat 1.3e-12 400e6 400e6]]
    list [lindex $result 0] \
        [near [figure $result q_30mhz] [expr {400.0 / 30}] 1e-3] \
        [near [figure $result cneg_pf] 1.3 1e-3] \
        [near [figure $result f45_mhz] 400 2e-3] \
        [near [figure $result q_at_f45] 1.0 2e-3]
} -result {0 ok ok ok ok}

test zin-1.2 {phase pole apart from the impedance zero} -body {
    set result [run zin [zin_case zin_split.dat 1.3e-12 400e6 200e6]]
    list [lindex $result 0] \
        [near [figure $result q_30mhz] [expr {400.0 / 30}] 1e-3] \
        [near [figure $result f45_mhz] 200 2e-3] \
        [near [figure $result q_at_f45] 2.0 2e-3]
} -result {0 ok ok ok}

test zin-1.3 {positive capacitor gives a negative cneg_pf} -body {
    set result [run zin [zin_case zin_positive.dat 0.7e-12 400e6 400e6 sign -1]]
    list [lindex $result 0] \
        [near [figure $result cneg_pf] -0.7 1e-3] \
        [near [figure $result q_30mhz] [expr {400.0 / 30}] 1e-3]
} -result {0 ok ok}

test zin-1.4 {repeated scale columns} -body {
    set result [run zin [zin_case zin_repeated.dat 1.3e-12 400e6 400e6 form repeated]]
    list [lindex $result 0] [near [figure $result q_30mhz] [expr {400.0 / 30}] 1e-3] \
        [near [figure $result f45_mhz] 400 2e-3]
} -result {0 ok ok}

test zin-1.5 {no header line, file found through SIGNOFF_DIR} -setup {
    file mkdir [file join $scratch signoff]
    zin_case [file join signoff zin.dat] 1.3e-12 400e6 400e6 form bare
    set env(SIGNOFF_DIR) [file join $scratch signoff]
} -body {
    set result [run zin]
    list [lindex $result 0] [near [figure $result cneg_pf] 1.3 1e-3] \
        [near [figure $result f45_mhz] 400 2e-3]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 ok ok}

test zin-1.6 {folder argument} -body {
    set result [run zin [file join $scratch signoff]]
    list [lindex $result 0] [near [figure $result q_at_f45] 1.0 2e-3]
} -result {0 ok}

test zin-2.1 {rising phase never reaches -45 degrees} -body {
    set result [run zin [zin_case zin_rising.dat 1.3e-12 400e6 400e6 rising 1]]
    list [lindex $result 0] [figure $result f45_mhz] [figure $result q_at_f45] \
        [near [figure $result q_30mhz] [expr {400.0 / 30}] 1e-3] \
        [string match *f45_mhz:* [lindex $result 2]]
} -result {1 missing missing ok 1}

test zin-2.2 {data starting above 30 MHz} -body {
    set result [run zin [zin_case zin_late.dat 1.3e-12 400e6 400e6 start 50e6]]
    list [lindex $result 0] [figure $result q_30mhz] [figure $result cneg_pf] \
        [near [figure $result f45_mhz] 400 2e-3]
} -result {1 missing missing ok}

test zin-2.3 {missing file} -body {
    set result [run zin [file join $scratch none.dat]]
    list [lindex $result 0] [lindex $result 1] [string match *none.dat* [lindex $result 2]]
} -result {1 {} 1}

test zin-2.4 {NaN in a column} -body {
    set result [run zin [file join $cases zin_garbled.dat]]
    list [lindex $result 0] [lindex $result 1] [string match {*line 4*} [lindex $result 2]]
} -result {1 {} 1}

test zin-2.5 {short row} -body {
    lrange [run zin [file join $cases zin_short_row.dat]] 0 1
} -result {1 {}}

test zin-2.6 {real vectors where complex ones belong} -body {
    lrange [run zin [file join $cases zin_real_vectors.dat]] 0 1
} -result {1 {}}

test zin-2.7 {empty file} -body {
    lrange [run zin [file join $cases empty.dat]] 0 1
} -result {1 {}}

test zin-2.8 {no file and no SIGNOFF_DIR} -body {
    lrange [run zin] 0 1
} -result {1 {}}

test zin-3.1 {several levels, the weaker one first} -body {
    set weak [zin_case zin_weak.dat 0.9e-12 300e6 300e6]
    set strong [zin_case zin_strong.dat 1.3e-12 400e6 400e6]
    set result [run zin $weak $strong]
    list [lindex $result 0] \
        [near [figure $result q_30mhz] 10.0 1e-3] \
        [near [figure $result cneg_pf] 0.9 1e-3] \
        [near [figure $result cneg_spread_pf] 0.4 2e-3] \
        [near [figure $result f45_mhz] 300 2e-3]
} -result {0 ok ok ok ok}

test zin-3.2 {several levels, the weaker one last} -body {
    set result [run zin [file join $scratch zin_strong.dat] [file join $scratch zin_weak.dat]]
    list [lindex $result 0] \
        [near [figure $result q_30mhz] 10.0 1e-3] \
        [near [figure $result cneg_pf] 0.9 1e-3] \
        [near [figure $result f45_mhz] 400 2e-3]
} -result {0 ok ok ok}

test zin-3.3 {one of several files missing} -body {
    lrange [run zin [file join $scratch zin_strong.dat] [file join $scratch none.dat]] 0 1
} -result {1 {}}


# SAMPLING NODE

# The deck writes v(node) under 1 A, so the file holds 1/Y.
proc netcap_case {name admittance {start 1e5} {stop 1e9}} {
    set lines [list "frequency v(hold) v(hold)"]
    foreach frequency [log_grid $start $stop 20] {
        set omega [expr {2 * $::pi * $frequency}]
        lappend lines [row $frequency {*}[reciprocal [apply $admittance $omega]]]
    }
    write_case $name $lines
}

# Im(Y)/w = 2 pF - 1.5 pF/(1 + (f/3 MHz)^2), rising with frequency
set rising_admittance {{omega} {
    set ratio [expr {$omega / (2 * $::pi * 3e6)}]
    list [expr {-$omega * 1.5e-12 * $ratio / (1 + $ratio ** 2)}] \
        [expr {$omega * (2e-12 - 1.5e-12 / (1 + $ratio ** 2))}]
}}

# Im(Y)/w = 0.5 pF + 1 pF/(1 + (f/30 MHz)^2), falling with frequency
set falling_admittance {{omega} {
    set ratio [expr {$omega / (2 * $::pi * 30e6)}]
    list [expr {$omega * 1e-12 * $ratio / (1 + $ratio ** 2)}] \
        [expr {$omega * (0.5e-12 + 1e-12 / (1 + $ratio ** 2))}]
}}

test netcap-1.1 {smallest value at 1 MHz, lower values below the range} -body {
    set result [run netcap [netcap_case netcap_low.dat $rising_admittance]]
    list [lindex $result 0] [near [figure $result cnet_pf] 0.65 1e-4]
} -result {0 ok}

test netcap-1.2 {smallest value at 100 MHz, lower values above the range} -body {
    set result [run netcap [netcap_case netcap_high.dat $falling_admittance]]
    list [lindex $result 0] [near [figure $result cnet_pf] [expr {0.5 + 1 / (1 + (100.0 / 30) ** 2)}] 1e-4]
} -result {0 ok}

test netcap-1.3 {net negative node} -body {
    set result [run netcap [netcap_case netcap_negative.dat {{omega} {list 1e-4 [expr {-$omega * 0.4e-12}]}}]]
    list [lindex $result 0] [near [figure $result cnet_pf] -0.4 1e-4]
} -result {0 ok}

test netcap-3.1 {several levels, the smaller one first and last} -body {
    set low [file join $scratch netcap_low.dat]
    set high [file join $scratch netcap_high.dat]
    set smallest [expr {0.5 + 1 / (1 + (100.0 / 30) ** 2)}]
    list [near [figure [run netcap $low $high] cnet_pf] $smallest 1e-4] \
        [near [figure [run netcap $high $low] cnet_pf] $smallest 1e-4]
} -result {ok ok}

test netcap-3.2 {one of several files missing} -body {
    lrange [run netcap [file join $scratch netcap_low.dat] [file join $scratch none.dat]] 0 1
} -result {1 {}}


test netcap-2.1 {data stopping below 100 MHz} -body {
    lrange [run netcap [netcap_case netcap_short.dat $rising_admittance 1e5 50e6]] 0 1
} -result {1 {}}

test netcap-2.2 {simulator message in the data} -body {
    set result [run netcap [file join $cases netcap_garbled.dat]]
    list [lindex $result 0] [lindex $result 1] [string match {*line 4*} [lindex $result 2]]
} -result {1 {} 1}

test netcap-2.3 {two vectors where one belongs} -body {
    lrange [run netcap [file join $scratch zin_ideal.dat]] 0 1
} -result {1 {}}

test netcap-2.4 {missing file} -body {
    lrange [run netcap [file join $scratch none.dat]] 0 1
} -result {1 {}}

# SAMPLED SIGNAL

# Tones are {bin amplitude phase} triples on a DC level.
proc sfdr_case {name count level tones {timed 0}} {
    set lines [expr {$timed ? [list "time v(out)"] : {}}]
    for {set sample 0} {$sample < $count} {incr sample} {
        set value $level
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * cos(2 * $::pi * $bin * $sample / $count + $phase)}]
        }
        if {$timed} {
            lappend lines [row [expr {$sample * 33.333e-9 + 30e-9}] $value]
        } else {
            lappend lines [row $value]
        }
    }
    write_case $name $lines
}

proc spur {decibels} {
    expr {0.2 * pow(10, -$decibels / 20.0)}
}

test sfdr-1.1 {largest spur above the smaller one in frequency} -body {
    set result [run sfdr [sfdr_case sfdr_high.dat 64 0.28 [list 31 0.2 0.3 29 [spur 60] 1.1 2 [spur 65] 0.2]]]
    list [lindex $result 0] [near [figure $result sfdr_db] 60 1e-4] [figure $result fund_bin]
} -result {0 ok 31}

test sfdr-1.2 {largest spur below the smaller one in frequency} -body {
    set result [run sfdr [sfdr_case sfdr_low.dat 64 0.28 [list 31 0.2 0.3 29 [spur 63] 1.1 2 [spur 57] 0.2]]]
    list [lindex $result 0] [near [figure $result sfdr_db] 57 1e-4] [figure $result fund_bin]
} -result {0 ok 31}

test sfdr-1.3 {spur in the Nyquist bin} -body {
    set result [run sfdr [sfdr_case sfdr_nyquist.dat 64 0.28 [list 31 0.2 0.3 32 [spur 60] 0]]]
    list [lindex $result 0] [near [figure $result sfdr_db] 60 1e-4]
} -result {0 ok}

test sfdr-1.4 {time column, header and a DC level above the tone} -body {
    set result [run sfdr [sfdr_case sfdr_timed.dat 64 1.0 [list 7 0.2 0 21 [spur 54] 0.5] 1]]
    list [lindex $result 0] [near [figure $result sfdr_db] 54 1e-4] [figure $result fund_bin]
} -result {0 ok 7}

test sfdr-1.5 {record length that is not a power of two} -body {
    set result [run sfdr [sfdr_case sfdr_twenty.dat 20 0.28 [list 3 0.2 0 9 [spur 48] 0]]]
    list [lindex $result 0] [near [figure $result sfdr_db] 48 1e-4] [figure $result fund_bin]
} -result {0 ok 3}

test spectrum-1.1 {each tone's squared amplitude at its own bin, the Nyquist bin counted once} -body {
    set values {}
    for {set sample 0} {$sample < 64} {incr sample} {
        lappend values [expr {0.3 + 0.2 * cos(2 * $pi * 5 * $sample / 64 + 0.4) + 0.02 * cos(2 * $pi * 11 * $sample / 64) + 0.01 * cos($pi * $sample)}]
    }
    set child [interp create]
    $child eval [list source [file join $root meas measure.tcl]]
    set powers [$child eval [list measure::power_spectrum $values]]
    interp delete $child
    list [llength $powers] [near [lindex $powers 4] 0.04 1e-9] [near [lindex $powers 10] 4e-4 1e-9] \
        [near [lindex $powers 31] 1e-4 1e-9] [expr {[lindex $powers 5] < 1e-20}]
} -result {32 ok ok ok 1}

test sfdr-2.1 {fewer than 16 samples} -body {
    lrange [run sfdr [file join $cases sfdr_short.dat]] 0 1
} -result {1 {}}

test sfdr-2.2 {three columns} -body {
    lrange [run sfdr [file join $cases sfdr_three_columns.dat]] 0 1
} -result {1 {}}

test sfdr-2.3 {all-zero record} -body {
    lrange [run sfdr [write_case sfdr_zero.dat [lrepeat 64 0.0]]] 0 1
} -result {1 {}}

test sfdr-2.4 {missing and empty files} -body {
    list [lrange [run sfdr [file join $scratch none.dat]] 0 1] \
        [lrange [run sfdr [file join $cases empty.dat]] 0 1]
} -result {{1 {}} {1 {}}}

# TRACK SETTLING

# v(hold) sampled every 10 ps from 0 to 70 ns, given by a lambda of time in ns.
proc settle_case {name waveform} {
    set lines [list "time v(hold)"]
    for {set index 0} {$index <= 7000} {incr index} {
        set time [expr {$index * 0.01}]
        lappend lines [row [expr {$time * 1e-9}] [apply $waveform $time]]
    }
    write_case $name $lines
}

# Rise at 5 ns with time constant first, fall at 35 ns with time constant second.
proc two_steps {first second} {
    list time [string map [list @first $first @second $second] {
        set peak [expr {0.48 - 0.4 * exp(-30.0 / @first)}]
        if {$time < 5} {
            return 0.08
        } elseif {$time < 35} {
            return [expr {0.48 - 0.4 * exp(-($time - 5) / @first)}]
        }
        expr {0.08 + ($peak - 0.08) * exp(-($time - 35) / @second)}
    }]
}

# Ramp to 0.48 V by 7 ns, then a 3 mV triangle from 11 to 13 ns.
set ringing {{time} {
    if {$time < 5} {
        return 0.08
    } elseif {$time < 7} {
        return [expr {0.08 + 0.2 * ($time - 5)}]
    } elseif {$time >= 11 && $time < 12} {
        return [expr {0.48 + 3e-3 * ($time - 11)}]
    } elseif {$time >= 12 && $time < 13} {
        return [expr {0.48 + 3e-3 * (13 - $time)}]
    }
    return 0.48
}}

set slow_settle [expr {1.5 * log(400)}]
set fast_settle [expr {0.75 * log(400)}]
set steps {5e-9 21e-9 24e-9 35e-9 51e-9 54e-9}

test settle-1.1 {slow rise then fast fall} -body {
    set result [run settle [settle_case settle_slow_fast.dat [two_steps 1.5 0.75]] {*}$steps]
    list [lindex $result 0] [near [figure $result t_settle_ns] $slow_settle 2e-3] [figure $result worst_step]
} -result {0 ok 1}

test settle-1.2 {fast rise then slow fall} -body {
    set result [run settle [settle_case settle_fast_slow.dat [two_steps 0.75 1.5]] {*}$steps]
    list [lindex $result 0] [near [figure $result t_settle_ns] $slow_settle 2e-3] [figure $result worst_step]
} -result {0 ok 2}

test settle-1.3 {each step alone} -body {
    set path [file join $scratch settle_slow_fast.dat]
    list [near [figure [run settle $path {*}[lrange $steps 0 2]] t_settle_ns] $slow_settle 2e-3] \
        [near [figure [run settle $path {*}[lrange $steps 3 5]] t_settle_ns] $fast_settle 2e-3]
} -result {ok ok}

test settle-1.4 {last exit from the band, not the first entry} -body {
    set path [settle_case settle_ringing.dat $ringing]
    list [near [figure [run settle $path 5e-9 21e-9 24e-9] t_settle_ns] [expr {7 + 2.0 / 3}] 1e-4] \
        [near [figure [run settle -tol 2e-3 $path 5e-9 21e-9 24e-9] t_settle_ns] [expr {7 + 1.0 / 3}] 1e-4]
} -result {ok ok}

test settle-1.5 {file found through SIGNOFF_DIR} -setup {
    file copy -force [file join $scratch settle_ringing.dat] [file join $scratch signoff settle.dat]
    set env(SIGNOFF_DIR) [file join $scratch signoff]
} -body {
    set result [run settle 5e-9 21e-9 24e-9]
    list [lindex $result 0] [near [figure $result t_settle_ns] [expr {7 + 2.0 / 3}] 1e-4]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 ok}

test settle-2.1 {step that never leaves the band} -body {
    lrange [run settle [file join $scratch settle_ringing.dat] 15e-9 21e-9 24e-9] 0 1
} -result {1 {}}

test settle-2.2 {signal still moving at the end of the window} -body {
    set path [settle_case settle_drift.dat {{time} {expr {0.08 + 0.005 * $time}}}]
    lrange [run settle $path 5e-9 21e-9 24e-9] 0 1
} -result {1 {}}

test settle-2.3 {window beyond the data} -body {
    lrange [run settle [file join $scratch settle_ringing.dat] 5e-9 60e-9 80e-9] 0 1
} -result {1 {}}

test settle-2.4 {window before the step} -body {
    lrange [run settle [file join $scratch settle_ringing.dat] 21e-9 5e-9 8e-9] 0 1
} -result {1 {}}

test settle-2.5 {incomplete step arguments} -body {
    lrange [run settle [file join $scratch settle_ringing.dat] 5e-9 21e-9] 0 1
} -result {1 {}}

test settle-2.6 {garbled and missing files} -body {
    list [lrange [run settle [file join $cases settle_garbled.dat] 0 2e-9 3e-9] 0 1] \
        [lrange [run settle [file join $scratch none.dat] 5e-9 21e-9 24e-9] 0 1]
} -result {{1 {}} {1 {}}}

# TRACK BANDWIDTH

# Rows of frequency, input and output amplitude for a gain given as a lambda of f.
proc bw_case {name frequencies gain {header 0}} {
    set lines [expr {$header ? [list "frequency vin vout"] : {}}]
    foreach frequency $frequencies {
        lappend lines [row $frequency 0.2 [expr {0.2 * [apply $gain $frequency]}]]
    }
    write_case $name $lines
}

set pole_frequencies {1e6 10e6 30e6 60e6 90e6 120e6 140e6 150e6 160e6 200e6 300e6}
set single_pole {{frequency} {expr {0.9 / sqrt(1 + ($frequency / 150e6) ** 2)}}}
set pole_bandwidth [expr {150 * sqrt(1 + 2 / 150.0 ** 2)}]

test bw-1.1 {single pole at 150 MHz with 0.9 gain} -body {
    set result [run bw [bw_case bw_pole.dat $pole_frequencies $single_pole 1]]
    list [lindex $result 0] [near [figure $result f3db_mhz] $pole_bandwidth 1e-3]
} -result {0 ok}

test bw-1.2 {rows from high to low frequency} -body {
    set result [run bw [bw_case bw_reversed.dat [lreverse $pole_frequencies] $single_pole]]
    list [lindex $result 0] [near [figure $result f3db_mhz] $pole_bandwidth 1e-3]
} -result {0 ok}

test bw-1.3 {peaking before the fall} -body {
    set peaking {{frequency} {
        set ratio [expr {$frequency / 100e6}]
        expr {1 / sqrt((1 - $ratio ** 2) ** 2 + $ratio ** 2)}
    }}
    set result [run bw [bw_case bw_peaking.dat [log_grid 1e6 1e9 100] $peaking]]
    list [lindex $result 0] [near [figure $result f3db_mhz] [expr {100 * sqrt((1 + sqrt(5)) / 2)}] 2e-3]
} -result {0 ok}

test bw-3.1 {several levels, the narrower one first and last} -body {
    set wide [bw_case bw_wide.dat $pole_frequencies $single_pole]
    set narrow [bw_case bw_narrow_pole.dat $pole_frequencies {{frequency} {expr {0.9 / sqrt(1 + ($frequency / 90e6) ** 2)}}}]
    set narrowest [expr {90 * sqrt(1 + 2 / 90.0 ** 2)}]
    list [near [figure [run bw $narrow $wide] f3db_mhz] $narrowest 2e-3] \
        [near [figure [run bw $wide $narrow] f3db_mhz] $narrowest 2e-3]
} -result {ok ok}

test bw-3.2 {one of several files missing} -body {
    lrange [run bw [file join $scratch bw_wide.dat] [file join $scratch none.dat]] 0 1
} -result {1 {}}

test bw-2.1 {input and output swapped} -body {
    set inverse {{frequency} {expr {sqrt(1 + ($frequency / 150e6) ** 2) / 0.9}}}
    lrange [run bw [bw_case bw_swapped.dat $pole_frequencies $inverse]] 0 1
} -result {1 {}}

test bw-2.2 {range ending before the pole} -body {
    lrange [run bw [bw_case bw_narrow.dat [lrange $pole_frequencies 0 4] $single_pole]] 0 1
} -result {1 {}}

test bw-2.3 {zero output amplitude} -body {
    lrange [run bw [write_case bw_zero.dat {"1e6 0.2 0.18" "100e6 0.2 0" "300e6 0.2 0.05"}]] 0 1
} -result {1 {}}

test bw-2.4 {garbled and missing files} -body {
    list [lrange [run bw [file join $cases bw_garbled.dat]] 0 1] \
        [lrange [run bw [file join $scratch none.dat]] 0 1]
} -result {{1 {}} {1 {}}}

# NOISE
# A raw file of flat densities from 0 to 1 GHz, so each device's noise is its
# density times the square root of 1 GHz.
proc noise_case {folder densities {total {}}} {
    set frequencies {0 250e6 500e6 750e6 1e9}
    set names [concat frequency [dict keys $densities]]
    set lines [list "Title: noise case" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $frequencies]" Variables:]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\tvoltage-density"
        incr index
    }
    lappend lines Values:
    set point 0
    foreach frequency $frequencies {
        lappend lines " $point\t$frequency"
        dict for {name density} $densities {
            lappend lines "\t$density"
        }
        incr point
    }
    file mkdir [file join $::scratch $folder]
    write_case [file join $folder spectrum.raw] $lines

    if {$total eq ""} {
        set sum 0.0
        dict for {name density} $densities {
            if {$name eq "onoise_spectrum"} {
                set total [expr {$density * sqrt(1e9)}]
            }
        }
    }
    write_case [file join $folder noise.raw] [list "Title: noise case" "Plotname: Integrated Noise" \
        "Flags: real" "No. Variables: 1" "No. Points: 1" Variables: "\t0\tv(onoise_total)\tvoltage" \
        Values: " 0\t$total"]
    file join $::scratch $folder
}

set noise_densities {
    onoise_spectrum 5e-9
    onoise_n.xchannel.xnic.x1.nsg13_lv_nmos 4e-9
    onoise_n.xchannel.xnic.x1.nsg13_lv_nmos_flicker 3e-9
    onoise_n.xchannel.xnic.x1.nsg13_lv_nmos_idid 1e-6
    onoise_n.xchannel.xbias.xr1.nr1 2e-9
    {onoise_n.xchannel.xbias.xr1.nr1_body thermal noise} 2e-9
    onoise_n.xchannel.xswitch.xm30.nsg13_lv_nmos 1e-9
    onoise_n.xchannel.xbuffer.xm1.nsg13_lv_pmos 1e-9
    onoise_rpixel 1e-9
    onoise_rpixel_thermal 1e-9
}

test noise-1.1 {flat densities, parts of a device not counted again} -body {
    set result [run noise [noise_case noise_flat $noise_densities]]
    set root [expr {sqrt(1e9) * 1e6}]
    list [lindex $result 0] [near [figure $result hold_noise_uv] [expr {5e-9 * $root}] 1e-6] \
        [near [figure $result nic_noise_uv] [expr {4e-9 * $root}] 1e-6] \
        [near [figure $result bias_noise_uv] [expr {2e-9 * $root}] 1e-6] \
        [near [figure $result rsil_noise_uv] [expr {2e-9 * $root}] 1e-6] \
        [near [figure $result pixel_noise_uv] [expr {1e-9 * $root}] 1e-6]
} -result {0 ok ok ok ok ok}

test noise-2.1 {integral against ngspice's total} -body {
    lrange [run noise [noise_case noise_total $noise_densities 1e-3]] 0 1
} -result {1 {}}

test noise-2.2 {silent rsil} -body {
    set silent [dict replace $noise_densities onoise_n.xchannel.xbias.xr1.nr1 0]
    lindex [run noise [noise_case noise_silent $silent]] 0
} -result 1

test noise-2.3 {missing files} -body {
    lrange [run noise [file join $scratch none]] 0 1
} -result {1 {}}

file delete -force $scratch
cleanupTests
