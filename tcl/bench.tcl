# Bench driver helpers

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $bench::root sizing sizing.tcl]

# Read the driver's options
#
# -corner names a corner for a run outside sign-off, -step sets the largest
# time step and -trim the trim code in place of the corner's.
proc bench::options {arguments} {
    set options [dict create -corner "" -step 4e-9 -trim ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs, not '$arguments'"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set step [dict get $options -step]
    if {![string is double -strict $step] || $step <= 0 || $step > 1e-8} {
        error "-step must be a time step in seconds up to 10 ns, not '$step'"
    }
    set trim [dict get $options -trim]
    if {$trim ne "" && (![string is integer -strict $trim] || $trim < 0 || $trim > 15)} {
        error "-trim must be a code from 0 to 15, not '$trim'"
    }
    return $options
}

# Lines that follow the header: the largest step, and a trim code that
# overrides the corner's, since a later .param wins in ngspice
proc bench::extras {options} {
    set lines [list ".param max_step=[dict get $options -step]"]
    if {[dict get $options -trim] ne ""} {
        lappend lines ".param trim_code=[dict get $options -trim]"
    }
    return $lines
}

# Return the corner's header lines and the folder to run in
#
# Under sign-off the header and the cells come from SIGNOFF_HEADER and
# SIGNOFF_NETLIST and the run goes into SIGNOFF_DIR. Outside it, -corner names
# a corner of the limits file and the schematics are used.
proc bench::setup {name arguments} {
    variable root
    set options [options $arguments]
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists ::env($key)] || $::env($key) eq ""} {
                error "$key is not set"
            }
        }
        foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![file isfile $::env($key)]} {
                error "$key names no file: $::env($key)"
            }
        }
        set header [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" {*}[extras $options]]
        return [dict create header $header build $::env(SIGNOFF_DIR) vdd $::env(SIGNOFF_VDD) \
            corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]]
    }
    set corner [dict get $options -corner]
    if {$corner eq ""} {
        error "outside sign-off, give -corner NAME"
    }
    set entry [corners::lookup $corner]
    set suffix [expr {[dict get $options -trim] eq "" ? "" : "_code[dict get $options -trim]"}]
    if {[dict get $options -step] != 4e-9} {
        append suffix [format "_step%gns" [expr {1e9 * [dict get $options -step]}]]
    }
    set build [file join $root build benches ${name}_$corner$suffix]
    file mkdir $build
    return [dict create header [list {*}[sizing::header $corner] {*}[extras $options]] build $build \
        vdd [dict get $entry vdd] corner $corner]
}

# Run a bench deck in its own folder under the build folder and return that folder
proc bench::run {deck setup} {
    variable root
    ngspice::run [file join $root benches $deck] -name run -build [dict get $setup build] \
        -header [dict get $setup header] -figures points
    return [file join [dict get $setup build] run]
}
