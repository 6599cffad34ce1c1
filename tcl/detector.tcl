# Detector reading judges

namespace eval detector {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Stop on anything but plain decimal numbers, and on a negative bound
proc detector::Check {names values bound} {
    variable number
    foreach name $names value $values {
        if {![regexp $number $value]} {
            error "$name must be a number in mV, not '$value'"
        }
    }
    if {[lindex $values $bound] < 0} {
        error "[lindex $names $bound] must not be below zero, not [lindex $values $bound]"
    }
}

# Return ok when two readings agree within the tolerance, else the reason
proc detector::judge {first second {tolerance_mv 5}} {
    Check {first second tolerance_mv} [list $first $second $tolerance_mv] 2

    set difference [expr {$second - $first}]
    if {abs($difference) > $tolerance_mv} {
        return [format "readings differ by %+.2f mV (%.2f mV then %.2f mV), more than %s mV" \
            $difference $first $second $tolerance_mv]
    }
    return ok
}

# Return ok when the reading at the larger amplitude is at least least_mv above the other
proc detector::separates {low high {least_mv 20}} {
    Check {low high least_mv} [list $low $high $least_mv] 2

    set rise [expr {$high - $low}]
    if {$rise < $least_mv} {
        return [format "reading rises by %+.2f mV (%.2f mV to %.2f mV), less than %s mV" \
            $rise $low $high $least_mv]
    }
    return ok
}
