# Source-to-hold bandwidth of the channel model against the transistors, at
# the corner that signoff gives, both from the tones of the bw bench.
source [file join [file dirname [file normalize [info script]]] model.tcl]

# The tones of the bw bench's own loop
proc bench_tones {} {
    set channel [open [file join $model::root benches bw.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*foreach tone (.+)$} $text -> tones] || [llength $tones] < 3} {
        error "benches/bw.spice has no loop over tones"
    }
    return $tones
}

measure::main model {
    set folder [model::environment SIGNOFF_DIR]
    set parameters [model::fit [file join $folder fit]]
    set channel [open [file join $folder parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel

    # TRANSISTORS
    # The model's tone is centred at mid-range, so it is compared with the
    # bench's mid-range level, and the bench runs that level alone.
    set channel [file join $folder channel]
    model::run_deck benches/bw.spice $channel {{foreach level 0.122 0.32 0.518} {foreach level 0.32}}
    set channel_mhz [measure::bandwidth_mhz $channel/bw_0.32 [measure::read_rows $channel/bw_0.32 3]]

    # MODEL
    set simulation [file join $folder model]
    file mkdir $simulation
    model::compile $simulation/bandwidth.vvp bandwidth_tb $parameters {model/atinc_model.sv model/bandwidth_tb.sv}
    file delete $simulation/bw.dat
    foreach tone [bench_tones] {
        if {[catch {exec vvp -n $simulation/bandwidth.vvp +frequency=$tone +out=$simulation/bw.dat} message]} {
            error "model tone $tone Hz failed: $message"
        }
    }
    set model_mhz [measure::bandwidth_mhz $simulation/bw.dat [measure::read_rows $simulation/bw.dat 3]]

    # FIGURES
    measure::report c_neutral_pf {expr {[dict get $parameters C_NEUTRAL] * 1e12}}
    measure::report f0_mhz {expr {[dict get $parameters F0] / 1e6}}
    measure::report c_line_pf {expr {[dict get $parameters C_LINE] * 1e12}}
    measure::report r_on_ohm {dict get $parameters R_ON}
    measure::report c_hold_pf {expr {[dict get $parameters C_HOLD] * 1e12}}
    measure::report pedestal_mv {expr {[dict get $parameters PEDESTAL] * 1e3}}
    measure::report buffer_gain {dict get $parameters GAIN}
    measure::report buffer_offset_mv {expr {[dict get $parameters OFFSET] * 1e3}}
    measure::report bw_channel_mhz {set channel_mhz}
    measure::report bw_model_mhz {set model_mhz}
    measure::report bw_err_pct {expr {100 * abs($model_mhz - $channel_mhz) / $channel_mhz}}
}
