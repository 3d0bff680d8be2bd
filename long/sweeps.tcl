# Usage: tclsh long/sweeps.tcl -corner CORNER   (after make model; one corner into build/long)
#        tclsh long/sweeps.tcl -report CORNER ...  (transistor check, doc/long.md and doc/long.csv)
# Runs of the channel model too long for CI, from the parameters that make
# model fitted at each corner, and the line capacitance check on transistors.
source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

set root $model::root
cd $root
lassign $argv mode
set corners [lrange $argv 1 end]
set out build/long
set line_step 0.01  ;# V, the step of long/line_tb.sv and benches/linecap.spice

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc parameters_of {corner} {
    set path build/model/$corner/spec/model/$corner/parameters.txt
    if {![file readable $path]} {
        error "no fitted parameters at $corner ($path); run make model first"
    }
    set parameters {}
    foreach line [split [string trim [slurp $path]] \n] {
        lassign $line name value
        if {![string is double -strict $value]} {
            error "$path: unreadable line \"$line\""
        }
        dict set parameters $name $value
    }
    return $parameters
}

proc simulate {folder top parameters sources args} {
    file mkdir $folder
    model::compile $folder/$top.vvp $top $parameters $sources
    if {[catch {exec vvp -n $folder/$top.vvp {*}$args} text]} {
        error "vvp failed on $top in $folder: $text"
    }
    return $text
}

proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no number for $name in \"$text\""
    }
    return $value
}

# SPECTRUM
proc spectrum {corner parameters} {
    set folder $::out/$corner/spectrum
    simulate $folder spectrum_tb $parameters {model/atinc_model.sv long/spectrum_tb.sv} +out=$folder/samples.txt
    set samples [split [string trim [slurp $folder/samples.txt]] \n]
    if {[llength $samples] != 1024} {
        error "spectrum_tb wrote [llength $samples] samples at $corner, expected 1024"
    }
    lassign [measure::sfdr $samples] sfdr bin
    return [list $sfdr [expr {$bin == 497 ? "fundamental in bin 497" : "fundamental in bin $bin, expected 497"}]]
}

# LINEARITY
# Hold node against the source level, and the buffer output against the
# straight line through its end points.
proc linearity {corner parameters} {
    set folder $::out/$corner/linearity
    set low [dict get $parameters V_LOW]
    set high [dict get $parameters V_HIGH]
    simulate $folder linearity_tb $parameters {model/atinc_model.sv long/linearity_tb.sv} \
        +low=$low +high=$high +count=401 +out=$folder/transfer.txt
    set rows [lmap line [split [string trim [slurp $folder/transfer.txt]] \n] {regexp -all -inline {\S+} $line}]
    if {[llength $rows] != 401} {
        error "linearity_tb wrote [llength $rows] levels at $corner, expected 401"
    }
    lassign [lindex $rows 0] first_level - first_out
    lassign [lindex $rows end] last_level - last_out
    set slope [expr {($last_out - $first_out) / ($last_level - $first_level)}]
    set hold_error 0.0
    set inl 0.0
    foreach row $rows {
        lassign $row level hold output
        set hold_error [expr {max($hold_error, abs($hold - $level))}]
        set inl [expr {max($inl, abs($output - $first_out - $slope * ($level - $first_level)))}]
    }
    list [expr {$hold_error * 1e3}] [expr {$inl * 1e3}] $slope
}

# LINE CAPACITANCE
# The fitted C_LINE holds the bench's line, so the line under test replaces
# it. The node must settle both in track and in hold, where the hold
# capacitor no longer loads it. Settled is within 0.1 mV of the source from
# 500 ns to 600 ns, since the level-dependent terms can hold a growing
# response in a limit cycle instead of letting it diverge.
proc line_stable {corner parameters line} {
    set bench_line [model::element benches/bw.spice cline]
    dict set parameters C_LINE [expr {[dict get $parameters C_LINE] - $bench_line + $line}]
    set folder [format %s/%s/line_%.4gf $::out $corner [expr {$line * 1e15}]]
    file mkdir $folder
    model::compile $folder/line_tb.vvp line_tb $parameters {model/atinc_model.sv long/line_tb.sv}
    foreach phase {+track +hold} {
        if {[catch {exec vvp -n $folder/line_tb.vvp $phase} text]} {
            error "vvp failed on line_tb in $folder: $text"
        }
        if {[printed $text diverged] || [printed $text late_v] >= 1e-4} {
            return 0
        }
    }
    return 1
}

proc line_limit {corner parameters} {
    set high [model::element benches/bw.spice cline]
    if {![line_stable $corner $parameters $high]} {
        return [list $high "unstable with the bench's own line"]
    }
    set low 0.0
    if {[line_stable $corner $parameters $low]} {
        return [list 0.0 "stable with no line"]
    }
    for {set step 0} {$step < 11} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[line_stable $corner $parameters $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list $high "stable from [format %.3f [expr {$high * 1e12}]] pF, unstable at [format %.3f [expr {$low * 1e12}]] pF"
}

# TRANSISTOR CHECK
# Swing of the line from 500 ns to 600 ns after the step and its distance
# from the pixel level there, in mV, at each line, in track (phase 1) and in
# hold (phase 0). A line latched away from the pixel has no swing either.
proc transistor_check {corner lines} {
    set folder $::out/linecap_$corner
    file delete -force $folder
    set points [join [lmap line $lines {format %.4gp [expr {$line * 1e12}]}] ,]
    if {[catch {exec signoff sim signoff/atinc.toml linecap --corner $corner --at line=$points --out $folder} text]} {
        error "signoff sim of linecap at $corner failed: $text"
    }
    set swings {}
    foreach line $lines {
        set name [format %.4gp [expr {$line * 1e12}]]
        set log [glob -nocomplain $folder/spec/linecap/${corner}_line_$name/run.log]
        if {[llength $log] != 1} {
            error "no run of linecap at $corner with line $name in $folder"
        }
        set log [slurp [lindex $log 0]]
        lappend swings [list [printed $log late_mv_1] [printed $log late_mv_0] \
            [printed $log offset_mv_1] [printed $log offset_mv_0]]
    }
    return $swings
}

# RUNS
if {$mode eq "-corner"} {
    set corner [lindex $corners 0]
    set parameters [parameters_of $corner]
    set result [dict create \
        commit [exec git describe --always --dirty] \
        spectrum [spectrum $corner $parameters] \
        linearity [linearity $corner $parameters] \
        line [line_limit $corner $parameters]]
    set channel [open $out/$corner/results.txt w]
    puts $channel $result
    close $channel
    puts "$corner: $result"
    exit 0
} elseif {$mode ne "-report"} {
    error "expected -corner or -report"
}

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set commit [exec git describe --always --dirty]
set results {}
foreach corner $corners {
    set path $out/$corner/results.txt
    if {![file readable $path]} {
        error "no results at $corner ($path)"
    }
    dict set results $corner [slurp $path]
}

set tightest [lindex $corners 0]
foreach corner $corners {
    if {[lindex [dict get $results $corner line] 0] > [lindex [dict get $results $tightest line] 0]} {
        set tightest $corner
    }
}
set limit [lindex [dict get $results $tightest line] 0]

# The model's limit with 20 % margin, rounded up to 50 fF, is the first line
# checked on transistors at that corner. Lines 15 % apart follow up to the
# bench's own, and the figure kept is the smallest one from which every
# larger one settles.
set bench_line [model::element benches/bw.spice cline]
set first [expr {ceil($limit * 1.2 / 50e-15) * 50e-15}]
set candidates [list $first]
while {[lindex $candidates end] < $bench_line} {
    set next [expr {min($bench_line, ceil([lindex $candidates end] * 1.15 / 50e-15) * 50e-15)}]
    lappend candidates $next
}
set checks [transistor_check $tightest $candidates]

# A line settles, rings (either swing 0.1 mV or more) or is held away from
# the pixel (either distance 20 mV or more with no swing), as a latch does.
proc state {swings} {
    lassign $swings track hold track_offset hold_offset
    if {max($track, $hold) >= 0.1} {
        return rings
    }
    if {max(abs($track_offset), abs($hold_offset)) >= 20} {
        return "held away from the pixel"
    }
    return settles
}
set states [lmap swings $checks {state $swings}]
set stated {}
for {set index [expr {[llength $candidates] - 1}]} {$index >= 0} {incr index -1} {
    if {[lindex $states $index] ne "settles"} {
        break
    }
    set stated [lindex $candidates $index]
}

# RECORDS
set run "make long of $date at $commit"
set csv [list "# Generated by make long from long/sweeps.tcl. Do not edit this file by hand." \
    name,value,unit,corner,source,run]
if {$stated ne {}} {
    lappend csv [format "min_line_cap_pf,%.3f,pF,%s,%s,%s" [expr {$stated * 1e12}] $tightest \
        "smallest line that settles on transistors at the model's tightest corner" $run]
}
foreach corner $corners {
    lassign [dict get $results $corner spectrum] sfdr
    lassign [dict get $results $corner linearity] hold_error inl gain
    lassign [dict get $results $corner line] line
    lappend csv [format "model_line_limit_pf,%.3f,pF,%s,model,%s" [expr {$line * 1e12}] $corner $run]
    lappend csv [format "model_sfdr_1024_db,%.2f,dB,%s,model,%s" $sfdr $corner $run]
    lappend csv [format "model_inl_mv,%.4f,mV,%s,model,%s" $inl $corner $run]
    lappend csv [format "model_hold_error_mv,%.4f,mV,%s,model,%s" $hold_error $corner $run]
}
set channel [open doc/long.csv w]
puts $channel [join $csv \n]
close $channel

set lines [list "Generated by `make long` from long/sweeps.tcl. Do not edit this file by hand." "" \
    "# Long runs of the channel" "" \
    "These runs take the channel model (model/atinc_model.sv) with the parameters that `make model` fitted at each corner, and one check on transistors. The model runs were made at commit [join [lsort -unique [lmap corner $corners {dict get $results $corner commit}]] {, }], and the check and this file on $date at commit $commit." ""]
lappend lines "## Spectrum and linearity of the model" "" \
    "The spectrum is 1024 coherent samples of the buffer output at the end of hold, for a 0.4 Vpp tone at 497/1024 of 30 MS/s about 0.32 V. The linearity sweep steps the source over the fitted range in 401 levels, one a sample. Note that the model holds only the level dependence that its fit gives (neutralised capacitance, follower bandwidth, on-resistance, pedestal and buffer curvature), so its spurs are those terms alone." "" \
    "| corner | SFDR, 1024 samples (dB) | buffer INL, end-point line (mV) | buffer gain | hold node error (mV) |" "|---|---|---|---|---|"
foreach corner $corners {
    lassign [dict get $results $corner spectrum] sfdr where
    lassign [dict get $results $corner linearity] hold_error inl gain
    lappend lines [format "| %s | %.1f (%s) | %.3f | %.4f | %.3f |" $corner $sfdr $where $inl $gain $hold_error]
}
lappend lines "" "## Smallest line" "" \
    "The line capacitance of the model is found by bisection between zero and the bench's 2 pF, to the point where the line no longer settles after a 10 mV source step, in track or in hold (within 0.1 mV of the source from 500 ns to 600 ns)." "" \
    "| corner | result of the model |" "|---|---|"
foreach corner $corners {
    lappend lines "| $corner | [lindex [dict get $results $corner line] 1] |"
}
lappend lines "" [format "The model's limit is highest at %s (%.3f pF). The transistor channel at that corner (benches/linecap.spice, extracted nic, `signoff sim` of %s) was then run with the same step at lines from that limit plus 20 %% up to the bench's %.1f pF, 15 %% apart. The table gives the peak-to-peak swing of the line from 500 ns to 600 ns after the step and the line's distance from the pixel level there. A line settles when both swings are below 0.1 mV and both distances below 20 mV. It rings when a swing is larger, and it is held away from the pixel, as a latch holds it, when a distance is larger with no swing." $tightest [expr {$limit * 1e12}] $date [expr {$bench_line * 1e12}]] "" \
    "| line (pF) | swing in track (mV) | swing in hold (mV) | line less pixel in track (mV) | line less pixel in hold (mV) | the line |" "|---|---|---|---|---|---|"
foreach line $candidates swing $checks verdict $states {
    lappend lines [format "| %.3f | %.4g | %.4g | %.3g | %.3g | %s |" [expr {$line * 1e12}] {*}$swing $verdict]
}
lappend lines ""
if {$stated eq {}} {
    lappend lines "The transistor channel does not settle even with the bench's own line at $tightest." ""
} else {
    lappend lines [format "The smallest line of the table from which every larger one settles on transistors at %s is %.2f pF. It holds at that corner and at mid-range alone, so it is not a minimum line of the channel." $tightest [expr {$stated * 1e12}]]
    if {$stated > $first} {
        lappend lines [format "The model's limit is %.0f %% below it. The model's neutraliser is a single pole fitted at 90 MHz, so it is not expected to hold at the frequency where the node rings, and the difference was not studied further." [expr {100 * (1 - $limit / $stated)}]]
    }
    lappend lines "The other corners were not checked on transistors, so their order comes from the model alone." ""
}
set channel [open doc/long.md w]
puts $channel [join $lines \n]
close $channel
puts "doc/long.md and doc/long.csv written"

# A miss is recorded above and listed in signoff/pending, and the crossings
# that make long runs next still run.
if {$stated eq {}} {
    puts "make long: the transistor channel does not settle with the bench's own line at $tightest"
}
