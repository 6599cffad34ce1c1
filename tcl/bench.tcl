# Bench driver helpers

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 62.5e-9

    # Loop model written by sizing/run.tcl
    variable loop_model [file join $root reports loop_model.txt]
    variable loop_columns {corner crossover_per_s phase_margin_deg slowest_tau_us c_i_pf kick_tau_us}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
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

# Give the settle window of a corner in seconds
#
# The window is three times the loop model's slowest closed-loop time constant,
# rounded up to whole cycles. A run that names no corner takes the largest over
# every corner of the limits file.
proc bench::settle_window {corner} {
    variable period
    variable loop_model
    set rows [LoopModel]
    if {$corner eq ""} {
        set missing [lmap entry [spec::corners] {
            set name [dict get $entry name]
            if {[dict exists $rows $name]} continue
            set name
        }]
        if {[llength $missing]} {
            error "$loop_model has no row for [join $missing {, }], so the largest time constant is not known"
        }
        set tau [tcl::mathfunc::max {*}[lmap {name row} $rows {dict get $row slowest_tau_us}]]
    } else {
        set tau [Figure $rows $corner slowest_tau_us]
    }

    # Round up, ignoring the rounding noise of a whole number of cycles
    set cycles [expr {int(ceil(3e-6 * $tau / $period - 1e-6))}]
    return [expr {$cycles * $period}]
}

# Give one column of a corner's row of the loop model
proc bench::loop_figure {corner column} {
    return [Figure [LoopModel] $corner $column]
}

proc bench::Figure {rows corner column} {
    variable loop_model
    variable loop_columns
    set columns [lrange $loop_columns 1 end]
    if {$column ni $columns} {
        error "the loop model has no column $column, expected one of [join $columns {, }]"
    }
    if {$corner eq ""} {
        error "name a corner to read $column from the loop model"
    }
    if {![dict exists $rows $corner]} {
        error "$loop_model has no row for corner $corner"
    }
    return [dict get $rows $corner $column]
}

# Read the loop model into a dict of rows by corner
proc bench::LoopModel {} {
    variable loop_model
    variable loop_columns
    variable number
    set path $loop_model
    if {![file isfile $path]} {
        error "no loop model $path; sizing/run.tcl writes it"
    }
    set handle [open $path r]
    try {
        set lines [split [read $handle] "\n"]
    } finally {
        close $handle
    }
    set known [lmap entry [spec::corners] {dict get $entry name}]

    # Check the header, then every row
    set rows [dict create]
    set header 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        if {!$header} {
            if {[join $words] ne [join $loop_columns]} {
                error "$path:$line_number: the header must be '[join $loop_columns]', not '$text'"
            }
            set header 1
            continue
        }
        if {[llength $words] != [llength $loop_columns]} {
            error "$path:$line_number: expected [llength $loop_columns] fields, found [llength $words] in '$text'"
        }
        set corner [lindex $words 0]
        if {$corner ni $known} {
            error "$path:$line_number: $corner is not a corner of the limits file"
        }
        if {[dict exists $rows $corner]} {
            error "$path:$line_number: corner $corner appears twice"
        }
        set row [dict create]
        foreach column [lrange $loop_columns 1 end] word [lrange $words 1 end] {
            if {![regexp $number $word] || abs([scan $word %g]) > 1e300} {
                error "$path:$line_number: $column '$word' is not a number in '$text'"
            }
            set value [scan $word %g]
            if {$value <= 0} {
                error "$path:$line_number: $column must be above zero, not $word"
            }
            dict set row $column $value
        }
        dict set rows $corner $row
    }
    if {!$header} {
        error "$path holds no header"
    }
    return $rows
}
