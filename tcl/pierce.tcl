# Three-terminal Pierce solver

namespace eval pierce {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 16e6
    variable device_keys {gm gds cgs cgd cdb}
    variable circuit_keys {c_xi c_xo c0 c_pad c_pins g_xi g_xo g_pins}
    variable pi [expr {acos(-1.0)}]
}
source [file join $pierce::root tcl cx.tcl]
source [file join $pierce::root tcl spec.tcl]

# Return an ideal transconductance, with no admittance but gm
proc pierce::ideal {gm} {
    return [dict create gm $gm gds 0.0 cgs 0.0 cgd 0.0 cdb 0.0]
}

# Build the circuit around the transconductor
#
# c_xi, c_xo, c0 and c_pad (per pin) must be given. The pin-to-pin stray
# c_pins and the conductances g_xi, g_xo (to ground) and g_pins (xi to xo,
# such as 1/R_F) are zero unless given.
proc pierce::circuit {args} {
    variable circuit_keys
    if {[llength $args] % 2} {
        error "circuit takes key value pairs, not '$args'"
    }
    set circuit [dict create c_pins 0.0 g_xi 0.0 g_xo 0.0 g_pins 0.0]
    foreach {key value} $args {
        if {$key ni $circuit_keys} {
            error "unknown circuit key $key, expected one of [join $circuit_keys {, }]"
        }
        dict set circuit $key $value
    }
    return [Check circuit $circuit]
}

# Return the values of a device or circuit in key order
proc pierce::Values {kind values} {
    variable ${kind}_keys
    Check $kind $values
    return [lmap key [set ${kind}_keys] {dict get $values $key}]
}

# Check that a dict holds every key as a number that is not negative
proc pierce::Check {kind values} {
    variable ${kind}_keys
    foreach key [set ${kind}_keys] {
        if {![dict exists $values $key]} {
            error "the $kind has no $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$key of the $kind must be a number of at least 0, not '$value'"
        }
    }
    return $values
}

proc pierce::Omega {frequency} {
    variable pi
    if {$frequency eq ""} {
        set frequency $::pierce::frequency
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "frequency must be a positive number in Hz, not '$frequency'"
    }
    return [expr {2 * $pi * $frequency}]
}

# Return the port admittance as a dict of yin, gin, bin and rneg
proc pierce::Port {yin} {
    return [dict create yin $yin gin [cx::re $yin] bin [cx::im $yin] \
        rneg [expr {-[cx::re [cx::div {1.0 0.0} $yin]]}]]
}

# Admittance at the crystal port in the drain-common frame
#
# Port 1 is gate to drain, across the crystal, and port 2 is source to
# drain. The device admittances form Ya, and the passive network adds B_i
# (C0 and the pin stray across port 1), B_f (C_XI, gate to source) and B_o
# (C_XO, source to drain), after Two-Port Oscillator Theory, sections The
# Oscillator and Oscillator Input Admittance.
proc pierce::yin {device circuit {frequency ""}} {
    set w [Omega $frequency]
    lassign [Values device $device] gm gds cgs cgd cdb
    lassign [Values circuit $circuit] c_xi c_xo c0 c_pad c_pins g_xi g_xo g_pins

    # Stamp the device in the drain-common frame
    set ya11 [list 0.0 [expr {$w * ($cgs + $cgd)}]]
    set ya12 [list 0.0 [expr {-$w * $cgs}]]
    set ya21 [list [expr {-$gm}] [expr {-$w * $cgs}]]
    set ya22 [list [expr {$gm + $gds}] [expr {$w * ($cgs + $cdb)}]]

    # Add the feedback network
    set yi [list $g_pins [expr {$w * ($c0 + $c_pins)}]]
    set yf [list $g_xi [expr {$w * ($c_xi + $c_pad)}]]
    set yo [list $g_xo [expr {$w * ($c_xo + $c_pad)}]]
    set y11 [cx::add $ya11 [cx::add $yi $yf]]
    set y12 [cx::sub $ya12 $yf]
    set y21 [cx::sub $ya21 $yf]
    set y22 [cx::add $ya22 [cx::add $yo $yf]]

    # Open port 2
    return [Port [cx::sub $y11 [cx::div [cx::mul $y12 $y21] $y22]]]
}

# The same port admittance by nodal analysis with the source grounded
proc pierce::yin_direct {device circuit {frequency ""}} {
    set w [Omega $frequency]
    lassign [Values device $device] gm gds cgs cgd cdb
    lassign [Values circuit $circuit] c_xi c_xo c0 c_pad c_pins g_xi g_xo g_pins

    # Stamp every element between xi (1), xo (2) and ground (0)
    set elements [list \
        1 0 [list 0.0 [expr {$w * $cgs}]] \
        1 2 [list 0.0 [expr {$w * $cgd}]] \
        2 0 [list 0.0 [expr {$w * $cdb}]] \
        2 0 [list $gds 0.0] \
        1 0 [list 0.0 [expr {$w * $c_xi}]] \
        2 0 [list 0.0 [expr {$w * $c_xo}]] \
        1 0 [list 0.0 [expr {$w * $c_pad}]] \
        2 0 [list 0.0 [expr {$w * $c_pad}]] \
        1 2 [list 0.0 [expr {$w * $c0}]] \
        1 2 [list 0.0 [expr {$w * $c_pins}]] \
        1 0 [list $g_xi 0.0] \
        2 0 [list $g_xo 0.0] \
        1 2 [list $g_pins 0.0]]
    set matrix [dict create 1,1 {0.0 0.0} 1,2 {0.0 0.0} 2,1 {0.0 0.0} 2,2 {0.0 0.0}]
    foreach {a b y} $elements {
        dict set matrix $a,$a [cx::add [dict get $matrix $a,$a] $y]
        if {$b != 0} {
            dict set matrix $b,$b [cx::add [dict get $matrix $b,$b] $y]
            dict set matrix $a,$b [cx::sub [dict get $matrix $a,$b] $y]
            dict set matrix $b,$a [cx::sub [dict get $matrix $b,$a] $y]
        }
    }

    # Add gm, a current into xo's node from v(xi)
    dict set matrix 2,1 [cx::add [dict get $matrix 2,1] [list $gm 0.0]]

    # Drive 1 A into xi and out of xo, then solve by Cramer's rule
    lassign [lmap key {1,1 1,2 2,1 2,2} {dict get $matrix $key}] a b c d
    set det [cx::sub [cx::mul $a $d] [cx::mul $b $c]]
    set v1 [cx::div [cx::add $d $b] $det]
    set v2 [cx::div [cx::neg [cx::add $a $c]] $det]
    return [Port [cx::div {1.0 0.0} [cx::sub $v1 $v2]]]
}

# Loop gain Sv = Zf12 gm in the source-common frame
#
# The feedback network holds the crystal, C_XI, C_XO and every device
# admittance but gm, as in Optimizing MMIC Reflection-Type Oscillators,
# section II (eqs. 2 to 5, Fig. 3). Sv is -1 at the oscillation threshold
# (eq. 8), so its phase is near 180 degrees at the oscillation frequency.
proc pierce::loop {device circuit crystal {frequency ""}} {
    set w [Omega $frequency]
    lassign [Values device $device] gm gds cgs cgd cdb
    lassign [Values circuit $circuit] c_xi c_xo c0 c_pad c_pins g_xi g_xo g_pins
    lassign [Motional $crystal $circuit] r1 l1 c1

    # Form the feedback network's admittance matrix
    set motional [list $r1 [expr {$w * $l1 - 1.0 / ($w * $c1)}]]
    set gate [list $g_xi [expr {$w * ($c_xi + $c_pad + $cgs)}]]
    set drain [list [expr {$gds + $g_xo}] [expr {$w * ($c_xo + $c_pad + $cdb)}]]
    set across [cx::add [list $g_pins [expr {$w * ($c0 + $c_pins + $cgd)}]] [cx::div {1.0 0.0} $motional]]
    set y11 [cx::add $gate $across]
    set y22 [cx::add $drain $across]

    # Invert for Zf12, since Y12 = Y21 = -across
    set det [cx::sub [cx::mul $y11 $y22] [cx::mul $across $across]]
    return [cx::mul [list $gm 0.0] [cx::div $across $det]]
}

# Return r1, l1 and c1 of the crystal, whose C0 must be the circuit's
proc pierce::Motional {crystal circuit} {
    foreach key {xtal_r1 xtal_l1 xtal_c1} {
        if {![dict exists $crystal $key]} {
            error "the crystal has no $key"
        }
        set value [dict get $crystal $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$key of the crystal must be a positive number, not '$value'"
        }
    }
    if {[dict exists $crystal xtal_c0]} {
        set c0 [dict get $circuit c0]
        if {abs([dict get $crystal xtal_c0] - $c0) > 1e-9 * abs($c0)} {
            error "the crystal's xtal_c0 = [dict get $crystal xtal_c0] differs from the circuit's c0 = $c0"
        }
    }
    return [list [dict get $crystal xtal_r1] [dict get $crystal xtal_l1] [dict get $crystal xtal_c1]]
}

# Return the crystal's series resonance and its Q, from C1 and from L1
proc pierce::crystal_q {crystal} {
    variable pi
    foreach key {xtal_r1 xtal_l1 xtal_c1} {
        if {![dict exists $crystal $key] || ![string is double -strict [dict get $crystal $key]]
                || [dict get $crystal $key] <= 0} {
            error "the crystal needs a positive $key"
        }
    }
    lassign [lmap key {xtal_r1 xtal_l1 xtal_c1} {dict get $crystal $key}] r1 l1 c1
    set w [expr {1.0 / sqrt($l1 * $c1)}]
    return [dict create fs [expr {$w / (2 * $pi)}] q_c1 [expr {1.0 / ($w * $r1 * $c1)}] q_l1 [expr {$w * $l1 / $r1}]]
}

# Loaded Q from the phase slope of Sv, eq. 6 of Optimizing MMIC
# Reflection-Type Oscillators
#
# The oscillation frequency is where the phase of -Sv falls through zero
# between fs and fs (1 + C1/C0). A coarse scan brackets it first, because
# the phase also wraps through 180 degrees at the parallel resonance, so
# the two ends of that range alone give no sign change.
proc pierce::ql {device circuit crystal args} {
    variable pi
    set options [dict create -fraction 1e-3]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected -fraction"
        }
        dict set options $key $value
    }
    set fraction [dict get $options -fraction]
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction > 0.01} {
        error "the step must be more than 0 and at most 1/100 of the crystal's bandwidth, not $fraction of it"
    }
    Check device $device
    if {[dict get $device gm] <= 0} {
        error "the loop gain needs a positive gm"
    }
    lassign [Motional $crystal $circuit] r1 l1 c1
    set c0 [dict get $circuit c0]
    if {$c0 <= 0} {
        error "the crystal's C0 must be positive to bound the search"
    }
    set resonance [crystal_q $crystal]
    set fs [dict get $resonance fs]
    set q [dict get $resonance q_c1]

    # Scan the range in steps of a tenth of the crystal's bandwidth
    set top [expr {$fs * (1 + $c1 / $c0)}]
    set count [expr {min(200000, max(64, int(ceil(10 * $q * $c1 / $c0))))}]
    set phases {}
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$fs + ($top - $fs) * $index / double($count)}]
        lappend phases $frequency [cx::arg [cx::neg [loop $device $circuit $crystal $frequency]]]
    }
    set brackets {}
    foreach {low before} [lrange $phases 0 end-2] {high after} [lrange $phases 2 end] {
        if {$before > 0 && $after <= 0 && $before - $after < $pi} {
            lappend brackets $low $high
        }
    }
    if {[llength $brackets] != 2} {
        error "expected one zero of the loop-gain phase between [format %.6g $fs] Hz and [format %.6g $top] Hz, found [expr {[llength $brackets] / 2}]"
    }

    # Bisect the bracket a fixed number of times
    lassign $brackets low high
    for {set index 0} {$index < 60} {incr index} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[cx::arg [cx::neg [loop $device $circuit $crystal $middle]]] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fosc [expr {0.5 * ($low + $high)}]
    set sv [loop $device $circuit $crystal $fosc]

    # Take the central difference from the ratio, which does not wrap
    set bandwidth [expr {$fosc / $q}]
    set step [expr {$fraction * $bandwidth}]
    set ratio [cx::div [loop $device $circuit $crystal [expr {$fosc + $step}]] \
        [loop $device $circuit $crystal [expr {$fosc - $step}]]]
    set slope [expr {[cx::arg $ratio] / (2 * $pi * 2 * $step)}]
    set loaded [expr {$pi * $fosc * abs($slope)}]
    return [dict create fosc $fosc sv $sv sv_mag [cx::abs $sv] sv_deg [expr {[cx::arg $sv] * 180 / $pi}] \
        ql $loaded q $q ratio [expr {$loaded / $q}] bandwidth $bandwidth step $step]
}

# Sweep C_XI at constant load and keep the split with the largest rneg
#
# The load is the series combination of the two sides (each with its pad
# and device capacitance) plus the pin-to-pin stray and Cgd, without the
# crystal's own C0. It defaults to xtal_cl of the typical corner.
# Candidates are ranked by rneg and not by -G_in, because a very unequal
# split raises -G_in while its larger susceptance lowers rneg. Equal rneg
# within one part in 1e9 goes to the smaller C_XI, so the pick does not
# depend on the order of the candidates.
proc pierce::split {device circuit candidates args} {
    set options [dict create -load "" -frequency ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected -load or -frequency"
        }
        dict set options $key $value
    }
    set load [dict get $options -load]
    if {$load eq ""} {
        set load [dict get [spec::crystal] xtal_cl]
    }
    Check device $device
    Check circuit $circuit
    if {[llength $candidates] == 0} {
        error "the split needs at least one C_XI"
    }
    set stray [expr {[dict get $circuit c_pins] + [dict get $device cgd]}]
    set series [expr {$load - $stray}]
    if {$series <= 0} {
        error "the stray of [format %.4g $stray] F leaves nothing of CL = $load F for C_XI and C_XO"
    }

    set rows {}
    set best {}
    foreach c_xi $candidates {
        # Set C_XO for the load
        set side [expr {$c_xi + [dict get $circuit c_pad] + [dict get $device cgs]}]
        if {$side <= $series} {
            error "C_XI = $c_xi F is too small for CL = $load F"
        }
        set c_xo [expr {1.0 / (1.0 / $series - 1.0 / $side) - [dict get $circuit c_pad] - [dict get $device cdb]}]
        if {$c_xo <= 0} {
            error "C_XI = $c_xi F needs a C_XO below zero for CL = $load F"
        }
        set port [yin $device [dict replace $circuit c_xi $c_xi c_xo $c_xo] [dict get $options -frequency]]
        set row [dict create c_xi $c_xi c_xo $c_xo rneg [dict get $port rneg] gin [dict get $port gin]]
        lappend rows $row

        # Keep the larger rneg
        if {$best eq ""} {
            set best $row
            continue
        }
        set margin [expr {1e-9 * abs([dict get $best rneg])}]
        set difference [expr {[dict get $row rneg] - [dict get $best rneg]}]
        if {$difference > $margin || (abs($difference) <= $margin && $c_xi < [dict get $best c_xi])} {
            set best $row
        }
    }
    return [dict create best $best rows $rows load $load]
}

# Closed form for an ideal transconductance with capacitors only
#
# The result is Re(Zin) across the pins, with C1 from xi and C2 from xo to
# ground and C3 across. It is negative where the stage has gain, the same
# sign as G_in in Two-Port Oscillator Theory, section Input Conductance, so
# it equals -rneg.
proc pierce::closed_form {gm c1 c2 c3 {frequency ""}} {
    set w [Omega $frequency]
    set cs [expr {$c1 * $c2 + $c3 * ($c1 + $c2)}]
    return [expr {-$gm * $c1 * $c2 / ($w * $w * $cs * $cs + $c3 * $c3 * $gm * $gm)}]
}
