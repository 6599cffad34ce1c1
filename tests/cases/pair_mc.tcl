# Pair offset Monte Carlo

package require math::statistics

set script [file normalize [info script]]
set root [file dirname [file dirname [file dirname $script]]]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl corners.tcl]

set deck [file join $root tests cases pair_offset.sp]
set netlist [file join $root build spice pair_test.spice]
set report [file join $root reports pair_offset.md]
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set samples 20
set parallel 4

# Return the header of one run: kit section, seed and the temperature of tt
proc header {section seed} {
    global models
    set lines [list ".lib [file join $models sky130.lib.spice] $section"]
    if {$seed ne {}} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get [corners::lookup tt] temp]"
    return $lines
}

# Run one sample and print its figures, when called as a child
if {[lindex $argv 0] eq "run"} {
    lassign $argv - name section seed
    set figures [ngspice::run $deck -name $name -header [header $section $seed] \
        -figures {vos_mv vtail_v itotal_ua}]
    puts "figures $name [dict get $figures vos_mv] [dict get $figures vtail_v] [dict get $figures itotal_ua]"
    exit 0
}

# Read a child's output, and count a child that ends without figures as failed
proc collect {pipe name} {
    global results running failures output
    if {[gets $pipe line] >= 0} {
        if {[regexp {^figures (\S+) (\S+) (\S+) (\S+)$} $line -> key vos vtail itotal] && $key eq $name} {
            dict set results $name [dict create vos $vos vtail $vtail itotal $itotal]
            puts [format "  %-24s offset %+.4f mV, tail node %.3f V" $name $vos $vtail]
        } else {
            dict append output $name "$line\n"
        }
        return
    }
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    if {$status || ![dict exists $results $name]} {
        lappend failures "$name: [string trim [expr {[dict exists $output $name] ? [dict get $output $name] : {no output}}]]"
    }
    incr running -1
    set ::wake 1
}

# Run jobs {name section seed} as children, at most parallel at a time
proc pool {jobs} {
    global script parallel running failures
    set running 0
    set failures {}
    while {[llength $jobs] || $running} {
        while {$running < $parallel && [llength $jobs]} {
            set jobs [lassign $jobs job]
            lassign $job name section seed
            set pipe [open |[list [info nameofexecutable] $script run $name $section $seed 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list collect $pipe $name]
            incr running
        }
        vwait ::wake
    }
    if {[llength $failures]} {
        error "pair offset runs failed:\n[join $failures \n]"
    }
}

# Look up the offset of a finished run
proc offset {name} {
    return [dict get $::results $name vos]
}

set results [dict create]
set output [dict create]

# Build the schematic that the bench includes
puts "building build/spice/pair_test.spice"
exec make -C $root build/spice/pair_test.spice >@ stdout 2>@ stderr

# Check the draw first with no mismatch, one seed twice and a second seed
puts "checking the sampling with 4 runs, $parallel at a time"
pool [list \
    {pair_offset_nominal tt {}} \
    {pair_offset_seed1 tt_mm 1} \
    {pair_offset_seed1_again tt_mm 1} \
    {pair_offset_seed2 tt_mm 2}]
set nominal [offset pair_offset_nominal]
if {abs($nominal) >= 0.1} {
    error "the offset without mismatch is $nominal mV, not below 0.1 mV"
}
if {[offset pair_offset_seed1] ne [offset pair_offset_seed1_again]} {
    error "seed 1 gave [offset pair_offset_seed1] mV and then [offset pair_offset_seed1_again] mV"
}
if {[offset pair_offset_seed1] eq [offset pair_offset_seed2]} {
    error "seeds 1 and 2 gave the same offset, [offset pair_offset_seed1] mV"
}
puts "sampling checks passed"

# Run the remaining seeds
puts "running seeds 3 to $samples, $parallel at a time"
set jobs {}
for {set seed 3} {$seed <= $samples} {incr seed} {
    lappend jobs [list pair_offset_seed$seed tt_mm $seed]
}
pool $jobs

# Gather the offsets and their statistics
set offsets {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    lappend offsets [offset pair_offset_seed$seed]
}
set mean [::math::statistics::mean $offsets]
set sigma [::math::statistics::stdev $offsets]

# Find a chi-square quantile by bisection
proc quantile {degrees probability} {
    set low 0.0
    set high [expr {10.0 * $degrees + 100}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::math::statistics::cdf-chisquare $degrees $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

# Bound sigma at 90% confidence from the chi-square law of its square
set degrees [expr {$samples - 1}]
set sigma_low [expr {$sigma * sqrt($degrees / [quantile $degrees 0.95])}]
set sigma_high [expr {$sigma * sqrt($degrees / [quantile $degrees 0.05])}]

# Read the size of one side from the netlist that was simulated
set channel [open $netlist]
set lines [split [read $channel] \n]
close $channel
set fingers 0
foreach line $lines {
    if {[string match XA* $line]} {
        incr fingers
        regexp {\mw=(\S+)} $line -> w
        regexp {\ml=(\S+)} $line -> l
    }
}
if {$fingers == 0} {
    error "no A device in $netlist"
}

# Read the kit's matching constant and the size factor of its threshold shift
set channel [open [file join $models continuous models_global.spice]]
set text [read $channel]
close $channel
if {![regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)} $text -> constant]} {
    error "no matching constant for nfet_01v8 in models_global.spice"
}
set channel [open [file join $models continuous models_fet.spice]]
set text [read $channel]
close $channel
set start [string first ".subckt  sky130_fd_pr__nfet_01v8  " $text]
if {$start < 0 || ![regexp -start $start -line {^\+\s*delvto\s*=\s*\{swx_vth\*(.*)\}\s*$} $text -> shape]} {
    error "no delvto expression for nfet_01v8 in models_fet.spice"
}
set factor [string map [list w $w l $l] $shape]
if {![regexp {^[-0-9.*/+() ]+$} $factor]} {
    error "the size factor \"$shape\" has more than w and l in it"
}
set factor [expr $factor]

# Read the bench's levels for the report
set channel [open $deck]
set text [read $channel]
close $channel
foreach name {vcm vdrain itail} {
    if {![regexp -line "^\\.param .*\\m$name=(\\S+)" $text -> level($name)]} {
        error "no $name in the .param line of $deck"
    }
}

# Estimate sigma from the pair's Pelgrom coefficient
set area [expr {$fingers * $w * $l}]
set coefficient [expr {sqrt(2.0) * $constant * 1e3 * $factor}]
set estimate [expr {$coefficient / sqrt($area)}]
set ratio [expr {$sigma / $estimate}]
puts [format "sigma %.3f mV (90%% bounds %.3f to %.3f), hand estimate %.3f mV, ratio %.2f" \
    $sigma $sigma_low $sigma_high $estimate $ratio]

# Write the report
set rows {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set entry [dict get $results pair_offset_seed$seed]
    lappend rows [format "| %d | %+.4f | %.3f |" $seed [dict get $entry vos] [dict get $entry vtail]]
}
set inside [expr {$estimate >= $sigma_low && $estimate <= $sigma_high ? "inside" : "outside"}]
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [string map [list \
    @SAMPLES@ $samples @PARALLEL@ $parallel @FINGERS@ $fingers @W@ $w @L@ $l \
    @WIDTH@ [format %g [expr {$fingers * $w}]] @AREA@ [format %g $area] \
    @NOMINAL@ [format %.2e $nominal] \
    @SEED1@ [format %+.6f [offset pair_offset_seed1]] @SEED2@ [format %+.6f [offset pair_offset_seed2]] \
    @ROWS@ [join $rows \n] \
    @MEAN@ [format %+.3f $mean] @SIGMA@ [format %.3f $sigma] \
    @LOW@ [format %.3f $sigma_low] @HIGH@ [format %.3f $sigma_high] \
    @CONSTANT@ [format %.3f [expr {$constant * 1e3}]] @FACTOR@ [format %.3f $factor] \
    @COEFFICIENT@ [format %.2f $coefficient] @ESTIMATE@ [format %.3f $estimate] \
    @RATIO@ [format %.2f $ratio] @INSIDE@ $inside @DEGREES@ $degrees \
    @TEMP@ [dict get [corners::lookup tt] temp] \
    @VCM@ $level(vcm) @VDRAIN@ $level(vdrain) @ITAIL@ [string map {u { u}} $level(itail)] \
    @ITOTAL@ [format %.2f [dict get $results pair_offset_seed1 itotal]] \
] {# Pair input offset over mismatch

This file is generated by `tclsh tests/cases/pair_mc.tcl` from the repository root. Do not edit it, run the command again.

The pair is the schematic of the pair_test cell (build/spice/pair_test.spice), nfet_01v8 in the pattern ABBA over BAAB, @FINGERS@ fingers of W = @W@ um and L = @L@ um a side (W = @WIDTH@ um, W L = @AREA@ um2). The bench tests/cases/pair_offset.sp feeds its tail from an ideal source of @ITAIL@A (@ITOTAL@ uA measured at zero input), holds both drains at @VDRAIN@ V and both gates at a common mode of @VCM@ V, and sweeps the differential input from -20 mV to +20 mV in 0.1 mV steps. The offset is the input V(ga) - V(gb) at which the two drain currents are equal.

Each sample runs at @TEMP@ C on the kit's `tt_mm` section of sky130.lib.spice with `.option seed=N`, N = 1 to @SAMPLES@, one ngspice thread a run and @PARALLEL@ runs at a time.

## Sampling checks

These ran before the samples, and the driver stops when one fails.

| check | result |
|---|---|
| offset with the plain `tt` section, no mismatch | @NOMINAL@ mV, below 0.1 mV |
| seed 1, run twice | @SEED1@ mV both times |
| seeds 1 and 2 | @SEED1@ mV and @SEED2@ mV, different |

## Offsets

| seed | offset (mV) | tail node (V) |
|---|---|---|
@ROWS@

| statistic | value |
|---|---|
| mean | @MEAN@ mV |
| sigma (n - 1) | @SIGMA@ mV |
| 90% bounds of sigma, chi-square with @DEGREES@ degrees of freedom | @LOW@ to @HIGH@ mV |

## Hand estimate

The kit's matching constant for the nfet_01v8 threshold is @CONSTANT@ mV um for one device (sw_mm_vth0_sky130_fd_pr__nfet_01v8 in models_global.spice), and the notes there give the mismatch between two devices as the constant times sqrt(2 / area). The model's delvto also scales the drawn shift by a size factor, which is @FACTOR@ at W = @W@ um and L = @L@ um. Every finger draws its own shift, so a side of @FINGERS@ fingers averages them over its whole area. The pair's coefficient is therefore A_VT = sqrt(2) x @CONSTANT@ x @FACTOR@ = @COEFFICIENT@ mV um, and sigma(Vos) = A_VT / sqrt(W L) = @ESTIMATE@ mV. The model varies the threshold only, so the offset is the threshold difference.

The Monte Carlo sigma is @RATIO@ times the hand estimate, and the estimate lies @INSIDE@ the 90% bounds of a @SAMPLES@-sample sigma.
}]
close $channel
puts "wrote $report"
