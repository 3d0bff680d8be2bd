package require json
package require csv
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source meas/measure.tcl

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# ARGUMENTS
set options [dict create -config signoff/atinc.toml -run build/signoff/atinc -stamp {} \
    -long doc/long.csv -noise build/noise/spec/noise/tt/post.log -pending signoff/pending]
if {[llength $argv] % 2} {
    fail "expected pairs of -option value, got: $argv"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option $key, expected one of [join [dict keys $options] {, }]"
    }
    dict set options $key $value
}
set config [dict get $options -config]
set run [string trimright [dict get $options -run] /]
set stamp [dict get $options -stamp]
if {$stamp eq {}} {
    set stamp [file join [file dirname $run] run.txt]
}
set long [dict get $options -long]
set noise [dict get $options -noise]
set pending [dict get $options -pending]

set document doc/datasheet.md
set images doc/img
set work build/datasheet
set plot_script doc/datasheet.gp

# FILES
proc need {path what} {
    if {![file isfile $path]} {
        fail "missing $what ($path)"
    }
    return $path
}

proc slurp {path what} {
    need $path $what
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq {}} {
        fail "empty $what ($path)"
    }
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc utc {seconds {format {%Y-%m-%d %H:%M UTC}}} {
    clock format $seconds -format $format -gmt 1
}

proc fail_in {path message} {
    if {![string match $path* $message]} {
        set message "$path: $message"
    }
    fail $message
}

# TOML
# Reads the part of TOML that the configurations use: tables, arrays of
# tables, strings, numbers, booleans, arrays and inline tables. Arrays of
# tables come back as lists of dicts under their name.
namespace eval toml {
    variable text
    variable at
    variable source
}

proc toml::error_at {message} {
    variable text
    variable at
    variable source
    set line [expr {[regexp -all \n [string range $text 0 $at-1]] + 1}]
    error "$source line $line: $message"
}

proc toml::blank {{newlines 1}} {
    variable text
    variable at
    while {$at < [string length $text]} {
        set char [string index $text $at]
        if {$char eq "#"} {
            set end [string first \n $text $at]
            set at [expr {$end < 0 ? [string length $text] : $end}]
        } elseif {$char eq " " || $char eq "\t" || $char eq "\r" || ($newlines && $char eq "\n")} {
            incr at
        } else {
            break
        }
    }
}

proc toml::key {} {
    variable text
    variable at
    if {[string index $text $at] eq "\""} {
        return [value]
    }
    if {![regexp -start $at -indices {\A[A-Za-z0-9_-]+} $text range]} {
        error_at "expected a key"
    }
    set at [expr {[lindex $range 1] + 1}]
    string range $text {*}$range
}

proc toml::value {} {
    variable text
    variable at
    set char [string index $text $at]
    switch -- $char {
        "\"" {
            if {[string range $text $at $at+2] eq "\"\"\""} {
                error_at "multi-line strings are not read"
            }
            set result {}
            incr at
            while {1} {
                set char [string index $text $at]
                if {$char eq {} || $char eq "\n"} {
                    error_at "unterminated string"
                }
                incr at
                if {$char eq "\""} {
                    return $result
                }
                if {$char eq "\\"} {
                    set escape [string index $text $at]
                    incr at
                    switch -- $escape {
                        n {append result \n}
                        t {append result \t}
                        "\"" {append result "\""}
                        "\\" {append result "\\"}
                        default {error_at "escape \\$escape is not read"}
                    }
                } else {
                    append result $char
                }
            }
        }
        "'" {
            set end [string first ' $text $at+1]
            set newline [string first \n $text $at+1]
            if {$end < 0 || ($newline >= 0 && $newline < $end)} {
                error_at "unterminated string"
            }
            set result [string range $text $at+1 $end-1]
            set at [expr {$end + 1}]
            return $result
        }
        "\[" {
            incr at
            set result {}
            while {1} {
                blank
                if {[string index $text $at] eq "\]"} {
                    incr at
                    return $result
                }
                lappend result [value]
                blank
                set char [string index $text $at]
                if {$char eq ","} {
                    incr at
                } elseif {$char ne "\]"} {
                    error_at "expected , or \] in an array"
                }
            }
        }
        "\{" {
            incr at
            set result {}
            blank 0
            if {[string index $text $at] eq "\}"} {
                incr at
                return $result
            }
            while {1} {
                blank 0
                set name [key]
                blank 0
                if {[string index $text $at] ne "="} {
                    error_at "expected = in an inline table"
                }
                incr at
                blank 0
                dict set result $name [value]
                blank 0
                set char [string index $text $at]
                incr at
                if {$char eq "\}"} {
                    return $result
                }
                if {$char ne ","} {
                    error_at "expected , or \} in an inline table"
                }
            }
        }
    }
    if {![regexp -start $at -indices {\A[^\s,\]\}#]+} $text range]} {
        error_at "expected a value"
    }
    set token [string range $text {*}$range]
    set at [expr {[lindex $range 1] + 1}]
    if {$token in {true false}} {
        return $token
    }
    set number [string map {_ {}} $token]
    if {![string is double -strict $number]} {
        error_at "'$token' is not a value that is read"
    }
    return $number
}

proc toml::read {path} {
    variable text
    variable at
    variable source $path
    set text [::slurp $path "configuration"]
    set at 0
    set document {}
    set target {}
    while {1} {
        blank
        if {$at >= [string length $text]} {
            break
        }
        if {[string range $text $at $at+1] eq "\[\["} {
            set end [string first "\]\]" $text $at]
            if {$end < 0} {
                error_at "unterminated table name"
            }
            set name [string trim [string range $text $at+2 $end-1]]
            set at [expr {$end + 2}]
            dict lappend document $name {}
            set target [list array $name]
        } elseif {[string index $text $at] eq "\["} {
            set end [string first "\]" $text $at]
            if {$end < 0} {
                error_at "unterminated table name"
            }
            set name [string trim [string range $text $at+1 $end-1]]
            set at [expr {$end + 1}]
            if {[dict exists $document $name]} {
                error_at "table $name given twice"
            }
            dict set document $name {}
            set target [list table $name]
        } else {
            set name [key]
            blank 0
            if {[string index $text $at] ne "="} {
                error_at "expected = after $name"
            }
            incr at
            blank 0
            set value [value]
            lassign $target kind table
            switch -- $kind {
                {} {dict set document $name $value}
                table {dict set document $table $name $value}
                array {
                    set entries [dict get $document $table]
                    set entry [lindex $entries end]
                    if {[dict exists $entry $name]} {
                        error_at "key $name given twice"
                    }
                    dict set entry $name $value
                    dict set document $table [lreplace $entries end end $entry]
                }
            }
        }
        blank 0
        if {$at < [string length $text] && [string index $text $at] ne "\n"} {
            error_at "unexpected text after a value"
        }
    }
    return $document
}

proc entries {document name} {
    expr {[dict exists $document $name] ? [dict get $document $name] : {}}
}

# NUMBERS
proc spice_number {token} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $token -> mantissa suffix]} {
        error "'$token' is not a SPICE number"
    }
    expr {$mantissa * ($suffix eq {} ? 1 : [dict get $scales [string tolower $suffix]])}
}

proc figure_text {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

proc series {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc same {first second} {
    expr {abs($first - $second) <= 1e-4 * max(abs($first), abs($second), 1e-30)}
}

# CONFIGURATION
if {[catch {toml::read $config} project]} {
    fail $project
}
if {![dict exists $project include]} {
    fail "$config names no limits file to include"
}
set limits_path [dict get $project include]
if {[catch {toml::read $limits_path} limits]} {
    fail $limits
}
set corners [entries $limits corner]
set specs [concat [entries $limits spec] [entries $project spec]]
set benches {}
foreach bench [entries $project bench] {
    dict set benches [dict get $bench name] $bench
}
if {![llength $corners] || ![llength $specs]} {
    fail "no corners or no rows in $config and $limits_path"
}
set corner_names [lmap corner $corners {dict get $corner name}]
set typical {}
foreach corner $corners {
    if {[dict get $corner process] eq "tt"} {
        set typical [dict get $corner name]
        break
    }
}
if {$typical eq {}} {
    fail "$limits_path has no corner of process tt"
}

proc spec_of {figure} {
    foreach spec $::specs {
        if {[dict get $spec figure] eq $figure && ![dict exists $spec stretch]} {
            return $spec
        }
    }
    fail "no row of $::config judges $figure"
}

# cells that run from their extraction
set drawn {}
foreach cell [entries $project cell] {
    if {[dict exists $cell layout]} {
        lappend drawn [dict get $cell name]
    }
}

# RUN
if {![file isdirectory $run]} {
    fail "no sign-off run in $run; run make test first"
}
set report_path [need $run/report.json "report of the run"]
if {[catch {json::json2dict [slurp $report_path "report of the run"]} report]} {
    fail "$report_path: $report"
}
foreach key {name verdict checks not_run inputs} {
    if {![dict exists $report $key]} {
        fail "$report_path has no $key"
    }
}
set config_name [file rootname [file tail $config]]
if {[dict get $report name] ne $config_name} {
    fail "$report_path is a run of [dict get $report name], not of $config_name"
}
if {![dict exists $report checks spec items]} {
    fail "$report_path has no spec check"
}
set report_time [file mtime $report_path]

# STAMP
# make test writes the stamp before signoff starts, so a stamp newer than the
# report belongs to a later run that has not finished.
set stamp_text [slurp $stamp "run stamp written by make test"]
if {![regexp -line {^date (.+)$} $stamp_text -> run_date] || ![regexp -line {^commit (\S+)$} $stamp_text -> run_commit]} {
    fail "$stamp: expected a line 'date ...' and a line 'commit ...'"
}
if {[file mtime $stamp] > $report_time} {
    fail "$stamp is newer than $report_path, so it does not name that run"
}
set run_day [utc $report_time %Y-%m-%d]
set run_name "run $run_commit of $run_day"

# ROW TABLE
set table_path [need $run/spec/table.md "row table of the run"]
proc table_cells {line} {
    set cells {}
    set cell {}
    set escaped 0
    foreach char [split [string trim [string trim $line] |] {}] {
        if {$escaped} {
            append cell $char
            set escaped 0
        } elseif {$char eq "\\"} {
            set escaped 1
        } elseif {$char eq "|"} {
            lappend cells [string trim $cell]
            set cell {}
        } else {
            append cell $char
        }
    }
    lappend cells [string trim $cell]
}
set table_rows {}
set header {}
foreach line [split [slurp $table_path "row table of the run"] \n] {
    if {![string match |* [string trim $line]]} {
        continue
    }
    set cells [table_cells $line]
    if {$header eq {}} {
        set header $cells
        continue
    }
    if {[string match ---* [lindex $cells 0]]} {
        continue
    }
    if {[llength $cells] != [llength $header]} {
        fail "$table_path: [llength $cells] cells where the header has [llength $header]: $line"
    }
    set row {}
    foreach name $header cell $cells {
        dict set row $name $cell
    }
    lappend table_rows $row
}
foreach name {Row Limit Worst Unit Where Status} {
    if {$name ni $header} {
        fail "$table_path has no column $name"
    }
}

# Signoff's table names a row by its about text only.
set judged {}
foreach spec $specs {
    set name [dict get $spec name]
    if {![dict exists $spec about]} {
        fail "row $name has no about text to find it in $table_path"
    }
    set found [lsearch -all -exact -index 1 [lmap row $table_rows {list x [dict get $row Row]}] [dict get $spec about]]
    if {[llength $found] != 1} {
        fail "row $name is in $table_path [llength $found] times"
    }
    dict set judged $name [lindex $table_rows [lindex $found 0]]
}
if {[llength $table_rows] != [llength $specs]} {
    fail "$table_path has [llength $table_rows] rows, the configuration [llength $specs]"
}

set items {}
foreach item [dict get $report checks spec items] {
    dict set items [dict get $item name] $item
}

# VALUES
set values_path [need $run/spec/values.csv "values of the run"]
set values {}
set handle [open $values_path r]
if {[gets $handle line] < 0 || $line ne "row,where,value,unit,netlist"} {
    fail "$values_path: unexpected header '$line'"
}
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq {}} {
        continue
    }
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "$values_path: unreadable line '$line'"
    }
    lassign $fields name where value unit netlist
    if {![measure::number $value]} {
        fail "$values_path: '$value' of $name at $where is not a finite number"
    }
    if {![regexp {^([A-Za-z0-9_]+)[ ,]*(.*)$} $where -> corner point] || $corner ni $corner_names} {
        fail "$values_path: '$where' of $name names no corner of $limits_path"
    }
    dict lappend values $name [list $corner $point $value]
}
close $handle

proc values_of {name} {
    expr {[dict exists $::values $name] ? [dict get $::values $name] : {}}
}

proc value_at {name corner} {
    set found [lsearch -all -inline -exact -index 0 [values_of $name] $corner]
    if {[llength $found] != 1} {
        fail "row $name has [llength $found] values at $corner in the run, the plot needs one"
    }
    lindex $found 0 2
}

# SOURCE OF EACH ROW
# The bench sets the source. model and logic run the real-number model, the
# model bench against the transistors, and flow runs the routed sequencer.
# Any other bench is an ngspice deck on transistors, and each cell with a
# layout key runs from its extraction, which every run folder of that bench
# must show in its cells.spice.
set model_benches {model {model against transistors} logic model flow {routed sequencer}}

proc extracted_in {folder} {
    set path [need $folder/cells.spice "cells of the run"]
    set handle [open $path r]
    set cells {}
    set extracted {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^\* (\w+)(, extracted by Magic)?$} $line -> cell mark]} {
            lappend cells $cell
            if {$mark ne {}} {
                lappend extracted $cell
            }
        }
    }
    close $handle
    list $cells $extracted
}

proc source_of {spec} {
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {[dict exists $::model_benches $bench]} {
        return [dict get $::model_benches $bench]
    }
    if {![dict exists $::benches $bench] || ![dict exists $::benches $bench deck]} {
        fail "row [dict get $spec name]: bench $bench is neither a deck of $::config nor one of [join [dict keys $::model_benches] {, }]"
    }
    foreach folder [glob -nocomplain -types d -directory $::run/spec/$bench *] {
        lassign [extracted_in $folder] cells extracted
        foreach cell $::drawn {
            if {$cell in $cells && $cell ni $extracted} {
                fail "$folder/cells.spice has $cell from its schematic, but $::config gives it a layout"
            }
        }
        foreach cell $extracted {
            if {$cell ni $::drawn} {
                fail "$folder/cells.spice has $cell extracted, but $::config gives it no layout"
            }
        }
    }
    if {![llength $::drawn]} {
        return "transistors, schematic"
    }
    return "transistors, extracted [series $::drawn]"
}

# LIMITS AND CORNERS OF A ROW
proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : {}}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min]$unit"
    } else {
        set text "at most [dict get $spec max]$unit"
    }
    if {[dict exists $spec at]} {
        set points {}
        dict for {key setting} [dict get $spec at] {
            lappend points "$key [join $setting {, }]"
        }
        append text ", at [join $points {; }]"
    }
    return $text
}

proc corners_of {spec} {
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    if {[dict exists $spec samples]} {
        return [list $::typical]
    }
    return $::corner_names
}

proc status_text {row} {
    set status [dict get $::judged $row Status]
    if {$status eq {}} {
        fail "row $row has no status in the run's table"
    }
    regsub { on the [^(]+} $status { } status
    string trim [regsub -all {\s+} $status { }]
}

# INPUTS OF THE RUN
# Hashes of the run's own inputs against this checkout, built files left out.
set changed {}
dict for {path hash} [dict get $report inputs] {
    if {[string match build/* $path]} {
        continue
    }
    if {![file isfile $path]} {
        lappend changed "$path (gone)"
    } elseif {[sha2::sha256 -hex -filename $path] ne $hash} {
        lappend changed $path
    }
}

# BENCH DECKS OF THE RUN
proc deck_line {bench corner pattern what} {
    set path [need $::run/spec/$bench/$corner/run.sp "deck of bench $bench at $corner"]
    if {![regexp -line -nocase $pattern [slurp $path "deck of bench $bench"] -> value]} {
        fail "$path has no $what"
    }
    return $value
}

set source_ohm [spice_number [deck_line settle $typical {^rpixel\s+pixel\s+col\s+(\S+)\s*$} "source resistor rpixel"]]
set line_f [spice_number [deck_line settle $typical {^cline\s+col\s+0\s+(\S+)\s*$} "line capacitor cline"]]
set load_f [spice_number [deck_line settle $typical {^cload\s+out\s+0\s+(\S+)\s*$} "load capacitor cload"]]
set clock_pulse [deck_line sfdr $typical {^vclk\s+clk\s+0\s+pulse\s*\(([^)]*)\)} "clock source vclk"]
if {[llength $clock_pulse] != 7} {
    fail "clock pulse '$clock_pulse' of bench sfdr is not read"
}
set clock_hz [expr {1.0 / [spice_number [lindex $clock_pulse 6]]}]

proc post_arguments {bench} {
    set script meas/$bench.tcl
    if {![dict exists $::benches $bench post] || [lrange [dict get $::benches $bench post] 0 1] ne [list tclsh $script]} {
        fail "bench $bench of $::config does not run $script as its post script"
    }
    lrange [dict get $::benches $bench post] 2 end
}

# levels of the zin bench, mid-range first
set zin_files [post_arguments zin]
set levels {}
foreach file $zin_files {
    if {![regexp {^zin_([0-9.]+)$} $file -> level]} {
        fail "zin file '$file' does not end in its level"
    }
    lappend levels $level
}
if {[llength $levels] < 3} {
    fail "bench zin runs [llength $levels] levels, at least 3 needed"
}
set range_low [tcl::mathfunc::min {*}$levels]
set range_high [tcl::mathfunc::max {*}$levels]
set range_mid [lindex $levels 0]

# PORT NAMES
set channel_text [slurp spice/channel.spice "channel netlist"]
if {![regexp -line {^\.subckt\s+channel\s+(.+)$} $channel_text -> channel_ports]} {
    fail "spice/channel.spice has no subcircuit channel"
}
set sequencer_text [slurp rtl/th_seq.sv "sequencer RTL"]
set sequencer_ports {}
foreach {all direction name} [regexp -all -inline {(input|output|inout)\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)} $sequencer_text] {
    lappend sequencer_ports $name $direction
}
if {![regexp {parameter\s+int\s+WAIT\s*=\s*(\d+)} $sequencer_text -> wait]} {
    fail "rtl/th_seq.sv has no parameter WAIT"
}

set channel_functions {
    col {inout {column line, driven by the pixel through the source resistance}}
    out {output {buffer output to the converter's sampling capacitor}}
    trk {input {track phase from th_seq, high to track}}
    vdd {supply {supply}}
    vss {supply {ground}}
}
set sequencer_functions [subst {
    clk {chip clock}
    rst_n {asynchronous reset, active low}
    trk {track phase, toggled at every rising clock edge, so it is high for one period out of two}
    valid {asserted in the hold phases from period [expr {$wait + 1}] after reset on (parameter WAIT = $wait)}
}]
if {[lsort $channel_ports] ne [lsort [dict keys $channel_functions]]} {
    fail "the port table lists [dict keys $channel_functions], spice/channel.spice has $channel_ports"
}
if {[lsort [dict keys $sequencer_ports]] ne [lsort [dict keys $sequencer_functions]]} {
    fail "the port table lists [dict keys $sequencer_functions], rtl/th_seq.sv has [dict keys $sequencer_ports]"
}

# LINE CAPACITANCE INPUT
set long_text [slurp $long "line capacitance table of make long"]
set long_lines [split [string trim $long_text] \n]
if {![string match #* [lindex $long_lines 0]]} {
    fail "$long: the first line is not the comment that names its generator"
}
if {[string trim [lindex $long_lines 1]] ne "name,value,unit,corner,source,run"} {
    fail "$long: expected the header name,value,unit,corner,source,run"
}
set line_cap {}
foreach line [lrange $long_lines 2 end] {
    set fields [csv::split $line]
    if {[lindex $fields 0] ne "min_line_cap_pf"} {
        continue
    }
    if {[llength $fields] != 6 || $line_cap ne {}} {
        fail "$long: row min_line_cap_pf is unreadable or given twice"
    }
    set line_cap $fields
}
if {$line_cap eq {}} {
    fail "$long has no row min_line_cap_pf"
}
lassign $line_cap -> line_cap_value line_cap_unit line_cap_corner line_cap_source line_cap_run
if {![measure::number $line_cap_value] || $line_cap_value <= 0} {
    fail "$long: min_line_cap_pf '$line_cap_value' is not a positive number"
}

# NOISE INPUT
set noise_text [slurp $noise "log of the noise bench"]
set noise_figures {}
foreach name {hold_noise_uv pixel_noise_uv nic_noise_uv bias_noise_uv switch_noise_uv buffer_noise_uv rsil_noise_uv} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $noise_text]
    if {[llength $found] != 2} {
        fail "$noise: expected one line '$name = number', found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![measure::number $value] || $value <= 0} {
        fail "$noise: $name '$value' is not a positive number"
    }
    dict set noise_figures $name $value
}
set noise_day [utc [file mtime $noise] %Y-%m-%d]
set noise_corner [file tail [file dirname $noise]]
if {$noise_corner ni $corner_names} {
    fail "$noise: the folder of the log names no corner of $limits_path"
}

# OPEN ITEMS
set groups {}
set group {}
foreach line [split [slurp $pending "open items"] \n] {
    set line [string trim $line]
    if {$line eq {}} {
        continue
    }
    if {[regexp {^#\s*([A-Z][A-Z ]+[A-Z])\s*(\(.*\))?$} $line -> heading aside]} {
        set group [string toupper [string index $heading 0]][string tolower [string range $heading 1 end]]
        if {$aside ne {}} {
            append group " $aside"
        }
        dict set groups $group {}
        continue
    }
    if {[string match #* $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
        fail "$pending: unreadable line '$line'"
    }
    if {$group eq {}} {
        fail "$pending: '$key' stands before any heading"
    }
    dict lappend groups $group [list $key $reason]
}
if {![dict size $groups]} {
    fail "$pending holds no open item"
}

need $images/nic_layout.png "picture of the drawn core"
if {[auto_execok gnuplot] eq {}} {
    fail "gnuplot is not installed"
}
need $plot_script "gnuplot script"
file mkdir $work

# PLOT HELPERS
proc gp_string {text} {
    return "'[string map {' ''} $text]'"
}

proc write_data {name rows} {
    set path $::work/$name.dat
    spit $path [join [lmap row $rows {join $row " "}] \n]\n
    return $path
}

proc plot {figure title settings} {
    set lines [list "figure = [gp_string $figure]" "image = [gp_string $::work/$figure.png]" "plot_title = [gp_string $title]"]
    dict for {name value} $settings {
        lappend lines "$name = [expr {[string is double -strict $value] ? $value : [gp_string $value]}]"
    }
    set settings_path $::work/$figure.gp
    spit $settings_path [join $lines \n]\n
    # gnuplot warns of an empty or unreadable data file on stderr and still
    # exits 0, so any output at all fails the plot.
    if {[catch {exec gnuplot $settings_path $::plot_script 2>@1} message] || $message ne {}} {
        fail "gnuplot, figure $figure: $message"
    }
    if {![file isfile $::work/$figure.png] || [file size $::work/$figure.png] == 0} {
        fail "gnuplot wrote no $::work/$figure.png"
    }
}

set extracted_label [expr {[llength $drawn] ? "extracted [series $drawn]" : "schematic"}]

# SETTLING
set settle_spec [spec_of settle.t_settle_ns]
set settle_row [dict get $settle_spec name]
if {[catch {measure::settle_arguments [post_arguments settle]} parsed]} {
    fail "post script of bench settle: $parsed"
}
lassign $parsed -> tolerance steps
set ranked [lsort -real -decreasing -index 1 [lmap corner $corner_names {list $corner [value_at $settle_row $corner]}]]
set slowest [lindex $ranked 0 0]
set settle_corners [list $typical]
if {$slowest eq $typical} {
    lappend settle_corners [lindex $ranked 1 0]
    set settle_note "the slowest of the other corners"
} else {
    lappend settle_corners $slowest
    set settle_note "the slowest corner"
}
set settle_files {}
set settle_labels {}
set settle_caption {}
foreach corner $settle_corners {
    set path [need $run/spec/settle/$corner/settle.dat "settling data at $corner"]
    if {[catch {
        set rows [measure::read_rows $path 2]
        set times [measure::column $rows 0]
        set volts [measure::column $rows 1]
        measure::check_times $path $times
        set worst -1
        foreach {start from to} $steps {
            set settle [measure::settle_ns $times $volts $start $from $to $tolerance]
            if {$settle > $worst} {
                set worst $settle
                set worst_step [list $start $from $to]
            }
        }
    } message]} {
        fail_in $path $message
    }
    if {![same $worst [value_at $settle_row $corner]]} {
        fail "$path gives [figure_text $worst] ns, the run's figure at $corner is [figure_text [value_at $settle_row $corner]] ns"
    }
    lassign $worst_step start from to
    set final [measure::window_mean $times $volts $from $to]
    set direction [expr {[measure::linear $times $volts $start] < $final ? "rising" : "falling"}]
    set rows {}
    foreach time $times volt $volts {
        if {$time >= $start && $time <= $from} {
            lappend rows [list [format %.4f [expr {($time - $start) * 1e9}]] [format %.5g [expr {($volt - $final) * 1e3}]]]
        }
    }
    lappend settle_files [write_data settle_$corner $rows]
    lappend settle_labels "$corner, $direction, [figure_text $worst] ns"
    lappend settle_caption "at $corner ($direction, [figure_text $worst] ns)"
}
plot settle "Hold node settling, $run_name, $extracted_label" [dict create \
    files [join $settle_files {;}] labels [join $settle_labels {;}] \
    band_mv [expr {$tolerance * 1e3}] limit_ns [dict get $settle_spec max]]

# NEUTRALISER INPUT
set q_spec [spec_of zin.q_30mhz]
set q_row [dict get $q_spec name]
set zin_levels [lsort -unique -real [list $range_low $range_mid $range_high]]
set zin_files_plot {}
set zin_labels {}
set qualities {}
foreach file $zin_files level $levels {
    set path [need $run/spec/zin/$typical/$file "neutraliser data at $level V"]
    if {[catch {
        lassign [measure::read_ac $path 2] frequencies impedance
        lappend qualities [measure::quality $frequencies $impedance 30e6]
    } message]} {
        fail_in $path $message
    }
    if {$level ni $zin_levels} {
        continue
    }
    set rows {}
    foreach frequency $frequencies value $impedance {
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        set quality [expr {$re == 0 ? 1e6 : abs($im / $re)}]
        lappend rows [list [format %.5g [expr {$frequency / 1e6}]] [format %.5g [expr {$magnitude / 1e3}]] [format %.5g $quality]]
    }
    lappend zin_files_plot [write_data zin_$level $rows]
    lappend zin_labels "$level V, Q [figure_text [lindex $qualities end]] at 30 MHz"
}
set q_worst [tcl::mathfunc::min {*}$qualities]
if {![same $q_worst [value_at $q_row $typical]]} {
    fail "the zin data at $typical gives Q [figure_text $q_worst] at 30 MHz, the run's figure is [figure_text [value_at $q_row $typical]]"
}
plot zin "Neutraliser input, $typical, $run_name, $extracted_label" [dict create \
    files [join $zin_files_plot {;}] labels [join $zin_labels {;}] q_limit [dict get $q_spec min]]

# SOURCE TO HOLD
set bw_spec [spec_of bw.f3db_mhz]
set bw_row [dict get $bw_spec name]
set bw_files {}
set bw_labels {}
foreach corner $corner_names {
    set worst {}
    foreach level {0.122 0.32 0.518} {
        set path [need $run/spec/bw/$corner/bw_$level "bandwidth data at $corner and $level V"]
        if {[catch {
            set rows [lsort -real -index 0 [measure::read_rows $path 3]]
            set bandwidth [measure::bandwidth_mhz $path $rows]
        } message]} {
            fail_in $path $message
        }
        if {$worst eq {} || $bandwidth < [lindex $worst 0]} {
            set worst [list $bandwidth $level $rows]
        }
    }
    lassign $worst bandwidth level rows
    if {![same $bandwidth [value_at $bw_row $corner]]} {
        fail "the bw data at $corner gives [figure_text $bandwidth] MHz, the run's figure is [figure_text [value_at $bw_row $corner]] MHz"
    }
    lassign [lindex $rows 0] -> input output
    set reference [expr {$output / $input}]
    set points [lmap row $rows {
        lassign $row frequency input output
        list [format %.5g [expr {$frequency / 1e6}]] [format %.5g [expr {20 * log10($output / $input / $reference)}]]
    }]
    lappend bw_files [write_data bw_$corner $points]
    lappend bw_labels "$corner at $level V, [figure_text $bandwidth] MHz"
}
plot bw "Source to hold node in track, $run_name, $extracted_label" [dict create \
    files [join $bw_files {;}] labels [join $bw_labels {;}] limit_mhz [dict get $bw_spec min]]

# SPECTRUM
set sfdr_spec [spec_of sfdr.sfdr_db]
set sfdr_row [dict get $sfdr_spec name]
set path [need $run/spec/sfdr/$typical/sfdr.dat "buffer output samples at $typical"]
if {[catch {
    set rows [measure::read_rows $path 2]
    set samples [measure::column $rows 1]
    set times [measure::column $rows 0]
    measure::check_times $path $times
    lassign [measure::sfdr $samples] sfdr fundamental
    set powers [measure::power_spectrum $samples]
} message]} {
    fail_in $path $message
}
if {![same $sfdr [value_at $sfdr_row $typical]]} {
    fail "$path gives [figure_text $sfdr] dB, the run's figure at $typical is [figure_text [value_at $sfdr_row $typical]] dB"
}
set count [llength $samples]
set sample_hz [expr {($count - 1) / ([lindex $times end] - [lindex $times 0])}]
set signal [lindex $powers $fundamental-1]
set bins {}
set bin 0
foreach power $powers {
    incr bin
    set level [expr {$power > 0 ? 10 * log10($power / $signal) : -200}]
    lappend bins [list [format %.5g [expr {$bin * $sample_hz / $count / 1e6}]] [format %.4g $level]]
}
set sfdr_file [write_data sfdr_$typical $bins]
plot sfdr "Buffer output spectrum, $typical, $count samples, $run_name, $extracted_label" [dict create \
    file $sfdr_file limit_dbc [expr {-[dict get $sfdr_spec min]}] sfdr_db $sfdr]

# DOCUMENT
set lines {}
proc para {args} {
    lappend ::lines [join $args " "] ""
}
proc table {header rows} {
    lappend ::lines "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"
    foreach row $rows {
        lappend ::lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    lappend ::lines ""
}

lappend lines "Generated by `make datasheet` from doc/datasheet.tcl. Do not edit this file by hand." ""
lappend lines "# Atinc datasheet" ""

para "Atinc is the track-and-hold front end of one column of an image-sensor readout on IHP SG13G2." \
    "The pixel drives the column line through its source resistance, and a bootstrapped NMOS switch samples the line onto a 0.5 pF hold node." \
    "A PMOS source follower at 40 uA drives the column converter's sampling capacitor, and the sequencer `th_seq` makes the track phase from the chip clock."
para "Alone, the line's RC would settle a full-scale step too slowly for the track phase." \
    "We cancel about half of the line capacitance with a negative capacitor of about -1.1 pF to -1.4 pF at mid-range." \
    "Toward the range bottom the figure moves away from that, because the X and Z pull-downs reach their knee there." \
    "It is a class-A CCII+ in negative impedance converter connection, loaded by a 1 pF cap_cmim, and it is on whenever the channel is powered." \
    "Because the conveyor's follower has a finite bandwidth w0, the neutraliser also carries a negative resistance, and its Q is w0/w (\"Parasitic Resistance in Non-Foster Circuits Caused by Current Conveyor Frequency Response\", IEEE SoutheastCon 2014, Section II)."
set schematics [lmap cell [dict get $project library cells] {expr {$cell in $drawn ? [continue] : $cell}}]
if {[llength $drawn]} {
    para "The neutraliser core (`nic`) is drawn." \
        "Every transistor figure below runs on Magic's extraction of [series $drawn] (capacitance only), with [series $schematics] from their schematics and estimated wire loads between the blocks."
} else {
    para "Every transistor figure below runs on the schematics of [series $schematics], with estimated wire loads between the blocks."
}

set run_sentence "The rows and plots below come from the sign-off run of $config in $run."
append run_sentence " Its report.json was written on [utc $report_time] with the verdict [dict get $report verdict]."
append run_sentence " `make test` started the run at commit $run_commit on $run_date, as $stamp records."
para $run_sentence
if {[llength [dict get $report not_run]]} {
    para "The run left out [join [dict get $report not_run] {, }]."
}
if {[llength $changed]} {
    para "Note that these inputs of the run differ from the checkout that made this datasheet: [join $changed {, }]."
} else {
    para "The run's own inputs outside build/ (benches, channel netlist, planted faults) match the checkout that made this datasheet, by the hashes in report.json."
}

# PORTS
lappend lines "## Ports" ""
para "The channel (`channel`, spice/channel.spice) has these ports:"
table {port direction function} [lmap port $channel_ports {
    lassign [dict get $channel_functions $port] direction function
    list `$port` $direction $function
}]
para "The sequencer (`th_seq`, rtl/th_seq.sv) has these ports:"
table {port direction function} [lmap {port direction} $sequencer_ports {
    list `$port` $direction [dict get $sequencer_functions $port]
}]

# OPERATING CONDITIONS
lappend lines "## Operating conditions" ""
set supplies [lmap corner $corners {dict get $corner vdd}]
set temperatures [lmap corner $corners {dict get $corner temp}]
set typical_corner [lindex $corners [lsearch -exact $corner_names $typical]]
set hold_spec [spec_of hold.err_mv]
table {quantity minimum typical maximum unit from} [list \
    [list supply [tcl::mathfunc::min {*}$supplies] [dict get $typical_corner vdd] [tcl::mathfunc::max {*}$supplies] V "corners of $limits_path"] \
    [list temperature [tcl::mathfunc::min {*}$temperatures] [dict get $typical_corner temp] [tcl::mathfunc::max {*}$temperatures] C "corners of $limits_path"] \
    [list "signal range at `col`" $range_low $range_mid $range_high V "levels of the zin bench"] \
    [list "source resistance" {} [figure_text [expr {$source_ohm / 1e3}]] {} kOhm "settle bench at $typical"] \
    [list "line capacitance" {} [figure_text [expr {$line_f * 1e12}]] {} pF "settle bench at $typical"] \
    [list "load at `out`" {} [figure_text [expr {$load_f * 1e12}]] {} pF "settle bench at $typical"] \
    [list "clock at `clk`" {} [figure_text [expr {$clock_hz / 1e6}]] {} MHz "sfdr bench at $typical"] \
    [list "sample rate" {} [figure_text [expr {$sample_hz / 1e6}]] {} MS/s "sample times of the sfdr bench"]]
set sample_counts [lsort -unique [lmap spec $specs {expr {[dict exists $spec samples] ? [dict get $spec samples] : [continue]}}]]
set sentence "The rows hold at the corners below, and the hold error row runs every corner at [dict get $hold_spec at temp] C."
if {[llength $sample_counts]} {
    append sentence " The mismatch rows run [join $sample_counts { or }] fixed-seed samples at $typical."
}
para $sentence
table {corner process supply temperature passives} [lmap corner $corners {
    set passives [expr {[dict exists $corner res] ? "res [dict get $corner res], cap [dict get $corner cap], hbt [dict get $corner hbt]" : "typical"}]
    list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C" $passives
}]

# RESULTS
lappend lines "## Results" ""
para "The table gives every row of $config and $limits_path at every corner, with the status that the run gave it." \
    "signoff labels every value `schematic` in values.csv because bias, switch and buffer have no layout, so the source column says what ran." \
    "We derive it from the row's bench: `model` and `logic` run the real-number SystemVerilog model (the `model` bench compares it with the transistors), `flow` runs the routed sequencer, and every other bench is an ngspice deck on transistors." \
    "A cell that has a `layout` key in $config runs from its extraction, and the generator fails unless the run's cells.spice of every such bench shows it extracted."
set header [list row limit {*}$corner_names worst where status source]
set result_rows {}
set detailed {}
set grid {}
set restricted {}
set unmeasured {}
foreach spec $specs {
    set name [dict get $spec name]
    set judgement [dict get $judged $name]
    set expected [corners_of $spec]
    set cells [list `$name` [limit_text $spec]]
    foreach corner $corner_names {
        set found [lsearch -all -inline -exact -index 0 [values_of $name] $corner]
        if {[llength $found] == 1} {
            lappend cells [figure_text [lindex $found 0 2]]
        } elseif {[llength $found] > 1} {
            set numbers [lmap entry $found {lindex $entry 2}]
            lappend cells "[figure_text [tcl::mathfunc::min {*}$numbers]] to [figure_text [tcl::mathfunc::max {*}$numbers]] ([llength $found] points)"
            dict set detailed $name 1
        } elseif {$corner in $expected} {
            lappend cells "no value"
        } else {
            lappend cells "not run"
        }
    }
    set worst [dict get $judgement Worst]
    lappend cells [expr {$worst eq {} ? "no value" : [figure_text $worst]}]
    lappend cells [expr {[dict get $judgement Where] eq {} ? "none" : [dict get $judgement Where]}]
    lappend cells [status_text $name] [source_of $spec]
    lappend result_rows $cells
    if {[dict exists $spec corners] && [dict exists $spec reason]} {
        lappend restricted "`$name` runs at [join [dict get $spec corners] {, }] only, because [dict get $spec reason]."
    }
    if {[status_text $name] eq "not measured"} {
        set text [expr {[dict exists $items $name] ? [dict get $items $name text] : "no item in report.json"}]
        lappend unmeasured "`$name`: $text."
    }
}
table $header $result_rows
para "The worst figure and where it was found are signoff's own, from spec/table.md of the run."
foreach sentence $restricted {
    lappend lines "- $sentence"
}
lappend lines ""
if {[llength $unmeasured]} {
    para "These rows have no figure in this run, and the run's report gives the reason:"
    foreach sentence $unmeasured {
        lappend lines "- $sentence"
    }
    lappend lines ""
}
para "Each row measures the following:"
foreach spec $specs {
    lappend lines "- `[dict get $spec name]` ([dict get $spec figure]): [dict get $spec about]."
}
lappend lines ""

dict for {name -} $detailed {
    set entries [values_of $name]
    set used {}
    set points {}
    foreach entry $entries {
        lassign $entry corner point value
        if {$corner ni $used} {
            lappend used $corner
        }
        if {$point ni $points} {
            lappend points $point
        }
        if {[dict exists $grid $name $point $corner]} {
            fail "$values_path gives row $name twice at $corner $point"
        }
        dict set grid $name $point $corner [figure_text $value]
    }
    set rows {}
    foreach point $points {
        set cells [list $point]
        foreach corner $used {
            lappend cells [expr {[dict exists $grid $name $point $corner] ? [dict get $grid $name $point $corner] : "no value"}]
        }
        lappend rows $cells
    }
    para "Row `$name` at each of its points:"
    table [list point {*}$used] $rows
}

# LINE CAPACITANCE
lappend lines "## Line capacitance" ""
para "The channel is specified with its 2 pF line." \
    "The neutraliser places a negative capacitance on the line, so a shorter line leaves less net capacitance at the sampling node, and the node can become unstable." \
    "A 1 pF line oscillates in hold at the top of the range at ss, 1.32 V, -20 C (395 mV peak to peak on the line, in a scratch run of the `linecap` bench with the pixel at 0.52 V on 2026-12-25 at commit 6464b02, extracted nic), so no smaller line is supported."
para "On transistors at $line_cap_corner and at mid-range, the line settles from [figure_text $line_cap_value] $line_cap_unit up." \
    "That is a result of one corner and one level, not a minimum." \
    "The figure comes from $long, which `make long` writes, with the source \"$line_cap_source\" and the run \"$line_cap_run\"."

# NOISE
lappend lines "## Noise" ""
para "ngspice has no periodic noise analysis, and its devices are silent in transient." \
    "The noise of the sampled signal is therefore an estimate from .noise: the rms noise at the hold node with the channel in track at $noise_corner, integrated from 1 kHz to 20 GHz, with the share of each block." \
    "The .noise operating point holds trk high, so the switch is on but not boosted." \
    "We read the figures from $noise, dated $noise_day."
table {source "rms noise at the hold node, estimate from .noise" unit} [list \
    [list "whole channel" [figure_text [dict get $noise_figures hold_noise_uv]] uV] \
    [list "neutraliser (nic)" [figure_text [dict get $noise_figures nic_noise_uv]] uV] \
    [list "pixel source resistance" [figure_text [dict get $noise_figures pixel_noise_uv]] uV] \
    [list "switch" [figure_text [dict get $noise_figures switch_noise_uv]] uV] \
    [list "bias" [figure_text [dict get $noise_figures bias_noise_uv]] uV] \
    [list "buffer" [figure_text [dict get $noise_figures buffer_noise_uv]] uV] \
    [list "rsil resistors (bias and nic)" [figure_text [dict get $noise_figures rsil_noise_uv]] uV]]
set largest [lindex [lsort -real -decreasing -stride 2 -index 1 [list \
    "the neutraliser" [dict get $noise_figures nic_noise_uv] \
    "the pixel source resistance" [dict get $noise_figures pixel_noise_uv] \
    "the switch" [dict get $noise_figures switch_noise_uv] \
    "the bias" [dict get $noise_figures bias_noise_uv] \
    "the buffer" [dict get $noise_figures buffer_noise_uv]]] 0]
para "The largest share is that of $largest." \
    "The rsil resistors make noise in this run (the bench fails if they are silent), so the kit's resistor noise is included."

# KNOWN LIMITS
lappend lines "## Known limits" ""
para "The open items stand in signoff/pending, which we read when the datasheet was made, grouped as the list groups them." \
    "No release is cut while one stands." \
    "Where an item is a row of this run, the figure is the run's worst."
dict for {group entries} $groups {
    lappend lines "### $group" ""
    set rowwise 1
    foreach entry $entries {
        if {![regexp "^${config_name}:spec:(\\w+)$" [lindex $entry 0] -> row] || ![dict exists $judged $row]} {
            set rowwise 0
        }
    }
    if {$rowwise} {
        table {item {figure in this run} reason} [lmap entry $entries {
            lassign $entry key reason
            regexp {:spec:(\w+)$} $key -> row
            set judgement [dict get $judged $row]
            set worst [dict get $judgement Worst]
            set unit [dict get $judgement Unit]
            set figure [expr {$worst eq {} ? [status_text $row] : "[figure_text $worst][expr {$unit eq {} ? {} : " $unit"}] at [dict get $judgement Where]"}]
            list `$key` $figure $reason
        }]
    } else {
        table {item reason} [lmap entry $entries {list `[lindex $entry 0]` [lindex $entry 1]}]
    }
}

# PLOTS
lappend lines "## Plots" ""
para "Every plot is drawn from the bench data of the run above, by doc/datasheet.tcl and doc/datasheet.gp."
lappend lines "!\[settling\](img/datasheet_settle.png)" ""
para "Hold node error after the slower full-scale step [join $settle_caption { and }], $settle_note, with the ±[figure_text [expr {$tolerance * 1e3}]] mV band."
lappend lines "!\[neutraliser\](img/datasheet_zin.png)" ""
para "The magnitude |Z_IN| and Q of the neutraliser's input at $typical, at mid-range ($range_mid V) and at both ends of the signal range, with Q = [dict get $q_spec min] marked." \
    "Q at 30 MHz is [figure_text $q_worst] at the worst of the [llength $levels] levels that the bench runs."
lappend lines "!\[bandwidth\](img/datasheet_bw.png)" ""
para "Source-to-hold response in track at every corner, normalised to its lowest frequency, with the -3 dB line."
lappend lines "!\[spectrum\](img/datasheet_sfdr.png)" ""
para "Spectrum of $count samples at the buffer output at $typical, in dB against the tone (SFDR [figure_text $sfdr] dB)."
lappend lines "!\[drawn core\](img/nic_layout.png)" ""
para "The drawn neutraliser core, made by doc/img/nic_layout.py from build/layout/nic.gds and not from this run."

# OUTPUT
# Everything is written under build/ first, so a failed plot leaves the
# committed datasheet as it was.
spit $work/datasheet.md [join $lines \n]
foreach figure {settle zin bw sfdr} {
    file copy -force $work/$figure.png $images/datasheet_$figure.png
}
file copy -force $work/datasheet.md $document
puts "datasheet: $document and $images/datasheet_*.png written from $run_name ($run)"
