package require json
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config long/crossings.toml
set out build/signoff/crossings
set table doc/crossings.md

# CONFIGURATION
# Reads the [[corner]] and [[spec]] tables of the configuration for the
# document's headings only. Values and verdicts come from signoff's report.
proc read_tables {path} {
    set tables {}
    set current {}
    set kind {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$kind ne {}} {lappend tables $kind $current}
            set kind $name
            set current {}
        } elseif {[regexp {^\[} $line]} {
            if {$kind ne {}} {lappend tables $kind $current}
            set kind {}
        } elseif {$kind ne {} && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$kind ne {}} {lappend tables $kind $current}
    close $handle
    return $tables
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {lappend parts "at least [dict get $row min]"}
    if {[dict exists $row max]} {lappend parts "at most [dict get $row max]"}
    set text [join $parts ", "]
    if {[dict exists $row unit]} {append text " [dict get $row unit]"}
    if {[dict exists $row at]} {append text ", at [string trim [dict get $row at] {{}}]"}
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {append text " (stretch)"}
    return $text
}

set corners {}
set rows {}
foreach {kind entry} [read_tables $config] {
    switch -- $kind {
        corner {lappend corners $entry}
        spec {lappend rows $entry}
    }
}
if {[llength $corners] == 0 || [llength $rows] == 0} {
    puts stderr "crossings: no corners or rows read from $config"
    exit 1
}

# RUN
# A missed row makes signoff exit 1, which is recorded in the table. No
# report at all means the run itself failed.
file delete -force $out/report.json $out/spec/values.csv
set date [clock format [clock seconds] -format %Y-%m-%d]
set start [clock milliseconds]
set status 0
if {[catch {exec signoff run $config -j 2 --out $out >@ stdout 2>@ stderr} message options]} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code ne "CHILDSTATUS"} {
        puts stderr "crossings: signoff did not run: $message"
        exit 1
    }
    set status [lindex [dict get $options -errorcode] 2]
}
set seconds [expr {([clock milliseconds] - $start)/1000}]
set wall [format "%d min %02d s" [expr {$seconds/60}] [expr {$seconds%60}]]

foreach path [list $out/report.json $out/spec/values.csv] {
    if {![file exists $path]} {
        puts stderr "crossings: the run left no $path"
        exit 1
    }
}

# RESULTS
set handle [open $out/report.json]
set report [json::json2dict [read $handle]]
close $handle
set verdict [dict get $report verdict]
set verdicts {}
foreach item [dict get $report checks spec items] {
    dict set verdicts [dict get $item name] [list [dict get $item status] [dict get $item text]]
}
foreach note [dict get $report checks spec notes] {
    if {[regexp {^stretch row (\w+), (.*)$} $note -> name text]} {
        dict set verdicts $name [list stretch $text]
    }
}

set values {}
set netlists {}
set handle [open $out/spec/values.csv]
gets $handle
while {[gets $handle line] >= 0} {
    if {$line eq {}} continue
    lassign [csv::split $line] row where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "crossings: unreadable value in values.csv: $line"
        exit 1
    }
    dict lappend values $row [lindex $where 0] [format %.4g $value]
    dict set netlists $netlist 1
}
close $handle

# RUN LOGS
# signoff lists no value of a row in which some run gave none. Such a row's
# other figures are taken from the bench's own output in the run folder, and
# a run without one is recorded with its first error.
proc from_logs {out figure corner} {
    lassign [split $figure .] bench name
    set folders [glob -nocomplain -types d -directory $out/spec/$bench $corner ${corner}_*]
    if {[llength $folders] == 0} {
        return [list {} "no run folder"]
    }
    set found {}
    set reason {}
    foreach folder [lsort $folders] {
        foreach log {post.log run.log} {
            if {![file exists $folder/$log]} continue
            set handle [open $folder/$log]
            set text [read $handle]
            close $handle
            if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
                lappend found [format %.4g $value]
                break
            }
            if {$reason eq {}} {
                if {$log eq "post.log" && [string trim $text] ne {}} {
                    set reason [lindex [split [string trim $text] \n] 0]
                } elseif {[regexp -line {^Error: .*$} $text line]} {
                    set reason $line
                }
            }
        }
    }
    if {$reason eq {}} {set reason "no $name in the run's output"}
    return [list $found $reason]
}

# DOCUMENT
set lines {}
lappend lines "Generated by long/crossings.tcl from `signoff run $config` on $date. Do not edit."
lappend lines ""
lappend lines "# Corner crossings"
lappend lines ""
lappend lines "Each block's shortest bench runs once at the crossings of process, supply, temperature and passives that the locked corners leave out. The figures are from the [join [dict keys $netlists] {, }] netlists, as signoff labels them; the neutraliser core `nic` runs from its extraction, and signoff calls a run schematic while any other block is. The run took $wall on two cores and ended with the verdict $verdict."
lappend lines ""
lappend lines "| corner | process | supply | temperature | passives |"
lappend lines "|---|---|---|---|---|"
foreach corner $corners {
    set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V | [dict get $corner temp] C | $passives |"
}
lappend lines ""

set header "| row | figure | limit |"
set rule "|---|---|---|"
foreach corner $corners {
    append header " [dict get $corner name] |"
    append rule "---|"
}
append header " status |"
append rule "---|"
lappend lines $header $rule
set logged 0
set missing {}
foreach row $rows {
    set name [dict get $row name]
    set cells "| $name | [dict get $row figure] | [limit_text $row] |"
    foreach corner $corners {
        set key [dict get $corner name]
        set found {}
        if {[dict exists $values $name]} {
            foreach {where value} [dict get $values $name] {
                if {$where eq $key} {lappend found $value}
            }
        }
        if {[llength $found] == 0} {
            lassign [from_logs $out [dict get $row figure] $key] found reason
            if {[llength $found]} {
                set logged 1
                set found [list "[join $found {, }] *"]
            } else {
                lappend missing "$name at $key: $reason"
            }
        }
        append cells [expr {[llength $found] ? " [join $found {, }] |" : " no value |"}]
    }
    set state [expr {[dict exists $verdicts $name] ? [lindex [dict get $verdicts $name] 0] : "not judged"}]
    append cells " $state |"
    lappend lines $cells
}
if {$logged} {
    lappend lines ""
    lappend lines "Values marked * are read from the bench's output in the run folder, because signoff gives no values for a row in which a run has none."
}
if {[llength $missing]} {
    lappend lines ""
    lappend lines "Runs that gave no value:"
    lappend lines ""
    foreach line $missing {lappend lines "- $line"}
}
lappend lines ""
lappend lines "Signoff's text for each row:"
lappend lines ""
foreach row $rows {
    set name [dict get $row name]
    if {[dict exists $verdicts $name]} {
        lappend lines "- $name: [lindex [dict get $verdicts $name] 1]"
    } else {
        lappend lines "- $name: no item in the report"
    }
}

set handle [open $table w]
puts $handle [join $lines \n]
close $handle
puts "crossings: $table written, $verdict, $wall"

# Missed rows are recorded in the table, so make long goes on. A run that
# gave no value, or a signoff error, still fails.
exit [expr {[llength $missing] ? 1 : ($status == 1 ? 0 : $status)}]
