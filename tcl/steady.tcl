# Steady oscillation measurement

source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] clockout.tcl]

namespace eval steady {
    variable defaults {
        span 20e-6
        average 10e-6
        tolerance 0.005
        period 62.5e-9
    }
    variable positive {span average tolerance period r1 vdd}
    variable least_cycles 100
    variable columns {time 0 xi 1 supply 2 motional 3 clk 4 ready 5 en 6}
}

# Check the layout of the rows
proc steady::Rows {rows} {
    variable columns
    if {![llength $rows] || [llength [lindex $rows 0]] != [dict size $columns]} {
        error "steady rows must hold time, v(xi), supply current, motional current, v(clk), v(ready) and v(en)"
    }
}

# Give the time en first falls through a level, or nothing if it stays high
#
# The time is that of the last sample above the level, not the crossing,
# because the bench drops en within one step and clk can answer inside it.
proc steady::fall {rows level} {
    variable columns
    set column [dict get $columns en]
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $previous $column] >= $level && [lindex $row $column] < $level} {
            return [lindex $previous 0]
        }
        set previous $row
    }
    return ""
}

# Keep the rows up to the fall of en
proc steady::settled {rows level} {
    set fall [fall $rows $level]
    if {$fall eq ""} {
        return $rows
    }
    return [lrange $rows 0 [waveform::index $rows $fall]]
}

# Measure a settled run from rows of time, v(xi), supply current, motional
# current, v(clk), v(ready) and v(en)
#
# Only the rows up to the fall of en are measured.
proc steady::measure {rows options} {
    variable defaults
    variable positive
    variable least_cycles
    variable columns
    set options [waveform::options $options $defaults {r1 vdd} $positive]
    dict with options {}
    Rows $rows

    # Keep the samples up to the fall of en
    set half [expr {$vdd / 2.0}]
    set rows [settled $rows $half]

    # Cut the run into whole cycles from its first sample
    set start [lindex $rows 0 0]
    set settling [waveform::settling $rows $start $period $span $average ""]
    set envelopes [dict get $settling envelopes]
    set count [llength $envelopes]
    set span_cycles [dict get $settling window_cycles]
    set average_cycles [dict get $settling average_cycles]
    set envelope_early [dict get $settling early]
    set envelope_late [dict get $settling late]
    set end [expr {$start + $count * $period}]
    set from [expr {$end - $span_cycles * $period}]
    set average_time [expr {$average_cycles * $period}]

    # Compare both ends of the span for the envelope and the supply
    set supply_early [waveform::mean $rows 2 [expr {$from - $average_time}] $from]
    set supply_late [waveform::mean $rows 2 [expr {$end - $average_time}] $end]
    if {$supply_late <= 0} {
        error [format "the supply current at the end of the run is %.4g uA, and must flow into\
            the block" [expr {$supply_late * 1e6}]]
    }
    set unsettled {}
    foreach {name early late scale unit} [list \
            "the xi envelope" $envelope_early $envelope_late 1e3 mV \
            "the supply current" $supply_early $supply_late 1e6 uA] {
        set movement [expr {abs($late - $early) / $late}]
        if {$movement >= $tolerance} {
            lappend unsettled [format "%s moved %.3g%% (%.5g %s to %.5g %s)" $name \
                [expr {100 * $movement}] [expr {$early * $scale}] $unit [expr {$late * $scale}] $unit]
        }
    }
    if {[llength $unsettled]} {
        error [format "the run has not settled: %s over the last %.6g us, against a tolerance\
            of %.3g%%" [join $unsettled " and "] [expr {$span * 1e6}] [expr {100 * $tolerance}]]
    }

    # Count the rising crossings of xi through its mean over the span
    set level [waveform::mean $rows 1 $from $end]
    set crossings [waveform::rising $rows 1 $level $from $end]
    set cycles [expr {[llength $crossings] - 1}]
    if {$cycles < $least_cycles} {
        error [format "xi rises through its mean %d times over the last %.6g us, and the\
            frequency needs at least %d cycles" [llength $crossings] [expr {$span * 1e6}] $least_cycles]
    }

    # Refuse crossings closer than half a period, which a glitch on xi would add
    set previous ""
    foreach crossing $crossings {
        if {$previous ne "" && $crossing - $previous < 0.5 * $period} {
            error [format "xi rises through its mean twice within half a period near %.6g us" \
                [expr {$crossing * 1e6}]]
        }
        set previous $crossing
    }
    set frequency [expr {$cycles / ([lindex $crossings end] - [lindex $crossings 0])}]

    # Square the motional current from the sample before the span
    set first [expr {max(0, [waveform::index $rows $from] - 1)}]
    set squares [lmap row [lrange $rows $first end] {
        list [lindex $row 0] [expr {[lindex $row 3] ** 2}]
    }]

    # Measure the clock duty over the same span
    set clock [clockout::duty $rows [dict get $columns clk] [dict create level $half from $from to $end period $period]]

    return [dict create \
        i_supply_ua [expr {[waveform::mean $rows 2 $from $end] * 1e6}] \
        duty_pct [dict get $clock duty_pct] \
        amp_mv [expr {[waveform::average [lrange $envelopes end-[expr {$span_cycles - 1}] end]] * 1e3}] \
        fosc_mhz [expr {$frequency / 1e6}] \
        drive_uw [expr {$r1 * [waveform::mean $squares 1 $from $end] * 1e6}]]
}

# Check that clk stops without a runt and ready falls once en falls
#
# period is the clock period measured on the settled run. A pulse must be in
# progress when en falls, so that the case tests the gate at its hardest.
proc steady::disable {rows options} {
    variable columns
    set options [waveform::options $options {} {vdd period} {vdd period}]
    dict with options {}
    Rows $rows

    # Find the fall of en
    set level [expr {$vdd / 2.0}]
    set fall [fall $rows $level]
    if {$fall eq ""} {
        error [format "en never falls through %g V, so the disable case did not run" $level]
    }

    # Check the pulses after the fall
    set runt [clockout::runt $rows [dict get $columns clk] $level $fall $period]
    if {![dict get $runt in_progress]} {
        error [format "clk is low when en falls at %.6g us, so the disable case holds no pulse in progress" \
            [expr {$fall * 1e6}]]
    }

    # Check that ready has fallen
    set ready [lindex $rows end [dict get $columns ready]]
    if {$ready >= $level} {
        error [format "ready is %.4g V at the end of the run, %.4g us after en falls, and must be low" \
            $ready [expr {([lindex $rows end 0] - $fall) * 1e6}]]
    }
    return [dict create clk_least_pct [expr {100.0 * [dict get $runt least]}] clk_pulses [dict get $runt pulses]]
}

proc steady::print {figures} {
    waveform::print $figures
}

# Undo the trapezoidal rule's frequency warping at a fixed step
#
# With a fixed step h the rule turns an oscillation at w into one at
# (2/h) atan(w h / 2), so a frequency measured on the waveform is mapped back
# through (2/h) tan(w h / 2).
proc steady::unwarp {frequency step} {
    foreach {name value} [list frequency $frequency step $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, not '$value'"
        }
    }
    set half [expr {acos(-1) * $frequency * $step}]
    if {$half >= acos(-1) / 2} {
        error "a step of $step s cannot resolve $frequency Hz"
    }
    return [expr {tan($half) / (acos(-1) * $step)}]
}

# Step that sets the warping over the last span of a run
#
# The rule's phase error grows with the cube of each step, so a run whose
# steps are cut at clock edges warps as a fixed step of sqrt(sum h^3 / sum h).
proc steady::warp_step {rows span} {
    set last [lindex $rows end 0]
    set previous {}
    set length 0.0
    set cubes 0.0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $last - $span} {
            continue
        }
        if {$previous ne {}} {
            set step [expr {$time - $previous}]
            set length [expr {$length + $step}]
            set cubes [expr {$cubes + $step ** 3}]
        }
        set previous $time
    }
    if {$length <= 0} {
        error "fewer than two samples in the last [format %g $span] s"
    }
    return [expr {sqrt($cubes / $length)}]
}
