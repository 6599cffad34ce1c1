# Crystal swing envelope

namespace eval envelope {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Return from a running extreme, as a fraction of the threshold, that marks a turning point
    variable reversal 0.1
}

# Find the first time that the swing reaches the threshold in two half-cycles running
#
# The file holds a time and a value on every line, as ngspice's wrdata writes
# them, and only samples at or after start count. A turning point is a
# running extreme that the value then leaves by more than the reversal, and a
# half-cycle runs from one turning point to the next. The swing is reached at
# the first sample that lies the threshold away from the last turning point,
# once the next half-cycle reaches the threshold as well. A step of xi - xo at
# enable rises or falls only once, so it cannot pass for the crystal's swing,
# however fast or large it is. The result is a dict: reached is 1 or 0, time is
# that first sample (only when reached), largest is the largest swing that two
# successive half-cycles both reach and final is the peak-to-peak over the
# period that ends at the last sample. Every line is read, so a damaged tail is
# never passed.
proc envelope::reach {path start {threshold 0.9} {period 62.5e-9}} {
    variable number
    variable reversal
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    foreach {name value} [list start $start threshold $threshold period $period] {
        if {![string is double -strict $value]} {
            error "$name must be a number, not '$value'"
        }
    }
    if {$period <= 0} {
        error "period must be above zero, not $period"
    }
    if {$threshold <= 0} {
        error "threshold must be above zero, not $threshold"
    }
    set hysteresis [expr {$reversal * $threshold}]

    # Keep the falling highs and rising lows of the period in queues
    array set high_time {}
    array set high_value {}
    array set low_time {}
    array set low_value {}
    set high_head 0
    set high_tail 0
    set low_head 0
    set low_tail 0

    set handle [open $path r]
    set line_number 0
    set samples 0
    set previous ""
    set largest 0.0
    set swing ""
    set reached ""

    # Half-cycles: direction is 1 rising, -1 falling or 0 before the first turning point
    set direction 0
    set top ""
    set last ""
    set run ""
    set run_time ""
    set hit ""
    set previous_half ""
    set previous_hit ""
    try {
        while {[gets $handle line] >= 0} {
            incr line_number
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words]} {
                continue
            }

            # Check the line before using it
            lassign $words time value
            if {[llength $words] != 2 || ![regexp $number $time] || ![regexp $number $value]} {
                error "$path:$line_number: expected a time and a value, not '[string trim $line]'"
            }
            if {$previous ne "" && $time < $previous} {
                error "$path:$line_number: time $time is before the previous $previous"
            }
            set previous $time
            incr samples
            if {$time < $start} {
                continue
            }

            # Add the sample, dropping the extremes it replaces
            while {$high_tail > $high_head && $high_value([expr {$high_tail - 1}]) <= $value} {
                incr high_tail -1
            }
            set high_time($high_tail) $time
            set high_value($high_tail) $value
            incr high_tail
            while {$low_tail > $low_head && $low_value([expr {$low_tail - 1}]) >= $value} {
                incr low_tail -1
            }
            set low_time($low_tail) $time
            set low_value($low_tail) $value
            incr low_tail

            # Drop the extremes older than one period
            set edge [expr {$time - $period}]
            while {$high_time($high_head) < $edge} {
                unset high_time($high_head) high_value($high_head)
                incr high_head
            }
            while {$low_time($low_head) < $edge} {
                unset low_time($low_head) low_value($low_head)
                incr low_head
            }

            set swing [expr {$high_value($high_head) - $low_value($low_head)}]

            # Find the first turning point from the extremes since start
            if {$direction == 0} {
                if {$top eq ""} {
                    lassign [list $value $time $value $time] top top_time bottom bottom_time
                }
                if {$value > $top} {
                    set top $value
                    set top_time $time
                }
                if {$value < $bottom} {
                    set bottom $value
                    set bottom_time $time
                }
                if {$top - $bottom <= $hysteresis} {
                    continue
                }
                if {$bottom_time < $top_time} {
                    lassign [list 1 $bottom $top $top_time] direction last run run_time
                } else {
                    lassign [list -1 $top $bottom $bottom_time] direction last run run_time
                }
            }

            # Follow the half-cycle, and close it on a return past the reversal
            set move [expr {$direction * ($value - $run)}]
            if {$move >= 0} {
                set run $value
                set run_time $time
            } elseif {-$move > $hysteresis} {
                set previous_half [expr {abs($run - $last)}]
                set previous_hit $hit
                set last $run
                set direction [expr {-$direction}]
                lassign [list $value $time ""] run run_time hit
            }
            set half [expr {abs($run - $last)}]
            if {$hit eq "" && $half >= $threshold} {
                set hit $run_time
            }

            # Keep what two half-cycles running both reach
            if {$previous_half ne ""} {
                set largest [expr {max($largest, min($previous_half, $half))}]
                if {$reached eq "" && $previous_hit ne "" && $hit ne ""} {
                    set reached $previous_hit
                }
            }
        }
    } finally {
        close $handle
    }

    if {!$samples} {
        error "no samples in $path"
    }
    if {$swing eq ""} {
        error "no sample at or after [format %g $start] s in $path"
    }
    set result [dict create reached [expr {$reached ne ""}] largest $largest final $swing]
    if {$reached ne ""} {
        dict set result time $reached
    }
    return $result
}
