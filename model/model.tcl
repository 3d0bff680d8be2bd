# Block runs that give the channel model its parameters, and the runs of the
# model itself. Decks are written and run in $SIGNOFF_DIR.
source [file join [file dirname [file normalize [info script]]] .. meas measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this through signoff (make model)"
    }
    return $::env($name)
}

# SPICE NUMBERS
proc model::spice_number {token} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set token [string tolower $token]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} $token -> mantissa suffix]} {
        error "not a SPICE number: $token"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# Value of a two-terminal element, by its name, in a project file.
proc model::element {path name} {
    set channel [open [file join $model::root $path]]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $name} {
            return [spice_number [lindex $fields 3]]
        }
    }
    error "$path has no element $name"
}

# DECKS
# A deck of the project gets the corner's header and netlist after its title
# line, and relative includes are made absolute. Each pair of lines in
# replace swaps one whole line of the deck for another, and a line that is not
# in the deck is an error.
proc model::run_deck {deck folder {replace {}}} {
    variable root
    file mkdir $folder
    file copy -force [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    set channel [open [file join $root $deck]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set body [list [lindex $lines 0] \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]"]
    foreach {from to} $replace {
        set index [lsearch -exact $lines $from]
        if {$index < 0} {
            error "$deck has no line \"$from\""
        }
        lset lines $index $to
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+([^/\s]\S*)$} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        lappend body $line
    }
    set name [file rootname [file tail $deck]]
    set run [file join $folder $name.sp]
    set channel [open $run w]
    puts $channel [join $body \n]
    close $channel

    set ::env(PDK) ihp-sg13g2
    set log [file join $folder $name.log]
    set text [run_logged $folder "ngspice -b '$name.sp'" $log $deck]
    foreach line [split $text \n] {
        if {[string match -nocase *error* $line]} {
            error "$deck: ngspice reported \"[string trim $line]\"; see $log"
        }
    }
    return $text
}

# Runs a command in a folder with its output in a log, and returns the log.
proc model::run_logged {folder command log what} {
    if {[catch {exec sh -c "cd '$folder' && $command > '$log' 2>&1"} message]} {
        error "$what failed ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# Figures a deck printed as "name = number", all of them required.
proc model::figures {text names deck} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$deck printed no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# LEVELS
# The levels of a fit deck's own loop
proc model::levels {deck} {
    variable root
    set channel [open [file join $root $deck]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^foreach point (.+)$} $text -> points] || [llength $points] < 3} {
        error "$deck has no loop over at least three levels"
    }
    return $points
}

# Figures printed as NAME_at_LEVEL, one list over the levels.
proc model::over_levels {text name levels deck} {
    lmap level $levels {dict get [figures $text [list ${name}_at_$level] $deck] ${name}_at_$level}
}

# Least-squares quadratic about the centre level: value, slope, curvature.
proc model::quadratic {levels values centre} {
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach level $levels value $values {
        set offset [expr {$level - $centre}]
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + $offset ** $power}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $value * $offset ** $power}]
        }
    }
    set matrix [lmap row {0 1 2} {lmap column {0 1 2} {lindex $sums [expr {$row + $column}]}}]
    solve3 $matrix $moments
}

# Cramer's rule on a 3x3 system
proc model::solve3 {matrix vector} {
    set determinant [determinant3 $matrix]
    if {abs($determinant) < 1e-30} {
        error "singular fit"
    }
    lmap column {0 1 2} {
        set replaced [lmap row {0 1 2} {lreplace [lindex $matrix $row] $column $column [lindex $vector $row]}]
        expr {[determinant3 $replaced] / $determinant}
    }
}

proc model::determinant3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# PARAMETERS
# The line and source are the bench's, the wiring is the channel level's
# estimate, and the rest comes from the block runs at this corner, at the
# levels of each deck's loop.
proc model::fit {folder} {
    set levels [levels model/nic_fit.spice]
    if {[levels model/switch_fit.spice] ne $levels || [levels model/buffer_fit.spice] ne $levels} {
        error "the fit decks loop over different levels"
    }
    set sorted [lsort -real $levels]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set middle [expr {($low + $high) / 2}]

    set text [run_deck model/nic_fit.spice $folder]
    set neutral [quadratic $levels [over_levels $text c_neutral $levels nic_fit] $middle]
    set follower [quadratic $levels [over_levels $text f0 $levels nic_fit] $middle]

    set text [run_deck model/switch_fit.spice $folder]
    set resistance [quadratic $levels [over_levels $text r_on $levels switch_fit] $middle]
    set pedestal [quadratic $levels [over_levels $text pedestal $levels switch_fit] $middle]
    set capacitances [figures $text {c_switch_in c_hold} switch_fit]

    set text [run_deck model/buffer_fit.spice $folder]
    lassign [quadratic $levels [over_levels $text out $levels buffer_fit] $middle] output gain curve

    set parameters [dict create \
        R_SOURCE [element benches/bw.spice rpixel] \
        C_LINE [expr {[element benches/bw.spice cline] + [element spice/channel.spice cwire_col] \
            + [dict get $capacitances c_switch_in]}] \
        C_HOLD [expr {[dict get $capacitances c_hold] + [element spice/channel.spice cwire_hold]}] \
        V_MID $middle V_LOW $low V_HIGH $high]
    foreach {name terms} [list C_NEUTRAL $neutral F0 $follower R_ON $resistance PEDESTAL $pedestal] {
        lassign $terms value slope curvature
        dict set parameters $name $value
        dict set parameters ${name}_D1 $slope
        dict set parameters ${name}_D2 $curvature
    }
    dict set parameters GAIN $gain
    dict set parameters GAIN_D2 $curve
    dict set parameters OFFSET [expr {$output - $gain * $middle}]
    return $parameters
}

# The channel model as a testbench instantiates it, with the fitted
# parameters. The testbench declares STEP_NS and the port signals.
proc model::write_instance {folder parameters} {
    set lines [list "atinc_model #(" "    .STEP_NS(STEP_NS),"]
    set values [lmap {name value} $parameters {format "    .%s(%.9g)" $name $value}]
    lappend lines [join $values ,\n]
    lappend lines ") channel (" "    .source(source), .trk(trk), .col(col), .hold(hold), .out(out)" ");"
    set channel [open [file join $folder atinc_channel.svh] w]
    puts $channel [join $lines \n]
    close $channel
}

# The instance file is written beside the simulation.
proc model::compile {output top parameters sources} {
    variable root
    set folder [file dirname $output]
    write_instance $folder $parameters
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s $top -I $folder -o $output {*}$files} message]} {
        error "iverilog failed on $top: $message"
    }
}
