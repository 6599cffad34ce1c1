# Sizing flow procedures

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 16e6
    variable pad 1e-12
    # Planned amplitude at xi
    variable amplitude 0.3

    # Detector pole of the envelope model. The follower tracks a small change
    # of the peak within a cycle or two, and the hold capacitor's droop of
    # I_sink / C (0.05 to 0.18 V/us) is far faster than the envelope moves.
    variable detector_tau 1e-6

    # Pair's sweep: step of the central difference, and the rise in the output
    # between points, as a fraction of its largest, that is taken as rounding
    variable gain_step 2e-3
    variable gain_rise 1e-6

    # Samples a cycle and step of the gate bias for the large-signal model
    variable cycle_points 256
    variable bias_step 5e-3

    # Schematics that every deck of the flow reads
    variable cells {cells/gm_core.spice cells/xo16m.spice build/spice/c_xi.spice build/spice/c_xo.spice}
}
source [file join $sizing::root tcl spec.tcl]
source [file join $sizing::root tcl corners.tcl]
source [file join $sizing::root tcl ngspice.tcl]
source [file join $sizing::root tcl pierce.tcl]
source [file join $sizing::root tcl waveform.tcl]

# Header for a deck: models and corner, the cells, the crystal and extra lines
proc sizing::header {corner args} {
    variable root
    variable cells
    set lines [corners::named $corner]
    foreach cell $cells {
        set path [file join $root $cell]
        if {![file isfile $path]} {
            error "sizing needs $cell; run make first"
        }
        lappend lines ".include $path"
    }
    set params {}
    dict for {name value} [spec::crystal "" $corner] {
        lappend params "$name=$value"
    }
    lappend lines ".param [join $params]" {*}$args
    return $lines
}

# Run a deck of the flow at a corner and return its figures
proc sizing::run {deck corner name args} {
    variable root
    set options [dict create -figures {} -lines {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected -figures or -lines"
        }
        dict set options $key $value
    }
    return [ngspice::run [file join $root $deck] -name $name \
        -header [header $corner {*}[dict get $options -lines]] \
        -figures [dict get $options -figures]]
}

# Admittances of gm_core and of its transconductor alone, boost on or off
proc sizing::admittances {corner boost {name ""}} {
    set figures {vxi_v vxo_v i_ref_ua i_tail_ua i_out_ua i_mg_ua i_supply_ua i_fixed_ua}
    foreach name {c11 c12 c21 c22 m11 m12 m21 m22} {
        lappend figures ${name}_g ${name}_b
    }
    if {$name eq ""} { set name sizing_admittance_${corner}_$boost }
    return [run sizing/admittance.sp $corner $name \
        -figures $figures -lines [list ".param boost_on=$boost"]]
}

# Capacitance and conductance of both arrays at codes 0 and 15
proc sizing::arrays {corner} {
    set figures {}
    foreach name {xi15 xo15 xi0 xo0} {
        lappend figures c_${name}_pf g_${name}_us
    }
    return [run sizing/arrays.sp $corner sizing_arrays_$corner -figures $figures]
}

# Transconductor admittances in the solver's terms
#
# Y11 = jw (Cgs + Cgd), Y12 = -jw Cgd, Y21 = gm - jw Cgd and
# Y22 = gds + jw (Cdb + Cgd) at 16 MHz.
proc sizing::device {figures} {
    variable frequency
    set w [expr {2 * acos(-1) * $frequency}]
    set cgd [expr {-[dict get $figures m12_b] / $w}]
    return [dict create \
        gm [dict get $figures m21_g] \
        gds [dict get $figures m22_g] \
        cgs [expr {[dict get $figures m11_b] / $w - $cgd}] \
        cgd $cgd \
        cdb [expr {[dict get $figures m22_b] / $w - $cgd}]]
}

# The rest of gm_core (bias, mirror outputs, R_F) as the circuit's extras
#
# What gm_core adds to its transconductor is split into a part between the
# pins and a part from each pin to ground. A residual that comes out below
# zero by rounding is reported and set to zero.
proc sizing::extras {figures} {
    variable frequency
    set w [expr {2 * acos(-1) * $frequency}]
    foreach port {11 12 22} {
        set g($port) [expr {[dict get $figures c${port}_g] - [dict get $figures m${port}_g]}]
        set b($port) [expr {[dict get $figures c${port}_b] - [dict get $figures m${port}_b]}]
    }
    set g_pins [expr {-$g(12)}]
    set c_pins [expr {-$b(12) / $w}]
    set extras [dict create \
        g_pins $g_pins c_pins $c_pins \
        g_xi [expr {$g(11) - $g_pins}] c_xi [expr {$b(11) / $w - $c_pins}] \
        g_xo [expr {$g(22) - $g_pins}] c_xo [expr {$b(22) / $w - $c_pins}]]
    set clipped {}
    dict for {name value} $extras {
        if {$value < 0} {
            lappend clipped $name $value
            dict set extras $name 0.0
        }
    }
    dict set extras clipped $clipped
    return $extras
}

# Circuit around the transconductor at one trim code
proc sizing::circuit {extras arrays crystal code} {
    variable pad
    set c_xi [expr {[dict get $arrays c_xi${code}_pf] * 1e-12 + [dict get $extras c_xi]}]
    set c_xo [expr {[dict get $arrays c_xo${code}_pf] * 1e-12 + [dict get $extras c_xo]}]
    set g_xi [expr {[dict get $arrays g_xi${code}_us] * 1e-6 + [dict get $extras g_xi]}]
    set g_xo [expr {[dict get $arrays g_xo${code}_us] * 1e-6 + [dict get $extras g_xo]}]
    return [pierce::circuit c_xi $c_xi c_xo $c_xo c0 [dict get $crystal xtal_c0] c_pad $pad \
        c_pins [dict get $extras c_pins] g_xi $g_xi g_xo $g_xo g_pins [dict get $extras g_pins]]
}

# Negative resistance and loop figures at one code
proc sizing::solve {device circuit crystal} {
    set port [pierce::yin $device $circuit]
    set loop [pierce::ql $device $circuit $crystal]
    return [dict merge $port [dict filter $loop key fosc sv_mag sv_deg ql q ratio]]
}

# Envelope model of the regulation loop at one corner
#
# The envelope grows as dA/dt = s (Rn / R1 - 1) A with s = R1 / (2 L1), the
# crystal's envelope rate. Near regulation the pair takes G amperes of the
# regulated output per volt of detected amplitude, so the loop gain is
# K = s A0 (dRn/dI) G / R1, and with the detector's pole the closed loop is
# tau_d p^2 + p + K = 0.
proc sizing::envelope {slope crystal gain} {
    variable amplitude
    variable detector_tau
    set r1 [dict get $crystal xtal_r1]
    set rate [expr {$r1 / (2 * [dict get $crystal xtal_l1])}]
    set k [expr {$rate * $amplitude * $slope * $gain / $r1}]
    if {$k <= 0} {
        error [format "the loop gain K is %.4g 1/s, so the loop does not regulate (dRn/dI %.4g ohm/uA, G %.4g uA/V)" \
            $k [expr {1e-6 * $slope}] [expr {1e6 * $gain}]]
    }
    set discriminant [expr {1 - 4 * $k * $detector_tau}]
    if {$discriminant >= 0} {
        set slow [expr {(1 - sqrt($discriminant)) / (2 * $detector_tau)}]
    } else {
        set slow [expr {1 / (2 * $detector_tau)}]
    }
    set zeta [expr {1 / (2 * sqrt($k * $detector_tau))}]
    return [dict create k $k tau [expr {1 / $slow}] zeta $zeta rate $rate]
}

# Regulated output of gm_core against the pair's vd, as {vd i_out} pairs
proc sizing::steering {corner} {
    variable root
    set name sizing_gain_$corner
    set figures [run sizing/gain.sp $corner $name -figures points]
    return [read_transfer [file join $root build ngspice $name gain.txt] [dict get $figures points]]
}

# Operating point and gain of the pair where its regulated output is a current
#
# The output must fall as vd rises, so a sweep that rises anywhere by more
# than rounding is refused. G = -d(I_out)/d(vd) is a central difference over
# gain_step either side of the point.
proc sizing::pair_gain {curve current} {
    variable gain_step
    variable gain_rise
    if {[llength $curve] < 3} {
        error "the pair's sweep holds [llength $curve] points, and needs at least 3"
    }

    # Check the sweep
    foreach point $curve {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "the pair's sweep holds '$point', not a vd and a current"
        }
    }
    set largest [tcl::mathfunc::max {*}[lmap point $curve {lindex $point 1}]]
    set previous {}
    foreach point $curve {
        lassign $point vd output
        if {$previous ne {}} {
            lassign $previous last_vd last_output
            if {$vd <= $last_vd} {
                error "the pair's sweep goes from vd = $last_vd V back to $vd V"
            }
            if {$output - $last_output > $gain_rise * $largest} {
                error [format "the regulated output rises from %.6g uA to %.6g uA between vd = %.4g V and %.4g V" \
                    [expr {1e6 * $last_output}] [expr {1e6 * $output}] $last_vd $vd]
            }
        }
        set previous $point
    }

    # Find the crossing
    set first [lindex $curve 0]
    set last [lindex $curve end]
    if {$current > [lindex $first 1] || $current < [lindex $last 1]} {
        error [format "the regulated output spans %.6g uA to %.6g uA, which misses %.6g uA" \
            [expr {1e6 * [lindex $last 1]}] [expr {1e6 * [lindex $first 1]}] [expr {1e6 * $current}]]
    }
    set index 1
    while {[lindex $curve $index 1] > $current} {
        incr index
    }
    lassign [lindex $curve $index-1] v0 i0
    lassign [lindex $curve $index] v1 i1
    set vd [expr {$i0 == $i1 ? $v0 : $v0 + ($v1 - $v0) * ($current - $i0) / ($i1 - $i0)}]

    # Take the slope there
    set low [expr {$vd - $gain_step}]
    set high [expr {$vd + $gain_step}]
    if {$low < [lindex $first 0] || $high > [lindex $last 0]} {
        error [format "vd = %.4g V lies within %.4g V of the end of the sweep (%.4g V to %.4g V)" \
            $vd $gain_step [lindex $first 0] [lindex $last 0]]
    }
    set gain [expr {([current_at $curve $low] - [current_at $curve $high]) / (2 * $gain_step)}]
    return [dict create vd $vd gain $gain]
}

# Time constant of the xi envelope's approach to its settled value after the trip
#
# rows hold time, v(xi), tripped and supply current, as the start-up bench
# writes them. The half peak-to-peak of each cycle from the trip is averaged
# over bins of bin cycles, the settled value is the mean over the last settle
# seconds, and ln(settled - envelope) is fitted against time over the bins
# from the first whose gap is within high of the settled value to the last
# before the gap first falls below low.
proc sizing::approach {rows trip_level {options {}}} {
    set options [waveform::options $options {period 62.5e-9 bin 16 settle 20e-6 high 0.2 low 0.02} \
        {} {period bin settle high low}]
    dict with options {}
    if {$bin != int($bin)} {
        error "option bin must be a whole number of cycles, not $bin"
    }
    if {$low >= $high} {
        error "the fit must run from a larger gap to a smaller one, not $high to $low"
    }
    if {![llength $rows] || [llength [lindex $rows 0]] != 4} {
        error "start-up rows must hold time, v(xi), tripped and supply current"
    }

    # Find the trip
    set trip ""
    foreach row $rows {
        if {[lindex $row 2] > $trip_level} {
            set trip [lindex $row 0]
            break
        }
    }
    if {$trip eq ""} {
        error "tripped never rises above $trip_level V"
    }

    # Average the cycle envelopes in bins and take the settled value
    set envelopes [waveform::cycles $rows 1 $trip $period]
    set size [expr {int($bin)}]
    set count [expr {[llength $envelopes] / $size}]
    set tail [waveform::periods $settle $period]
    if {$count < 3 || [llength $envelopes] < $tail + $size} {
        error [format "the run holds %d cycles after the trip, too few for bins of %d and a settled value over %d" \
            [llength $envelopes] $size $tail]
    }
    set settled [waveform::average [lrange $envelopes end-[expr {$tail - 1}] end]]
    if {$settled <= 0} {
        error "xi does not swing at the end of the run"
    }
    set times {}
    set gaps {}
    for {set k 0} {$k < $count} {incr k} {
        set mean [waveform::average [lrange $envelopes [expr {$k * $size}] [expr {($k + 1) * $size - 1}]]]
        lappend times [expr {$trip + ($k + 0.5) * $size * $period}]
        lappend gaps [expr {($settled - $mean) / $settled}]
    }

    # Pick the bins between the two gaps
    set first [lsearch -exact [lmap gap $gaps {expr {$gap <= $high}}] 1]
    if {$first < 0} {
        error [format "the envelope never comes within %g%% of its settled %.4g mV" [expr {100 * $high}] [expr {1e3 * $settled}]]
    }
    set last $first
    while {$last < $count && [lindex $gaps $last] >= $low} {
        incr last
    }
    set settle_from [expr {[lindex $rows end 0] - $settle}]
    if {$last == $count || [lindex $times $last] > $settle_from} {
        error [format "the envelope comes within %g%% of its settled %.4g mV only in the last %.4g us, where that value is taken" \
            [expr {100 * $low}] [expr {1e3 * $settled}] [expr {1e6 * $settle}]]
    }
    incr last -1
    if {$last - $first < 2} {
        error [format "only %d bins of %d cycles lie between gaps of %g%% and %g%%" \
            [expr {$last - $first + 1}] $size [expr {100 * $high}] [expr {100 * $low}]]
    }

    # Fit a straight line to the log of the gap
    set xs [lrange $times $first $last]
    set ys [lmap gap [lrange $gaps $first $last] {expr {log($gap)}}]
    set x_mean [waveform::average $xs]
    set y_mean [waveform::average $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set sxx [expr {$sxx + ($x - $x_mean) * ($x - $x_mean)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "the gap to the settled envelope does not fall between [expr {100 * $high}]% and [expr {100 * $low}]%"
    }
    return [dict create tau [expr {-1 / $slope}] settled $settled trip $trip bins [llength $xs] \
        from [expr {[lindex $xs 0] - $trip}] to [expr {[lindex $xs end] - $trip}] \
        gap_from [lindex $gaps $first] gap_to [lindex $gaps $last]]
}

# Slope of rneg against the transconductor current, at the device's gm and a slope of gm against current
proc sizing::slope {device circuit current_slope} {
    set gm [dict get $device gm]
    set up [pierce::yin [dict replace $device gm [expr {$gm * 1.01}]] $circuit]
    set down [pierce::yin [dict replace $device gm [expr {$gm * 0.99}]] $circuit]
    set per_gm [expr {([dict get $up rneg] - [dict get $down rneg]) / (0.02 * $gm)}]
    return [expr {$per_gm * $current_slope}]
}

# Transfer curve of the transconductor at a drain voltage, as {vgs id} pairs
proc sizing::transfer {corner drain_v} {
    variable root
    set name sizing_transfer_$corner
    set figures [run sizing/transfer.sp $corner $name -figures points -lines [list ".param drain_v=$drain_v"]]
    return [read_transfer [file join $root build ngspice $name transfer.txt] [dict get $figures points]]
}

# Read a transfer curve that wrdata wrote, with the point count the run printed
proc sizing::read_transfer {path points} {
    if {![file isfile $path]} {
        error "no transfer curve $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set curve {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "unreadable line in $path: '$line'"
        }
        lappend curve $fields
    }
    if {[llength $curve] != int($points) || [llength $curve] < 2} {
        error "$path holds [llength $curve] points, the run made $points"
    }
    return $curve
}

# Drain current at a gate voltage, linear between the points of the curve
proc sizing::current_at {curve vgs} {
    set first [lindex $curve 0]
    set last [lindex $curve end]
    if {$vgs < [lindex $first 0] || $vgs > [lindex $last 0]} {
        error "gate voltage $vgs lies outside the transfer curve ([lindex $first 0] to [lindex $last 0] V)"
    }
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $vgs} { set low $middle } else { set high $middle }
    }
    lassign [lindex $curve $low] v0 i0
    lassign [lindex $curve $high] v1 i1
    return [expr {$i0 + ($i1 - $i0) * ($vgs - $v0) / ($v1 - $v0)}]
}

# Mean and fundamental drain current for a gate drive of v0 + amplitude cos(theta)
proc sizing::drive {curve v0 amplitude} {
    variable cycle_points
    set pi [expr {acos(-1.0)}]
    set mean 0.0
    set fundamental 0.0
    for {set k 0} {$k < $cycle_points} {incr k} {
        set theta [expr {2 * $pi * $k / $cycle_points}]
        set id [current_at $curve [expr {$v0 + $amplitude * cos($theta)}]]
        set mean [expr {$mean + $id}]
        set fundamental [expr {$fundamental + $id * cos($theta)}]
    }
    return [dict create mean [expr {$mean / $cycle_points}] fundamental [expr {2 * $fundamental / $cycle_points}]]
}

# Bisect an increasing function of one value for a target, between two bounds
proc sizing::solve_for {function target low high {steps 60}} {
    set at_low [{*}$function $low]
    set at_high [{*}$function $high]
    if {($at_low - $target) * ($at_high - $target) > 0} {
        error "no solution between $low and $high: the function gives $at_low and $at_high against $target"
    }
    for {set k 0} {$k < $steps} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < $target} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2.0}]
}

# Transconductance at which the negative resistance falls to R1
#
# Only gm moves; the device's capacitances and gds stay at the bias given,
# which is the largest regulated current, so the loss and with it the
# result err high.
proc sizing::critical_gm {device circuit r1} {
    set gm [dict get $device gm]
    return [solve_for [list apply {{device circuit gm} {
        dict get [pierce::yin [dict replace $device gm $gm] $circuit] rneg
    }} $device $circuit] $r1 [expr {0.01 * $gm}] $gm]
}

# Gate bias and mean current at which the fundamental sustains the amplitude
#
# The gate is driven by v0 + amplitude cos(theta) at a fixed drain voltage,
# and the large-signal transconductance, fundamental over amplitude, rises
# with v0, so v0 is bisected until it equals the critical gm. gm_slope is the
# slope of that transconductance against the mean current, at the amplitude
# given, from a step of bias_step either side of v0.
proc sizing::settled {curve amplitude critical_gm} {
    variable bias_step
    set low [expr {[lindex $curve 0 0] + $amplitude}]
    set high [expr {[lindex $curve end 0] - $amplitude}]
    set v0 [solve_for [list apply {{curve amplitude v0} {
        expr {[dict get [sizing::drive $curve $v0 $amplitude] fundamental] / $amplitude}
    }} $curve $amplitude] $critical_gm $low $high]
    set drive [drive $curve $v0 $amplitude]

    # Take the slope of the large-signal gm against the mean current there
    set up [drive $curve [expr {$v0 + $bias_step}] $amplitude]
    set down [drive $curve [expr {$v0 - $bias_step}] $amplitude]
    set gm_slope [expr {([dict get $up fundamental] - [dict get $down fundamental]) / $amplitude \
        / ([dict get $up mean] - [dict get $down mean])}]
    return [dict create v0 $v0 current [dict get $drive mean] fundamental [dict get $drive fundamental] \
        gm_slope $gm_slope]
}

# Cells with a copy of gm_core whose R_B is drawn longer by a factor
proc sizing::stretched_bias {factor} {
    variable root
    variable cells
    set source [file join $root cells gm_core.spice]
    set handle [open $source r]
    set lines [split [read $handle] \n]
    close $handle
    set found 0
    set lines [lmap line $lines {
        if {[regexp {^(XRB \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po_0p35 l=)(\S+)$} $line -> head length]} {
            incr found
            set line $head[format %.3f [expr {$length * $factor}]]
        }
        set line
    }]
    if {$found != 1} {
        error "$source holds $found R_B lines, not one"
    }
    set folder [file join $root build sizing]
    file mkdir $folder
    set copy [file join $folder gm_core_rb.spice]
    set handle [open $copy w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return [lmap cell $cells {expr {$cell eq "cells/gm_core.spice" ? $copy : $cell}}]
}
