# Sizing flow procedures

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 16e6
    variable pad 1e-12
    # Amplitude at xi of the first-order envelope model
    variable amplitude 0.3

    # Top of the detector ramp's swing, which a balance must lie below
    variable ramp_top 0.3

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
    variable amplitude_step 5e-3

    # Step of the central differences in ci
    variable steer_step 5e-3

    # Plan's rules for the loop
    variable pole_ratio 5.0
    variable zero_share [expr {1.0 / 3}]
    variable least_margin 60.0
    variable need_margin 1.3

    # Kick recovery: the fit, the model's kick as a share of the amplitude, and
    # the agreement asked of the model against the steady bench
    variable kick {period 62.5e-9 bin 1e-6 tail 5e-6 upper 0.6 lower 0.1}
    variable kick_size 0.01
    variable kick_tolerance 0.3

    # Schematics that every deck of the flow reads
    variable cells {cells/gm_core.spice cells/xo16m.spice build/spice/c_xi.spice build/spice/c_xo.spice}
}
source [file join $sizing::root tcl spec.tcl]
source [file join $sizing::root tcl cx.tcl]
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

# Amplitude at xi where the detector balances, from its ramp at a corner
proc sizing::balance {corner} {
    variable root
    set figures [ngspice::run [file join $root tests cases detector_ramp.sp] -name sizing_ramp_$corner \
        -header [header $corner] -figures a_bal_mv]
    return [balance_amplitude $figures]
}

# Check the ramp's a_bal_mv and give it in volts
proc sizing::balance_amplitude {figures} {
    variable ramp_top
    if {![dict exists $figures a_bal_mv]} {
        error "the detector ramp printed no a_bal_mv"
    }
    set value [dict get $figures a_bal_mv]
    if {![string is double -strict $value] || $value <= 0 || $value >= 1e3 * $ramp_top} {
        error [format "the detector ramp's a_bal_mv is '%s', not a number between 0 and %.0f mV" $value [expr {1e3 * $ramp_top}]]
    }
    return [expr {1e-3 * $value}]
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

# Instance lines of a subcircuit whose names match a pattern, as lists of words
proc sizing::instances {cell subckt pattern} {
    variable root
    set path [file join $root $cell]
    if {![file isfile $path]} {
        error "sizing needs $cell; run make first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines, then keep the subcircuit's own lines
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            if {$inside} { incr found }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string match -nocase $pattern [lindex $words 0]]} {
            lappend result $words
        }
    }
    if {$found != 1} {
        error "$cell defines subcircuit $subckt $found times, not once"
    }
    if {![llength $result]} {
        error "subcircuit $subckt in $cell holds no instance $pattern"
    }
    return $result
}

# Check that nodes the decks reach into still exist inside a subcircuit
proc sizing::require_nodes {cell subckt nodes} {
    set seen {}
    foreach words [instances $cell $subckt X*] {
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { lappend seen $word }
        }
    }
    foreach node $nodes {
        if {$node ni $seen} {
            error "subcircuit $subckt in $cell has no node $node, which the sizing decks use"
        }
    }
}

# Copy of the transconductor's fingers from gm_core, between a drain and a gate
proc sizing::replica {drain gate} {
    set lines {}
    foreach words [instances cells/gm_core.spice gm_core XMG_*] {
        lassign $words name d g s b model
        if {[llength $words] < 7 || $g ne "xi" || $d ne "xo" || ![string match sky130_fd_pr__nfet_01v8 $model]} {
            error "gm_core's transconductor finger is '[join $words]', not an nfet_01v8 from xo to xi"
        }
        lappend lines [join [list XR[string range $name 1 end] $drain $gate 0 0 $model {*}[lrange $words 6 end]]]
    }
    return $lines
}

# Copy of C_I from the integrator, between a node and ground
proc sizing::integrating_cap {node} {
    set found [instances cells/xo16m.spice integrator XCI]
    if {[llength $found] != 1 || [llength [lindex $found 0]] < 4
            || ![string match sky130_fd_pr__cap_mim_m3_1 [lindex $found 0 3]]
            || [lindex $found 0 1] ne "ci"} {
        error "the integrator's C_I is '[join [lindex $found 0]]', not one cap_mim_m3_1 on ci"
    }
    return [join [list XCAP $node 0 {*}[lrange [lindex $found 0] 3 end]]]
}

# Finger counts of the regulated output and the transconductor, for the decks' sums
proc sizing::fingers {} {
    set lines {}
    foreach {pattern name} {XMRO_* output_fingers XMG_* mg_fingers} {
        set names [lsort -dictionary [lmap words [instances cells/gm_core.spice gm_core $pattern] {
            string toupper [lindex $words 0]
        }]]
        set stem [string toupper [string trimright $pattern *]]
        set expected {}
        for {set k 1} {$k <= [llength $names]} {incr k} {
            lappend expected $stem$k
        }
        if {$names ne $expected} {
            error "gm_core's fingers are named [join $names], not $stem\[1 to [llength $names]\]"
        }
        lappend lines ".csparam $name=[llength $names]"
    }
    return $lines
}

# Admittances of gm_core and of its transconductor alone, boost on or off
proc sizing::admittances {corner boost {name ""}} {
    set figures {vxi_v vxo_v i_ref_ua i_tail_ua i_out_ua i_mg_ua i_supply_ua i_fixed_ua}
    foreach name {c11 c12 c21 c22 m11 m12 m21 m22} {
        lappend figures ${name}_g ${name}_b
    }
    lappend figures ci_v ci_fixed_v
    if {$name eq ""} { set name sizing_admittance_${corner}_$boost }
    return [run sizing/admittance.sp $corner $name -figures $figures \
        -lines [list ".param boost_on=$boost" {*}[replica rd rg] {*}[fingers]]]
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
    set figures [run sizing/gain.sp $corner $name -figures points -lines [fingers]]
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
    set slope [waveform::slope $xs $ys]
    if {$slope >= 0} {
        error "the gap to the settled envelope does not fall between [expr {100 * $high}]% and [expr {100 * $low}]%"
    }
    return [dict create tau [expr {-1 / $slope}] settled $settled trip $trip bins [llength $xs] \
        from [expr {[lindex $xs 0] - $trip}] to [expr {[lindex $xs end] - $trip}] \
        gap_from [lindex $gaps $first] gap_to [lindex $gaps $last]]
}

# Slope of rneg against the transconductor current, at the device's gm and a slope of gm against current
proc sizing::slope {device circuit current_slope} {
    return [expr {[rn_per_gm $device $circuit] * $current_slope}]
}

# Slope of rneg against the transconductor's gm, at the device's gm
proc sizing::rn_per_gm {device circuit} {
    set gm [dict get $device gm]
    set up [pierce::yin [dict replace $device gm [expr {$gm * 1.01}]] $circuit]
    set down [pierce::yin [dict replace $device gm [expr {$gm * 0.99}]] $circuit]
    return [expr {([dict get $up rneg] - [dict get $down rneg]) / (0.02 * $gm)}]
}

# Transfer curve of the transconductor at a drain voltage, as {vgs id} pairs
proc sizing::transfer {corner drain_v} {
    variable root
    set name sizing_transfer_$corner
    set figures [run sizing/transfer.sp $corner $name -figures points \
        -lines [list ".param drain_v=$drain_v" {*}[replica rd rg]]]
    return [read_transfer [file join $root build ngspice $name transfer.txt] [dict get $figures points]]
}

# Read a transfer curve that wrdata wrote, with the point count the run printed
proc sizing::read_transfer {path points {columns 2}} {
    if {![file isfile $path]} {
        error "no transfer curve $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set curve {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set numbers 0
        foreach field $fields {
            if {[string is double -strict $field]} { incr numbers }
        }
        if {[llength $fields] != $columns || $numbers != $columns} {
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
proc sizing::current_at {curve vgs {column 1}} {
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
    set v0 [lindex $curve $low 0]
    set i0 [lindex $curve $low $column]
    set v1 [lindex $curve $high 0]
    set i1 [lindex $curve $high $column]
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
# given, from a step of bias_step either side of v0. amplitude_slope is its
# slope against the amplitude at the same mean current, from a step of
# amplitude_step either side, with v0 bisected again for that current.
proc sizing::settled {curve amplitude critical_gm} {
    variable bias_step
    variable amplitude_step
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

    # Take the slope against the amplitude at the same mean current
    set current [dict get $drive mean]
    set gms {}
    foreach sign {1 -1} {
        set swing [expr {$amplitude + $sign * $amplitude_step}]
        set bias [solve_for [list apply {{curve swing v0} {
            dict get [sizing::drive $curve $v0 $swing] mean
        }} $curve $swing] $current [expr {[lindex $curve 0 0] + $swing}] [expr {[lindex $curve end 0] - $swing}]]
        lappend gms [expr {[dict get [drive $curve $bias $swing] fundamental] / $swing}]
    }
    set amplitude_slope [expr {([lindex $gms 0] - [lindex $gms 1]) / (2 * $amplitude_step)}]
    return [dict create v0 $v0 current $current fundamental [dict get $drive fundamental] \
        gm_slope $gm_slope amplitude_slope $amplitude_slope]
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

# Integral path's clamps, its steering of the regulated output at vd = 0, and
# the output against vd with ci at its upper clamp (the proportional path
# alone) and at its lower clamp
proc sizing::integral {corner} {
    variable root
    require_nodes cells/xo16m.spice integrator {ci}
    set name sizing_steering_$corner
    set figures [run sizing/steering.sp $corner $name -lines [fingers] -figures {
        ci_low_v ci_high_v integral_largest_ua integral_smallest_ua points proportional_points clamped_points}]
    set folder [file join $root build ngspice $name]
    dict set figures steering [read_transfer [file join $folder steering.txt] [dict get $figures points] 4]
    foreach sweep {proportional clamped} {
        dict set figures $sweep [read_transfer [file join $folder $sweep.txt] [dict get $figures ${sweep}_points]]
    }
    return $figures
}

# First value of the sweep variable at which a column crosses a level
proc sizing::crossing {curve level {column 1}} {
    set previous {}
    foreach point $curve {
        set x [lindex $point 0]
        set y [lindex $point $column]
        if {$y == $level} {
            return $x
        }
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {($y0 - $level) * ($y - $level) < 0} {
                return [expr {$x0 + ($x - $x0) * ($level - $y0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    error [format "the sweep from %.6g to %.6g never crosses %.6g" [lindex $curve 0 0] [lindex $curve end 0] $level]
}

# Central difference of a column over a step either side of a point
proc sizing::slope_at {curve x step {column 1}} {
    return [expr {([current_at $curve [expr {$x + $step}] $column]
        - [current_at $curve [expr {$x - $step}] $column]) / (2 * $step)}]
}

# ci at which the integral path alone gives a regulated output, at vd = 0
proc sizing::settle_point {steering current} {
    set first [lindex $steering 0 1]
    set last [lindex $steering end 1]
    if {$current > $first || $current < $last} {
        error [format "at vd = 0 the integral path spans %.4g uA to %.4g uA of regulated output, which misses %.4g uA" \
            [expr {1e6 * $last}] [expr {1e6 * $first}] [expr {1e6 * $current}]]
    }
    return [crossing $steering $current]
}

# Small-signal figures of the regulator with ci and vd forced at a point
#
# g_p is the fall of the regulated output per volt of vd at the point, slope
# the current into ci per volt of vd there and null the vd at which that
# current is zero, or nothing when it is not zero within the sweep. g_s is
# the fall of the regulated output per volt of ci and leak the fall of the
# current into ci per volt of ci. Each node's pole is the corner of its
# impedance to a test current, which for a node with one pole is its
# conductance over its capacitance.
proc sizing::regulator {corner ci_point {vd_point 0.0}} {
    variable root
    variable gain_step
    variable steer_step
    require_nodes cells/xo16m.spice integrator {ci s af bi ai}
    require_nodes cells/gm_core.spice gm_core {nan}
    set name sizing_regulator_$corner
    set nodes {nreg na nbd nan s af bi ai}
    set wanted {i_out_ua i_integral_ua i_ci_na gm_mrd_us ci_v pair_points ci_points c_i_pf ci_g ci_c}
    foreach node $nodes {
        lappend wanted ${node}_hz
    }
    set figures [run sizing/regulator.sp $corner $name -figures $wanted \
        -lines [list {*}[fingers] ".param ci_point=$ci_point vd_point=$vd_point" [integrating_cap cap]]]
    set folder [file join $root build ngspice $name]
    set pair [read_transfer [file join $folder pair.txt] [dict get $figures pair_points] 3]
    set steer [read_transfer [file join $folder ci.txt] [dict get $figures ci_points] 3]

    # Take the slopes about the point
    if {[catch {crossing $pair 0.0 2} null]} {
        set null ""
    }
    set result [dict create ci $ci_point vd $vd_point null $null \
        g_p [expr {-[slope_at $pair $vd_point $gain_step 1]}] \
        slope [slope_at $pair $vd_point $gain_step 2] \
        g_s [expr {-[slope_at $steer $ci_point $steer_step 1]}] \
        leak [expr {-[slope_at $steer $ci_point $steer_step 2]}] \
        output [expr {1e-6 * [dict get $figures i_out_ua]}] \
        c_i [expr {1e-12 * [dict get $figures c_i_pf]}] \
        c_ci [dict get $figures ci_c] \
        g_ci [dict get $figures ci_g] \
        gm_mrd [expr {1e-6 * [dict get $figures gm_mrd_us]}]]
    set poles [dict create]
    foreach node $nodes {
        dict set poles $node [expr {2 * acos(-1) * [dict get $figures ${node}_hz]}]
    }
    dict set result poles $poles
    return $result
}

# Loop model of the regulation about its settled point
#
# inputs holds rate (R1/(2 L1)), amplitude, r1, dRn/dI (rn_per_current),
# dRn/dA (rn_per_amplitude), g_p, slope, g_s, leak, c_ci and poles, a dict of
# the poles in series with the loop. The loop gain is
#   L(s) = k_p (1 + w_z / (s + p_ci)) / (s + p_e) * prod p_k / (s + p_k)
# with k_p = rate A dRn/dI g_p / R1, p_e = -rate A dRn/dA / R1,
# w_z = slope g_s / (c_ci g_p) and p_ci = leak / c_ci. With railed 1, ci rests
# on its clamp, which takes up the integrator's current, so w_z and p_ci are
# zero and the loop is proportional alone.
proc sizing::loop_model {inputs} {
    if {[dict exists $inputs railed] && [dict get $inputs railed]} {
        set inputs [dict merge $inputs {slope 1.0 g_s 1.0 leak 0.0 c_ci 1.0}]
        set railed 1
    } else {
        set railed 0
    }
    foreach name {rate amplitude r1 rn_per_current rn_per_amplitude g_p slope g_s leak c_ci} {
        if {![dict exists $inputs $name] || ![string is double -strict [dict get $inputs $name]]} {
            error "the loop model needs a number for $name"
        }
    }
    if {![dict exists $inputs poles] || [catch {dict size [dict get $inputs poles]}]} {
        error "the loop model needs a dict of poles"
    }
    dict with inputs {}
    foreach {name value} [list g_p $g_p slope $slope g_s $g_s c_ci $c_ci] {
        if {$value <= 0} {
            error [format "%s is %.4g, so the loop does not regulate" $name $value]
        }
    }
    dict for {name pole} $poles {
        if {![string is double -strict $pole] || $pole <= 0} {
            error "the $name pole must be a positive number, not '$pole'"
        }
    }
    set k_p [expr {$rate * $amplitude * $rn_per_current * $g_p / $r1}]
    if {$k_p <= 0} {
        error [format "the loop gain K_p is %.4g 1/s, so the loop does not regulate" $k_p]
    }
    set p_e [expr {-$rate * $amplitude * $rn_per_amplitude / $r1}]
    if {$railed} {
        return [dict create k_p $k_p p_e $p_e w_z 0.0 p_ci 0.0 poles $poles]
    }
    return [dict create k_p $k_p p_e $p_e w_z [expr {$slope * $g_s / ($c_ci * $g_p)}] p_ci [expr {$leak / $c_ci}] \
        poles $poles]
}

# Magnitude and phase (radians, unwrapped) of the loop gain at a frequency
proc sizing::loop_gain {model w} {
    set s [cx::make 0.0 $w]
    set factors [list [cx::div [cx::make [dict get $model k_p]] [cx::add $s [cx::make [dict get $model p_e]]]]]
    set leak [cx::add $s [cx::make [dict get $model p_ci]]]
    lappend factors [cx::div [cx::add $leak [cx::make [dict get $model w_z]]] $leak]
    dict for {name pole} [dict get $model poles] {
        lappend factors [cx::div [cx::make $pole] [cx::add $s [cx::make $pole]]]
    }
    set magnitude 1.0
    set phase 0.0
    foreach factor $factors {
        set magnitude [expr {$magnitude * [cx::abs $factor]}]
        set phase [expr {$phase + [cx::arg $factor]}]
    }
    return [dict create magnitude $magnitude phase $phase]
}

# Highest frequency at which the loop gain falls through one, and the phase margin there
proc sizing::crossover {model {from 1.0} {to 1e12}} {
    set low_gain [dict get [loop_gain $model $from] magnitude]
    if {$low_gain < 1} {
        error [format "the loop gain is %.4g at %.4g per second, below one" $low_gain $from]
    }
    if {[dict get [loop_gain $model $to] magnitude] >= 1} {
        error [format "the loop gain is still above one at %.4g per second" $to]
    }

    # Scan down from the top for the last fall through one
    set steps [expr {int(ceil(50 * log10($to / $from)))}]
    set ratio [expr {pow($to / $from, 1.0 / $steps)}]
    set high $to
    for {set k [expr {$steps - 1}]} {$k >= 0} {incr k -1} {
        set low [expr {$from * pow($ratio, $k)}]
        if {[dict get [loop_gain $model $low] magnitude] >= 1} {
            break
        }
        set high $low
    }

    # Bisect in log frequency
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[dict get [loop_gain $model $middle] magnitude] >= 1} { set low $middle } else { set high $middle }
    }
    set w [expr {sqrt($low * $high)}]
    set phase [dict get [loop_gain $model $w] phase]
    return [dict create w $w margin [expr {180.0 + $phase * 180.0 / acos(-1)}]]
}

# Polynomial product and sum, coefficients from the constant term up
proc sizing::poly_mul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set j 0} {$j < [llength $b]} {incr j} {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + [lindex $a $i] * [lindex $b $j]}]
        }
    }
    return $result
}

proc sizing::poly_add {a b} {
    set result {}
    for {set k 0} {$k < max([llength $a], [llength $b])} {incr k} {
        set x [expr {$k < [llength $a] ? [lindex $a $k] : 0.0}]
        set y [expr {$k < [llength $b] ? [lindex $b $k] : 0.0}]
        lappend result [expr {$x + $y}]
    }
    return $result
}

# Characteristic polynomial of the closed loop, 1 + L(s) over L's poles
#
# Without an integral path (w_z of zero) the factor s + p_ci cancels and is left out.
proc sizing::characteristic {model} {
    set integral [expr {[dict get $model w_z] != 0}]
    set denominator [list [dict get $model p_e] 1.0]
    if {$integral} {
        set denominator [poly_mul $denominator [list [dict get $model p_ci] 1.0]]
    }
    set gain [dict get $model k_p]
    dict for {name pole} [dict get $model poles] {
        set denominator [poly_mul $denominator [list $pole 1.0]]
        set gain [expr {$gain * $pole}]
    }
    set numerator [list $gain]
    if {$integral} {
        set numerator [list [expr {$gain * ([dict get $model p_ci] + [dict get $model w_z])}] $gain]
    }
    return [poly_add $denominator $numerator]
}

# Complex square root
proc sizing::Sqrt {z} {
    return [cx::polar [expr {sqrt([cx::abs $z])}] [expr {[cx::arg $z] / 2.0}]]
}

# One root of a complex polynomial by Laguerre's method, from a first guess
proc sizing::Laguerre {coefficients x} {
    set degree [expr {[llength $coefficients] - 1}]
    set fractions {0.5 0.25 0.75 0.13 0.38 0.62 0.88 1.0}
    for {set iteration 1} {$iteration <= 200} {incr iteration} {
        set b [lindex $coefficients end]
        set error [cx::abs $b]
        set d [cx::make 0.0]
        set f [cx::make 0.0]
        set size [cx::abs $x]
        for {set j [expr {$degree - 1}]} {$j >= 0} {incr j -1} {
            set f [cx::add [cx::mul $x $f] $d]
            set d [cx::add [cx::mul $x $d] $b]
            set b [cx::add [cx::mul $x $b] [lindex $coefficients $j]]
            set error [expr {[cx::abs $b] + $size * $error}]
        }
        if {[cx::abs $b] <= 1e-15 * $error} {
            return $x
        }
        set g [cx::div $d $b]
        set g2 [cx::mul $g $g]
        set h [cx::sub $g2 [cx::mul [cx::make 2.0] [cx::div $f $b]]]
        set root [Sqrt [cx::mul [cx::make [expr {$degree - 1}]] \
            [cx::sub [cx::mul [cx::make $degree] $h] $g2]]]
        set plus [cx::add $g $root]
        set minus [cx::sub $g $root]
        if {[cx::abs $plus] < [cx::abs $minus]} { set plus $minus }
        if {[cx::abs $plus] > 0} {
            set dx [cx::div [cx::make $degree] $plus]
        } else {
            set dx [cx::polar [expr {1 + $size}] $iteration]
        }
        set next [cx::sub $x $dx]
        if {$next eq $x} {
            return $x
        }
        if {$iteration % 10} {
            set x $next
        } else {
            set x [cx::sub $x [cx::mul [cx::make [lindex $fractions [expr {($iteration / 10 - 1) % 8}]]] $dx]]
        }
    }
    error "Laguerre's method found no root from [cx::fmt $x]"
}

# Roots of a real polynomial, coefficients from the constant term up, as {re im} pairs
#
# The variable is scaled so that the roots' geometric mean lies on the unit
# circle, the roots are taken smallest first with deflation, and each is then
# polished on the whole polynomial.
proc sizing::roots {coefficients} {
    if {[catch {llength $coefficients} count] || $count < 2} {
        error "a polynomial needs at least two coefficients, not '$coefficients'"
    }
    foreach value $coefficients {
        if {![string is double -strict $value]} {
            error "the polynomial's coefficient '$value' is not a number"
        }
    }
    if {[lindex $coefficients end] == 0} {
        error "the polynomial's leading coefficient is zero: '$coefficients'"
    }

    # Take out roots at zero
    set found {}
    while {[lindex $coefficients 0] == 0} {
        lappend found [cx::make 0.0]
        set coefficients [lrange $coefficients 1 end]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree == 0} {
        return $found
    }

    # Scale and make monic
    set lead [lindex $coefficients end]
    set scale [expr {pow(abs([lindex $coefficients 0] / double($lead)), 1.0 / $degree)}]
    set scaled {}
    for {set k 0} {$k <= $degree} {incr k} {
        lappend scaled [cx::make [expr {[lindex $coefficients $k] * pow($scale, $k - $degree) / $lead}]]
    }

    # Find and deflate, then polish
    set work $scaled
    set raw {}
    for {set n $degree} {$n >= 1} {incr n -1} {
        set x [Laguerre $work [cx::make 0.0]]
        lappend raw $x
        set b [lindex $work end]
        set quotient [list $b]
        for {set j [expr {$n - 1}]} {$j >= 1} {incr j -1} {
            set b [cx::add [lindex $work $j] [cx::mul $x $b]]
            set quotient [linsert $quotient 0 $b]
        }
        set work $quotient
    }
    foreach x $raw {
        set x [Laguerre $scaled $x]
        lassign $x re im
        if {abs($im) <= 1e-9 * abs($re)} { set im 0.0 }
        lappend found [list [expr {$re * $scale}] [expr {$im * $scale}]]
    }
    return [lsort -real -index 0 -decreasing $found]
}

# Closed-loop poles and the slowest time constant among them
proc sizing::closed_loop {model} {
    set poles [roots [characteristic $model]]
    return [dict create poles $poles tau [slowest $poles]]
}

# Slowest time constant of a list of poles, refused if any is unstable
proc sizing::slowest {poles} {
    if {![llength $poles]} {
        error "no poles to take a time constant from"
    }
    set slowest {}
    foreach pole $poles {
        set re [cx::re $pole]
        if {$re >= 0} {
            error [format "the closed loop has a pole at %s per second, so it is unstable" [cx::fmt $pole 4]]
        }
        if {$slowest eq {} || -1.0 / $re > $slowest} {
            set slowest [expr {-1.0 / $re}]
        }
    }
    return $slowest
}

# Name and value of the lowest pole in a dict of poles
proc sizing::lowest_pole {poles} {
    set lowest {}
    dict for {name pole} $poles {
        if {$lowest eq {} || $pole < [lindex $lowest 1]} {
            set lowest [list $name $pole]
        }
    }
    if {$lowest eq {}} {
        error "no poles to choose from"
    }
    return $lowest
}

# Breach of the integral path's margin over the settled need, or nothing
proc sizing::need_breach {largest settled} {
    variable need_margin
    if {$settled <= 0 || $largest < $need_margin * $settled} {
        return [format "the integral path's largest current of %.4g uA is %.3f times the settled need of %.4g uA, below %.1f" \
            [expr {1e6 * $largest}] [expr {$settled > 0 ? $largest / $settled : 0}] [expr {1e6 * $settled}] $need_margin]
    }
    return ""
}

# State matrix of the closed loop
#
# The states are the envelope's change, the output of each pole in series,
# and the integral path's share q of the regulated output, in units of g_p,
# with q' = w_z y - p_ci q, where y is the last pole's output.
proc sizing::state_matrix {model} {
    set poles [dict values [dict get $model poles]]
    set last [llength $poles]
    set size [expr {$last + 2}]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [lrepeat $size 0.0]
    }
    set k_p [dict get $model k_p]
    lset rows 0 0 [expr {-[dict get $model p_e]}]
    lset rows 0 $last [expr {-$k_p}]
    lset rows 0 [expr {$last + 1}] [expr {-$k_p}]
    for {set k 1} {$k <= $last} {incr k} {
        set pole [lindex $poles $k-1]
        lset rows $k [expr {$k - 1}] $pole
        lset rows $k $k [expr {-$pole}]
    }
    if {$last == 0} {
        lset rows 0 0 [expr {-[dict get $model p_e] - $k_p}]
        lset rows 1 0 [dict get $model w_z]
    } else {
        lset rows [expr {$last + 1}] $last [dict get $model w_z]
    }
    lset rows [expr {$last + 1}] [expr {$last + 1}] [expr {-[dict get $model p_ci]}]
    return $rows
}

proc sizing::Multiply {a b} {
    set columns [llength [lindex $b 0]]
    set result {}
    foreach row $a {
        set out {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach x $row other $b {
                set sum [expr {$sum + $x * [lindex $other $j]}]
            }
            lappend out $sum
        }
        lappend result $out
    }
    return $result
}

# Matrix exponential exp(a t) by scaling and squaring a Taylor series
proc sizing::matrix_exp {a t} {
    set size [llength $a]
    set norm 0.0
    foreach row $a {
        set sum 0.0
        foreach x $row { set sum [expr {$sum + abs($x * $t)}] }
        set norm [expr {max($norm, $sum)}]
    }
    set halvings [expr {$norm > 0.5 ? int(ceil(log($norm / 0.5) / log(2))) : 0}]
    set scale [expr {$t / pow(2.0, $halvings)}]
    set m [lmap row $a {lmap x $row {expr {$x * $scale}}}]
    set identity {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        lset row $i 1.0
        lappend identity $row
    }
    set result $identity
    set term $identity
    for {set k 1} {$k <= 24} {incr k} {
        set term [lmap row [Multiply $term $m] {lmap x $row {expr {$x / $k}}}]
        set result [lmap row $result other $term {lmap x $row y $other {expr {$x + $y}}}]
    }
    for {set k 0} {$k < $halvings} {incr k} {
        set result [Multiply $result $result]
    }
    return $result
}

# Envelope once a cycle after a step of the envelope, from the closed loop's state equations
proc sizing::kick_response {model amplitude duration} {
    variable kick
    variable kick_size
    set period [dict get $kick period]
    set step [matrix_exp [state_matrix $model] $period]
    set state [lrepeat [llength $step] 0.0]
    lset state 0 [expr {$kick_size * $amplitude}]
    set envelopes {}
    set count [expr {int(ceil($duration / $period))}]
    for {set n 0} {$n < $count} {incr n} {
        lappend envelopes [expr {$amplitude + [lindex $state 0]}]
        set state [lmap row $step {
            set sum 0.0
            foreach x $row y $state { set sum [expr {$sum + $x * $y}] }
            set sum
        }]
    }
    return $envelopes
}

# Recovery time constant from the cycle envelopes that follow a kick
#
# The envelopes are averaged in bins from the kick, the settled value is the
# mean of the bins in the last tail seconds, and ln|gap| is fitted against
# time over the bins whose gap lies within upper of the first bin's, up to the
# first bin whose gap falls below lower of it.
proc sizing::recovery {envelopes {options {}}} {
    variable kick
    set options [waveform::options $options $kick {} {period bin tail upper lower}]
    dict with options {}
    set size [expr {round($bin / $period)}]
    set tail_bins [expr {round($tail / $bin)}]
    if {abs($size * $period - $bin) > 1e-6 * $bin || abs($tail_bins * $bin - $tail) > 1e-6 * $tail} {
        error "the bin must be whole cycles and the tail whole bins, not $bin s and $tail s"
    }
    if {$upper > 1 || $lower >= $upper} {
        error "the fitted span must lie within the first gap, with lower $lower below upper $upper"
    }
    foreach value $envelopes {
        if {![string is double -strict $value]} {
            error "the envelope '$value' is not a number"
        }
    }
    set count [expr {[llength $envelopes] / $size}]
    if {$count < $tail_bins + 4} {
        error [format "%d cycles make %d bins, too few for %d settled bins and a fit" \
            [llength $envelopes] $count $tail_bins]
    }

    # Average in bins and take the gaps to the settled value
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        lappend means [waveform::average [lrange $envelopes [expr {$k * $size}] [expr {($k + 1) * $size - 1}]]]
    }
    set settled [waveform::average [lrange $means end-[expr {$tail_bins - 1}] end]]
    set first [expr {[lindex $means 0] - $settled}]
    if {$first == 0} {
        error "the first bin after the kick lies at the settled value"
    }

    # Keep the bins inside the span until the gap falls through it
    set xs {}
    set ys {}
    set fall ""
    for {set k 0} {$k < $count - $tail_bins} {incr k} {
        set gap [expr {[lindex $means $k] - $settled}]
        set share [expr {abs($gap / $first)}]
        if {$share < $lower} {
            set fall $k
            break
        }
        if {$share <= $upper} {
            lappend xs [expr {($k + 0.5) * $bin}]
            lappend ys [expr {log(abs($gap))}]
        }
    }
    if {$fall eq ""} {
        error [format "the gap does not fall below %g%% of the first bin's before the last %d bins" \
            [expr {100 * $lower}] $tail_bins]
    }
    if {[llength $xs] < 3} {
        error [format "only %d bins lie between %g%% and %g%% of the first bin's gap" \
            [llength $xs] [expr {100 * $upper}] [expr {100 * $lower}]]
    }

    # Fit a straight line to ln|gap|
    set slope [waveform::slope $xs $ys]
    if {$slope >= 0} {
        error "the gap does not shrink over the fitted bins"
    }
    return [dict create tau [expr {-1.0 / $slope}] settled $settled bins [llength $xs] \
        from [lindex $xs 0] to [lindex $xs end]]
}

# Breaches of the plan's rules for the loop, one sentence each
proc sizing::loop_rules {model crossover margin} {
    variable pole_ratio
    variable zero_share
    variable least_margin
    set breaches {}
    dict for {name pole} [dict get $model poles] {
        if {$pole < $pole_ratio * $crossover} {
            lappend breaches [format "the %s pole at %.3g per second lies %.2f times above the crossover, not %g" \
                $name $pole [expr {$pole / $crossover}] $pole_ratio]
        }
    }
    set w_z [dict get $model w_z]
    if {$w_z > $zero_share * $crossover} {
        lappend breaches [format "w_z at %.3g per second is %.3f of the crossover, above %.3f" \
            $w_z [expr {$w_z / $crossover}] $zero_share]
    }
    if {$margin < $least_margin} {
        lappend breaches [format "the phase margin is %.1f degrees, below %g" $margin $least_margin]
    }
    return $breaches
}

# Run the steady bench's kick and return the recovery time constant (us) and
# the settled amplitude (mV) that it prints
proc sizing::kick_bench {command} {
    variable root
    set here [pwd]
    cd $root
    try {
        set status [catch {exec {*}$command 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        # Give the Tcl error of the bench, which stands above its stack trace
        set lines [split [string trim $output] \n]
        set trace [lsearch -glob $lines "    while executing*"]
        set reason [lindex $lines [expr {$trace > 0 ? $trace - 1 : [llength $lines] - 1}]]
        error "`[join $command]` failed: $reason"
    }
    set figures [dict create]
    foreach name {recovery_tau_us amp_mv} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "`[join $command]` printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Ratio of the model's kick time constant to the bench's, refused outside the tolerance
proc sizing::kick_agreement {model bench} {
    variable kick_tolerance
    foreach {name value} [list model $model bench $bench] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the $name's kick time constant must be a positive number, not '$value'"
        }
    }
    set ratio [expr {double($model) / $bench}]
    if {abs($ratio - 1) > $kick_tolerance} {
        error [format "the model's kick time constant of %.4g us is %.3f times the bench's %.4g us, outside %g%%" \
            $model $ratio $bench [expr {100 * $kick_tolerance}]]
    }
    return $ratio
}

# Read the kick comparison at tt from the sizing report
proc sizing::read_kick {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set header "| corner | model kick_tau_us | bench recovery_tau_us | ratio |"
    set index [lsearch -exact $lines $header]
    if {$index < 0} {
        error "$path holds no kick comparison"
    }
    set row [lindex $lines $index+2]
    set fields [lmap field [split [string trim $row |] |] {string trim $field}]
    if {[llength $fields] != 4 || [lindex $fields 0] ne "tt"
            || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
        error "unreadable kick comparison in $path: '$row'"
    }
    return [dict create model [lindex $fields 1] bench [lindex $fields 2]]
}
