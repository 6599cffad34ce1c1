# Corner model headers

namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $corners::root tcl spec.tcl]

# Return the cards of one section of the kit's library, with whole paths
proc corners::section {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    regsub -all {[][\\.*+?(){}^$|]} $name {\\&} quoted
    if {![regexp -indices -line -- "^\\.lib\[ \t\]+$quoted\[ \t\]*\$" $text where]} {
        error "no section $name in $path"
    }
    set start [expr {[lindex $where 1] + 1}]
    set stop [string first "\n.endl" $text $start]
    if {$stop < 0} {
        error "section $name of $path has no .endl"
    }

    set folder [file dirname $path]
    set lines {}
    foreach line [split [string range $text $start $stop] "\n"] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        switch -glob -- $line {
            ".lib *" {
                lappend lines {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            ".include *" {
                lappend lines ".include [file join $folder [lindex $words 1]]"
            }
            ".*" {
                lappend lines [string trimright $line]
            }
        }
    }
    return $lines
}

# Return the model, temperature and supply lines of a corner
proc corners::header {process res cap temp vdd} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {![regexp {^[a-z]+$} $process]} {
        error "process must be a section name such as tt or ss, not '$process'"
    }
    foreach part {res cap} {
        if {[set $part] eq "typ"} {
            set $part typical
        }
        set value [set $part]
        if {$value ni {typical high low}} {
            error "$part must be typical, high or low, not '$value'"
        }
    }
    if {($res eq "typical") != ($cap eq "typical")} {
        error "the kit moves res and cap together, so give both as typical or both as high or low"
    }
    foreach {part value} [list temp $temp vdd $vdd] {
        if {![string is double -strict $value]} {
            error "$part must be a number, not '$value'"
        }
    }

    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [section $library $process]

    # Swap in the passive corner, which the kit pairs with typical devices only
    if {$res ne "typical"} {
        set map [list res_typical__cap_typical res_${res}__cap_${cap} res_nom res_$res cap_nom cap_$cap]
        set lines [lmap line $lines {string map $map $line}]
    }

    lappend lines ".temp $temp" ".param vdd=$vdd"
    return $lines
}

# Read one corner of the limits file as a dict
proc corners::lookup {name {path ""}} {
    foreach entry [spec::corners $path] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no corner $name in [spec::Path $path]"
}

# Return the header lines of a corner named in the limits file
proc corners::named {name {path ""}} {
    set entry [lookup $name $path]
    dict with entry {
        return [header $process $res $cap $temp $vdd]
    }
}
