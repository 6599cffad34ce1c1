# Sizing math tests
package require tcltest 2
namespace import -force tcltest::*

namespace eval pierce_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests pierce]
    variable limits [file join $root signoff xo16m.limits.toml]
    variable pi [expr {acos(-1.0)}]
    variable w [expr {2 * acos(-1.0) * 16e6}]
}
source [file join $pierce_test::root tcl pierce.tcl]
file mkdir $pierce_test::scratch

# Round each part of a complex value for comparison
proc pierce_test::round {z} {
    return [lmap part $z {format %.10g $part}]
}

proc pierce_test::near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance * abs($expected)}
}

# Build the circuit of the architecture with 1 pF pads
proc pierce_test::circuit {c_xi c_xo args} {
    pierce::circuit c_xi $c_xi c_xo $c_xo c0 2e-12 c_pad 1e-12 c_pins 0.3e-12 {*}$args
}

# Find the largest rneg over gm by golden section on log(gm)
proc pierce_test::peak {circuit} {
    set low [expr {log(1e-4)}]
    set high [expr {log(1.0)}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set index 0} {$index < 100} {incr index} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        set at_left [dict get [pierce::yin [pierce::ideal [expr {exp($left)}]] $circuit] rneg]
        set at_right [dict get [pierce::yin [pierce::ideal [expr {exp($right)}]] $circuit] rneg]
        if {$at_left < $at_right} {
            set low $left
        } else {
            set high $right
        }
    }
    set gm [expr {exp(0.5 * ($low + $high))}]
    return [list $gm [dict get [pierce::yin [pierce::ideal $gm] $circuit] rneg]]
}

# Write a copy of the limits file with one line changed
proc pierce_test::copy {name number replacement} {
    variable limits
    variable scratch
    set handle [open $limits r]
    set lines [split [read $handle] "\n"]
    close $handle
    lset lines [expr {$number - 1}] $replacement
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
    return $path
}

# Return the number of the first line after start that matches pattern
proc pierce_test::line {pattern {start ""}} {
    variable limits
    set handle [open $limits r]
    set lines [split [read $handle] "\n"]
    close $handle
    set from 0
    if {$start ne ""} {
        set from [lsearch -regexp $lines $start]
    }
    return [expr {[lsearch -regexp -start $from $lines $pattern] + 1}]
}

# Complex numbers on worked values
test cx-make {make, re and im} -body {
    set z [cx::make 3 -4]
    list $z [cx::re $z] [cx::im $z] [cx::make 2.5]
} -result {{3.0 -4.0} 3.0 -4.0 {2.5 0.0}}

test cx-add-sub {add and sub} -body {
    list [cx::add {1 2} {3 -4}] [cx::sub {1 2} {3 -4}]
} -result {{4 -2} {-2 6}}

test cx-mul {(1+2j)(3-4j) = 11+2j} -body {
    cx::mul {1 2} {3 -4}
} -result {11 2}

test cx-div {division on both branches of the scaling} -body {
    list [pierce_test::round [cx::div {11 2} {3 -4}]] [pierce_test::round [cx::div {11 2} {1 2}]]
} -result {{1 2} {3 -4}}

test cx-neg-conj {neg and conj} -body {
    list [cx::neg {1.5 -2}] [cx::conj {1.5 -2}]
} -result {{-1.5 2} {1.5 2}}

test cx-abs-arg {abs and arg} -body {
    list [cx::abs {3 4}] [format %.10f [cx::arg {-1 0}]] [format %.10f [cx::arg {0 -2}]]
} -result {5.0 3.1415926536 -1.5707963268}

test cx-polar {polar is the inverse of abs and arg} -body {
    set z [cx::polar 2 [expr {$pierce_test::pi / 6}]]
    list [pierce_test::round $z] [format %.10g [cx::abs $z]] [format %.10g [cx::arg $z]]
} -result {{1.732050808 1} 2 0.5235987756}

test cx-fmt {fmt writes re and im with a j} -body {
    list [cx::fmt {1.5 -2}] [cx::fmt {0.25 3} 3]
} -result {1.5-2j 0.25+3j}

test cx-div-zero {division by zero fails} -body {
    cx::div {1 2} {0 0}
} -returnCodes error -result {complex division by zero: (1+2j) / (0+0j)}

test cx-not-complex {a value that is not two numbers fails} -body {
    cx::add {1 2} {3}
} -returnCodes error -result {not a complex number {re im}: '3'}

# Solver against the closed form
foreach gm {1e-3 5e-3 20e-3} {
    test pierce-closed-form-[expr {round($gm * 1e3)}]ms "yin agrees with the closed form at gm = $gm S" -body {
        set circuit [pierce_test::circuit 14.4e-12 14.4e-12]
        set rneg [dict get [pierce::yin [pierce::ideal $gm] $circuit] rneg]
        set closed [pierce::closed_form $gm 15.4e-12 15.4e-12 2.3e-12]
        puts [format "  gm %.0f mS: rneg %.2f ohm from yin, closed form %.2f ohm" [expr {$gm * 1e3}] $rneg $closed]
        list [expr {$closed < 0}] [pierce_test::near $rneg [expr {-$closed}] 1e-3]
    } -result {1 1}
}

test pierce-direct {yin agrees with nodal analysis with gds, Cgd and R_F} -body {
    set device {gm 5e-3 gds 50e-6 cgs 300e-15 cgd 60e-15 cdb 150e-15}
    set circuit [pierce_test::circuit 14.4e-12 14.4e-12 g_pins 5e-7]
    set two_port [pierce::yin $device $circuit]
    set direct [pierce::yin_direct $device $circuit]
    set difference [expr {[cx::abs [cx::sub [dict get $two_port yin] [dict get $direct yin]]] / [cx::abs [dict get $direct yin]]}]
    puts [format "  Yin %s S from the two-port, %s S by nodal analysis, rneg %.2f ohm" \
        [cx::fmt [dict get $two_port yin] 6] [cx::fmt [dict get $direct yin] 6] [dict get $two_port rneg]]
    list [expr {$difference < 1e-3}] [pierce_test::near [dict get $two_port rneg] [dict get $direct rneg] 1e-3]
} -result {1 1}

# Largest negative resistance over gm
test pierce-peak-series {peak rneg is 1/(2 w C3 (1 + C3/CL)) with CL the series combination} -body {
    set circuit [pierce_test::circuit 15e-12 15e-12]
    lassign [pierce_test::peak $circuit] gm rneg
    set c3 2.3e-12
    set expected [expr {1.0 / (2 * $pierce_test::w * $c3 * (1 + $c3 / 8e-12))}]
    set optimum [expr {$pierce_test::w * (16e-12 * 16e-12 + $c3 * 32e-12) / $c3}]
    puts [format "  series 8 pF, C3 2.3 pF: peak rneg %.1f ohm at gm %.2f mS, formula %.1f ohm at %.2f mS" \
        $rneg [expr {$gm * 1e3}] $expected [expr {$optimum * 1e3}]]
    list [pierce_test::near $rneg $expected 1e-3] [pierce_test::near $gm $optimum 1e-2]
} -result {1 1}

test pierce-peak-load {peak rneg at CL = 8 pF, the series combination plus the 0.3 pF stray} -body {
    set circuit [pierce_test::circuit 14.4e-12 14.4e-12]
    lassign [pierce_test::peak $circuit] gm rneg
    set c3 2.3e-12
    set expected [expr {1.0 / (2 * $pierce_test::w * $c3 * (1 + $c3 / 7.7e-12))}]
    puts [format "  CL 8 pF as series 7.7 pF and stray 0.3 pF, C3 2.3 pF: peak rneg %.1f ohm at gm %.2f mS, formula %.1f ohm" \
        $rneg [expr {$gm * 1e3}] $expected]
    pierce_test::near $rneg $expected 1e-3
} -result 1

# Crystal
test pierce-crystal-q {the locked crystal has Q = 22108 both ways} -body {
    set q [pierce::crystal_q [spec::crystal]]
    puts [format "  fs %.3f Hz, Q %.1f from C1, %.1f from L1" [dict get $q fs] [dict get $q q_c1] [dict get $q q_l1]]
    list [pierce_test::near [dict get $q q_c1] 22108 1e-3] [pierce_test::near [dict get $q q_l1] 22108 1e-3]
} -result {1 1}

# Split of C_XI against C_XO
test pierce-split-order {the split picks the largest rneg in any order} -body {
    set device [pierce::ideal 5e-3]
    set circuit [pierce_test::circuit 0 0]
    set ascending {}
    set shuffled {}
    for {set step 0} {$step < 221} {incr step} {
        lappend ascending [expr {(8.0 + 0.1 * $step) * 1e-12}]
        lappend shuffled [expr {(8.0 + 0.1 * (37 * $step % 221)) * 1e-12}]
    }
    set descending [lreverse $ascending]
    set picks {}
    foreach order [list $ascending $descending $shuffled] {
        lappend picks [dict get [pierce::split $device $circuit $order] best]
    }
    set largest [tcl::mathfunc::max {*}[lmap row [dict get [pierce::split $device $circuit $ascending] rows] {dict get $row rneg}]]
    set best [lindex $picks 0]
    puts [format "  gm 5 mS, CL 8 pF, pads 1 pF: best C_XI %.2f pF, C_XO %.2f pF, rneg %.1f ohm" \
        [expr {[dict get $best c_xi] * 1e12}] [expr {[dict get $best c_xo] * 1e12}] [dict get $best rneg]]
    list [expr {[lindex $picks 0] eq [lindex $picks 1] && [lindex $picks 1] eq [lindex $picks 2]}] \
        [expr {[dict get $best rneg] == $largest}] [format %.2f [expr {[dict get $best c_xi] * 1e12}]]
} -result {1 1 14.40}

test pierce-split-unequal {two unequal candidates give the same pick in both orders} -body {
    set device {gm 5e-3 gds 50e-6 cgs 300e-15 cgd 60e-15 cdb 150e-15}
    set circuit [pierce_test::circuit 0 0 g_pins 5e-7]
    set forward [dict get [pierce::split $device $circuit {12e-12 18e-12}] best c_xi]
    set backward [dict get [pierce::split $device $circuit {18e-12 12e-12}] best c_xi]
    list [expr {$forward * 1e12}] [expr {$backward * 1e12}]
} -result {12.0 12.0}

test pierce-split-tie {mirrored splits of equal rneg go to the smaller C_XI} -body {
    set device [pierce::ideal 5e-3]
    set circuit [pierce_test::circuit 0 0]
    set mirror [dict get [lindex [dict get [pierce::split $device $circuit {10e-12}] rows] 0] c_xo]
    list [expr {[dict get [pierce::split $device $circuit [list 10e-12 $mirror]] best c_xi] * 1e12}] \
        [expr {[dict get [pierce::split $device $circuit [list $mirror 10e-12]] best c_xi] * 1e12}]
} -result {10.0 10.0}

test pierce-split-too-small {a C_XI too small for the load fails} -body {
    pierce::split [pierce::ideal 5e-3] [pierce_test::circuit 0 0] {14e-12 6e-12}
} -returnCodes error -result {C_XI = 6e-12 F is too small for CL = 8.0e-12 F}

# Loop gain and loaded Q
test pierce-ql-ideal {Q_L of an ideal transconductance lies below the crystal Q} -body {
    set result [pierce::ql [pierce::ideal 5e-3] [pierce_test::circuit 14.4e-12 14.4e-12] [spec::crystal]]
    puts [format "  fosc %.3f Hz, |Sv| %.3f at %.6f deg, Q_L %.1f, Q_L/Q %.4f, step %.4f Hz in %.1f Hz" \
        [dict get $result fosc] [dict get $result sv_mag] [dict get $result sv_deg] [dict get $result ql] \
        [dict get $result ratio] [dict get $result step] [dict get $result bandwidth]]
    list [expr {[dict get $result ratio] > 0 && [dict get $result ratio] < 1}] \
        [expr {[dict get $result step] < [dict get $result bandwidth]}] \
        [expr {abs([dict get $result fosc] / 16e6 - 1) < 5e-6}]
} -result {1 1 1}

test pierce-ql-loaded {R_F and gds lower Q_L below the ideal stage's} -body {
    set crystal [spec::crystal]
    set ideal [pierce::ql [pierce::ideal 5e-3] [pierce_test::circuit 14.4e-12 14.4e-12] $crystal]
    set loaded [pierce::ql {gm 5e-3 gds 50e-6 cgs 300e-15 cgd 60e-15 cdb 150e-15} \
        [pierce_test::circuit 14.4e-12 14.4e-12 g_pins 5e-7] $crystal]
    puts [format "  Q_L/Q %.4f with gds 50 uS and R_F 2 MOhm, %.4f ideal" [dict get $loaded ratio] [dict get $ideal ratio]]
    expr {[dict get $loaded ratio] > 0 && [dict get $loaded ratio] < [dict get $ideal ratio]}
} -result 1

test pierce-ql-step-limit {a step just past 1/100 of the bandwidth fails} -body {
    set arguments [list [pierce::ideal 5e-3] [pierce_test::circuit 14.4e-12 14.4e-12] [spec::crystal]]
    set within [dict get [pierce::ql {*}$arguments -fraction 0.01] ratio]
    list [expr {$within > 0}] [catch {pierce::ql {*}$arguments -fraction 0.0101} message] $message
} -result {1 1 {the step must be more than 0 and at most 1/100 of the crystal's bandwidth, not 0.0101 of it}}

test pierce-loop-threshold {|Sv| is 1 where rneg equals R1} -body {
    set crystal [spec::crystal]
    set circuit [pierce_test::circuit 14.4e-12 14.4e-12]
    set fosc [dict get [pierce::ql [pierce::ideal 5e-3] $circuit $crystal] fosc]

    # Solve the closed form for the smaller gm that gives rneg = R1 at fosc
    set w [expr {2 * $pierce_test::pi * $fosc}]
    set r1 [dict get $crystal xtal_r1]
    lassign {15.4e-12 15.4e-12 2.3e-12} c1 c2 c3
    set cs [expr {$c1 * $c2 + $c3 * ($c1 + $c2)}]
    set root [expr {sqrt(($c1 * $c2) ** 2 - 4 * ($r1 * $c3 * $w * $cs) ** 2)}]
    set gm [expr {($c1 * $c2 - $root) / (2 * $r1 * $c3 * $c3)}]

    set sv [pierce::loop [pierce::ideal $gm] $circuit $crystal $fosc]
    puts [format "  rneg = R1 at gm %.4f mS, where |Sv| = %.5f" [expr {$gm * 1e3}] [cx::abs $sv]]
    pierce_test::near [cx::abs $sv] 1.0 1e-3
} -result 1

test pierce-loop-c0 {a crystal whose C0 differs from the circuit's fails} -body {
    pierce::loop [pierce::ideal 5e-3] [pierce_test::circuit 14.4e-12 14.4e-12] [dict replace [spec::crystal] xtal_c0 3e-12]
} -returnCodes error -match glob -result {the crystal's xtal_c0 = 3e-12 differs from the circuit's c0 = *}

test pierce-missing-key {a device without cgd fails} -body {
    pierce::yin {gm 5e-3 gds 0 cgs 0 cdb 0} [pierce_test::circuit 14.4e-12 14.4e-12]
} -returnCodes error -result {the device has no cgd}

# Specification reader
test spec-locked {the locked file reads} -body {
    set crystal [spec::crystal]
    set corners [spec::corners]
    set rneg [spec::limit rneg min]
    puts [format "  xtal_cl %s F, %d corners, rneg min %s ohm" [dict get $crystal xtal_cl] [llength $corners] $rneg]
    list [expr {[dict get $crystal xtal_cl] == 8e-12}] [llength $corners] $rneg \
        [dict get [lindex $corners 3] name] [dict get [lindex $corners 3] res] [dict get [lindex $corners 0] res]
} -result {1 7 750 ss_cold high typical}

test spec-rows {rows carry their fields with the optional ones filled in} -body {
    set rows [dict create]
    foreach row [spec::rows] {
        dict set rows [dict get $row name] $row
    }
    list [dict size $rows] [dict get $rows pd corners] [dict get $rows area cell] \
        [dict get $rows current_mc samples] [dict get $rows noise stretch] [dict get $rows duty min] [dict get $rows duty max] \
        [llength [dict get $rows rneg corners]]
} -result {13 tt {} 20 1 45 55 7}

test spec-no-limit {a limit that a row does not have fails} -body {
    spec::limit rneg max
} -returnCodes error -match glob -result {*: row rneg has no max}

test spec-unknown-corner {an unknown corner fails} -body {
    spec::crystal "" nokit
} -returnCodes error -match glob -result {*: no corner named nokit}

test spec-missing-file {a missing file fails} -body {
    spec::crystal [file join $pierce_test::scratch no_such.toml]
} -returnCodes error -match glob -result {cannot read the specification */no_such.toml: no such file}

test spec-missing-value {a corner without xtal_cl fails} -body {
    set number [pierce_test::line {^params} {name = "ss_cold"}]
    set path [pierce_test::copy no_cl.toml $number \
        {params = {xtal_r1 = 150.0, xtal_l1 = 3.299205e-2, xtal_c1 = 3.0e-15, xtal_c0 = 2.0e-12, trim_code = 15}}]
    list [catch {spec::crystal $path} message] [expr {$message eq "$path:$number: corner ss_cold has no xtal_cl in params"}]
} -result {1 1}

test spec-garbled-line {a line that is not key = value fails} -body {
    set number [pierce_test::line {^vdd} {name = "ss_hot"}]
    set path [pierce_test::copy garbled_line.toml $number {vdd 1.62}]
    list [catch {spec::corners $path} message] \
        [expr {$message eq "$path:$number: expected a comment, a \[\[name\]\] header or key = value, not 'vdd 1.62'"}]
} -result {1 1}

test spec-garbled-value {a value that does not parse fails} -body {
    set number [pierce_test::line {^temp} {name = "tt_hot"}]
    set path [pierce_test::copy garbled_value.toml $number {temp = 125C}]
    list [catch {spec::corners $path} message] \
        [expr {$message eq "$path:$number: value of temp: '125C' is not a string, number, boolean, array or inline table"}]
} -result {1 1}

test spec-unterminated {an unterminated string fails} -body {
    set number [pierce_test::line {^name = "tt"}]
    set path [pierce_test::copy unterminated.toml $number {name = "tt}]
    list [catch {spec::corners $path} message] [expr {$message eq "$path:$number: value of name: unterminated string"}]
} -result {1 1}

test spec-garbled-table {an inline table with a missing comma fails} -body {
    set number [pierce_test::line {^params} {name = "ff_cold"}]
    set path [pierce_test::copy garbled_table.toml $number {params = {xtal_r1 = 150.0 xtal_l1 = 3.299205e-2}}]
    list [catch {spec::corners $path} message] \
        [expr {$message eq "$path:$number: value of params: expected , or \} in an inline table"}]
} -result {1 1}

test spec-twice {a key given twice in a table fails} -body {
    set number [pierce_test::line {^temp} {name = "tt_cold"}]
    set path [pierce_test::copy twice.toml $number "temp = -40\ntemp = -45"]
    list [catch {spec::corners $path} message] \
        [expr {$message eq "$path:[expr {$number + 1}]: key temp is given twice in this \[\[corner\]\]"}]
} -result {1 1}

file delete -force $pierce_test::scratch
cleanupTests
