# Start-up over mismatch and without the boost

source [file join [file dirname [file normalize [info script]]] startup_table.tcl]

namespace eval characterise {
    variable script [file normalize [info script]]
    variable root $startup_table::root
    variable config signoff/xo16m.toml
    variable fault no_boost
    variable fault_corner ss_cold
    variable fault_row startup_worst
    variable band {80 90}
}

# Read the seed of a signoff run from its header, which must switch mismatch on
proc characterise::seed {folder} {
    set path [file join $folder header.spice]
    if {![file isfile $path]} {
        error "no header.spice in $folder"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $text]} {
        error "$path does not switch mismatch on (MC_MM_SWITCH=1)"
    }
    if {![regexp -line {^\.option\s+seed\s*=\s*(\d+)\s*$} $text -> seed]} {
        error "$path sets no seed"
    }
    return $seed
}

# Read one run folder that signoff sim left: the seed, the start-up figures
# and the run time from the times of its files
proc characterise::sample {folder {mismatch 1}} {
    set result [dict create figures {} error "" seed "" seconds ""]
    if {![file isdirectory $folder]} {
        dict set result error "signoff left no run folder $folder"
        return $result
    }
    if {$mismatch && [catch {seed $folder} seed]} {
        dict set result error $seed
        return $result
    } elseif {$mismatch} {
        dict set result seed $seed
    }
    set log [file join $folder command.log]
    if {![file isfile $log]} {
        dict set result error "no command.log in $folder"
        return $result
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set result [dict merge $result [startup_table::startup_run $text]]
    if {[file isfile $log.cmd]} {
        dict set result seconds [expr {[file mtime $log] - [file mtime $log.cmd]}]
    }
    return $result
}

# Select the samples whose trip lies outside the band, and those with no trip
#
# samples is a flat list of name and run result. The result holds outside, a
# flat list of name and trip, and unknown, a list of names.
proc characterise::outside {samples {band {80 90}}} {
    lassign $band low high
    set outside {}
    set unknown {}
    foreach {name result} $samples {
        set trip [startup_table::figure $result amp_trip_pct]
        if {$trip eq ""} {
            lappend unknown $name
        } elseif {$trip < $low || $trip > $high} {
            lappend outside $name $trip
        }
    }
    return [dict create outside $outside unknown $unknown]
}

# Read the max of a [[spec]] row from a signoff configuration
proc characterise::limit {path row} {
    if {![file isfile $path]} {
        error "no configuration $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    # Collect each [[spec]] table's keys
    set tables {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [regexp {^\[\[\s*spec\s*\]\]} $line]
            if {$inside} {
                lappend tables [dict create]
            }
        } elseif {$inside && [regexp {^([A-Za-z_]\w*)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            lset tables end [dict replace [lindex $tables end] $key [string trim $value \"]]
        }
    }

    set found [lmap table $tables {
        if {![dict exists $table name] || [dict get $table name] ne $row} continue
        set table
    }]
    if {[llength $found] != 1} {
        error "$path holds [llength $found] \[\[spec\]\] rows named $row, not one"
    }
    set table [lindex $found 0]
    if {![dict exists $table max] || ![regexp $startup_table::number [dict get $table max]]} {
        error "row $row of $path has no numeric max"
    }
    return [scan [dict get $table max] %g]
}

# Copy the tree less its build into a folder, and plant a fault patch there
proc characterise::plant {patch folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    foreach entry [glob -directory $root -tails *] {
        if {$entry ne "build"} {
            file copy [file join $root $entry] [file join $folder $entry]
        }
    }
    if {[catch {exec patch -p1 -d $folder -i $patch 2>@1} message]} {
        error "patch -p1 of [file tail $patch] failed: $message"
    }
    if {[catch {exec make -C $folder build/spice/c_xi.spice build/spice/c_xo.spice 2>@1} message]} {
        error "make build/spice/c_xi.spice build/spice/c_xo.spice failed in the copy: $message"
    }
}

# Judge the fault run against its row's limit, giving caught, not caught or
# failed, and a paragraph that says why
proc characterise::fault_verdict {run limit} {
    variable fault_row
    variable fault_corner
    set row [format "The specification's %s row allows at most %g us of t_start_us at %s" $fault_row $limit $fault_corner]
    if {[dict get $run error] ne ""} {
        return [list failed "The fault run failed: [dict get $run error]. $row, and signoff's fault check counts\
            a run that fails as no catch, so the fault would not be caught."]
    }
    set figure [dict get $run figures t_start_us]
    set printed [lmap {name value} [dict get $run figures] {format "%s %.6g" $name $value}]
    set text "The run printed [join $printed {, }]."
    if {[dict exists $run figures tripped] && [dict get $run figures tripped] == 0} {
        append text " The latch never tripped, so t_start_us is the length of an untripped run."
    }
    if {$figure > $limit} {
        return [list caught "$text $row, so the row fails with the fault in place and the fault would be caught."]
    }
    return [list "not caught" "$text $row, so the row holds with the fault in place and the fault would not be caught."]
}

proc characterise::Cell {value format} {
    return [startup_table::Cell $value $format]
}

# Give the table rows of a list of runs
proc characterise::rows {runs} {
    set lines {}
    foreach {label result} $runs {
        set seconds [dict get $result seconds]
        set cells [list $label [expr {[dict get $result seed] eq "" ? "-" : [dict get $result seed]}] \
            [Cell [startup_table::figure $result amp_mv] %.1f] \
            [Cell [startup_table::figure $result amp_trip_pct] %.2f] \
            [Cell [startup_table::figure $result overshoot_pct] %.2f] \
            [Cell [startup_table::figure $result t_start_us] %.1f] \
            [expr {$seconds eq "" ? "-" : [format %.1f [expr {$seconds / 60.0}]]}] \
            [string map {| \\|} [dict get $result error]]]
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc characterise::main {arguments} {
    variable root
    variable config
    variable fault
    variable fault_corner
    variable fault_row
    variable band

    # Read the options
    set options [dict create -jobs 2 -samples 20 -corners {ss_cold ff_hot} -out [file join $root reports startup_mc.md]]
    if {[llength $arguments] % 2} {
        error "options come in pairs, not '$arguments'"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number from 1, not '$jobs'"
    }
    set samples [dict get $options -samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "-samples must be a whole number from 2 (signoff sim takes no single sample), not '$samples'"
    }
    set corners [dict get $options -corners]
    if {![llength $corners]} {
        error "-corners names no corner"
    }
    cd $root
    set build [file join $root build characterise]
    file mkdir $build
    set limit [limit $config $fault_row]

    # Plant the fault in a copy and run the start-up bench there
    set copy [file join $build $fault]
    set patch [file join $root tests faults $fault.patch]
    puts "characterise: planting $fault in $copy"
    flush stdout
    if {[catch {plant $patch $copy} message]} {
        set fault_run [dict create figures {} error $message seconds ""]
    } else {
        set command [list [info nameofexecutable] [file join $copy benches startup.tcl] -corner $fault_corner]
        set run [dict get [startup_table::run_all [list $fault $command [file join $build $fault.log]] 1] $fault]
        set fault_run [startup_table::require [startup_table::parse [dict get $run output] startup [dict get $run status]] t_start_us]
        dict set fault_run seconds [dict get $run seconds]
    }

    # Run the start-up bench over mismatch under signoff sim
    set out build/characterise/mc
    set sim [list signoff sim $config startup --corner [join $corners ,] --schematic --samples $samples -j $jobs --out $out]
    puts "characterise: [join $sim]"
    flush stdout
    set run [dict get [startup_table::run_all [list signoff $sim [file join $build signoff.log]] 1 1] signoff]
    set status [dict get $run status]
    if {$status ni {0 1}} {
        error "signoff sim ended with status $status, see [file join $build signoff.log]"
    }
    set sim_seconds [dict get $run seconds]

    # Read every run folder
    set failed 0
    set selection {}
    set sections {}
    foreach corner $corners {
        set runs [list nominal [sample [file join $out spec startup $corner] 0]]
        for {set index 1} {$index <= $samples} {incr index} {
            set result [sample [file join $out spec startup ${corner}_sample_$index]]
            lappend runs $index $result
            lappend selection "$corner sample $index (seed [expr {[dict get $result seed] eq "" ? "?" : [dict get $result seed]}])" $result
        }
        foreach {label result} $runs {
            if {[dict get $result error] ne ""} {
                incr failed
            }
        }
        lappend sections "## $corner" "" \
            "| sample | seed | settled amplitude at xi (mV) | trip (% of settled) | overshoot (%) | t_start (us) | run (min) | error |" \
            "|---|---|---|---|---|---|---|---|" {*}[rows $runs] ""
    }
    set chosen [outside $selection $band]

    # Write the report
    lassign $band low high
    set range [format "%g%% to %g%%" $low $high]
    set page [list "# Start-up over mismatch" ""]
    lappend page "This page is generated by `tclsh scripts/characterise.tcl[join [concat {""} $arguments] { }]`\
        (`make characterise` runs it with the defaults). Rerun the command instead of editing it by hand." ""
    lappend page "The start-up bench (benches/startup.tcl) ran on the xo16m schematic under\
        `[join $sim]`, which runs the bench once at each corner without mismatch (the row nominal)\
        and once for each sample with mismatch switched on at a fixed seed, the seed that the run's header gives.\
        The runs took [format %.0f $sim_seconds] s of wall time, one ngspice thread each and $jobs at a time,\
        and each run's header and output are in $out/spec/startup. The run time of a sample is taken from the times\
        of its files. The bench rejects a run whose trip lies outside $range of the settled amplitude or whose\
        overshoot exceeds 10%, so such a run prints no figures, and the table takes the trip or overshoot\
        from its error text." ""
    lappend page {*}$sections

    lappend page "## Trips outside $range" ""
    set outside [dict get $chosen outside]
    set unknown [dict get $chosen unknown]
    if {![llength $outside] && ![llength $unknown]} {
        lappend page "No sample's trip lies outside $range of its settled amplitude."
    } elseif {![llength $outside]} {
        lappend page "Of the samples whose trip is known, none lies outside $range of its settled amplitude."
    } else {
        lappend page "These samples trip outside $range of their settled amplitude:" ""
        foreach {name trip} $outside {
            lappend page [format "- %s: %.2f%%" $name $trip]
        }
    }
    if {[llength $unknown]} {
        lappend page "" "The trip is not known for [join $unknown {, }], whose runs failed before it was measured."
    }
    lappend page ""

    # Judge the fault against the row's limit
    lappend page "## Regulated branch alone" ""
    lappend page "tests/faults/$fault.patch, which removes gm_core's boost sink MK, was applied with patch -p1 to a copy of the tree\
        in build/characterise/$fault, `make build/spice/c_xi.spice build/spice/c_xo.spice` was run there, and then\
        `tclsh benches/startup.tcl -corner $fault_corner` in that copy, whose output is in build/characterise/$fault.log[expr {
        [dict get $fault_run seconds] eq "" ? "" : [format " (%.0f s of wall time)" [dict get $fault_run seconds]]}]."
    lassign [fault_verdict $fault_run $limit] verdict text
    if {$verdict eq "failed"} {
        incr failed
    }
    lappend page "" $text

    set handle [open [dict get $options -out] w]
    puts $handle [join $page \n]
    close $handle
    puts "characterise: wrote [dict get $options -out], $fault $verdict"
    puts [format "characterise: %d samples outside %s, %d with no trip" [expr {[llength $outside] / 2}] $range [llength $unknown]]
    if {$failed} {
        puts "characterise: $failed runs failed, see the error column"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [characterise::main $argv]
}
