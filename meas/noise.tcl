# Usage: tclsh meas/noise.tcl ?DIR?  (spectrum.raw and noise.raw in DIR or in $SIGNOFF_DIR)
# Both are ngspice ASCII raw files: the noise spectral densities, and the
# integrated noise that ngspice gives for the same run.
source [file join [file dirname [info script]] measure.tcl]

# Vectors of an ASCII raw file as a dict of name and values.
proc read_raw {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count -1
    set points -1
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -- $section {
            header {
                regexp {^No\. Variables:\s*(\d+)} $line -> count
                regexp {^No\. Points:\s*(\d+)} $line -> points
                if {$line eq "Variables:"} {
                    set section variables
                }
            }
            variables {
                if {$line eq "Values:"} {
                    set section values
                } elseif {[regexp {^\t\d+\t(.+)\t\S+(?: grid=\d+)?$} $line -> name]} {
                    regexp {^v\((.+)\)$} $name -> name
                    lappend names $name
                } else {
                    error "$path: unreadable variable line \"$line\""
                }
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] == 0} {
                    continue
                }
                set value [lindex $fields end]
                if {![string is double -strict $value]} {
                    error "$path: unreadable value line \"$line\""
                }
                lappend values $value
            }
        }
    }
    if {$count <= 0 || $points <= 0 || [llength $names] != $count || [llength $values] != $count * $points} {
        error "$path: expected $count vectors of $points points, read [llength $names] names and [llength $values] values"
    }
    set vectors {}
    set index 0
    foreach name $names {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            lappend column [lindex $values [expr {$point * $count + $index}]]
        }
        dict set vectors $name $column
        incr index
    }
    return $vectors
}

# Output noise of every device, in V rms over the swept band. A vector that
# extends another one's name by "_part" is one of that device's sources.
proc device_noise {spectra} {
    set frequencies [dict get $spectra frequency]
    set devices {}
    dict for {name density} $spectra {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set device [string range $name [string length onoise_] end]
        set part 0
        set start 0
        while {[set index [string first _ $device $start]] > 0} {
            if {[dict exists $spectra onoise_[string range $device 0 $index-1]]} {
                set part 1
                break
            }
            set start [expr {$index + 1}]
        }
        if {!$part} {
            dict set devices $device [integrated $frequencies $density]
        }
    }
    return $devices
}

# Trapezoids of the power density over the frequency grid.
proc integrated {frequencies density} {
    set sum 0.0
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] \
            first [lrange $density 0 end-1] second [lrange $density 1 end] {
        set sum [expr {$sum + 0.5 * ($first * $first + $second * $second) * ($high - $low)}]
    }
    expr {sqrt($sum)}
}

# Root sum of squares of the devices whose name matches, in uV.
proc share_uv {devices pattern} {
    set sum 0.0
    set found 0
    dict for {device value} $devices {
        if {[regexp $pattern $device]} {
            set sum [expr {$sum + $value * $value}]
            incr found
        }
    }
    if {!$found} {
        error "no noise source matches $pattern"
    }
    expr {sqrt($sum) * 1e6}
}

measure::main noise {
    set spectra [read_raw [measure::locate spectrum.raw $argv]]
    set totals [read_raw [file join [file dirname [measure::locate spectrum.raw $argv]] noise.raw]]
    set devices [device_noise $spectra]

    # ngspice's own per-device totals disagree with its spectra for the kit's
    # OSDI devices, so every figure is integrated here. Its overall total
    # must still agree with ours.
    set total [integrated [dict get $spectra frequency] [dict get $spectra onoise_spectrum]]
    set reference [lindex [dict get $totals onoise_total] 0]
    if {abs($total - $reference) > 0.02 * $reference} {
        error "integrated noise [format %.4g $total] V against ngspice's [format %.4g $reference] V"
    }

    measure::report hold_noise_uv {expr {$total * 1e6}}
    measure::report pixel_noise_uv {share_uv $devices {^rpixel$}}
    measure::report nic_noise_uv {share_uv $devices {\.xchannel\.xnic\.}}
    measure::report bias_noise_uv {share_uv $devices {\.xchannel\.xbias\.}}
    measure::report switch_noise_uv {share_uv $devices {\.xchannel\.xswitch\.}}
    measure::report buffer_noise_uv {share_uv $devices {\.xchannel\.xbuffer\.}}

    # rsil is the only kit resistor of the channel, and its subcircuit holds
    # one r3_cmc device, NR1.
    measure::report rsil_noise_uv {
        set value [share_uv $devices {^n\..*\.nr1$}]
        if {$value <= 0} {
            error "the rsil resistors make no noise"
        }
        set value
    }
}
