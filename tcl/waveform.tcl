# Transient waveform files

namespace eval waveform {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Exponents of 300 and up are refused with the letters, because scan turns an overflow into Inf
    variable outside {[^0-9eE.+\s-]|[eE]\+?0*([3-9]\d\d|\d{4,})}

    # A cycle with fewer samples than this cannot give a fair peak-to-peak
    variable cycle_samples 8
}

# Read the rows of a wrdata file with wr_singlescale set
#
# Every line holds the time and then one value a vector, so columns counts the
# time too. The result is a list of rows, each a list of doubles. Blank lines
# are skipped, and every other line must hold exactly columns finite numbers
# with a time no earlier than the line before.
proc waveform::read {path columns} {
    variable outside
    if {![string is integer -strict $columns] || $columns < 2} {
        error "columns must be a whole number of at least 2, not '$columns'"
    }
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    try {
        set text [::read $handle]
    } finally {
        close $handle
    }

    # Find the first line with a character no number can hold
    set bad_line -1
    if {[regexp -indices $outside $text where]} {
        set before [string range $text 0 [lindex $where 0]]
        set bad_line [expr {[regexp -all "\n" $before] + 1}]
    }

    # Convert each line, checking that scan used every word and nothing else
    set format "[string repeat %g $columns] %n"
    set rows {}
    set line_number 0
    set previous -Inf
    foreach line [split $text "\n"] {
        incr line_number
        if {$line_number == $bad_line} {
            Refuse $path $line_number $line $columns
        }
        if {[string is space $line]} {
            continue
        }
        if {[llength $line] != $columns} {
            Refuse $path $line_number $line $columns
        }
        set values [scan $line $format]
        if {[lindex $values end] ne [string length $line]} {
            Refuse $path $line_number $line $columns
        }
        set values [lrange $values 0 end-1]
        set time [lindex $values 0]
        if {$time < $previous} {
            error "$path:$line_number: time $time is before the previous $previous"
        }
        set previous $time
        lappend rows $values
    }
    if {![llength $rows]} {
        error "no samples in $path"
    }
    return $rows
}

# Say what is wrong with a line that failed to read
proc waveform::Refuse {path line_number line columns} {
    variable number
    set words [regexp -all -inline {\S+} $line]
    set text [string trim $line]
    if {[llength $words] != $columns} {
        error "$path:$line_number: expected $columns columns, found [llength $words] in '$text'"
    }
    foreach word $words {
        if {![regexp $number $word]} {
            error "$path:$line_number: '$word' is not a number in '$text'"
        }
        if {[regexp {[eE]\+?0*([3-9]\d\d|\d{4,})$} $word]} {
            error "$path:$line_number: '$word' is out of range in '$text'"
        }
    }
    error "$path:$line_number: cannot read '$text'"
}

# Write rows in the same layout that read expects
proc waveform::write {path rows} {
    set handle [open $path w]
    try {
        foreach row $rows {
            puts $handle [format [string repeat " %.15e" [llength $row]] {*}$row]
        }
    } finally {
        close $handle
    }
    return $path
}

# Merge options over their defaults and check them
#
# Every value must have the shape of its default, a number or a list of
# numbers, and each required name must be given as a number. The names in
# positive must be above zero.
proc waveform::options {given defaults {required {}} {positive {}}} {
    variable number
    if {[catch {dict size $given}]} {
        error "options must be a dict of names and values, not '$given'"
    }
    set known [list {*}[dict keys $defaults] {*}$required]
    dict for {name value} $given {
        if {$name ni $known} {
            error "unknown option $name, expected one of [join $known {, }]"
        }
    }
    foreach name $required {
        if {![dict exists $given $name]} {
            error "option $name must be given"
        }
    }

    # Check every value against the shape of its default and keep it as doubles
    set result [dict merge $defaults $given]
    dict for {name value} $result {
        set size 1
        if {[dict exists $defaults $name]} {
            set size [llength [dict get $defaults $name]]
        }
        set numbers {}
        if {![catch {llength $value} count] && $count == $size} {
            foreach part $value {
                if {[regexp $number $part] && abs([scan $part %g]) <= 1e300} {
                    lappend numbers [scan $part %g]
                }
            }
        }
        if {[llength $numbers] != $size} {
            set shape [expr {$size == 1 ? "a number" : "a list of $size numbers"}]
            error "option $name must be $shape, not '$value'"
        }
        if {$name in $positive && [lindex $numbers 0] <= 0} {
            error "option $name must be above zero, not $value"
        }
        dict set result $name $numbers
    }
    return $result
}

# Find the first row at or after a time
proc waveform::index {rows time} {
    set low 0
    set high [llength $rows]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Give half the peak-to-peak of a column in each whole period from start
#
# Cycle k spans start + k period up to the next, and only cycles that a later
# sample closes are counted. A cycle with too few samples is an error.
proc waveform::cycles {rows column start period} {
    variable cycle_samples
    set envelopes {}
    set cycle 0
    set count 0
    set high -Inf
    set low Inf
    foreach row [lrange $rows [index $rows $start] end] {
        set time [lindex $row 0]
        set value [lindex $row $column]
        set at [expr {int(($time - $start) / $period)}]
        if {$at != $cycle} {
            if {$count < $cycle_samples || $at != $cycle + 1} {
                Sparse $start $period $cycle $count $at
            }
            lappend envelopes [expr {0.5 * ($high - $low)}]
            set cycle $at
            set count 0
            set high $value
            set low $value
        }
        incr count
        if {$value > $high} {
            set high $value
        }
        if {$value < $low} {
            set low $value
        }
    }
    return $envelopes
}

proc waveform::Sparse {start period cycle count next} {
    variable cycle_samples
    set from [format %.6g [expr {($start + $cycle * $period) * 1e6}]]
    if {$next != $cycle + 1} {
        set to [format %.6g [expr {($start + $next * $period) * 1e6}]]
        error "the samples jump from the cycle at $from us to the one at $to us,\
            so the envelope is not known between them"
    }
    error "the cycle at $from us holds $count samples, and the envelope needs at least\
        $cycle_samples in every period"
}

# Count the whole periods in a span, at least one
proc waveform::periods {span period} {
    return [expr {max(1, int(round($span / $period)))}]
}

# Average a list of numbers
proc waveform::average {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Give the least-squares slope of ys against xs
proc waveform::slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a slope needs two or more points, as many x as y, not [llength $xs] and [llength $ys]"
    }
    set x_mean [average $xs]
    set y_mean [average $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
    }
    if {$sxx == 0} {
        error "a slope needs two or more distinct x values"
    }
    return [expr {$sxy / $sxx}]
}

# Average the last count values and the count values that end gap earlier
proc waveform::ends {values gap count} {
    set total [llength $values]
    if {$total < $gap + $count} {
        error "[llength $values] values cannot give two averages of $count that end $gap apart"
    }
    set late [average [lrange $values end-[expr {$count - 1}] end]]
    set early_end [expr {$total - $gap - 1}]
    set early [average [lrange $values [expr {$early_end - $count + 1}] $early_end]]
    return [list $early $late]
}

# Cut v(xi) into cycle envelopes from start and average both ends of a window
#
# Returns a dict of the envelopes, the window in cycles and the mean envelope
# over the last average and over the average that ends window earlier. where
# says where the cycles start, for the message of a run that is too short.
proc waveform::settling {rows start period window average where} {
    set envelopes [cycles $rows 1 $start $period]
    set count [llength $envelopes]
    set window_cycles [periods $window $period]
    set average_cycles [periods $average $period]
    if {$count < $window_cycles + $average_cycles} {
        error [format "the run holds %d whole cycles%s, and settling is judged over %d" \
            $count $where [expr {$window_cycles + $average_cycles}]]
    }
    lassign [ends $envelopes $window_cycles $average_cycles] early late
    if {$late <= 0} {
        error "xi does not swing at the end of the run"
    }
    return [dict create envelopes $envelopes window_cycles $window_cycles \
        average_cycles $average_cycles early $early late $late]
}

# Give the time-weighted mean of a column from one time to another
#
# The samples are joined by straight lines, so the ends need not fall on a
# sample. The rows must cover the whole interval.
proc waveform::mean {rows column from to} {
    if {$to <= $from} {
        error "cannot average over [format %.6g $from] s to [format %.6g $to] s"
    }
    set first [index $rows $from]
    set last_time [lindex $rows end 0]
    if {$last_time < $to || ($first == 0 && [lindex $rows 0 0] > $from)} {
        error [format "the samples span %.6g us to %.6g us, short of %.6g us to %.6g us" \
            [expr {[lindex $rows 0 0] * 1e6}] [expr {$last_time * 1e6}] \
            [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }

    # Start on the line through the samples either side of from
    set previous_time $from
    set previous_value [At $rows $column $first $from]
    set area 0.0
    foreach row [lrange $rows $first end] {
        set time [lindex $row 0]
        if {$time >= $to} {
            break
        }
        set value [lindex $row $column]
        set area [expr {$area + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }

    # Close on the line through the samples either side of to
    set value [At $rows $column [index $rows $to] $to]
    set area [expr {$area + 0.5 * ($previous_value + $value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Interpolate a column at a time, given the first row at or after it
proc waveform::At {rows column index time} {
    lassign [lindex $rows $index] after_time
    set after [lindex $rows $index $column]
    if {$index == 0 || $after_time == $time} {
        return $after
    }
    lassign [lindex $rows $index-1] before_time
    set before [lindex $rows $index-1 $column]
    if {$after_time == $before_time} {
        return $after
    }
    return [expr {$before + ($after - $before) * ($time - $before_time) / ($after_time - $before_time)}]
}

# List the crossings of a level from one time to another as pairs of time and direction
#
# A sample at or above the level counts as high, so the crossings alternate.
# The time is interpolated between the two samples, and the direction is 1
# for a rise and 0 for a fall.
proc waveform::edges {rows column level from to} {
    set edges {}
    set previous_time ""
    set previous_value ""
    foreach row [lrange $rows [index $rows $from] end] {
        set time [lindex $row 0]
        if {$time > $to} {
            break
        }
        set value [lindex $row $column]
        if {$previous_time ne "" && ($previous_value < $level) != ($value < $level)} {
            lappend edges [list [expr {$previous_time + ($time - $previous_time)
                * ($level - $previous_value) / ($value - $previous_value)}] [expr {$value >= $level}]]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# List the times that a column rises through a level from one time to another
proc waveform::rising {rows column level from to} {
    set times {}
    foreach edge [edges $rows $column $level $from $to] {
        lassign $edge time rise
        if {$rise} {
            lappend times $time
        }
    }
    return $times
}

# Print figures as name = value lines
proc waveform::print {figures} {
    dict for {name value} $figures {
        if {[string is double -strict $value]} {
            set value [format %.10g $value]
        }
        puts "$name = $value"
    }
}
