package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] atinc-rules-[pid]]
file mkdir $scratch
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cases [file join $scratch rule_cases.gds]
set kit [file join $scratch kit_devices.gds]

# HELPERS

# Returns exit code, stdout and stderr of one command.
proc run {args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec {*}$args > $output 2> $errors} message options]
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

proc measure {path cell} {
    run $::python [file join $::root layout rules.py] $path $cell
}

proc figure {result name} {
    if {![regexp -line "^$name = (\\S+)\$" [lindex $result 1] -> value]} {
        return missing
    }
    return $value
}

# Exit code, both counts and the rule that opens each violation line.
proc summary {result} {
    set rules {}
    foreach line [split [lindex $result 1] \n] {
        if {[regexp {^(\S+) at } $line -> rule]} {
            lappend rules $rule
        }
    }
    list [lindex $result 0] [figure $result lu_b_violations] [figure $result wide_space_violations] $rules
}

proc line_of {result rule} {
    foreach line [split [lindex $result 1] \n] {
        if {[string match "$rule at *" $line]} {
            return $line
        }
    }
    return {}
}

proc no_nplus_note {result} {
    regexp -line {^LU\.b: the cell has no N\+ active} [lindex $result 1]
}

# CASE FILES
test rules-0.1 {drawn cases are written} -body {
    lrange [run $python [file join $root tests cases rule_cases.py] $scratch] 0 0
} -result 0

test rules-0.2 {kit devices are written by the PCells} -setup {
    set saved [array get env]
    set env(KLAYOUT_PATH) [file join $pdk_root ihp-sg13g2 libs.tech klayout]
    set env(PDK) ihp-sg13g2
    set env(KIT_CASES) $scratch
} -body {
    list [lindex [run klayout -zz -r [file join $root tests cases kit_devices.py]] 0] [file exists $kit]
} -cleanup {
    foreach name {KLAYOUT_PATH PDK KIT_CASES} {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset -nocomplain env($name)
        }
    }
} -result {0 1}

# LU.B
test rules-1.1 {N+ area 18 um from a tie} -body {
    summary [measure $cases lu_near]
} -result {0 0 0 {}}

test rules-1.2 {N+ edge exactly 20 um from a tie} -body {
    summary [measure $cases lu_edge]
} -result {0 0 0 {}}

test rules-1.3 {far corner 25 um away on the diagonal, 20 um along each axis} -body {
    set result [measure $cases lu_far_corner]
    list {*}[summary $result] [string match {*from 6.000 14.227 to 16.000 21.000 um*} [line_of $result LU.b]]
} -result {1 1 0 LU.b 1}

test rules-1.4 {far edge 25 um away} -body {
    set result [measure $cases lu_far_edge]
    list {*}[summary $result] [string match {*from 21.000 0.000 to 26.000 1.000 um*} [line_of $result LU.b]]
} -result {1 1 0 LU.b 1}

test rules-1.5 {strip between two ties, middle 24 um from both} -body {
    set result [measure $cases lu_two_ties]
    list {*}[summary $result] [string match {*from 21.000 0.000 to 29.000 1.000 um*} [line_of $result LU.b]]
} -result {1 1 0 LU.b 1}

test rules-1.6 {p+ active with no contact is no tie} -body {
    set result [measure $cases lu_no_contact]
    list {*}[summary $result] [string match {*no substrate tie*} [line_of $result LU.b]]
} -result {1 1 0 LU.b 1}

test rules-1.7 {p+ contact inside NWell is no substrate tie} -body {
    summary [measure $cases lu_tie_in_nwell]
} -result {1 1 0 LU.b}

test rules-1.8 {N+ inside NWell is not counted} -body {
    set result [measure $cases lu_nplus_in_nwell]
    list {*}[summary $result] [no_nplus_note $result]
} -result {0 0 0 {} 1}

test rules-1.9 {no N+ active, a legal zero that says so} -body {
    set result [measure $cases lu_no_nplus]
    list {*}[summary $result] [no_nplus_note $result]
} -result {0 0 0 {} 1}

test rules-1.10 {a cell with N+ active prints no note} -body {
    no_nplus_note [measure $cases lu_near]
} -result 0

# METAL1
test rules-2.1 {Metal1 0.5 um lines at 0.20 um over 2 um} -body {
    set result [measure $cases m1_wide]
    list {*}[summary $result] [string match {*space 0.200 um beside 2.000 um*} [line_of $result M1.e]]
} -result {1 0 1 M1.e 1}

test rules-2.2 {Metal1 pair with a run of 0.8 um} -body {
    summary [measure $cases m1_short_run]
} -result {0 0 0 {}}

test rules-2.3 {Metal1 pair with a run of exactly 1 um} -body {
    summary [measure $cases m1_run_at_limit]
} -result {0 0 0 {}}

test rules-2.4 {Metal1 0.3 um lines at 0.18 um} -body {
    summary [measure $cases m1_narrow]
} -result {0 0 0 {}}

test rules-2.5 {Metal1 0.5 um lines at 0.22 um} -body {
    summary [measure $cases m1_legal_space]
} -result {0 0 0 {}}

test rules-2.6 {Metal1 0.35 um lines are wide on Metal1} -body {
    summary [measure $cases m1_just_wide]
} -result {1 0 1 M1.e}

test rules-2.7 {wide Metal1 line beside a narrow one} -body {
    summary [measure $cases m1_wide_beside_narrow]
} -result {1 0 1 M1.e}

test rules-2.8 {notch between two wide arms of one polygon} -body {
    summary [measure $cases m1_notch]
} -result {1 0 1 M1.e}

test rules-2.9 {Metal1 12 um lines at 0.5 um over 12 um} -body {
    summary [measure $cases m1_huge]
} -result {1 0 1 M1.f}

# METAL2 TO METAL5
test rules-3.1 {Metal2 0.5 um lines at 0.22 um} -body {
    summary [measure $cases m2_wide]
} -result {1 0 1 Mn.e}

test rules-3.2 {Metal2 0.5 um lines at 0.24 um} -body {
    summary [measure $cases m2_legal_space]
} -result {0 0 0 {}}

test rules-3.3 {Metal2 0.39 um lines at 0.21 um} -body {
    summary [measure $cases m2_narrow]
} -result {0 0 0 {}}

test rules-3.4 {Metal2 pair with a run of 0.8 um} -body {
    summary [measure $cases m2_short_run]
} -result {0 0 0 {}}

test rules-3.5 {three Metal2 lines make two gaps} -body {
    summary [measure $cases m2_three_lines]
} -result {1 0 2 {Mn.e Mn.e}}

test rules-3.6 {one gap with a step in one line} -body {
    set result [measure $cases m2_jog]
    list {*}[summary $result] [string match {*space 0.200 um beside 1.500 um*} [line_of $result Mn.e]]
} -result {1 0 1 Mn.e 1}

test rules-3.7 {two placements of one line cell} -body {
    summary [measure $cases m2_instances]
} -result {1 0 1 Mn.e}

test rules-3.8 {wide stub 0.9 um long on a narrow line} -body {
    summary [measure $cases m2_short_stub]
} -result {0 0 0 {}}

test rules-3.9 {wide stub 1.2 um long on a narrow line} -body {
    set result [measure $cases m2_long_stub]
    list {*}[summary $result] [string match {*beside 1.200 um*} [line_of $result Mn.e]]
} -result {1 0 1 Mn.e 1}

test rules-3.10 {Metal4 and Metal5 pairs at 0.22 um} -body {
    set result [measure $cases m45_wide]
    list {*}[summary $result] [string match {*Metal4 space*} [line_of $result Mn.e]] \
        [regexp -line {^Mn\.e at .*: Metal5 space} [lindex $result 1]]
} -result {1 0 2 {Mn.e Mn.e} 1 1}

test rules-3.11 {Metal3 12 um lines at 0.5 um over 12 um} -body {
    set result [measure $cases m3_huge]
    list {*}[summary $result] [string match {*space 0.500 um beside 12.000 um*} [line_of $result Mn.f]]
} -result {1 0 1 Mn.f 1}

test rules-3.12 {Metal3 12 um lines at 0.5 um over 9.5 um} -body {
    summary [measure $cases m3_short_run]
} -result {0 0 0 {}}

test rules-3.13 {Metal3 12 um lines at 0.6 um} -body {
    summary [measure $cases m3_legal_space]
} -result {0 0 0 {}}

test rules-3.14 {Metal3 12 um lines at 0.5 um over exactly 10 um} -body {
    summary [measure $cases m3_run_at_limit]
} -result {0 0 0 {}}

test rules-3.15 {Metal3 10 um lines at 0.5 um over 12 um} -body {
    summary [measure $cases m3_width_at_limit]
} -result {0 0 0 {}}

test rules-3.16 {gap below both the 0.24 um and the 0.6 um space} -body {
    summary [measure $cases m3_huge_close]
} -result {1 0 2 {Mn.e Mn.f}}

# TOPMETAL2
test rules-4.1 {TopMetal2 6 um lines at 4 um over 60 um} -body {
    summary [measure $cases tm2_wide]
} -result {1 0 1 TM2.bR}

test rules-4.2 {TopMetal2 pair with a run of 40 um} -body {
    summary [measure $cases tm2_short_run]
} -result {0 0 0 {}}

test rules-4.3 {TopMetal2 pair with a run of exactly 50 um} -body {
    summary [measure $cases tm2_run_at_limit]
} -result {0 0 0 {}}

test rules-4.4 {TopMetal2 6 um lines at 5 um} -body {
    summary [measure $cases tm2_legal_space]
} -result {0 0 0 {}}

test rules-4.5 {TopMetal2 5 um lines at 4 um} -body {
    summary [measure $cases tm2_narrow]
} -result {0 0 0 {}}

test rules-4.6 {TopMetal2 pair inside IND} -body {
    summary [measure $cases tm2_inductor]
} -result {0 0 0 {}}

# BOTH RULES AND KIT DEVICES
test rules-5.1 {LU.b and Mn.e in one cell} -body {
    summary [measure $cases both]
} -result {1 1 1 {LU.b Mn.e}}

test rules-5.2 {kit nmos with a ptap1 3 um away} -body {
    summary [measure $kit kit_nmos_tap]
} -result {0 0 0 {}}

test rules-5.3 {kit nmos with a ptap1 30 um away} -body {
    set result [measure $kit kit_nmos_far_tap]
    list {*}[summary $result] [string match {*from 0.000 0.000 to 0.810 2.000 um*} [line_of $result LU.b]]
} -result {1 1 0 LU.b 1}

# UNMEASURABLE
test rules-6.1 {missing file} -body {
    set result [measure [file join $scratch none.gds] m1_wide]
    list [lindex $result 0] [lindex $result 1] [string match *none.gds* [lindex $result 2]]
} -result {2 {} 1}

test rules-6.2 {missing cell} -body {
    set result [measure $cases nocell]
    list [lindex $result 0] [lindex $result 1] [string match *nocell* [lindex $result 2]]
} -result {2 {} 1}

test rules-6.3 {garbled file} -body {
    lrange [measure [file join $scratch garbled.gds] m1_wide] 0 1
} -result {2 {}}

test rules-6.4 {truncated stream} -body {
    lrange [measure [file join $scratch truncated.gds] m1_wide] 0 1
} -result {2 {}}

test rules-6.5 {empty cell} -body {
    lrange [measure $cases empty] 0 1
} -result {2 {}}

test rules-6.6 {Via1 with no Metal2} -body {
    set result [measure $cases via_without_metal2]
    list [lindex $result 0] [lindex $result 1] [string match {*Via1*Metal2*} [lindex $result 2]]
} -result {2 {} 1}

test rules-6.7 {contact with no Metal1} -body {
    set result [measure $cases contact_without_metal1]
    list [lindex $result 0] [lindex $result 1] [string match {*Cont*Metal1*} [lindex $result 2]]
} -result {2 {} 1}

test rules-6.8 {no arguments} -body {
    lrange [run $python [file join $root layout rules.py]] 0 1
} -result {2 {}}

file delete -force $scratch
cleanupTests
