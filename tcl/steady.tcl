# Steady oscillation measurement

source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] clockout.tcl]

namespace eval steady {
    variable defaults {
        average 10e-6
        tolerance 0.005
        period 62.5e-9
    }
    variable positive {span average tolerance period r1 vdd}
    variable least_cycles 100
    variable columns {time 0 xi 1 supply 2 motional 3 clk 4 ready 5 en 6}

    # Recovery fit after the kick
    variable recovery_defaults {
        period 62.5e-9
        bin 1e-6
        tail 5e-6
        upper 0.6
        lower 0.1
        least_share 0.025
    }
    variable least_bins 3
    variable least_taus 4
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

# Keep the rows up to a time
proc steady::until {rows time} {
    set last [waveform::index $rows $time]
    if {$last >= [llength $rows] || [lindex $rows $last 0] > $time} {
        incr last -1
    }
    return [lrange $rows 0 $last]
}

# Give the header lines that carry the settle and recovery constants to the deck
#
# The deck stops judging at 1000 us, or after one mean and eight spans where
# that is later, and runs on kick_length after a kick. From the presets the
# supply rings for 300 to 500 us at some corners before it settles within 0.5%,
# and at tt a run took 760 us.
proc steady::deck_lines {options} {
    set options [waveform::options $options {kick 0 kick_current 0 kick_length 0} {span average} {span average}]
    dict with options {}
    if {$kick != 0 && $kick != 1} {
        error "option kick must be 0 or 1, not $kick"
    }
    if {$kick && ($kick_current <= 0 || $kick_length <= 0)} {
        error "a kick needs a kick_current and a kick_length above zero"
    }
    set limit [expr {max(1000e-6, $average + 8 * $span)}]
    set length [expr {$limit + $average + $kick * $kick_length + 5e-6}]
    return [list \
        [format ".csparam settle_span=%.10g" $span] \
        [format ".csparam settle_average=%.10g" $average] \
        [format ".csparam settle_limit=%.10g" $limit] \
        [format ".csparam kick_on=%d" [expr {int($kick)}]] \
        [format ".csparam kick_current=%.10g" $kick_current] \
        [format ".csparam kick_length=%.10g" $kick_length] \
        [format ".param run_length=%.10g" $length]]
}

# Read the one name = value line that a deck printed into its log
proc steady::logged {path name} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    try {
        set text [read $handle]
    } finally {
        close $handle
    }
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "$path holds [expr {[llength $values] / 2}] lines of $name, not one"
    }
    set value [lindex $values 1]
    if {![regexp $waveform::number $value] || abs([scan $value %g]) > 1e300} {
        error "$path gives $name as '$value', which is not a number"
    }
    return [scan $value %g]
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
    set options [waveform::options $options $defaults {span r1 vdd} $positive]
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

# Fit the time constant of the envelope's recovery after a kick
#
# The cycle envelopes from the kick are averaged in bins, and the settled value
# is the mean of the bins in the last tail. ln|gap| is fitted by least squares
# over the bins that lie between lower and upper times the first bin's gap,
# up to the bin where the gap first falls below lower, and the time constant is
# -1/slope. A kick that raises the first bin less than least_share above the
# settled value is refused, since a pulse that the steps miss leaves only the
# loop's own drift to fit. A run shorter than least_taus fitted time constants
# after the kick is refused too, because its last bins would still hold a
# share of the gap and the fit would read short.
proc steady::recovery {rows options} {
    variable columns
    variable recovery_defaults
    variable least_bins
    variable least_taus
    set options [waveform::options $options $recovery_defaults {kick vdd} {period bin tail upper lower least_share vdd}]
    dict with options {}
    Rows $rows
    if {$upper > 1 || $lower >= $upper} {
        error "the fitted span must lie within the first gap, with lower $lower below upper $upper"
    }

    # Cut the cycles from the kick up to the fall of en
    set rows [settled $rows [expr {$vdd / 2.0}]]
    if {$kick < [lindex $rows 0 0] || $kick >= [lindex $rows end 0]} {
        error [format "the kick at %.6g us lies outside the run, which spans %.6g us to %.6g us" \
            [expr {$kick * 1e6}] [expr {[lindex $rows 0 0] * 1e6}] [expr {[lindex $rows end 0] * 1e6}]]
    }
    set envelopes [waveform::cycles $rows [dict get $columns xi] $kick $period]

    # Average the envelopes in bins
    set per_bin [waveform::periods $bin $period]
    set tail_bins [waveform::periods $tail $bin]
    set count [expr {[llength $envelopes] / $per_bin}]
    set least [expr {$tail_bins + $least_bins + 1}]
    if {$count < $least} {
        error [format "the run holds %d bins of %.3g us after the kick, and the fit needs at least %d" \
            $count [expr {$bin * 1e6}] $least]
    }
    set means {}
    for {set index 0} {$index < $count} {incr index} {
        lappend means [waveform::average [lrange $envelopes [expr {$index * $per_bin}] \
            [expr {($index + 1) * $per_bin - 1}]]]
    }
    set settled [waveform::average [lrange $means end-[expr {$tail_bins - 1}] end]]
    if {$settled <= 0} {
        error "xi does not swing at the end of the recovery"
    }
    set first [expr {[lindex $means 0] - $settled}]
    if {$first < $least_share * $settled} {
        error [format "the first bin after the kick lies %.3g%% above the settled envelope, short of %.3g%%" \
            [expr {100 * $first / $settled}] [expr {100 * $least_share}]]
    }

    # Keep the bins inside the span until the gap falls through it
    set times {}
    set logs {}
    set fall ""
    for {set index 0} {$index < $count - $tail_bins} {incr index} {
        set gap [expr {[lindex $means $index] - $settled}]
        set share [expr {abs($gap / $first)}]
        if {$share < $lower} {
            set fall $index
            break
        }
        if {$share <= $upper} {
            lappend times [expr {$kick + ($index + 0.5) * $per_bin * $period}]
            lappend logs [expr {log(abs($gap))}]
        }
    }
    if {$fall eq ""} {
        error [format "the gap never falls below %.3g%% of the first bin's gap of %.4g mV before the\
            last %.3g us, whose mean is the settled value" [expr {100 * $lower}] [expr {$first * 1e3}] \
            [expr {$tail_bins * $per_bin * $period * 1e6}]]
    }
    if {[llength $times] < $least_bins} {
        error [format "%d bins lie between %.3g%% and %.3g%% of the first bin's gap before it falls\
            through, and the fit needs at least %d" [llength $times] [expr {100 * $upper}] \
            [expr {100 * $lower}] $least_bins]
    }

    # Fit a line through ln|gap|
    set slope [waveform::slope $times $logs]
    if {$slope >= 0} {
        error "the gap does not shrink over the fitted bins"
    }
    set tau [expr {-1.0 / $slope}]
    set length [expr {$count * $per_bin * $period}]
    if {$length < $least_taus * $tau} {
        error [format "the run holds %.4g us after the kick, %.3g fitted time constants of %.4g us, and\
            its settled value needs at least %d" [expr {$length * 1e6}] [expr {$length / $tau}] \
            [expr {$tau * 1e6}] $least_taus]
    }
    return [dict create recovery_tau_us [expr {$tau * 1e6}] kick_pct [expr {100 * $first / $settled}]]
}
