# Start-up table at every corner

namespace eval startup_table {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Figures that the start-up bench states in its error text when it rejects a run
    variable stated {
        amp_trip_pct {the trip came at (\S+)% of the settled amplitude}
        overshoot_pct {overshot the settled amplitude by (\S+)%}
    }
    variable startup_figures {t_start_us amp_mv amp_trip_pct overshoot_pct i_boost_ua}

    # Bands of the judgement under the table
    variable balance_band 3.0
    variable trip_band {80 90}
    variable overshoot_limit 10.0

    variable running 0
    variable results {}
}
source [file join $startup_table::root tcl spec.tcl]

# Read the output of a bench run
#
# The output holds progress lines that begin with the run's prefix and a colon,
# name = number lines and, when the run fails, Tcl's error text and its trace.
# status is the exit status, or "" where it is not known.
proc startup_table::parse {text prefix {status ""}} {
    variable number
    set figures [dict create]
    set message {}
    set garbled ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s+(while executing|invoked from within)} $line]} {
            break
        }
        if {[string trim $line] eq "" || [string match "$prefix: *" $line]} {
            continue
        }
        if {![llength $message] && [regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> name value]} {
            if {![regexp $number $value] || abs([scan $value %g]) > 1e300} {
                if {$garbled eq ""} {
                    set garbled "garbled figure line '[string trim $line]'"
                }
            } elseif {[dict exists $figures $name]} {
                if {$garbled eq ""} {
                    set garbled "$name printed twice"
                }
            } else {
                dict set figures $name [scan $value %g]
            }
            continue
        }
        lappend message [string trim $line]
    }

    # Take the first reason the run failed
    set error ""
    if {[llength $message]} {
        set error [join $message " "]
    } elseif {$garbled ne ""} {
        set error $garbled
    } elseif {$status ne "" && $status ne "0"} {
        set error "exited with status $status and printed no error text"
    }
    return [dict create figures $figures error $error]
}

# Mark a run that printed without error but lacks a figure as failed
proc startup_table::require {result names} {
    if {[dict get $result error] ne ""} {
        return $result
    }
    set missing [lmap name $names {
        if {[dict exists $result figures $name]} continue
        set name
    }]
    if {[llength $missing]} {
        dict set result error "printed no [join $missing {, }]"
    }
    return $result
}

# Read a start-up bench run, which must have tripped and printed every figure
proc startup_table::startup_run {text {status ""}} {
    variable startup_figures
    set result [parse $text startup $status]
    if {[dict get $result error] eq "" && [dict exists $result figures tripped]
            && [dict get $result figures tripped] == 0} {
        set stop [expr {[dict exists $result figures t_start_us] ? [dict get $result figures t_start_us] : "?"}]
        dict set result error "tripped never rose, and the run stopped untripped at $stop us"
    }
    return [require $result $startup_figures]
}

# Give a figure that the run printed, or else the one its error text states
proc startup_table::figure {result name} {
    variable stated
    variable number
    if {[dict exists $result figures $name]} {
        return [dict get $result figures $name]
    }
    if {[dict exists $stated $name]
            && [regexp -- [dict get $stated $name] [dict get $result error] -> value]
            && [regexp $number $value]} {
        return [scan $value %g]
    }
    return ""
}

# Run commands a few at a time, each with its output in a log of its own
#
# jobs is a flat list of key, command and log. The result maps each key to its
# exit status, its output and its wall time in seconds.
proc startup_table::run_all {jobs width {echo 0}} {
    variable running
    variable results
    set results [dict create]
    set running 0
    set pending $jobs
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $width} {
            set pending [lassign $pending key command log]
            Start $key $command $log $echo
        }
        if {$running} {
            vwait ::startup_table::running
        }
    }
    return $results
}

proc startup_table::Start {key command log echo} {
    variable running
    variable results
    file mkdir [file dirname $log]
    set handle [open $log w]
    dict set results $key [dict create status "" output "" seconds 0 begin [clock milliseconds]]
    if {[catch {open |[list {*}$command 2>@1] r} channel]} {
        puts $handle $channel
        close $handle
        dict set results $key status "not started"
        dict set results $key output $channel
        puts "$key: could not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list startup_table::Read $key $channel $handle $echo]
    incr running
    puts "$key: started"
    flush stdout
}

proc startup_table::Read {key channel handle echo} {
    variable running
    variable results
    set chunk [read $channel]
    puts -nonewline $handle $chunk
    flush $handle
    if {$echo} {
        puts -nonewline $chunk
        flush stdout
    }
    set output [dict get $results $key output]
    dict set results $key output $output$chunk
    if {![eof $channel]} {
        return
    }

    # Take the exit status as the pipe closes
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default { set status "unknown ($message)" }
        }
    }
    close $handle
    set seconds [expr {([clock milliseconds] - [dict get $results $key begin]) / 1000.0}]
    dict set results $key status $status
    dict set results $key seconds $seconds
    puts [format "%s: finished in %.0f s, status %s" $key $seconds $status]
    flush stdout
    incr running -1
}

# Judge each corner's settled amplitude, trip and overshoot, naming every
# corner outside its band or without the figure
#
# rows maps each corner to its ratio (settled over balance, %), trip and
# overshoot, each "" where it is not known.
proc startup_table::judge {rows} {
    variable balance_band
    variable trip_band
    variable overshoot_limit
    if {![dict size $rows]} {
        error "no corner to judge"
    }
    lassign $trip_band low high
    set band [format "%g%% to %g%%" $low $high]
    set checks [list \
        ratio "The settled amplitude" \
            "lies within [format %g $balance_band]% of the detector's balance" \
            "lies further than [format %g $balance_band]% from the detector's balance" \
            {abs($value - 100) <= $balance_band} "of the balance" \
        trip "The trip" "lies within $band of the settled amplitude" "lies outside $band of the settled amplitude" \
            {$value >= $low && $value <= $high} "" \
        overshoot "The overshoot" "is at most [format %g $overshoot_limit]%" "exceeds [format %g $overshoot_limit]%" \
            {$value <= $overshoot_limit} ""]
    set sentences {}
    foreach {key subject holds fails test unit} $checks {
        set outside {}
        set unknown {}
        dict for {corner row} $rows {
            set value [dict get $row $key]
            if {$value eq ""} {
                lappend unknown $corner
            } elseif {![expr $test]} {
                lappend outside [format "%s (%.2f%%%s)" $corner $value [expr {$unit eq "" ? "" : " $unit"}]]
            }
        }
        if {![llength $outside] && ![llength $unknown]} {
            lappend sentences "$subject $holds at every corner in the table."
            continue
        }
        set sentence {}
        if {[llength $outside]} {
            lappend sentence "$subject $fails at [join $outside {, }]."
        }
        if {[llength $unknown]} {
            set which [expr {[llength $outside] ? "It" : $subject}]
            lappend sentence "$which is not known at [join $unknown {, }], where a run failed."
        }
        lappend sentences [join $sentence " "]
    }
    return $sentences
}

# Read a detector ramp and a steady bench run
proc startup_table::ramp_run {text {status ""}} {
    return [require [parse $text detector_ramp $status] a_bal_mv]
}

proc startup_table::steady_run {text {status ""}} {
    return [require [parse $text steady $status] i_supply_ua]
}

# Run the detector ramp at one corner and print its figures
proc startup_table::ramp {corner} {
    variable root
    uplevel #0 [list source [file join $root sizing sizing.tcl]]
    puts stderr "detector_ramp: running $corner"
    set figures [ngspice::run [file join $root tests cases detector_ramp.sp] -name ramp_$corner \
        -build [file join $root build benches table] -header [sizing::header $corner] \
        -figures {a_trip_mv a_bal_mv}]
    foreach name {a_trip_mv a_bal_mv} {
        puts "$name = [dict get $figures $name]"
    }
}

proc startup_table::Cell {value format} {
    if {$value eq ""} {
        return "-"
    }
    return [format $format $value]
}

proc startup_table::main {arguments} {
    variable root
    variable script

    # Read the options
    set options [dict create -jobs 2 -trim "" -step 4e-9 -corners "" -out [file join $root reports startup.md] -ramp ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs, not '$arguments'"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    if {[dict get $options -ramp] ne ""} {
        ramp [dict get $options -ramp]
        return 0
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number from 1, not '$jobs'"
    }
    set corners [lmap entry [spec::corners] {dict get $entry name}]
    if {[dict get $options -corners] ne ""} {
        set corners [dict get $options -corners]
    }
    set extra [list -step [dict get $options -step]]
    if {[dict get $options -trim] ne ""} {
        lappend extra -trim [dict get $options -trim]
    }

    # Queue the long benches first and the detector ramps last
    set tclsh [info nameofexecutable]
    set logs [file join $root build benches table]
    set queue {}
    foreach corner $corners {
        lappend queue "$corner startup" [list $tclsh [file join $root benches startup.tcl] -corner $corner {*}$extra] \
            [file join $logs ${corner}_startup.log]
        lappend queue "$corner steady" [list $tclsh [file join $root benches steady.tcl] -corner $corner {*}$extra] \
            [file join $logs ${corner}_steady.log]
    }
    foreach corner $corners {
        lappend queue "$corner ramp" [list $tclsh $script -ramp $corner] [file join $logs ${corner}_ramp.log]
    }
    set begin [clock seconds]
    set results [run_all $queue $jobs]
    set wall [expr {[clock seconds] - $begin}]

    # Read each corner's figures
    set rows [dict create]
    set lines {}
    set failed 0
    foreach corner $corners {
        set runs [dict create]
        foreach kind {ramp startup steady} {
            set run [dict get $results "$corner $kind"]
            dict set runs $kind [${kind}_run [dict get $run output] [dict get $run status]]
        }
        set balance [figure [dict get $runs ramp] a_bal_mv]
        set amplitude [figure [dict get $runs startup] amp_mv]
        set ratio [expr {$balance ne "" && $amplitude ne "" && $balance > 0 ? 100.0 * $amplitude / $balance : ""}]
        set trip [figure [dict get $runs startup] amp_trip_pct]
        set overshoot [figure [dict get $runs startup] overshoot_pct]
        dict set rows $corner [dict create ratio $ratio trip $trip overshoot $overshoot]

        # Note each failed run by its error text
        set notes {}
        foreach {kind label} {ramp "detector ramp" startup "start-up" steady "steady"} {
            set error [dict get $runs $kind error]
            if {$error ne ""} {
                lappend notes "$label: [string trimright $error .]."
                incr failed
            }
        }
        set cells [list $corner [Cell $balance %.1f] [Cell $amplitude %.1f] [Cell $ratio %.2f] [Cell $trip %.2f] \
            [Cell $overshoot %.2f] [Cell [figure [dict get $runs startup] t_start_us] %.1f] \
            [Cell [figure [dict get $runs startup] i_boost_ua] %.1f] \
            [Cell [figure [dict get $runs steady] i_supply_ua] %.1f] [string map {| \\|} [join $notes { }]]]
        lappend lines "| [join $cells { | }] |"
    }

    # Write the page
    set code [expr {[dict get $options -trim] eq "" ? "15 (the specification's)" : [dict get $options -trim]}]
    set step [format %g [expr {1e9 * [dict get $options -step]}]]
    set out [list "# Start-up at every corner" ""]
    lappend out "This page is generated by `tclsh scripts/startup_table.tcl[join [concat {""} $arguments] { }]`.\
        Rerun the command instead of editing it by hand. At each corner it runs three things, one ngspice thread each\
        and $jobs at a time: the detector ramp (tests/cases/detector_ramp.sp with the corner's header), whose a_bal_mv\
        is the detector's balance, and the start-up and steady benches (benches/startup.tcl and benches/steady.tcl)\
        on the xo16m schematic at trim code $code and a largest step of $step ns.\
        The runs took $wall s of wall time, and their output is in build/benches/table." ""
    lappend out "The start-up bench itself rejects a run whose trip lies outside 80% to 90% of the settled amplitude\
        or whose overshoot exceeds 10%. Such a run prints no figures, so the table takes the trip or overshoot\
        from its error text, and the note column holds the error text of every failed run." ""
    lappend out "| corner | balance (mV) | settled amplitude at xi (mV) | settled / balance (%) | trip (% of settled) |\
        overshoot (%) | t_start (us) | start-up supply (uA) | settled supply (uA) | note |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|"
    lappend out {*}$lines ""
    lappend out [join [judge $rows] " "]
    set handle [open [dict get $options -out] w]
    puts $handle [join $out \n]
    close $handle
    puts "startup table: wrote [dict get $options -out] after $wall s"
    if {$failed} {
        puts "startup table: $failed runs failed, see the note column"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [startup_table::main $argv]
}
