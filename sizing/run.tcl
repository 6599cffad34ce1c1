# Sizing run: writes reports/sizing.md

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

set corners [spec::corners]
set results [dict create]

# Note the schematics' times, since a run that spans an edit mixes two schematics
proc schematic_times {} {
    lmap cell {cells/gm_core.spice cells/xo16m.spice} {file mtime [file join $sizing::root $cell]}
}
proc check_schematics {times} {
    if {[schematic_times] ne $times} {
        error "cells/gm_core.spice or cells/xo16m.spice changed during the run; rerun tclsh sizing/run.tcl"
    }
}
set times [schematic_times]

# Simulate every corner
foreach entry $corners {
    set corner [dict get $entry name]
    puts "sizing: $corner"
    set crystal [spec::crystal "" $corner]
    set on [sizing::admittances $corner 1]
    set off [sizing::admittances $corner 0]
    set arrays [sizing::arrays $corner]
    set device [sizing::device $on]
    set extras [sizing::extras $on]
    set row [dict create crystal $crystal on $on off $off arrays $arrays device $device extras $extras \
        temp [dict get $entry temp]]
    foreach code {15 0} {
        set circuit [sizing::circuit $extras $arrays $crystal $code]
        dict set row code$code [sizing::solve $device $circuit $crystal]
    }

    # Boost off, at code 15, for the regulated branch and the envelope model
    set device_off [sizing::device $off]
    set circuit_off [sizing::circuit [sizing::extras $off] $arrays $crystal 15]
    dict set row regulated [pierce::yin $device_off $circuit_off]

    # Take the amplitude at the detector's balance
    set amplitude [sizing::balance $corner]
    dict set row amplitude $amplitude

    # Settled current at that amplitude, from the transfer curve at the boost-off bias
    set critical [sizing::critical_gm $device_off $circuit_off [dict get $crystal xtal_r1]]
    set curve [sizing::transfer $corner [dict get $off vxo_v]]
    dict set row critical $critical
    dict set row settled [sizing::settled $curve $amplitude $critical]

    # Take the slopes of rneg against the regulated current and the amplitude at the settled point
    set per_gm [sizing::rn_per_gm [dict replace $device_off gm $critical] $circuit_off]
    dict set row slope [expr {$per_gm * [dict get $row settled gm_slope]}]
    dict set row rn_per_amplitude [expr {$per_gm * [dict get $row settled amplitude_slope]}]
    dict set results $corner $row
}

# Negative resistance at ss_cold with R_B drawn 17.7% longer, standing for its
# temperature coefficient at -40 C, which ngspice leaves out
set stretch 1.177
set slow_cells [sizing::stretched_bias $stretch]
set handle [open [file join $sizing::root cells gm_core.spice] r]
if {![regexp -line {^XRB .* l=(\S+)$} [read $handle] -> bias_length]} {
    error "no R_B line in cells/gm_core.spice"
}
close $handle
set kept $sizing::cells
set sizing::cells $slow_cells
set slow_on [sizing::admittances ss_cold 1 sizing_admittance_ss_cold_rb]
set sizing::cells $kept
set slow_row [dict get $results ss_cold]
set slow_circuit [sizing::circuit [sizing::extras $slow_on] [dict get $slow_row arrays] [dict get $slow_row crystal] 15]
set slow [pierce::yin [sizing::device $slow_on] $slow_circuit]

# Split of C_XI against C_XO at CL, at the worst corner and at tt
set candidates {}
for {set c 8.0} {$c <= 24.0 + 1e-9} {set c [expr {$c + 0.25}]} {
    lappend candidates [expr {$c * 1e-12}]
}
set splits [dict create]
foreach corner {ss_cold tt} {
    set row [dict get $results $corner]
    set circuit [sizing::circuit [dict get $row extras] [dict get $row arrays] [dict get $row crystal] 15]
    dict set splits $corner [pierce::split [dict get $row device] $circuit $candidates \
        -load [dict get $row crystal xtal_cl]]
}

# Proportional path alone: the pair's gain where its output is the settled current
foreach corner [dict keys $results] {
    puts "sizing: pair gain at $corner"
    set row [dict get $results $corner]
    dict set results $corner pair [sizing::pair_gain [sizing::steering $corner] [dict get $row settled current]]
}

# Envelope model of the regulation at each corner, about ci where the integral
# path alone carries the settled current
set failures {}
foreach corner [dict keys $results] {
    puts "sizing: regulator at $corner"
    set row [dict get $results $corner]
    set crystal [dict get $row crystal]
    set amplitude [dict get $row amplitude]
    if {[catch {
        set integral [sizing::integral $corner]
        set steering [dict get $integral steering]
        set current [dict get $row settled current]

        # Take the settled point, on a clamp when the integral path cannot reach the settled current
        set railed ""
        set vd_point 0.0
        if {$current > [lindex $steering 0 1]} {
            set railed lower
            set point [lindex $steering 0 0]
            set vd_point [sizing::crossing [dict get $integral clamped] $current]
        } elseif {$current < [lindex $steering end 1]} {
            set railed upper
            set point [lindex $steering end 0]
            set vd_point [sizing::crossing [dict get $integral proportional] $current]
        } else {
            set point [sizing::settle_point $steering $current]
        }
        set regulator [sizing::regulator $corner $point $vd_point]
        set poles [dict merge [dict create detector [expr {1.0 / $sizing::detector_tau}]] [dict get $regulator poles]]
        set model [sizing::loop_model [dict create \
            rate [expr {[dict get $crystal xtal_r1] / (2 * [dict get $crystal xtal_l1])}] \
            amplitude $amplitude r1 [dict get $crystal xtal_r1] \
            rn_per_current [dict get $row slope] rn_per_amplitude [dict get $row rn_per_amplitude] \
            g_p [dict get $regulator g_p] slope [dict get $regulator slope] g_s [dict get $regulator g_s] \
            leak [dict get $regulator leak] c_ci [dict get $regulator c_ci] poles $poles railed [expr {$railed ne ""}]]]
        set crossing [sizing::crossover $model]
        set closed [sizing::closed_loop $model]
        puts "sizing: kick response at $corner"
        set length [expr {max(6 * [dict get $closed tau], 50e-6)}]
        set recovery [sizing::recovery [sizing::kick_response $model $amplitude $length]]
        dict set results $corner loop [dict create integral [dict remove $integral steering proportional clamped] railed $railed \
            largest [lindex $steering 0 1] smallest [lindex $steering end 1] \
            proportional [lindex [dict get $integral proportional] 0 1] \
            regulator $regulator model $model crossover [dict get $crossing w] margin [dict get $crossing margin] \
            closed $closed kick [dict get $recovery tau] \
            breaches [sizing::loop_rules $model [dict get $crossing w] [dict get $crossing margin]]]
    } message]} {
        puts "sizing: the loop model at $corner failed: $message"
        dict set failures $corner $message
    }
}

# Loop model file, which the benches read for their settle windows
check_schematics $times
set model_lines [list "# Generated by sizing/run.tcl from the envelope model of the amplitude regulation; do not edit" \
    "corner crossover_per_s phase_margin_deg slowest_tau_us c_i_pf kick_tau_us"]
foreach corner [dict keys $results] {
    if {![dict exists $results $corner loop]} { continue }
    set loop [dict get $results $corner loop]
    lappend model_lines [format "%s %.4g %.2f %.4g %.4g %.4g" $corner [dict get $loop crossover] [dict get $loop margin] \
        [expr {1e6 * [dict get $loop closed tau]}] [expr {1e12 * [dict get $loop regulator c_i]}] \
        [expr {1e6 * [dict get $loop kick]}]]
}
file mkdir [file join $sizing::root reports]
set handle [open [file join $sizing::root reports loop_model.txt] w]
puts $handle [join $model_lines \n]
close $handle
puts "sizing: wrote reports/loop_model.txt"

# Kick the steady bench at tt and fit its recovery
set kick_command {tclsh benches/steady.tcl -corner tt -kick 1}
set kick_bench {}
set kick_error {}
if {![dict exists $results tt loop]} {
    set kick_error "the loop model at tt failed"
} else {
    puts "sizing: running `[join $kick_command]`"
    if {[catch {sizing::kick_bench $kick_command} kick_bench]} {
        set kick_error $kick_bench
        set kick_bench {}
        puts "sizing: the kick comparison failed: $kick_error"
    }
}

# Fit the start-up bench's approach at tt, when it has been run
set bench_command "tclsh benches/startup.tcl -corner tt"
set bench_file build/benches/startup_tt/run/startup.txt
set bench_path [file join $sizing::root $bench_file]
set bench {}
set bench_stale 0
if {[file isfile $bench_path]} {
    puts "sizing: fitting the envelope in $bench_path"
    set bench [sizing::approach [waveform::read $bench_path 4] [expr {[dict get [corners::lookup tt] vdd] / 2.0}]]
    foreach cell {cells/gm_core.spice cells/xo16m.spice} {
        if {[file mtime [file join $sizing::root $cell]] > [file mtime $bench_path]} { set bench_stale 1 }
    }
}

# Report
set tt [dict get $results tt]
set rate [expr {[dict get $tt crystal xtal_r1] / (2 * [dict get $tt crystal xtal_l1])}]
set out [list "# Sizing report" ""]
lappend out "This file is generated by `tclsh sizing/run.tcl` (through `make reports/sizing.md`) from the decks sizing/admittance.sp, sizing/arrays.sp, sizing/transfer.sp, sizing/gain.sp, sizing/steering.sp and sizing/regulator.sp, the schematics cells/gm_core.spice, cells/xo16m.spice and the emitted load-capacitor arrays, and the solver in tcl/pierce.tcl. The same run writes reports/loop_model.txt. Do not edit either by hand; rerun the command." ""
set q [pierce::crystal_q [dict get $tt crystal]]
lappend out [format "The crystal's own Q is %.0f from 1/(w R1 C1) and %.0f from w L1 / R1, at its series resonance of %.6f MHz." \
    [dict get $q q_c1] [dict get $q q_l1] [expr {[dict get $q fs] / 1e6}]] ""

lappend out "## Transconductor and currents" ""
lappend out "The transconductor's admittances come from a replica of its fingers, copied from cells/gm_core.spice and biased at gm_core's own operating point with the boost on. The pair is driven by the detector at zero amplitude, as in xo16m before the crystal swings, and ci is left free with hold low, so it sits at its lower clamp. Both paths then give their largest current, so the regulated output with the boost off is the largest that the loop asks for, and with the boost on it is the start-up current." ""
lappend out "| corner | I_ref (uA) | tail (uA) | largest regulated (uA) | start-up (uA) | gm (mS) | gds (uS) | Cgs (fF) | Cgd (fF) | Cdb (fF) |"
lappend out "|---|---|---|---|---|---|---|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    set d [dict get $row device]
    lappend out [format "| %s | %.2f | %.1f | %.1f | %.1f | %.3f | %.1f | %.0f | %.1f | %.0f |" $corner \
        [dict get $row on i_ref_ua] [dict get $row off i_tail_ua] [dict get $row off i_out_ua] [dict get $row on i_out_ua] \
        [expr {1e3 * [dict get $d gm]}] [expr {1e6 * [dict get $d gds]}] [expr {1e15 * [dict get $d cgs]}] \
        [expr {1e15 * [dict get $d cgd]}] [expr {1e15 * [dict get $d cdb]}]]
}
set largest {}
foreach corner [dict keys $results] {
    set total [dict get $results $corner on i_out_ua]
    if {$largest eq {} || $total > [lindex $largest 1]} {
        set largest [list $corner $total]
    }
}
lassign $largest corner total
lappend out "" [format "The largest start-up current into the transconductor is %.0f uA, at %s, of which %.0f uA is the regulated branch's largest and the rest the boost." \
    $total $corner [dict get $results $corner off i_out_ua]] ""

lappend out "## Negative resistance and loaded Q" ""
lappend out "The load capacitors are the emitted arrays at each corner's MIM model. rneg is -Re(1/Yin) at 16 MHz in the start-up state, the loop figures are at the frequency where the phase of -Sv is zero, and 1 - Q_L/Q is how far the amplifier lowers the loaded Q below the crystal's." ""
lappend out "| corner | code | C_XI (pF) | C_XO (pF) | rneg (ohm) | fosc (ppm from 16 MHz) | |Sv| | Q_L / Q | 1 - Q_L/Q |"
lappend out "|---|---|---|---|---|---|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    foreach code {15 0} {
        set s [dict get $row code$code]
        lappend out [format "| %s | %d | %.2f | %.2f | %.0f | %+.1f | %.2f | %.3f | %.1f%% |" $corner $code \
            [dict get $row arrays c_xi${code}_pf] [dict get $row arrays c_xo${code}_pf] [dict get $s rneg] \
            [expr {1e6 * ([dict get $s fosc] / 16e6 - 1)}] [dict get $s sv_mag] [dict get $s ratio] \
            [expr {100 * (1 - [dict get $s ratio])}]]
    }
}
set worst {}
foreach corner [dict keys $results] {
    set value [dict get $results $corner code15 rneg]
    if {$worst eq {} || $value < [lindex $worst 1]} {
        set worst [list $corner $value]
    }
}
lappend out "" [format "The least negative resistance at code 15 is %.0f ohm at %s, against the specification's %s ohm. Note that ngspice applies no temperature coefficient to res_xhigh_po_0p35, so R_B keeps its 27 C value at every temperature here." \
    [lindex $worst 1] [lindex $worst 0] [spec::limit rneg min]] ""
lappend out "The same run repeats ss_cold with R_B drawn [format %.1f [expr {100 * ($stretch - 1)}]]% longer in a copy of gm_core ([format %.2f [expr {$bias_length * $stretch}]] um for $bias_length um), which stands for R_B at -40 C with a temperature coefficient of -2.5e-3/K. The boost-on bias then gives [format %.0f [dict get $slow_on i_out_ua]] uA into the transconductor and [format %.0f [dict get $slow rneg]] ohm at code 15, [expr {[dict get $slow rneg] >= [spec::limit rneg min] ? {above} : {below}}] the specification's [spec::limit rneg min] ohm." ""

lappend out "## Regulated branch alone" ""
lappend out "With the boost off, the regulated branch alone gives this negative resistance at code 15. It is a reported result, not a design goal." ""
lappend out "| corner | I_MG (uA) | rneg (ohm) |"
lappend out "|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    lappend out [format "| %s | %.1f | %.0f |" $corner [dict get $row off i_mg_ua] [dict get $row regulated rneg]]
}

lappend out "" "## Settled supply current" ""
lappend out "The regulation loop holds the amplitude at xi at the detector's balance, where amp equals ref. A is that balance at each corner, a_bal_mv from tests/cases/detector_ramp.sp run with the corner's header, which ramps a clean 16 MHz swing at xi from zero to 300 mV over 200 us into the detector alone. This section and the two on the regulator and the envelope model take A as the operating amplitude. The critical gm is the transconductance at which the negative resistance at code 15 falls to R1, with the device's capacitances and gds kept at the largest regulated current. The settled current is the transconductor's mean current when its gate is driven by v0 + A cos(wt) and its fundamental current over A equals the critical gm. It comes from the DC transfer curve of its six fingers at the boost-off drain voltage (sizing/transfer.sp), so the drain swing and the device's charge are left out. The class limit, the critical gm times A over two, is the least mean current that any transconductor can sustain it with. The fixed branches are the supply with the pair steered wholly to its B side, so that ci rises to its upper clamp: the reference's two legs, the fold's feed, the tail, the start-up leaker, the detector and the integral path's bounded current, which then flows through MS2." ""
lappend out "| corner | A (mV) | critical gm (mS) | class limit (uA) | settled (uA) | largest regulated (uA) | fixed branches (uA) | settled supply (uA) |"
lappend out "|---|---|---|---|---|---|---|---|"
set starved {}
set highest {}
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    set current [expr {1e6 * [dict get $row settled current]}]
    set largest [dict get $row off i_out_ua]
    set supply [expr {[dict get $row off i_fixed_ua] + min($current, $largest)}]
    if {$current > $largest} { lappend starved $corner }
    if {$highest eq {} || $supply > [lindex $highest 1]} { set highest [list $corner $supply] }
    lappend out [format "| %s | %.1f | %.3f | %.0f | %.0f | %.0f | %.1f | %.0f |" $corner [expr {1e3 * [dict get $row amplitude]}] \
        [expr {1e3 * [dict get $row critical]}] [expr {1e6 * [dict get $row critical] * [dict get $row amplitude] / 2}] $current $largest [dict get $row off i_fixed_ua] $supply]
}
lappend out "" [format "The highest settled supply of gm_core is %.0f uA, at %s, against the specification's %s uA for the whole block, which still has to carry the detector and the buffer." \
    [lindex $highest 1] [lindex $highest 0] [spec::limit current max]]
if {[llength $starved]} {
    lappend out "At [join $starved {, }] the settled current exceeds the largest regulated current, so the amplitude settles below the balance there, and the supply column holds the largest regulated current."
} else {
    lappend out "At every corner the largest regulated current exceeds the settled current, so the loop can hold the amplitude."
}

lappend out "" "## Split of C_XI against C_XO" ""
lappend out [format "The sweep holds CL at %.1f pF (the two sides in series with their pads and device capacitance, plus the pin-to-pin stray) and ranks each C_XI by rneg, which is the specification's figure; -G_in is listed beside it." \
    [expr {1e12 * [dict get $tt crystal xtal_cl]}]] ""
lappend out "| corner | best C_XI (pF) | C_XO (pF) | rneg (ohm) | -G_in (uS) | rneg at the equal split (ohm) |"
lappend out "|---|---|---|---|---|---|"
dict for {corner split} $splits {
    set best [dict get $split best]
    set equal {}
    foreach candidate [dict get $split rows] {
        if {$equal eq {} || abs([dict get $candidate c_xi] - [dict get $candidate c_xo]) < abs([dict get $equal c_xi] - [dict get $equal c_xo])} {
            set equal $candidate
        }
    }
    lappend out [format "| %s | %.2f | %.2f | %.0f | %.1f | %.0f |" $corner [expr {1e12 * [dict get $best c_xi]}] \
        [expr {1e12 * [dict get $best c_xo]}] [dict get $best rneg] [expr {-1e6 * [dict get $best gin]}] [dict get $equal rneg]]
}

lappend out "" "## Proportional-plus-integral regulator" ""
lappend out "The table sums up the loop at each corner from the sections below. The ratio to the settled need is the integral path's largest regulated output at vd = 0 over the settled current, and the last column is the proportional path's largest over the integral path's." ""
lappend out "| corner | crossover (1/s) | phase margin (deg) | slowest tau (us) | C_I (pF) | w_z (1/s) | integral largest (uA) | over the settled need | proportional / integral |"
lappend out "|---|---|---|---|---|---|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    if {![dict exists $row loop]} {
        lappend out "| $corner | failed | | | | | | | |"
        continue
    }
    set loop [dict get $row loop]
    set w_z [expr {[dict get $loop railed] eq "" ? [format %.0f [dict get $loop model w_z]] : "none ([dict get $loop railed] clamp)"}]
    lappend out [format "| %s | %.3g | %.1f | %.1f | %.3f | %s | %.0f | %.2f | %.2f |" $corner [dict get $loop crossover] \
        [dict get $loop margin] [expr {1e6 * [dict get $loop closed tau]}] [expr {1e12 * [dict get $loop regulator c_i]}] \
        $w_z [expr {1e6 * [dict get $loop largest]}] \
        [expr {[dict get $loop largest] / [dict get $row settled current]}] \
        [expr {[dict get $loop proportional] / [dict get $loop largest]}]]
}
lappend out ""
lappend out [format "The regulator is taken at vd = amp - ref = 0 with the boost off (sizing/steering.sp and sizing/regulator.sp). The detector sets ref and bias, amp = ref + vd comes from a source, and ci is either forced by a source or left free. The settled current is the regulated output of the section on the settled supply current, taken at the detector's balance A of each corner. ci_0 is the ci at which the integral path alone gives that current at vd = 0, read from a sweep of ci between its two clamps. At ci_0, g_p is the fall of the regulated output per volt of vd and the integrator's slope is the current into ci per volt of vd, both over %.0f mV either side of vd = 0. The null is the vd at which the current into ci is zero. G_s and the leak are the fall of the regulated output and of the current into ci per volt of ci, over %.0f mV either side of ci_0. C_I is XCI alone, copied from cells/xo16m.spice, in an AC run at 1 MHz biased at ci_0, and the capacitance at ci adds the devices on that node, from an AC run at 1 kHz." \
    [expr {1e3 * $sizing::gain_step}] [expr {1e3 * $sizing::steer_step}]] ""
lappend out "Where the integral path cannot reach the settled current, ci rests on a clamp, and the point is taken there instead, at the vd where the regulated output equals the settled current. The figures of that row are taken at that point, and the loop there is proportional alone." ""
lappend out "| corner | settled (uA) | ci_0 (V) | vd (mV) | g_p (uA/V) | integrator slope (nA/mV) | null (mV) | G_s (uA/V) | leak (nS) | C_I (pF) | C at ci (pF) |"
lappend out "|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    if {![dict exists $row loop]} {
        lappend out "| $corner | [format %.0f [expr {1e6 * [dict get $row settled current]}]] | failed | | | | | | | | |"
        continue
    }
    set r [dict get $row loop regulator]
    set railed [dict get $row loop railed]
    set ci [format %.3f [dict get $r ci]]
    if {$railed ne ""} { set ci "$ci ($railed clamp)" }
    set null [expr {[dict get $r null] eq "" ? "none within 40 mV" : [format %+.2f [expr {1e3 * [dict get $r null]}]]}]
    lappend out [format "| %s | %.0f | %s | %+.1f | %.0f | %.3f | %s | %.0f | %.2f | %.3f | %.3f |" $corner \
        [expr {1e6 * [dict get $row settled current]}] $ci [expr {1e3 * [dict get $r vd]}] [expr {1e6 * [dict get $r g_p]}] \
        [expr {1e6 * [dict get $r slope]}] $null [expr {1e6 * [dict get $r g_s]}] \
        [expr {1e9 * [dict get $r leak]}] [expr {1e12 * [dict get $r c_i]}] [expr {1e12 * [dict get $r c_ci]}]]
}

lappend out "" "The integral path's largest and smallest currents are the regulated output at vd = 0 with ci forced at its lower and upper clamps, which ci reaches when left free with vd at -0.3 V and +0.3 V. MS1's own current is given beside them. The proportional path's largest is the regulated output at vd = -0.3 V with ci at its upper clamp." ""
lappend out "| corner | ci clamps (V) | MS1 largest (uA) | MS1 smallest (pA) | integral largest (uA) | integral smallest (uA) | proportional largest (uA) | integral largest / settled | proportional / integral |"
lappend out "|---|---|---|---|---|---|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    if {![dict exists $row loop]} {
        lappend out "| $corner | failed | | | | | | | |"
        continue
    }
    set loop [dict get $row loop]
    set i [dict get $loop integral]
    lappend out [format "| %s | %.3f to %.3f | %.3f | %.3g | %.0f | %.2f | %.0f | %.2f | %.2f |" $corner \
        [dict get $i ci_low_v] [dict get $i ci_high_v] [dict get $i integral_largest_ua] \
        [expr {1e6 * [dict get $i integral_smallest_ua]}] [expr {1e6 * [dict get $loop largest]}] \
        [expr {1e6 * [dict get $loop smallest]}] [expr {1e6 * [dict get $loop proportional]}] \
        [expr {[dict get $loop largest] / [dict get $row settled current]}] \
        [expr {[dict get $loop proportional] / [dict get $loop largest]}]]
}
if {[dict exists $results ss_cold loop]} {
    set loop [dict get $results ss_cold loop]
    set need [expr {[dict get $loop largest] / [dict get $results ss_cold settled current]}]
    lappend out "" [format "At ss_cold the integral path's largest current is %.2f times the settled need, %s the %.1f times that the architecture asks for R_B's temperature coefficient. The proportional path's largest is %.2f times the integral path's, against about four in the architecture." \
        $need [expr {$need >= $sizing::need_margin ? "meeting" : "short of"}] $sizing::need_margin \
        [expr {[dict get $loop proportional] / [dict get $loop largest]}]]
}

lappend out "" "## Envelope model of the regulation loop" ""
lappend out [format "The crystal's envelope rate is R1/(2 L1) = %.0f per second. The model linearises the loop about the settled point, at the detected amplitude A of each corner (the detector's balance, listed with the settled current), as" \
    $rate] ""
lappend out "    L(s) = K_p (1 + w_z / (s + p_ci)) / (s + p_e) * prod p_k / (s + p_k)" ""
lappend out "K_p = (R1/(2 L1)) A dRn/dI g_p / R1 is the proportional loop gain. dRn/dI is the slope of rneg against gm at the critical gm times the slope of the large-signal gm (fundamental over A) against the mean current at a fixed amplitude. p_e = -(R1/(2 L1)) A dRn/dA / R1 is the envelope's own leak, where dRn/dA takes the slope of the large-signal gm against the amplitude at a fixed mean current. w_z = slope G_s / (C g_p) is the integral path's zero and p_ci = leak / C the leak of ci, with C the capacitance at ci. Each volt of swing at xi moves amp by close to one volt, because the detector's coupling capacitor is far larger than the follower's few femtofarads." ""
lappend out [format "The poles p_k are the detector's release, taken as %.0f us because the follower tracks a small change of the peak within a cycle or two and the hold capacitor's droop is far faster than the envelope moves, and the nodes of both paths. Each node's pole is the corner at which its impedance to a test current falls 3 dB, from an AC run at the settled operating point, which for nreg is gm of MRD over the gate capacitance of MRD and the output fingers. Every p_k is placed in series with both paths, which costs the proportional path the phase of s, af, ai and bi, which it does not have." \
    [expr {1e6 * $sizing::detector_tau}]] ""
lappend out "The integral path's gain at DC against the proportional path's is w_z / p_ci, which the leak of ci sets." ""
lappend out "| corner | dRn/dI (ohm/uA) | K_p (1/s) | p_e (1/s) | p_e / (R1/(2 L1)) | w_z (1/s) | p_ci (1/s) | w_z / p_ci |"
lappend out "|---|---|---|---|---|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    if {![dict exists $row loop]} { continue }
    set m [dict get $row loop model]
    set gain [expr {[dict get $m p_ci] > 0 ? [format %.2f [expr {[dict get $m w_z] / [dict get $m p_ci]}]] : "none"}]
    lappend out [format "| %s | %.2f | %.0f | %.0f | %.2f | %.0f | %.0f | %s |" $corner [expr {1e-6 * [dict get $row slope]}] \
        [dict get $m k_p] [dict get $m p_e] [expr {[dict get $m p_e] / $rate}] [dict get $m w_z] [dict get $m p_ci] $gain]
}
set names {}
foreach corner [dict keys $results] {
    if {[dict exists $results $corner loop]} {
        set names [dict keys [dict get $results $corner loop model poles]]
        break
    }
}
lappend out "" "Poles p_k in series with the loop (per second):" ""
lappend out "| corner | [join $names { | }] |"
lappend out "|---|[string repeat ---| [llength $names]]"
foreach corner [dict keys $results] {
    if {![dict exists $results $corner loop]} { continue }
    set poles [dict get $results $corner loop model poles]
    lappend out "| $corner | [join [lmap name $names {format %.3g [dict get $poles $name]}] { | }] |"
}
lappend out "" "The crossover is the highest frequency at which |L| falls through one, and the phase margin is 180 degrees plus the phase of L there. The closed-loop poles are the roots of the characteristic polynomial, the numerator plus the denominator of L, found by Laguerre's method. The kick time constant comes from the closed loop's state equations, integrated exactly over each 62.5 ns cycle after a step of 1% of the envelope, and fitted as the steady bench fits its kick: 1 us bins, the settled value from the last 5 us, and ln|gap| over the bins from 60% down to 10% of the first bin's gap." ""
lappend out "| corner | crossover (1/s) | phase margin (deg) | w_z / crossover | slowest p_k / crossover | slowest tau (us) | kick tau (us) | closed-loop poles (1/s) |"
lappend out "|---|---|---|---|---|---|---|---|"
set breaches {}
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    if {![dict exists $row loop]} {
        lappend out "| $corner | failed | | | | | | |"
        continue
    }
    set loop [dict get $row loop]
    set w [dict get $loop crossover]
    set slowest [sizing::lowest_pole [dict get $loop model poles]]
    set poles [lmap pole [dict get $loop closed poles] {
        lassign $pole re im
        if {$im == 0} { format %.3g $re } else { format "%.3g%+.3gj" $re $im }
    }]
    lappend out [format "| %s | %.3g | %.1f | %.3f | %.1f (%s) | %.1f | %.1f | %s |" $corner $w [dict get $loop margin] \
        [expr {[dict get $loop model w_z] / $w}] [expr {[lindex $slowest 1] / $w}] [lindex $slowest 0] \
        [expr {1e6 * [dict get $loop closed tau]}] [expr {1e6 * [dict get $loop kick]}] [join $poles {, }]]
    if {[dict get $loop railed] ne ""} {
        lappend breaches [format "At %s, the integral path spans %.0f uA to %.2f uA of regulated output at vd = 0, which misses the settled %.0f uA, so ci rests on its %s clamp and the loop settles as a proportional loop at vd = %+.1f mV, with no integral action." \
            $corner [expr {1e6 * [dict get $loop largest]}] [expr {1e6 * [dict get $loop smallest]}] \
            [expr {1e6 * [dict get $row settled current]}] [dict get $loop railed] [expr {1e3 * [dict get $loop regulator vd]}]]
    }
    foreach breach [dict get $loop breaches] {
        lappend breaches "At $corner, $breach."
    }
}
lappend out ""
if {[dict size $failures]} {
    dict for {corner message} $failures {
        lappend out "The loop model at $corner failed: $message." ""
    }
}
if {[dict exists $results ss_cold loop]} {
    set breach [sizing::need_breach [dict get $results ss_cold loop largest] [dict get $results ss_cold settled current]]
    if {$breach ne ""} {
        lappend breaches "At ss_cold, $breach."
    }
}
if {[llength $breaches]} {
    lappend out [format "These results break the architecture's rules (every p_k at least %g times above the crossover, w_z at most a third of it, a phase margin of at least %g degrees, and the integral path's largest current at least %.1f times the settled need at ss_cold):" \
        $sizing::pole_ratio $sizing::least_margin $sizing::need_margin] ""
    foreach breach $breaches {
        lappend out "- $breach"
    }
} elseif {![dict size $failures]} {
    lappend out [format "Every corner meets the architecture's rules: every p_k at least %g times above the crossover, w_z at most a third of it, a phase margin of at least %g degrees, and the integral path's largest current at least %.1f times the settled need at ss_cold." \
        $sizing::pole_ratio $sizing::least_margin $sizing::need_margin]
}
lappend out "" "The model leaves out the pair's nonlinearity and the clamps, because each gain is taken at one point, while a large step moves vd and ci across their range. The device's capacitances and gds stay at the largest regulated current, as for the critical gm."

lappend out "" "## Proportional path alone" ""
lappend out [format "G is the fall of the regulated output per volt of vd from a DC sweep of gm_core alone, without its integral path, at a common mode of 0.9 V with the boost off (sizing/gain.sp). vd is where that output equals the settled current, which is where a proportional regulator alone would settle, and G is a central difference over %.0f mV either side of it." \
    [expr {1e3 * $sizing::gain_step}]] ""
lappend out "| corner | vd (mV) | G (uA/V) |"
lappend out "|---|---|---|"
foreach corner [dict keys $results] {
    set row [dict get $results $corner]
    lappend out [format "| %s | %+.1f | %.0f |" $corner [expr {1e3 * [dict get $row pair vd]}] [expr {1e6 * [dict get $row pair gain]}]]
}

lappend out "" "## Model against the benches" ""
lappend out "The steady bench kicks the motional arm once it has settled at tt and fits the recovery of the xi envelope in the same way as the model's kick." ""
if {$kick_error ne ""} {
    lappend out "The kick comparison could not be made: $kick_error. Run `[join $kick_command]` by hand once it runs, and regenerate this report."
} else {
    set bench_tau [dict get $kick_bench recovery_tau_us]
    set ratio [expr {[dict get $results tt loop kick] * 1e6 / $bench_tau}]
    lappend out "| corner | model kick_tau_us | bench recovery_tau_us | ratio |"
    lappend out "|---|---|---|---|"
    lappend out [format "| tt | %.4g | %.4g | %.3f |" [expr {1e6 * [dict get $results tt loop kick]}] $bench_tau $ratio]
    lappend out "" [format "The bench figure comes from `%s`, which settled at %.0f mV before the kick, against the %.0f mV at which the model is taken. The two time constants %s within %.0f%%." \
        [join $kick_command] [dict get $kick_bench amp_mv] [expr {1e3 * [dict get $tt amplitude]}] \
        [expr {abs($ratio - 1) <= $sizing::kick_tolerance ? "agree" : "do not agree"}] [expr {100 * $sizing::kick_tolerance}]]
}
if {$bench eq {}} {
    lappend out "" "The start-up waveform $bench_file is missing, so the model has not been compared with the start-up bench. Run `$bench_command` and regenerate this report."
} elseif {[dict exists $results tt loop]} {
    set model_tau [dict get $results tt loop kick]
    set ratio [expr {$model_tau / [dict get $bench tau]}]
    lappend out "" [format "The start-up bench at tt (`%s`) settles at %.0f mV. The xi envelope approaches that value with a time constant of %.1f us, fitted to ln(E_settled - E) over 1 us bins from %.1f to %.1f us after the trip, while the gap falls from %.1f%% to %.1f%% of the settled value. The model's kick time constant at tt is %.1f us, %.2f times the bench's." \
        $bench_command [expr {1e3 * [dict get $bench settled]}] [expr {1e6 * [dict get $bench tau]}] \
        [expr {1e6 * [dict get $bench from]}] [expr {1e6 * [dict get $bench to]}] \
        [expr {100 * [dict get $bench gap_from]}] [expr {100 * [dict get $bench gap_to]}] \
        [expr {1e6 * $model_tau}] $ratio]
    if {$ratio > 2 || $ratio < 0.5} {
        lappend out "The two disagree by more than a factor of two."
    } else {
        lappend out "The two agree within a factor of two."
    }
    if {abs([dict get $bench settled] / [dict get $tt amplitude] - 1) > 0.1} {
        lappend out [format "Note that the bench settles at %.0f mV, and the model is taken at the detector's balance of %.0f mV." \
            [expr {1e3 * [dict get $bench settled]}] [expr {1e3 * [dict get $tt amplitude]}]]
    }
    if {$bench_stale} {
        lappend out "Note that the waveform is older than the schematics, so it may come from an earlier schematic."
    }
}
set clipped {}
foreach corner [dict keys $results] {
    foreach state {on off} {
        set found [dict get [sizing::extras [dict get $results $corner $state]] clipped]
        foreach {name value} $found {
            lappend clipped [format "%s at %s, boost %s (%.2f fF or uS)" $name $corner $state [expr {1e15 * $value}]]
        }
    }
}
if {[llength $clipped]} {
    lappend out "" "These residuals of gm_core over its transconductor came out below zero and were set to zero: [join $clipped {; }]."
}

check_schematics $times
file mkdir [file join $sizing::root reports]
set handle [open [file join $sizing::root reports sizing.md] w]
puts $handle [join $out \n]
close $handle
puts "sizing: wrote reports/sizing.md"
if {[dict size $failures]} {
    puts stderr "sizing: the loop model failed at [join [dict keys $failures] {, }]"
    exit 1
}
