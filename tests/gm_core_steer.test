# gm_core supply steering by the pair
package require tcltest 2
namespace import -force tcltest::*

namespace eval gm_core_steer_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root tests cases gm_core_steer.sp]
    variable build [file join $root build ngspice]
    variable common_modes {0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10}
}
source [file join $gm_core_steer_test::root tcl corners.tcl]
source [file join $gm_core_steer_test::root tcl ngspice.tcl]
source [file join $gm_core_steer_test::root tcl steer.tcl]

# Run the deck, read its sweep and judge it
proc gm_core_steer_test::sweep {corner name {cm ""}} {
    variable deck
    variable build
    set header [corners::named $corner]
    if {$cm ne ""} {
        lappend header .control "set cm = $cm" .endc
    }
    set figures [ngspice::run $deck -name $name -header $header -build $build -figures {points cm_v}]

    # Check the run used the common mode asked for and wrote every point
    if {$cm ne "" && abs([dict get $figures cm_v] - $cm) > 1e-9} {
        error "run $name used cm = [dict get $figures cm_v] V, not $cm V"
    }
    set rows [steer::read_sweep [file join $build $name steer.txt]]
    if {[llength $rows] != [dict get $figures points]} {
        error "run $name printed points = [dict get $figures points] but wrote [llength $rows]"
    }
    return [steer::judge $rows]
}

# Steering at the two extreme corners
foreach corner {ss_cold ff_hot} {
    test gm_core_steer-$corner "supply falls as amp rises above ref at $corner" -body {
        puts "  running gm_core_steer.sp at $corner"
        set result [gm_core_steer_test::sweep $corner gm_core_steer_$corner]
        dict with result {
            puts [format "  %s: supply %.2f uA at vd = %+.2f V, %.2f uA at vd = %+.2f V" $corner \
                [expr {$largest * 1e6}] $vd_largest [expr {$least * 1e6}] $vd_least]
            puts [format "  %s: regulated output %.2f uA at the largest, least tail headroom %.1f mV" \
                $corner [expr {$i_reg_largest * 1e6}] [expr {$least_headroom * 1e3}]]
            puts "  $corner: $verdict, $reason"
        }
        dict get $result verdict
    } -result pass
}

# Common-mode range at ss_cold, printed for the detector design
test gm_core_steer-common-mode "tail saturated and pair steering at cm = 0.85 V, ss_cold" -body {
    set good {}
    foreach cm $gm_core_steer_test::common_modes {
        set result [gm_core_steer_test::sweep ss_cold gm_core_steer_ss_cold_cm$cm $cm]
        set ok [expr {[dict get $result verdict] eq "pass" && [dict get $result least_headroom] > 0}]
        dict set good $cm $ok
        puts [format "  cm %.2f V: fall %.2f uA of %.2f uA output, least tail headroom %+.1f mV, %s" $cm \
            [expr {[dict get $result fall] * 1e6}] [expr {[dict get $result i_reg_largest] * 1e6}] \
            [expr {[dict get $result least_headroom] * 1e3}] \
            [expr {$ok ? "ok" : "out: [dict get $result reason]"}]]
    }

    # Widen the range from 0.85 V while the neighbours hold
    if {![dict get $good 0.85]} {
        return "0.85 V fails"
    }
    set modes $gm_core_steer_test::common_modes
    set low [set high [lsearch -exact $modes 0.85]]
    while {$low > 0 && [dict get $good [lindex $modes [expr {$low - 1}]]]} {
        incr low -1
    }
    while {$high < [llength $modes] - 1 && [dict get $good [lindex $modes [expr {$high + 1}]]]} {
        incr high
    }
    set edges {}
    foreach index [list $low $high] limit [list 0 [expr {[llength $modes] - 1}]] {
        lappend edges [expr {$index == $limit ? " (end of the grid)" : ""}]
    }
    puts [format "  ss_cold common-mode range: %s V%s to %s V%s" \
        [lindex $modes $low] [lindex $edges 0] [lindex $modes $high] [lindex $edges 1]]
    return ok
} -result ok

cleanupTests
