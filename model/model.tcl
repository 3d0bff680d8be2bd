# Block runs that give the channel model its parameters, and the runs of the
# model itself. Decks are written and run in $SIGNOFF_DIR.
source [file join [file dirname [file normalize [info script]]] .. meas measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {R_SOURCE C_LINE C_NEUTRAL F0 R_ON C_HOLD PEDESTAL GAIN OFFSET}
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
# line, and relative includes are made absolute.
proc model::run_deck {deck folder} {
    variable root
    file mkdir $folder
    file copy -force [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    set channel [open [file join $root $deck]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set body [list [lindex $lines 0] \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]"]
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

    set log [file join $folder $name.log]
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]} {
        error "$deck failed ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match -nocase *error* $line]} {
            error "$deck: ngspice reported \"[string trim $line]\"; see $log"
        }
    }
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

# PARAMETERS
# The line and source are the bench's, the wiring is the channel level's
# estimate, and the rest comes from the block runs at this corner.
proc model::fit {folder} {
    set neutraliser [figures [run_deck model/nic_fit.spice $folder] {c_neutral f0} nic_fit]
    set switch [figures [run_deck model/switch_fit.spice $folder] {r_on pedestal c_switch_in c_hold} switch_fit]
    set buffer [figures [run_deck model/buffer_fit.spice $folder] {gain offset} buffer_fit]

    set line [expr {[element benches/bw.spice cline] + [element spice/channel.spice cwire_col] \
        + [dict get $switch c_switch_in]}]
    set hold [expr {[dict get $switch c_hold] + [element spice/channel.spice cwire_hold]}]
    return [dict create \
        R_SOURCE [element benches/bw.spice rpixel] \
        C_LINE $line \
        C_NEUTRAL [dict get $neutraliser c_neutral] \
        F0 [dict get $neutraliser f0] \
        R_ON [dict get $switch r_on] \
        C_HOLD $hold \
        PEDESTAL [dict get $switch pedestal] \
        GAIN [dict get $buffer gain] \
        OFFSET [dict get $buffer offset]]
}

# Parameters of the model as iverilog overrides of a top module.
proc model::overrides {top parameters} {
    variable names
    lmap name $names {format "-P%s.%s=%.9g" $top $name [dict get $parameters $name]}
}

proc model::compile {output top parameters sources} {
    variable root
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s $top -o $output {*}[overrides $top $parameters] {*}$files} message]} {
        error "iverilog failed on $top: $message"
    }
}
