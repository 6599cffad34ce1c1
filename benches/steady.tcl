# Steady bench driver

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl waveform.tcl]
source [file join $root tcl steady.tcl]

# Expected settled state of each corner, from the start-up bench: the
# amplitude at xi (V) and the peak detector's output (V)
set presets {
    tt      {amplitude 0.190 peak 0.928}
    tt_cold {amplitude 0.157 peak 0.943}
    tt_hot  {amplitude 0.248 peak 0.887}
    ss_cold {amplitude 0.146 peak 0.812}
    ss_hot  {amplitude 0.232 peak 0.796}
    ff_cold {amplitude 0.165 peak 1.065}
    ff_hot  {amplitude 0.240 peak 0.957}
}

# Charge on the motional capacitor for an amplitude at xi: the crystal
# current then flows mostly into the load capacitance at xi
proc kick_charge {amplitude} {
    set load [expr {[dict get [spec::crystal] xtal_cl] * 2.0 + 1e-12}]
    return [expr {$load * $amplitude}]
}

set setup [bench::setup steady $argv]
set corner [dict get $setup corner]
if {![dict exists $presets $corner]} {
    error "no preset for corner '$corner'"
}
set preset [dict get $presets $corner]
dict lappend setup header [format ".param kick_charge=%g peak_preset=%g" \
    [kick_charge [dict get $preset amplitude]] [dict get $preset peak]]

# Run from the preset until settled, then disable
puts stderr "steady: running $corner in [dict get $setup build]"
set folder [bench::run steady.sp $setup]

# Measure the settled oscillation
set rows [waveform::read [file join $folder steady.txt] 7]
set vdd [dict get $setup vdd]
set r1 [expr {[info exists ::env(SIGNOFF_XTAL_R1)] ? $::env(SIGNOFF_XTAL_R1) : [dict get [spec::crystal "" $corner] xtal_r1]}]
set figures [steady::measure $rows [dict create r1 $r1 vdd $vdd]]
set period [expr {1e-6 / [dict get $figures fosc_mhz]}]

# Undo the trapezoidal rule's frequency warping, which leaves fosc_mhz 1.3%
# low at a 4 ns step, with the settled span's warping step
set step [steady::warp_step [steady::settled $rows [expr {$vdd / 2.0}]] 20e-6]
dict set figures fosc_mhz [expr {[steady::unwarp [expr {1e6 * [dict get $figures fosc_mhz]}] $step] / 1e6}]
steady::print $figures

# Check the stop after en falls, against the period seen on the waveform
puts stderr "steady: checking the disable case"
steady::print [steady::disable $rows [dict create vdd $vdd period $period]]
