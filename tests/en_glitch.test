# Enable pulse shorter than a clock period
package require tcltest 2
namespace import -force tcltest::*

namespace eval en_glitch_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root tests cases en_glitch.sp]
    variable corner tt
    variable step 2e-9
    variable period 62.5e-9
    variable width 30e-9

    # Settled state at tt: amplitude at xi (V), peak detector output (V) and C_I (V)
    variable preset {amplitude 0.190 peak 0.928 ci 0.9}

    variable columns {clk 1 ready 2 en 3 boost 4 tripped 5 hold 6 enb 7}
    variable run {}
}
source [file join $en_glitch_test::root sizing sizing.tcl]
source [file join $en_glitch_test::root tcl clockout.tcl]

# Give the fall and the rise of en, which must fall once and then rise once
proc en_glitch_test::glitch {rows level} {
    variable columns
    set column [dict get $columns en]
    set edges [waveform::edges $rows $column $level [lindex $rows 0 0] [lindex $rows end 0]]
    if {[llength $edges] != 2 || [lindex $edges 0 1] != 0 || [lindex $edges 1 1] != 1} {
        set text [lmap edge $edges {
            format "%s at %.6g us" [expr {[lindex $edge 1] ? "rise" : "fall"}] [expr {[lindex $edge 0] * 1e6}]
        }]
        error "en must fall once and rise once, not [expr {[llength $edges] ? [join $text {, }] : {stay put}}]"
    }
    return [list [lindex $edges 0 0] [lindex $edges 1 0]]
}

# Give the crossings of a column after a time, as rise or fall and microseconds
proc en_glitch_test::crossings {rows name level from} {
    variable columns
    set edges [waveform::edges $rows [dict get $columns $name] $level $from [lindex $rows end 0]]
    return [lmap edge $edges {
        format "%s %.4f" [expr {[lindex $edge 1] ? "rise" : "fall"}] [expr {[lindex $edge 0] * 1e6}]
    }]
}

# Rows of time and seven columns with en low from fall to rise, other columns at 0
proc en_glitch_test::rows {edges} {
    set rows {}
    for {set index 0} {$index <= 100} {incr index} {
        set time [expr {$index * 1e-9}]
        set en 1.8
        foreach {fall rise} $edges {
            if {$time > $fall && $time < $rise} {
                set en 0.0
            }
        }
        lappend rows [list $time 0.0 0.0 $en 0.0 0.0 0.0 0.0]
    }
    return $rows
}

# Find the glitch in clean, missing and doubled waveforms
test en_glitch-edges-clean {one low pulse of en gives its fall and rise} -body {
    lmap time [en_glitch_test::glitch [en_glitch_test::rows {20.5e-9 50.5e-9}] 0.9] {
        format %.1f [expr {$time * 1e9}]
    }
} -result {20.5 50.5}

test en_glitch-edges-none {en that stays high fails} -body {
    en_glitch_test::glitch [en_glitch_test::rows {}] 0.9
} -returnCodes error -result {en must fall once and rise once, not stay put}

test en_glitch-edges-twice {en that falls twice fails} -body {
    en_glitch_test::glitch [en_glitch_test::rows {20.5e-9 30.5e-9 60.5e-9 70.5e-9}] 0.9
} -returnCodes error -match glob -result {en must fall once and rise once, not fall at 0.0205 us, rise at 0.0305 us, fall *}

test en_glitch-edges-stays-low {en that falls and stays low fails} -body {
    en_glitch_test::glitch [en_glitch_test::rows {20.5e-9 200e-9}] 0.9
} -returnCodes error -result {en must fall once and rise once, not fall at 0.0205 us}

# Run the deck from the settled preset, with the clock running when en falls
test en_glitch-run "en_glitch.sp runs at $en_glitch_test::corner with en low for 30 ns" -body {
    set corner $en_glitch_test::corner
    set preset $en_glitch_test::preset
    set load [expr {[dict get [spec::crystal "" $corner] xtal_cl] * 2.0 + 1e-12}]
    set header [sizing::header $corner [format ".param kick_charge=%g peak_preset=%g ci_preset=%g max_step=%g" \
        [expr {$load * [dict get $preset amplitude]}] [dict get $preset peak] [dict get $preset ci] \
        $en_glitch_test::step]]
    puts "  running en_glitch.sp at $corner"
    set begin [clock milliseconds]
    set figures [ngspice::run $en_glitch_test::deck -name en_glitch_$corner -header $header \
        -figures {points en_fall_s en_rise_s}]
    set rows [waveform::read [file join $sizing::root build ngspice en_glitch_$corner en_glitch.txt] 8]
    if {[llength $rows] != [dict get $figures points]} {
        error "the run printed points = [dict get $figures points] but wrote [llength $rows] rows"
    }

    # Check the glitch on the waveform against the times the deck gave
    set level [expr {[lindex $rows 0 [dict get $en_glitch_test::columns en]] / 2.0}]
    lassign [en_glitch_test::glitch $rows $level] fall rise
    set fall_sample [dict get $figures en_fall_s]
    set low [expr {$rise - $fall}]
    if {$fall - $fall_sample < 0 || $fall - $fall_sample > $en_glitch_test::step} {
        error [format "en crosses %g V at %.6g us, not within a step after %.6g us" $level \
            [expr {$fall * 1e6}] [expr {$fall_sample * 1e6}]]
    }
    if {abs($low - $en_glitch_test::width) > 2 * $en_glitch_test::step} {
        error [format "en is low for %.4g ns, not 30 ns" [expr {$low * 1e9}]]
    }
    puts [format "  en low from %.4f us for %.1f ns, %d points, run %.1f s" [expr {$fall * 1e6}] \
        [expr {$low * 1e9}] [llength $rows] [expr {([clock milliseconds] - $begin) / 1000.0}]]
    foreach name {tripped hold ready boost} {
        puts "  $name after en falls: [join [en_glitch_test::crossings $rows $name $level $fall_sample] {, }]"
    }

    # Report how far enb = en or ready dips while en is low
    set enb [dict get $en_glitch_test::columns enb]
    set least [tcl::mathfunc::min {*}[lmap row $rows {
        expr {[lindex $row 0] >= $fall_sample && [lindex $row 0] <= $rise + 100e-9 ? [lindex $row $enb] : Inf}
    }]]
    puts [format "  least enb from the fall of en to 100 ns after its rise: %.3f V" $least]
    set en_glitch_test::run [dict create rows $rows level $level fall $fall_sample rise $rise]
    return done
} -result done

test en_glitch-clock-before "clk runs through the microsecond before en falls" -body {
    dict with en_glitch_test::run {}
    set rises [waveform::rising $rows [dict get $en_glitch_test::columns clk] $level [expr {$fall - 1e-6}] $fall]
    puts "  [llength $rises] rising edges of clk in the microsecond before en falls"
    expr {[llength $rises] >= 15}
} -result 1

test en_glitch-runt "clk has no runt after en falls and stays low to the end" -body {
    dict with en_glitch_test::run {}
    set result [clockout::runt $rows [dict get $en_glitch_test::columns clk] $level $fall $en_glitch_test::period]
    puts [format "  %d pulse(s) end after en falls, the least %.1f%% of the period, one in progress: %s" \
        [dict get $result pulses] [expr {100 * [dict get $result least]}] \
        [expr {[dict get $result in_progress] ? "yes" : "no"}]]
    dict get $result in_progress
} -result 1

# The latch resets, so the gate closes and the boost is on again until the next trip
test en_glitch-latch "tripped and ready are low and hold and boost high at the end" -body {
    dict with en_glitch_test::run {}
    set last [lindex $rows end]
    set states {}
    foreach name {tripped ready hold boost} {
        set value [lindex $last [dict get $en_glitch_test::columns $name]]
        puts [format "  %s %.3f V at %.4f us" $name $value [expr {[lindex $last 0] * 1e6}]]
        lappend states [expr {$value >= $level}]
    }
    set states
} -result {0 0 1 1}

cleanupTests
