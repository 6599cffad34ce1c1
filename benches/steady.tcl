# Steady bench driver

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl waveform.tcl]
source [file join $root tcl steady.tcl]

# Expected settled state of each corner, from the ends of start-up runs
# (tclsh benches/startup.tcl -corner C): the amplitude at xi (V), the peak
# detector's output (V) and C_I's voltage (V)
set presets {
    tt      {amplitude 0.2194 peak 0.9450 ci 0.9649}
    tt_cold {amplitude 0.1870 peak 0.9604 ci 0.9513}
    tt_hot  {amplitude 0.2803 peak 0.9054 ci 0.9531}
    ss_cold {amplitude 0.1861 peak 0.8274 ci 0.7840}
    ss_hot  {amplitude 0.2795 peak 0.8123 ci 0.8152}
    ff_cold {amplitude 0.1863 peak 1.0829 ci 1.1055}
    ff_hot  {amplitude 0.2813 peak 0.9753 ci 1.0703}
}

# Share of the settled amplitude that the recovery kick adds
set kick_share 0.05

# Charge on the motional capacitor for an amplitude at xi: the crystal
# current then flows mostly into the load capacitance at xi
proc kick_charge {amplitude} {
    set load [expr {[dict get [spec::crystal] xtal_cl] * 2.0 + 1e-12}]
    return [expr {$load * $amplitude}]
}

# Take -kick off the arguments, since bench::setup knows only its own
set kick 0
set arguments {}
if {[llength $argv] % 2} {
    error "options come in pairs, not '$argv'"
}
foreach {key value} $argv {
    if {$key eq "-kick"} {
        if {$value ni {0 1}} {
            error "-kick must be 0 or 1, not '$value'"
        }
        set kick $value
    } else {
        lappend arguments $key $value
    }
}

set setup [bench::setup steady $arguments]
set corner [dict get $setup corner]
if {![dict exists $presets $corner]} {
    error "no preset for corner '$corner'"
}
set preset [dict get $presets $corner]
dict lappend setup header [format ".param kick_charge=%g peak_preset=%g ci_preset=%g" \
    [kick_charge [dict get $preset amplitude]] [dict get $preset peak] [dict get $preset ci]]

# Take the settle window from the loop model of the corner
set settle [dict create span [bench::settle_window $corner] average 10e-6]
puts stderr [format "steady: settle window %.6g us for corner %s" [expr {[dict get $settle span] * 1e6}] $corner]

# Size the kick and its recovery run, in a folder of its own. The kick's
# pulse holds its height for 1 ns and has 0.1 ns edges. The recovery runs for
# twelve of the model's time constants: six, because the settled value from the
# last bins leaves a single exponential fitted 4% short after five and 1.5% after
# six, and twice that so that a bench twice as slow as the model is still fitted.
if {$kick} {
    set model_tau [bench::loop_figure $corner kick_tau_us]
    dict set settle kick 1
    dict set settle kick_current [expr {$kick_share * [kick_charge [dict get $preset amplitude]] / 1.1e-9}]
    dict set settle kick_length [expr {ceil(12 * $model_tau) * 1e-6}]
    dict set setup build [file join [dict get $setup build] kick]
    file mkdir [dict get $setup build]
    puts stderr [format "steady: kick of %.3g%% and %.6g us of recovery, against the model's %.4g us" \
        [expr {100 * $kick_share}] [expr {[dict get $settle kick_length] * 1e6}] $model_tau]
}
dict lappend setup header {*}[steady::deck_lines $settle]

# Run from the preset until settled, then kick if asked, then disable
puts stderr "steady: running $corner in [dict get $setup build]"
set folder [bench::run steady.sp $setup]

# Measure the settled oscillation, before the kick if there is one
set rows [waveform::read [file join $folder steady.txt] 7]
set vdd [dict get $setup vdd]
set r1 [expr {[info exists ::env(SIGNOFF_XTAL_R1)] ? $::env(SIGNOFF_XTAL_R1) : [dict get [spec::crystal "" $corner] xtal_r1]}]
set span [dict get $settle span]
set measure [dict create span $span average [dict get $settle average] r1 $r1 vdd $vdd]
set settled $rows
if {$kick} {
    # The deck kicks only a run that it judged settled, so a run without a kick
    # is measured whole to give the reason
    if {[catch {steady::logged [file join $folder run.log] kick_time} kick_time]} {
        steady::measure $rows $measure
        error "the deck gave no kick: $kick_time"
    }
    set settled [steady::until $rows $kick_time]
}
set figures [steady::measure $settled $measure]
set period [expr {1e-6 / [dict get $figures fosc_mhz]}]

# Undo the trapezoidal rule's frequency warping, which leaves fosc_mhz 1.3%
# low at a 4 ns step, with the settled span's warping step
set step [steady::warp_step [steady::settled $settled [expr {$vdd / 2.0}]] $span]
dict set figures fosc_mhz [expr {[steady::unwarp [expr {1e6 * [dict get $figures fosc_mhz]}] $step] / 1e6}]
dict set figures settle_window_us [expr {$span * 1e6}]
steady::print $figures

# Fit the recovery from the kick
if {$kick} {
    puts stderr [format "steady: fitting the recovery from the kick at %.6g us" [expr {$kick_time * 1e6}]]
    set recovery [steady::recovery $rows [dict create kick $kick_time vdd $vdd least_share [expr {$kick_share / 2}]]]
    dict set recovery kick_tau_us $model_tau
    steady::print $recovery
}

# Check the stop after en falls, against the period seen on the waveform
puts stderr "steady: checking the disable case"
steady::print [steady::disable $rows [dict create vdd $vdd period $period]]
