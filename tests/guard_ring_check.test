# Guard-ring check tests

package require tcltest 2
namespace import -force tcltest::*

namespace eval grc_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build tests guard_ring_check]
    variable python python3
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    variable built [dict create]
}

# Build a case's GDS with Magic, once a run
#
# The old GDS is deleted first and the log is searched for a script error,
# so a case that no longer draws can never be checked from a stale file.
proc grc_test::build {case} {
    variable root
    variable folder
    variable built
    if {[dict exists $built $case]} {
        return [dict get $built $case]
    }
    file mkdir $folder
    set gds [file join $folder $case.gds]
    file delete -force $gds
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set command [list magic -dnull -noconsole -rcfile $magicrc [file join $root scripts build_cell.tcl]]
    array set ::env [list CELL $case SCRIPT [file join $root tests cases $case.tcl] OUT $gds]
    puts "  building $case with Magic"
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command < /dev/null 2>@1} log]
    cd $here
    unset ::env(CELL) ::env(SCRIPT) ::env(OUT)
    set channel [open [file join $folder $case.log] w]
    puts $channel $log
    close $channel
    if {$failed || [regexp -line {^Error.*$} $log problem] || ![file exists $gds]} {
        if {![info exists problem]} { set problem "no GDS written" }
        error "Magic could not build $case: $problem (log in $folder)"
    }
    dict set built $case $gds
    return $gds
}

# Run the check; returns its exit code and output lines
proc grc_test::check {args} {
    variable root
    variable python
    puts "  running guard_ring.py $args"
    set command [list $python [file join $root checks guard_ring.py] {*}$args]
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set code [lindex $status 2]
        set output [string trimright [regsub {child process exited abnormally$} $output {}]]
    }
    return [dict create code $code lines [split $output \n]]
}

# Sum up the exit code, the closing line and the unguarded devices by type
proc grc_test::summary {result} {
    set kinds [dict create]
    foreach line [dict get $result lines] {
        if {[regexp {^unguarded (\S+) at } $line -> kind]} {
            dict incr kinds $kind
        }
    }
    return [list [dict get $result code] [lindex [dict get $result lines] end] [lsort -stride 2 $kinds]]
}

# Collect the reasons given for one type of device, once each
proc grc_test::reasons {result kind} {
    set found {}
    foreach line [dict get $result lines] {
        if {[regexp "^unguarded $kind at \[^:\]*: (.*)$" $line -> reason]} {
            lappend found $reason
        }
    }
    return [lsort -unique $found]
}

# Build a case and check it
proc grc_test::case {case args} {
    return [check [build $case] {*}$args]
}


# Guarded devices

test grc-1.1 {closed rings of the right type pass} -body {
    grc_test::summary [grc_test::case grc_complete]
} -result {0 {guard rings: 8 devices, 0 unguarded} {}}

test grc-1.2 {a ring whose inner edge is 5 nm outside the diffusion passes} -body {
    grc_test::summary [grc_test::case grc_just_inside]
} -result {0 {guard rings: 4 devices, 0 unguarded} {}}

test grc-1.3 {a cell named on the command line is checked} -body {
    grc_test::summary [grc_test::case grc_complete grc_complete]
} -result {0 {guard rings: 8 devices, 0 unguarded} {}}


# Unguarded devices

test grc-2.1 {an NMOS row whose ring is deleted fails, and only it} -body {
    grc_test::summary [grc_test::case grc_no_ptap_ring]
} -result {1 {guard rings: 8 devices, 4 unguarded} {NMOS 4}}

test grc-2.2 {a PMOS row whose ring is deleted fails, and only it} -body {
    grc_test::summary [grc_test::case grc_no_ntap_ring]
} -result {1 {guard rings: 8 devices, 4 unguarded} {PMOS 4}}

test grc-2.3 {rings with a gap fail} -body {
    grc_test::summary [grc_test::case grc_gap]
} -result {1 {guard rings: 8 devices, 8 unguarded} {NMOS 4 PMOS 4}}

test grc-2.4 {rings whose sides meet only at a corner fail} -body {
    grc_test::summary [grc_test::case grc_corner]
} -result {1 {guard rings: 8 devices, 8 unguarded} {NMOS 4 PMOS 4}}

test grc-2.5 {rings of the wrong type fail, for an NMOS and for a PMOS} -body {
    set result [grc_test::case grc_wrong_type]
    list {*}[grc_test::summary $result] [grc_test::reasons $result NMOS] [grc_test::reasons $result PMOS]
} -result {1 {guard rings: 8 devices, 8 unguarded} {NMOS 4 PMOS 4} {{no closed p-tap ring around its diffusion, only an n-tap ring}} {{no closed n-tap ring around its diffusion, only a p-tap ring}}}

test grc-2.6 {a row whose diffusion is 5 nm outside its ring fails} -body {
    grc_test::summary [grc_test::case grc_just_outside]
} -result {1 {guard rings: 4 devices, 4 unguarded} {NMOS 4}}

test grc-2.7 {a PMOS row drawn without its nwell fails in a closed p-tap ring} -body {
    set result [grc_test::case grc_no_well]
    list {*}[grc_test::summary $result] [grc_test::reasons $result NMOS]
} -result {1 {guard rings: 8 devices, 4 unguarded} {NMOS 4} {{its gate lies outside an nwell but has no n implant}}}

test grc-2.8 {a gate across an nwell edge fails} -body {
    set result [grc_test::case grc_well_edge]
    list {*}[grc_test::summary $result] [grc_test::reasons $result MOS]
} -result {1 {guard rings: 4 devices, 3 unguarded} {MOS 1 PMOS 2} {{its gate crosses an nwell edge}}}

test grc-2.9 {each unguarded device is reported with its location in um, type and size} -body {
    set lines [lsearch -all -inline [dict get [grc_test::case grc_no_ptap_ring] lines] unguarded*]
    set placed 0
    foreach line $lines {
        if {![regexp {^unguarded NMOS at \(([-0-9.]+), ([-0-9.]+)\) um, W 1\.000 L 0\.500: } $line -> x y]} {
            error "line not in the expected form: $line"
        }
        # The row's diffusion spans x 0 to 3.45 um and y 0 to 1 um
        if {$x > 0 && $x < 3.45 && $y > 0 && $y < 1} { incr placed }
    }
    list [llength $lines] $placed
} -result {4 4}


# Inputs that must fail with exit code 2

test grc-3.1 {a missing file fails} -body {
    set result [grc_test::check [file join [temporaryDirectory] no_such.gds]]
    list [dict get $result code] [lindex [dict get $result lines] end]
} -match glob -result {2 {guard rings: no such file: *no_such.gds}}

test grc-3.2 {a garbled file fails} -body {
    set garbled [makeFile "this is not a GDS stream\n" garbled.gds]
    set result [grc_test::check $garbled]
    list [dict get $result code] [lindex [dict get $result lines] end]
} -match glob -result {2 {guard rings: not a GDS file: *garbled.gds}}

test grc-3.3 {an empty file fails} -body {
    set empty [makeFile "" empty.gds]
    dict get [grc_test::check $empty] code
} -result 2

test grc-3.4 {a GDS cut short fails} -body {
    set source [open [grc_test::build grc_complete] rb]
    set head [read $source 2000]
    close $source
    set cut [file join [temporaryDirectory] cut_short.gds]
    set channel [open $cut wb]
    puts -nonewline $channel $head
    close $channel
    set result [grc_test::check $cut]
    list [dict get $result code] [lindex [dict get $result lines] end]
} -cleanup {
    file delete [file join [temporaryDirectory] cut_short.gds]
} -match glob -result {2 {guard rings: cannot read *cut_short.gds*}}

test grc-3.5 {a missing cell fails} -body {
    set result [grc_test::check [grc_test::build grc_complete] no_such_cell]
    list [dict get $result code] [lindex [dict get $result lines] end]
} -match glob -result {2 {guard rings: no cell no_such_cell in *grc_complete.gds}}

test grc-3.6 {a cell with no MOS device fails} -body {
    set result [grc_test::case grc_no_device]
    list [dict get $result code] [lindex [dict get $result lines] end]
} -result {2 {guard rings: grc_no_device has no MOS device, so there is nothing to check}}

test grc-3.7 {a call with no file fails} -body {
    set result [grc_test::check]
    list [dict get $result code] [lindex [dict get $result lines] end]
} -result {2 {usage: guard_ring.py GDS [CELL]}}

cleanupTests
