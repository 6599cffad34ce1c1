# Power-down hand sum against the testbench
package require tcltest 2
namespace import -force tcltest::*

namespace eval pd_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results [dict create]

    # Two cells under xo16m, with a continued line
    variable cells_text {* small cells
.subckt xo16m a vdd vss
Xleaf a vdd vss leaf
XR a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends xo16m

.subckt leaf a vdd vss
XMP a vss vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
XMN a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends leaf
}

    # A deck with one figure for XMP and one stack of both devices
    variable deck_text {Small leakage figures
.subckt pfet_2_0p15 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends pfet_2_0p15
.subckt stack_leaf supply vss
XMP mid supply supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN mid vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends stack_leaf
Vleaf stack_leaf 0 1.8
}

    variable paths {{node {a high} devices {{leaf XMP pfet 2 0.15}}}}
    variable quiet {{leaf {XMN} {on}}}
    variable resistors {{xo16m XR {both ends low}}}
    variable stack {{node {a} stack stack_leaf blocking {XMP} devices {{leaf XMP pfet 2 0.15} {leaf XMN nfet 1 0.5}}}}
}
source [file join $pd_test::root sizing sizing.tcl]
source [file join $pd_test::root tcl pd_hand.tcl]

# Parse a copy of the small cells with one change
proc pd_test::cells {{from ""} {to ""}} {
    variable cells_text
    set text $cells_text
    if {$from ne ""} {
        set text [string map [list $from $to] $text]
    }
    return [pd::parse $text]
}

proc pd_test::check {args} {
    variable paths
    variable quiet
    variable resistors
    set problems [pd::check [cells {*}$args] $paths $quiet $resistors]
    foreach problem $problems {
        puts "  $problem"
    }
    return $problems
}

# Leakage figures for the small rows
proc pd_test::figures {args} {
    return [dict merge {supply_vds_v 1.8 pfet_2_0p15_pa 424.6 stack_leaf_pa 6.8 stack_leaf_vds_v 1.66} $args]
}

proc pd_test::row {node total} {
    return [dict create node $node total $total]
}

# Parse the netlists
test pd-parse-devices "the small cells give their devices and shapes" -body {
    pd::devices [pd_test::cells]
} -result {{xo16m XR res 0.35 10} {leaf XMP pfet 2 0.15} {leaf XMN nfet 1 0.5}}
test pd-parse-garbled-parameter "a parameter with no value is an error" -body {
    pd_test::cells "l=0.5" "l="
} -returnCodes error -result {line 10: cannot read the parameter 'l='}
test pd-parse-spaced-parameter "a parameter split by spaces is an error" -body {
    pd_test::cells "w=1 l=0.5" "w = 1 l=0.5"
} -returnCodes error -result {line 10: cannot read the parameter '='}
test pd-parse-unknown-line "a line that is no subcircuit call is an error" -body {
    pd_test::cells "XC a vss" "M1 a b c d nmos\nXC a vss"
} -returnCodes error -result {line 11: cannot read 'M1 a b c d nmos'}
test pd-parse-outside "a device outside any subcircuit is an error" -body {
    pd_test::cells ".subckt leaf" "XMQ a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.subckt leaf"
} -returnCodes error -result {line 7: 'XMQ a b c d sky130_fd_pr__nfet_01v8 w=1 l=1' is outside any subcircuit}
test pd-parse-no-ends "a subcircuit with no .ends is an error" -body {
    pd_test::cells ".ends leaf" ""
} -returnCodes error -result {leaf has no .ends}
test pd-parse-wrong-ends "an .ends that names another cell is an error" -body {
    pd_test::cells ".ends leaf" ".ends xo16m"
} -returnCodes error -result {line 12: .ends xo16m closes leaf}
test pd-parse-lone-continuation "a continuation with nothing before it is an error" -body {
    pd::parse "+ l=1\n.subckt a x\n.ends a"
} -returnCodes error -result {line 1: continuation with no line before it}
test pd-parse-twice "an instance named twice in one cell is an error" -body {
    pd_test::cells "XMN a vdd" "XMP a vdd"
} -returnCodes error -result {line 10: XMP appears twice in leaf}
test pd-parse-deck "a deck's title and top-level lines are passed over" -body {
    dict keys [pd::parse $pd_test::deck_text skip]
} -result {pfet_2_0p15 stack_leaf}
test pd-devices-no-length "a MOS device with no length is an error" -body {
    pd::devices [pd_test::cells "w=1 l=0.5" "w=1"]
} -returnCodes error -result {leaf XMN: no l}
test pd-devices-garbled-width "a width that is no number is an error" -body {
    pd::devices [pd_test::cells "w=1 l=0.5" "w=1u0 l=0.5"]
} -returnCodes error -result {leaf XMN: w is '1u0', not a number}
test pd-devices-unknown-model "an unknown model is an error" -body {
    pd::devices [pd_test::cells "sky130_fd_pr__nfet_01v8 w=1" "sky130_fd_pr__nfet_05v0 w=1"]
} -returnCodes error -result {leaf XMN: unknown model sky130_fd_pr__nfet_05v0}
test pd-devices-node-count "a MOS device with three nodes is an error" -body {
    pd::devices [pd_test::cells "XMN a vdd vss vss" "XMN a vdd vss"]
} -returnCodes error -result {leaf XMN: sky130_fd_pr__nfet_01v8 takes 4 nodes, not 3}

# Check the rows against the netlists
test pd-check-complete "rows that name every device as drawn have no problem" -body {
    pd_test::check
} -result {}
test pd-check-shape "a row with another width than the netlist is a problem" -body {
    pd_test::check "w=2\n+ l=0.15" "w=3\n+ l=0.15"
} -result {{leaf XMP is pfet 3/0.15 in the netlists but pfet 2/0.15 in the row for a high}}
test pd-check-length "a row with another length than the netlist is a problem" -body {
    pd_test::check "+ l=0.15" "+ l=0.18"
} -result {{leaf XMP is pfet 2/0.18 in the netlists but pfet 2/0.15 in the row for a high}}
test pd-check-missing "a row that names a device not in the netlist is a problem" -body {
    pd_test::check "XMN a vdd vss vss" "XMM a vdd vss vss"
} -result {{leaf XMN is listed but not in the netlists} {leaf XMM (nfet 1/0.5) is in no row; list it as a path or say why it is quiet}}
test pd-check-unlisted "a device in no row is a problem" -body {
    pd_test::check "XC a vss" "XMT a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1\nXC a vss"
} -result {{leaf XMT (nfet 0.42/1) is in no row; list it as a path or say why it is quiet}}
test pd-check-twice "a device both in a path and quiet is a problem" -body {
    pd::check [pd_test::cells] $pd_test::paths {{leaf {XMN XMP} {on}}} $pd_test::resistors
} -result {{leaf XMP is listed 2 times}}
test pd-check-resistor-kind "a MOS device in the resistor list is a problem" -body {
    pd::check [pd_test::cells] $pd_test::paths {} {{xo16m XR {low}} {leaf XMN {on}}}
} -result {{leaf XMN is listed as a resistor but is a nfet}}
test pd-check-placed-twice "a cell placed twice is a problem" -body {
    pd_test::check "Xleaf a vdd vss leaf" "Xleaf a vdd vss leaf\nXleaf2 a vdd vss leaf"
} -result {{leaf is placed 2 times under xo16m, but each row counts its devices once}}
test pd-check-no-top "netlists without xo16m are a problem" -body {
    pd_test::check "xo16m" "top"
} -result {{no cell xo16m in the netlists}}

# Check the rows against the deck
test pd-deck-complete "a deck with every figure of the rows has no problem" -body {
    set deck [pd::parse $pd_test::deck_text skip]
    pd::check_deck $deck [concat $pd_test::paths $pd_test::stack]
} -result {}
test pd-deck-no-figure "a row whose shape has no figure is a problem" -body {
    set deck [pd::parse [string map {pfet_2_0p15 pfet_2_0p18} $pd_test::deck_text] skip]
    pd::check_deck $deck [concat $pd_test::paths $pd_test::stack]
} -result {{the leakage deck has no subcircuit pfet_2_0p15 for leaf XMP} {the leakage deck's pfet_2_0p18 is read by no row}}
test pd-deck-unused "a figure that no row reads is a problem" -body {
    set deck [pd::parse $pd_test::deck_text skip]
    pd::check_deck $deck $pd_test::paths
} -result {{the leakage deck's stack_leaf is read by no row}}
test pd-deck-stack-shape "a stack drawn with another shape is a problem" -body {
    set deck [pd::parse [string map {"w=1 l=0.5" "w=1 l=0.6"} $pd_test::deck_text] skip]
    pd::check_deck $deck [concat $pd_test::paths $pd_test::stack]
} -result {{stack_leaf XMN is nfet 1/0.6 but nfet 1/0.5 in the row for a}}
test pd-deck-stack-extra "a stack holding a device that its row lacks is a problem" -body {
    set deck [pd::parse [string map {"XMN mid" "XMQ mid"} $pd_test::deck_text] skip]
    pd::check_deck $deck [concat $pd_test::paths $pd_test::stack]
} -result {{stack_leaf holds XMQ, which the row for a does not name} {stack_leaf lacks XMN of the row for a}}

# Read the figures
test pd-rows-single "a single device row multiplies out its figure" -body {
    set row [lindex [pd::rows [pd_test::figures] $pd_test::paths] 0]
    list [dict get $row count] [dict get $row each] [dict get $row total] [dict get $row vds]
} -result {1 424.6 424.6 1.8}
test pd-rows-stack "a stack row takes its figure and vds from the stack" -body {
    set row [lindex [pd::rows [pd_test::figures] $pd_test::stack] 0]
    list [dict get $row shape] [dict get $row total] [dict get $row vds]
} -result {{pfet 2/0.15, nfet 1/0.5} 6.8 1.66}
test pd-rows-missing "a missing figure is an error" -body {
    pd::rows [dict remove [pd_test::figures] pfet_2_0p15_pa] $pd_test::paths
} -returnCodes error -result {no figure pfet_2_0p15_pa in the leakage run}
test pd-rows-missing-vds "a stack without its vds is an error" -body {
    pd::rows [dict remove [pd_test::figures] stack_leaf_vds_v] $pd_test::stack
} -returnCodes error -result {no figure stack_leaf_vds_v in the leakage run}
test pd-rows-garbled "a garbled figure is an error" -body {
    pd::rows [pd_test::figures pfet_2_0p15_pa 4x2.6] $pd_test::paths
} -returnCodes error -result {figure pfet_2_0p15_pa is '4x2.6', not a positive number}
test pd-rows-zero "a figure of zero is an error" -body {
    pd::rows [pd_test::figures pfet_2_0p15_pa 0] $pd_test::paths
} -returnCodes error -result {figure pfet_2_0p15_pa is '0', not a positive number}
test pd-rows-negative "a negative figure is an error" -body {
    pd::rows [pd_test::figures pfet_2_0p15_pa -1.5] $pd_test::paths
} -returnCodes error -result {figure pfet_2_0p15_pa is '-1.5', not a positive number}
test pd-rows-mixed "a single device row of two shapes is an error" -body {
    pd::rows [pd_test::figures] {{node {a} devices {{leaf XMP pfet 2 0.15} {leaf XMN nfet 1 0.5}}}}
} -returnCodes error -result {the row for a mixes shapes (pfet 2/0.15, nfet 1/0.5); give each shape a row}
test pd-needed "the figures needed by the rows are listed once" -body {
    pd::needed [concat $pd_test::paths $pd_test::paths $pd_test::stack]
} -result {pfet_2_0p15_pa stack_leaf_pa stack_leaf_vds_v supply_vds_v}

# Pick the largest row
test pd-largest-second "the largest row is found when it comes second" -body {
    dict get [pd::largest [list [pd_test::row a 5.0] [pd_test::row b 7.0]]] node
} -result b
test pd-largest-first "the largest row is found when it comes first" -body {
    dict get [pd::largest [list [pd_test::row b 7.0] [pd_test::row a 5.0]]] node
} -result b
test pd-largest-empty "no rows is an error" -body {
    pd::largest {}
} -returnCodes error -result {no rows to pick the largest from}

# Judge the sum against the testbench
test pd-judge-equal "an equal sum agrees" -body {
    pd::judge 100 100
} -result ok
test pd-judge-high-inside "a sum 29.9% high agrees" -body {
    pd::judge 129.9 100
} -result ok
test pd-judge-high-past "a sum 30.1% high differs" -body {
    pd::judge 130.1 100
} -result {hand sum 130.1 nA is +30.1% from the testbench's 100 nA, more than 30%}
test pd-judge-low-inside "a sum 29.9% low agrees" -body {
    pd::judge 70.1 100
} -result ok
test pd-judge-low-past "a sum 30.1% low differs" -body {
    pd::judge 69.9 100
} -result {hand sum 69.9 nA is -30.1% from the testbench's 100 nA, more than 30%}
test pd-judge-double "a sum twice the testbench differs" -body {
    pd::judge 1.06 0.53
} -match glob -result {hand sum 1.06 nA is +100.0% *}
test pd-judge-half "a sum half the testbench differs" -body {
    pd::judge 0.265 0.53
} -match glob -result {hand sum 0.265 nA is -50.0% *}
test pd-judge-garbled "a garbled testbench figure is an error" -body {
    pd::judge 0.53 0.5x3
} -returnCodes error -result {bench_na must be a number, not '0.5x3'}
test pd-judge-empty "an empty sum is an error" -body {
    pd::judge "" 0.53
} -returnCodes error -result {sum_na must be a number, not ''}
test pd-judge-zero "a testbench figure of zero is an error" -body {
    pd::judge 0.53 0
} -returnCodes error -result {bench_na must be above zero, not 0}

# Compare the hand sum with the testbench at tt
test pd-netlists "the rows match the netlists and the leakage deck" -body {
    puts "  checking [llength $pd::paths] rows against [join $pd::netlists {, }]"
    pd::verify
    return ok
} -result ok

test pd-leakage-run "pd_leakage.sp runs at tt" -body {
    puts "  running pd_leakage.sp at tt"
    set rows [pd::rows [pd::run_leakage tt pd_test_leakage_tt]]
    dict set pd_test::results rows $rows
    foreach row $rows {
        puts [format "  %-34s %-12s vds %.2f V, %8.3f pA" [dict get $row node] [dict get $row cell] \
            [dict get $row vds] [dict get $row total]]
    }
    llength $rows
} -result [llength $pd::paths]

test pd-bench-run "benches/pd.sp runs at tt" -body {
    puts "  running benches/pd.sp at tt"
    set bench [pd::run_bench tt pd_test_bench_tt]
    dict set pd_test::results bench $bench
    puts [format "  i_pd_na = %.4f nA" $bench]
    return done
} -result done

test pd-sum "the hand sum lies within 30% of the testbench at tt" -body {
    set sum [expr {[pd::total [dict get $pd_test::results rows]] / 1000.0}]
    set bench [dict get $pd_test::results bench]
    set verdict [pd::judge $sum $bench]
    puts [format "  hand sum %.4f nA, testbench %.4f nA, %s" $sum $bench $verdict]
    set verdict
} -result ok

cleanupTests
