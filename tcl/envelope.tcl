# Crystal swing envelope

namespace eval envelope {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Find the first time that the swing over one period reaches the threshold
#
# The file holds a time and a value on every line, as ngspice's wrdata writes
# them. The swing at a sample is the largest value less the smallest over the
# period that ends there, counting only samples at or after start. The result
# is a dict: reached is 1 or 0, time is the first sample whose swing reached
# the threshold (only when reached), largest is the largest swing and final is
# the swing at the last sample. Every line is read, so a damaged tail is never
# passed.
proc envelope::reach {path start {threshold 0.9} {period 62.5e-9}} {
    variable number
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

            # Note the first sample that reaches the threshold
            set swing [expr {$high_value($high_head) - $low_value($low_head)}]
            if {$swing > $largest} {
                set largest $swing
            }
            if {$reached eq "" && $swing >= $threshold} {
                set reached $time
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
