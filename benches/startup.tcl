# Start-up bench driver

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
source [file join $root tcl waveform.tcl]
source [file join $root tcl startup.tcl]

# Run from en rising until settled after the trip
set setup [bench::setup startup $argv]
puts stderr "startup: running [dict get $setup corner] in [dict get $setup build]"
set folder [bench::run startup.sp $setup]

# Measure the envelope of xi
set rows [waveform::read [file join $folder startup.txt] 4]
set figures [startup::measure $rows [dict create en_time 1e-6 window 150e-6 trip_level [expr {[dict get $setup vdd] / 2.0}]]]
startup::print $figures
