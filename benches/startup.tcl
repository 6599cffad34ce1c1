# Start-up bench driver

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl waveform.tcl]
source [file join $root tcl startup.tcl]

# Take the settle window from the loop model of the run's corner
set setup [bench::setup startup $argv]
set corner [dict get $setup corner]
set settle [dict create en_time 1e-6 period $bench::period average 2e-6 window [bench::settle_window $corner]]
puts stderr [format "startup: settle window %.6g us for corner %s" [expr {[dict get $settle window] * 1e6}] \
    [expr {$corner eq "" ? "(largest of all)" : $corner}]]

# Run from en rising until settled after the trip
dict set setup header [list {*}[dict get $setup header] {*}[startup::deck_lines $settle]]
puts stderr "startup: running $corner in [dict get $setup build]"
set folder [bench::run startup.sp $setup]

# Measure the envelope of xi
set rows [waveform::read [file join $folder startup.txt] 4]
set figures [startup::measure $rows [dict merge $settle [dict create trip_level [expr {[dict get $setup vdd] / 2.0}]]]]
startup::print $figures
