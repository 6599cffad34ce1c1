# ngspice runner

namespace eval ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable failures {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {Unable to open}
        {^\s*Undefined parameter}
        {^\s*Too (few|many) parameters for subcircuit}
    }
}

# Run a deck in a new folder under build and return its name = value lines
proc ngspice::run {deck args} {
    variable root
    variable failures

    set options [dict create -name [file rootname [file tail $deck]] -header {} -figures {} \
        -build [file join $root build ngspice]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    set name [dict get $options -name]
    if {![regexp {^[\w.+-]+$} $name]} {
        error "run name '$name' must be letters, digits and _ . + -"
    }

    # Read the deck and make its own includes absolute
    set handle [open $deck r]
    set lines [split [read $handle] "\n"]
    close $handle
    set source [file dirname [file normalize $deck]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^(\.include|\.lib)\s+(["']?)([^\s"']+)\2(.*)$} $line -> card quote path rest]
                && [file pathtype $path] eq "relative"} {
            set line "$card [file join $source $path]$rest"
        }
        lappend body $line
    }

    # Write the deck, the header and the start-up file into a fresh folder
    set folder [file join [dict get $options -build] $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join [list [lindex $lines 0] {*}[dict get $options -header] {*}$body] "\n"]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $handle

    # Run in the folder, so ngspice finds its own start-up file there
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp >& run.log} message]
    } finally {
        cd $here
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle

    # Reject a failed run before reading any figure
    set bad {}
    foreach line [split $text "\n"] {
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                lappend bad [string trim $line]
                break
            }
        }
    }
    if {[llength $bad]} {
        error "ngspice run $name failed ($log): [join [lrange $bad 0 4] {; }]"
    }
    if {$status} {
        error "ngspice run $name failed ($log): [lindex [split $message "\n"] 0]"
    }

    # Collect every name = value line, less the plot prefix that print may add
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key [dict get $options -figures] {
        if {![dict exists $figures $key]} {
            error "ngspice run $name printed no $key ($log)"
        }
    }
    return $figures
}
