# Buffered clock measurement

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval clockout {
    variable duty_defaults {
        least_cycles 100
        glitch 0.25
    }
    variable duty_required {level from to period}
    variable duty_positive {period least_cycles glitch}

    # A pulse of exactly this fraction of the period is not a runt
    variable least_pulse 0.4

    # Periods that clk must stay low at the end of a run to show that the gate has closed
    variable quiet 4
}

# Check that rows hold samples and a column other than the time
proc clockout::Column {rows column} {
    if {![llength $rows]} {
        error "no clock samples"
    }
    set width [llength [lindex $rows 0]]
    if {![string is integer -strict $column] || $column < 1 || $column >= $width} {
        error "clock column must be a whole number from 1 to [expr {$width - 1}], not '$column'"
    }
}

# Measure the duty cycle of a clock over the whole cycles in a window
#
# The span runs from the first rising crossing in the window to the last, and
# the duty is the high time summed over it. The result holds duty_pct, the
# cycle count, the mean period and the least and greatest high time (s).
proc clockout::duty {rows column options} {
    variable duty_defaults
    variable duty_required
    variable duty_positive
    set options [waveform::options $options $duty_defaults $duty_required $duty_positive]
    dict with options {}
    Column $rows $column
    if {$least_cycles != round($least_cycles)} {
        error "option least_cycles must be a whole number, not $least_cycles"
    }
    if {$to <= $from} {
        error [format "cannot measure a duty cycle from %.6g us to %.6g us" [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    set window [format "from %.6g us to %.6g us" [expr {$from * 1e6}] [expr {$to * 1e6}]]

    # Keep the crossings from the first rise to the last
    set edges [waveform::edges $rows $column $level $from $to]
    set rises [lsearch -exact -index 1 -all $edges 1]
    if {![llength $rises]} {
        error [format "the clock never rises through %g V %s" $level $window]
    }
    set edges [lrange $edges [lindex $rises 0] [lindex $rises end]]
    set cycles [expr {[llength $rises] - 1}]
    if {$cycles < $least_cycles} {
        error [format "the clock rises through %g V %d times %s, and the duty cycle needs at least\
            %d whole cycles" $level [expr {$cycles + 1}] $window [expr {int($least_cycles)}]]
    }

    # Refuse crossings closer than a fraction of the period, which a glitch would add
    set previous ""
    foreach edge $edges {
        set time [lindex $edge 0]
        if {$previous ne "" && $time - $previous < $glitch * $period} {
            error [format "the clock crosses %g V twice within %.4g ns near %.6g us, closer than\
                %g of the %.4g ns period" $level [expr {($time - $previous) * 1e9}] \
                [expr {$time * 1e6}] $glitch [expr {$period * 1e9}]]
        }
        set previous $time
    }

    # Sum the high time of each cycle
    set high 0.0
    set least Inf
    set greatest -Inf
    foreach {rise fall} [lrange $edges 0 end-1] {
        set width [expr {[lindex $fall 0] - [lindex $rise 0]}]
        set high [expr {$high + $width}]
        set least [expr {min($least, $width)}]
        set greatest [expr {max($greatest, $width)}]
    }
    set span [expr {[lindex $edges end 0] - [lindex $edges 0 0]}]
    return [dict create duty_pct [expr {100.0 * $high / $span}] cycles $cycles \
        period [expr {$span / $cycles}] least_high $least greatest_high $greatest]
}

# Check that the clock stops without a runt after en falls
#
# Every pulse that ends after the fall, including one in progress at the
# fall, must be at least least_pulse of the period wide, and clk must then
# stay low to the end of the rows. The result holds the least pulse as a
# fraction of the period (empty when no pulse ends after the fall), the count
# of those pulses and whether one was in progress at the fall.
proc clockout::runt {rows column level fall period} {
    variable least_pulse
    variable quiet
    Column $rows $column
    foreach {name value} [list level $level fall $fall period $period] {
        if {![string is double -strict $value]} {
            error "$name must be a number, not '$value'"
        }
    }
    if {$period <= 0} {
        error "period must be above zero, not $period"
    }
    set start_time [lindex $rows 0 0]
    set end_time [lindex $rows end 0]
    if {$fall < $start_time || $fall > $end_time} {
        error [format "en falls at %.6g us, outside the run from %.6g us to %.6g us" \
            [expr {$fall * 1e6}] [expr {$start_time * 1e6}] [expr {$end_time * 1e6}]]
    }

    # Pair the crossings into pulses, starting high if the first sample is
    set rise [expr {[lindex $rows 0 $column] >= $level ? "before" : ""}]
    set pulses {}
    set last_edge ""
    foreach edge [waveform::edges $rows $column $level $start_time $end_time] {
        lassign $edge time direction
        set last_edge $time
        if {$direction} {
            set rise $time
            continue
        }
        if {$time > $fall} {
            if {$rise eq "before"} {
                error [format "clk is high from the start of the run to %.6g us, so the pulse\
                    that ends after en falls has no known start" [expr {$time * 1e6}]]
            }
            lappend pulses $rise [expr {$time - $rise}]
        }
        set rise ""
    }
    if {$rise ne ""} {
        error [format "clk is still high at the end of the run at %.6g us, %.4g us after en falls,\
            so the gate does not close" [expr {$end_time * 1e6}] [expr {($end_time - $fall) * 1e6}]]
    }

    # Name the narrowest runt
    set least ""
    set least_start ""
    set runts 0
    foreach {start width} $pulses {
        if {$width < $least_pulse * $period} {
            incr runts
        }
        if {$least eq "" || $width < $least} {
            set least $width
            set least_start $start
        }
    }
    if {$runts} {
        set others [expr {$runts > 1 ? " ($runts runts in all)" : ""}]
        error [format "clk has a runt after en falls: the pulse at %.6g us is %.4g ns wide,\
            %.3g%% of the %.4g ns period, short of %g%%%s" [expr {$least_start * 1e6}] \
            [expr {$least * 1e9}] [expr {100 * $least / $period}] [expr {$period * 1e9}] \
            [expr {100 * $least_pulse}] $others]
    }

    # Require a quiet end, which a gate that never closes cannot give
    set quiet_from [expr {$last_edge eq "" ? $fall : max($fall, $last_edge)}]
    if {$end_time - $quiet_from < $quiet * $period} {
        error [format "clk is low for only %.4g ns at the end of the run, from %.6g us, and must\
            stay low for %g periods after en falls to show that the gate has closed" \
            [expr {($end_time - $quiet_from) * 1e9}] [expr {$quiet_from * 1e6}] $quiet]
    }

    set in_progress [expr {[llength $pulses] && [lindex $pulses 0] < $fall}]
    return [dict create least [expr {$least eq "" ? "" : $least / $period}] \
        pulses [expr {[llength $pulses] / 2}] in_progress $in_progress]
}
