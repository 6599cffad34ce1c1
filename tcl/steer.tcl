# Pair steering sweeps

namespace eval steer {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable columns {vd i_supply i_reg v_tail hr_tail}

    # Least fall of the supply, as a fraction of the regulated output at the largest point
    variable fall_fraction 0.8

    # Largest rise of the supply between successive points, as a fraction of the largest
    variable rise_fraction 0.01

    # Part of the sweep at its start that must hold the largest
    variable end_fraction 0.1
}

# Read a sweep written by gm_core_steer.sp into a list of rows
#
# Each row is vd, supply current, regulated output current, tail voltage and
# tail headroom, in the order of the file.
proc steer::read_sweep {path} {
    variable number
    variable columns
    if {![file isfile $path]} {
        error "no sweep file $path"
    }

    set handle [open $path r]
    try {
        set text [read $handle]
    } finally {
        close $handle
    }

    # Check every field before keeping the row
    set rows {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$path:$line_number: expected [llength $columns] columns ([join $columns {, }]), not '[string trim $line]'"
        }
        foreach word $words name $columns {
            if {![regexp $number $word]} {
                error "$path:$line_number: $name is not a number: '$word'"
            }
        }
        lappend rows $words
    }
    if {![llength $rows]} {
        error "sweep file $path holds no points"
    }
    return $rows
}

# Judge a sweep and return its figures with a verdict and a reason
proc steer::judge {rows} {
    variable fall_fraction
    variable rise_fraction
    variable end_fraction
    if {[llength $rows] < 3} {
        error "a sweep needs at least 3 points, not [llength $rows]"
    }

    # Order the points by vd
    set rows [lsort -real -index 0 $rows]
    set count [llength $rows]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $rows $i 0] == [lindex $rows [expr {$i - 1}] 0]} {
            error "vd = [lindex $rows $i 0] appears twice in the sweep"
        }
    }

    # Find the extremes of the supply, the earliest largest and the latest least
    set high 0
    set low 0
    set rise 0.0
    set rise_at 0
    for {set i 1} {$i < $count} {incr i} {
        set supply [lindex $rows $i 1]
        if {$supply > [lindex $rows $high 1]} {
            set high $i
        }
        if {$supply <= [lindex $rows $low 1]} {
            set low $i
        }
        set step [expr {$supply - [lindex $rows [expr {$i - 1}] 1]}]
        if {$step > $rise} {
            set rise $step
            set rise_at $i
        }
    }
    set largest [lindex $rows $high 1]
    set least [lindex $rows $low 1]
    set output [lindex $rows $high 2]
    set headroom [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 4}]]

    set result [dict create points $count \
        largest $largest vd_largest [lindex $rows $high 0] \
        least $least vd_least [lindex $rows $low 0] \
        i_reg_largest $output fall [expr {$largest - $least}] \
        rise $rise least_headroom $headroom]

    # Apply the bounds in turn
    set span [expr {[lindex $rows end 0] - [lindex $rows 0 0]}]
    set near_start [expr {[lindex $rows 0 0] + $end_fraction * $span}]
    if {[lindex $rows $high 0] > $near_start} {
        set reason [format "largest supply %.4g A at vd = %.4g V, not within the first %g%% of the sweep" \
            $largest [lindex $rows $high 0] [expr {100 * $end_fraction}]]
    } elseif {[lindex $rows end 1] - $least > $rise_fraction * $largest} {
        set reason [format "supply at the positive end %.4g A, more than %g of the largest above the least %.4g A" \
            [lindex $rows end 1] $rise_fraction $least]
    } elseif {$largest - $least < $fall_fraction * $output} {
        set reason [format "supply falls %.4g A, less than %g of the regulated output %.4g A" \
            [expr {$largest - $least}] $fall_fraction $output]
    } elseif {$rise > $rise_fraction * $largest} {
        set reason [format "supply rises %.4g A at vd = %.4g V, more than %g of the largest" \
            $rise [lindex $rows $rise_at 0] $rise_fraction]
    } else {
        dict set result verdict pass
        dict set result reason [format "supply falls %.4g A of %.4g A regulated output" \
            [expr {$largest - $least}] $output]
        return $result
    }
    dict set result verdict fail
    dict set result reason $reason
    return $result
}
