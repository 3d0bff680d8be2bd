namespace eval measure {
    variable pi [expr {acos(-1)}]
    variable failed 0
}

# ENTRY POINTS

proc measure::main {tool body} {
    variable failed 0
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
    if {$failed} {
        exit 1
    }
}

# A figure that cannot be made is reported on stderr and fails the run, but
# the figures that could be made are still printed.
proc measure::report {name script} {
    variable failed
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "$name: $value"
        set failed 1
        return
    }
    puts [format "%s = %.6g" $name $value]
}

proc measure::locate {default arguments} {
    if {[llength $arguments] > 1} {
        error "expected at most one FILE or DIR argument, got [llength $arguments]"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set path $::env(SIGNOFF_DIR)
    } else {
        error "no data file given and SIGNOFF_DIR is not set"
    }
    if {[file isdirectory $path]} {
        set path [file join $path $default]
    }
    return $path
}

proc measure::number {token} {
    if {![string is double -strict $token]} {
        return 0
    }
    # string is double accepts NaN and overflows to Inf
    if {[catch {expr {abs($token) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# Each name is taken as given, or else inside $SIGNOFF_DIR. No name at all
# means the default file in $SIGNOFF_DIR.
proc measure::locate_all {default arguments} {
    if {[llength $arguments] == 0} {
        return [list [locate $default {}]]
    }
    set paths {}
    foreach name $arguments {
        if {[file isdirectory $name]} {
            lappend paths [file join $name $default]
        } elseif {[file isfile $name]} {
            lappend paths $name
        } elseif {[info exists ::env(SIGNOFF_DIR)] && [file isfile [file join $::env(SIGNOFF_DIR) $name]]} {
            lappend paths [file join $::env(SIGNOFF_DIR) $name]
        } else {
            error "no data file $name"
        }
    }
    return $paths
}

# DATA FILES

proc measure::read_table {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set width -1
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # header from wr_vecnames
        if {$width < 0} {
            set numeric 0
            foreach field $fields {
                incr numeric [number $field]
            }
            if {$numeric == 0} {
                set names $fields
                set width [llength $fields]
                continue
            }
            set width [llength $fields]
        }

        if {[llength $fields] != $width} {
            error "$path line $line_number: [llength $fields] columns, expected $width"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$path line $line_number: '$field' is not a finite number"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }

    if {![llength $rows]} {
        error "$path holds no data"
    }
    return [dict create names $names rows $rows]
}

proc measure::column {rows index} {
    lmap row $rows {lindex $row $index}
}

proc measure::check_frequencies {path frequencies} {
    if {[llength $frequencies] < 2} {
        error "$path: [llength $frequencies] frequency points, at least 2 needed"
    }
    set previous 0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "$path: frequency [format %g $frequency] is not positive and increasing"
        }
        set previous $frequency
    }
}

# Reads wrdata output of COUNT complex vectors. Returns the frequency list
# followed by one list of {re im} pairs per vector.
proc measure::read_ac {path count} {
    set table [read_table $path]
    set names [dict get $table names]
    set rows [dict get $table rows]
    set width [llength [lindex $rows 0]]

    if {$width == 1 + 2 * $count} {
        set stride 2
    } elseif {$width == 3 * $count} {
        set stride 3
    } else {
        error "$path: $width columns, expected [expr {1 + 2 * $count}] (frequency, then re and im of $count vectors)"
    }

    # repeated scale without wr_singlescale
    if {$stride == 3} {
        for {set vector 1} {$vector < $count} {incr vector} {
            set index [expr {3 * $vector}]
            foreach row $rows {
                if {[lindex $row $index] != [lindex $row 0]} {
                    error "$path: column [expr {$index + 1}] does not repeat the frequency"
                }
            }
        }
    }

    if {[llength $names]} {
        for {set vector 0} {$vector < $count} {incr vector} {
            set index [expr {$stride * $vector + 1}]
            if {[lindex $names $index] ne [lindex $names $index+1]} {
                error "$path: columns [lindex $names $index] and [lindex $names $index+1] are not the re and im of one vector"
            }
        }
    }

    set frequencies [column $rows 0]
    check_frequencies $path $frequencies
    set result [list $frequencies]
    for {set vector 0} {$vector < $count} {incr vector} {
        set index [expr {$stride * $vector + 1}]
        lappend result [lmap row $rows {lrange $row $index $index+1}]
    }
    return $result
}

# header optional
proc measure::read_rows {path widths} {
    set rows [dict get [read_table $path] rows]
    set found [llength [lindex $rows 0]]
    if {$found ni $widths} {
        error "$path: $found columns, expected [join $widths { or }]"
    }
    return $rows
}

# COMPLEX ARITHMETIC

proc measure::divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set scale [expr {$c * $c + $d * $d}]
    if {$scale == 0} {
        error "division by a zero complex value"
    }
    list [expr {($a * $c + $b * $d) / $scale}] [expr {($b * $c - $a * $d) / $scale}]
}

proc measure::phase_degrees {value} {
    lassign $value re im
    expr {atan2($im, $re) * 180 / acos(-1)}
}

# INTERPOLATION

proc measure::segment {abscissae x} {
    set first [lindex $abscissae 0]
    set last [lindex $abscissae end]
    set slack [expr {1e-9 * max(abs($first), abs($last))}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "[format %g $x] is outside the data ([format %g $first] to [format %g $last])"
    }
    set count [llength $abscissae]
    for {set index 0} {$index < $count - 2} {incr index} {
        if {[lindex $abscissae $index+1] >= $x && [lindex $abscissae $index+1] > [lindex $abscissae $index]} {
            break
        }
    }
    return $index
}

proc measure::linear {abscissae values x} {
    set index [segment $abscissae $x]
    set x0 [lindex $abscissae $index]
    set x1 [lindex $abscissae $index+1]
    set y0 [lindex $values $index]
    set y1 [lindex $values $index+1]
    if {$x1 == $x0} {
        return $y0
    }
    set fraction [expr {min(1.0, max(0.0, ($x - $x0) / ($x1 - $x0)))}]
    expr {$y0 + $fraction * ($y1 - $y0)}
}

proc measure::logarithmic {frequencies values frequency} {
    set logs [lmap f $frequencies {expr {log($f)}}]
    linear $logs $values [expr {log($frequency)}]
}

proc measure::logarithmic_complex {frequencies values frequency} {
    list [logarithmic $frequencies [column $values 0] $frequency] \
        [logarithmic $frequencies [column $values 1] $frequency]
}

# NEUTRALISER INPUT

proc measure::quality {frequencies impedance frequency} {
    lassign [logarithmic_complex $frequencies $impedance $frequency] re im
    if {$re == 0} {
        error "Re Z is zero at [format %g $frequency] Hz"
    }
    expr {abs($im / $re)}
}

# Positive for a negative capacitor, whose Z = j/(wC) has Im Z > 0.
proc measure::negative_capacitance_pf {frequencies impedance frequency} {
    variable pi
    set im [lindex [logarithmic_complex $frequencies $impedance $frequency] 1]
    if {$im == 0} {
        error "Im Z is zero at [format %g $frequency] Hz"
    }
    expr {1e12 / (2 * $pi * $frequency * $im)}
}

proc measure::phase_crossing {frequencies transfer target} {
    set previous {}
    set index 0
    foreach frequency $frequencies value $transfer {
        set phase [phase_degrees $value]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }

        if {$phase <= $target} {
            if {$index == 0} {
                error "phase is already [format %.1f $phase] degrees at the first frequency"
            }
            set low [lindex $frequencies $index-1]
            set fraction [expr {($previous - $target) / ($previous - $phase)}]
            return [expr {$low * pow($frequency / $low, $fraction)}]
        }
        set previous $phase
        incr index
    }
    error "phase never reaches $target degrees (last [format %.1f $previous] at [format %g [lindex $frequencies end]] Hz)"
}

# SAMPLING NODE

proc measure::net_capacitance_pf {frequencies voltage low high} {
    variable pi
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first > $low * (1 + 1e-9) || $last < $high * (1 - 1e-9)} {
        error "data covers [format %g $first] to [format %g $last] Hz, not [format %g $low] to [format %g $high] Hz"
    }

    set capacitance {}
    foreach frequency $frequencies value $voltage {
        set im [lindex [divide {1 0} $value] 1]
        lappend capacitance [expr {1e12 * $im / (2 * $pi * $frequency)}]
    }

    set low [expr {max($low, $first)}]
    set high [expr {min($high, $last)}]
    set smallest [expr {min([logarithmic $frequencies $capacitance $low], [logarithmic $frequencies $capacitance $high])}]
    foreach frequency $frequencies value $capacitance {
        if {$frequency > $low && $frequency < $high} {
            set smallest [expr {min($smallest, $value)}]
        }
    }
    return $smallest
}

# SAMPLED SIGNAL

# One-sided power of bins 1 to N/2 of a record, the Nyquist bin counted once.
proc measure::power_spectrum {values} {
    set count [llength $values]
    if {$count < 16} {
        error "$count samples, at least 16 needed"
    }

    # twiddle table indexed by k*n mod N
    set step [expr {2 * acos(-1) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos($step * $index)}]
        lappend sines [expr {sin($step * $index)}]
    }

    set powers {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set sample 0
        foreach value $values {
            set index [expr {($bin * $sample) % $count}]
            set re [expr {$re + $value * [lindex $cosines $index]}]
            set im [expr {$im - $value * [lindex $sines $index]}]
            incr sample
        }
        set weight [expr {2 * $bin == $count ? 1.0 : 4.0}]
        lappend powers [expr {$weight * ($re * $re + $im * $im) / (double($count) * $count)}]
    }
    return $powers
}

# Returns the SFDR in dB and the fundamental's bin.
proc measure::sfdr {values} {
    set powers [power_spectrum $values]
    set fundamental [lsearch -exact -real $powers [tcl::mathfunc::max {*}$powers]]
    set signal [lindex $powers $fundamental]
    set spur [tcl::mathfunc::max {*}[lreplace $powers $fundamental $fundamental]]
    if {$signal <= 0} {
        error "no signal outside DC"
    }
    if {$spur <= 0} {
        error "no spur above zero, SFDR is unbounded"
    }
    list [expr {10 * log10($signal / $spur)}] [expr {$fundamental + 1}]
}

# TRACK SETTLING

proc measure::check_times {path times} {
    if {[llength $times] < 2} {
        error "$path: [llength $times] time points, at least 2 needed"
    }
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            error "$path: time [format %g $time] goes backwards"
        }
        set previous $time
    }
}

proc measure::window_mean {times values from to} {
    set previous_time $from
    set previous_value [linear $times $values $from]
    set area 0.0
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2}]
            set previous_time $time
            set previous_value $value
        }
    }
    set value [linear $times $values $to]
    set area [expr {$area + ($to - $previous_time) * ($value + $previous_value) / 2}]
    expr {$area / ($to - $from)}
}

proc measure::settle_ns {times values start from to tolerance} {
    if {!($start < $from && $from < $to)} {
        error "step at [format %g $start] s needs start < window start < window end, got [format %g $from] to [format %g $to] s"
    }
    if {$start < [lindex $times 0] || $to > [lindex $times end]} {
        error "step at [format %g $start] s with window to [format %g $to] s runs outside the data ([format %g [lindex $times 0]] to [format %g [lindex $times end]] s)"
    }
    set final [window_mean $times $values $from $to]

    set last -1
    set index 0
    foreach time $times value $values {
        if {$time > $to} {
            break
        }
        if {$time >= $start && abs($value - $final) > $tolerance} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "step at [format %g $start] s never leaves the [format %g $tolerance] V band around [format %.6g $final] V"
    }
    set next [expr {$last + 1}]
    if {$next >= [llength $times] || [lindex $times $next] > $to} {
        error "step at [format %g $start] s is still outside the [format %g $tolerance] V band at [format %g $to] s"
    }

    # crossing of the band edge between the last sample outside and the next
    set error_last [expr {[lindex $values $last] - $final}]
    set error_next [expr {[lindex $values $next] - $final}]
    set edge [expr {$error_last > 0 ? $tolerance : -$tolerance}]
    set time_last [lindex $times $last]
    set crossing [expr {$time_last + ([lindex $times $next] - $time_last) * ($error_last - $edge) / ($error_last - $error_next)}]
    expr {($crossing - $start) * 1e9}
}

# Splits ?-tol VOLTS? ?FILE|DIR? T0 FROM TO ?T0 FROM TO ...?
proc measure::settle_arguments {arguments} {
    set tolerance 1e-3
    if {[lindex $arguments 0] eq "-tol"} {
        set tolerance [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![number $tolerance] || $tolerance <= 0} {
            error "tolerance '$tolerance' is not a positive number"
        }
    }
    set count [llength $arguments]
    if {$count % 3 == 1} {
        set location [lrange $arguments 0 0]
        set arguments [lrange $arguments 1 end]
    } elseif {$count % 3 == 0} {
        set location {}
    } else {
        error "expected ?-tol VOLTS? ?FILE|DIR? T0 FROM TO ?T0 FROM TO ...?"
    }
    if {![llength $arguments]} {
        error "no step given, expected T0 FROM TO in seconds"
    }
    foreach value $arguments {
        if {![number $value]} {
            error "step time '$value' is not a number"
        }
    }
    list $location $tolerance $arguments
}

# TRACK BANDWIDTH

# Rows hold frequency, input and output amplitude, in any frequency order.
proc measure::bandwidth_mhz {path rows} {
    set rows [lsort -real -index 0 $rows]
    set frequencies [column $rows 0]
    check_frequencies $path $frequencies

    set gains {}
    foreach row $rows {
        lassign $row frequency input output
        if {$input <= 0 || $output <= 0} {
            error "$path: amplitudes at [format %g $frequency] Hz must be positive"
        }
        lappend gains [expr {20 * log10($output / $input)}]
    }

    # half-power point
    set target [expr {[lindex $gains 0] - 10 * log10(2)}]
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain <= $target} {
            set previous [lindex $gains $index-1]
            set low [lindex $frequencies $index-1]
            set fraction [expr {($previous - $target) / ($previous - $gain)}]
            return [expr {$low * pow([lindex $frequencies $index] / $low, $fraction) / 1e6}]
        }
    }
    error "$path: gain stays within 3 dB of its [format %g [lindex $frequencies 0]] Hz value up to [format %g [lindex $frequencies end]] Hz"
}
