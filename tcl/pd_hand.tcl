# Power-down hand sum

namespace eval pd {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable top xo16m
    variable netlists {cells/gm_core.spice cells/xo16m.spice build/spice/c_xi.spice build/spice/c_xo.spice}
    variable deck tests/cases/pd_leakage.sp
    variable bench benches/pd.sp

    # Largest difference of the hand sum from the testbench, as a fraction of the testbench
    variable bound 0.3

    # Paths from vdd to vss in power-down
    #
    # A row without a stack has one figure per device, measured on a device of
    # the same shape with vgs = 0 and |vds| = vdd. A stack row is measured as
    # drawn, and blocking names its devices that hold off most of the supply.
    variable paths {
        {node {en_n high} devices {{xo16m XEN_N nfet 0.42 0.3}}}
        {node {enb low} devices {{xo16m XENB_PA pfet 2 0.3} {xo16m XENB_PB pfet 2 0.3}}}
        {node {pd high} devices {{xo16m XPD_N nfet 0.42 0.3}}}
        {node {pbias high, through R_B} devices {{gm_core XMN2 nfet 32 6.2}}}
        {node {pbias high} devices {{gm_core XMSK nfet 0.42 0.5}}}
        {node {ns low} devices {{gm_core XMSL pfet 0.42 20}}}
        {node {nbias low} devices {{gm_core XMPT_1 pfet 8 0.5} {gm_core XMPT_2 pfet 8 0.5}}}
        {node {n1 low} devices {{gm_core XMP1_1 pfet 8 0.5} {gm_core XMP1_2 pfet 8 0.5}}}
        {node {nan low} devices {{gm_core XMAO pfet 16 1}}}
        {node {nreg high, A's sink} devices {{gm_core XMAS nfet 8 2}}}
        {node {bias high, through R_T} devices {{detector XMBS nfet 1.25 1}}}
        {node {trip low} devices {{detector XMTP pfet 1 0.5}}}
        {node {hc low} devices {{boost_latch XMHC pfet 0.42 20}}}
        {node {hold high} devices {{boost_latch XMHN nfet 0.42 0.3}}}
        {node {tripped_b high} devices {{boost_latch XMBN1 nfet 0.42 0.3} {boost_latch XMBN2 nfet 0.42 0.3}}}
        {node {s1 high} devices {{clock_buffer XM1N nfet 1 1}}}
        {node {sq_n low} devices {{clock_buffer XM2P pfet 2.5 0.5}}}
        {node {sq high} devices {{clock_buffer XM3N nfet 0.84 0.5}}}
        {node {ready low} devices {{clock_buffer XMYP pfet 2 0.5}}}
        {node {clk low} stack stack_clock blocking {XMCP2} devices {
            {clock_buffer XMCP1 pfet 8 0.5} {clock_buffer XMCP2 pfet 8 0.5}}}
        {node {g_n high, gate latch} stack stack_gate blocking {XMGN1} devices {
            {clock_buffer XMGN2 nfet 0.42 0.5} {clock_buffer XMGN1 nfet 0.42 0.5}}}
        {node {r low, replica under the open head} stack stack_replica blocking {XMHA} devices {
            {clock_buffer XMHA pfet 4 0.15} {clock_buffer XMRP pfet 2.5 1}}}
        {node {boost low} stack stack_boost_nor blocking {XMEP1} devices {
            {boost_latch XMEP1 pfet 0.84 0.3} {boost_latch XMEP2 pfet 0.84 0.3}}}
        {node {tripped low} stack stack_tripped_nor blocking {XMQP2} devices {
            {boost_latch XMQP1 pfet 0.84 0.3} {boost_latch XMQP2 pfet 0.84 0.3}}}
        {node {na and nbd high, pair} stack stack_pair blocking {XMA_1 XMA_2 XMA_3 XMA_4 XMB_1 XMB_2 XMB_3 XMB_4} devices {
            {gm_core XMPD_1 nfet 8 0.5} {gm_core XMA_1 nfet 8 0.5} {gm_core XMA_2 nfet 8 0.5}
            {gm_core XMB_1 nfet 8 0.5} {gm_core XMB_2 nfet 8 0.5} {gm_core XMB_3 nfet 8 0.5}
            {gm_core XMB_4 nfet 8 0.5} {gm_core XMA_3 nfet 8 0.5} {gm_core XMA_4 nfet 8 0.5}
            {gm_core XMPD_2 nfet 8 0.5} {gm_core XMT nfet 13.5 1}}}
        {node {af, copy of A over its fold} stack stack_copy blocking {XMAI_1 XMAI_2} devices {
            {integrator XMAI_1 pfet 1 20} {integrator XMAI_2 pfet 1 20} {integrator XMAF nfet 2 16}}}
        {node {ci low} stack stack_ci blocking {XMBI_1 XMBI_2} devices {
            {integrator XMBI_1 pfet 1 20} {integrator XMBI_2 pfet 1 20} {integrator XMCH pfet 0.5 20}
            {integrator XMHI nfet 0.42 1}}}
        {node {nreg high, steering} stack stack_steering blocking {XMS1 XMS2} devices {
            {integrator XMS1 nfet 8 1} {integrator XMS2 nfet 8 1} {integrator XMST nfet 5.6 1}}}
        {node {nreg high, boost sink} stack stack_boost_sink blocking {XMSW} devices {
            {gm_core XMSW nfet 2 0.5} {gm_core XMK nfet 5 1}}}
        {node {cm and trip_n high, comparator} stack stack_comparator blocking {XMCA XMCB} devices {
            {detector XMCA nfet 16 2} {detector XMCB nfet 16 2} {detector XMCT nfet 1.25 1}}}
        {node {xo, regulated output} stack stack_output blocking {XMRO_1 XMRO_2 XMRO_3 XMRO_4} devices {
            {gm_core XMRO_1 pfet 35 0.5} {gm_core XMRO_2 pfet 35 0.5} {gm_core XMRO_3 pfet 35 0.5}
            {gm_core XMRO_4 pfet 35 0.5} {gm_core XMG_1 nfet 40 0.3} {gm_core XMG_2 nfet 40 0.3}
            {gm_core XMG_3 nfet 40 0.3} {gm_core XMG_4 nfet 40 0.3} {gm_core XMG_5 nfet 40 0.3}
            {gm_core XMG_6 nfet 40 0.3}}}
    }

    # MOS devices that hold off no supply in power-down
    variable quiet {
        {xo16m {XEN_P XENB_NA XENB_NB XPD_P} {on, with vds near 0}}
        {gm_core {XMN1 XMSN XMF} {n1, ns and nbias tied to vss, so every terminal is low}}
        {gm_core {XMP2_1 XMP2_2 XMAD XMBD XMRD} {diodes on pbias, na, nbd and nreg, which are tied to vdd}}
        {gm_core {XMAN} {diode on nan, which is tied to vss}}
        {gm_core {XMBO} {nreg and nbd both at vdd, so vds is 0}}
        {gm_core {XMXN1 XMXNS XMXNB XMXNA XMXPB XMXPR XMXPD XMXPA} {power-down ties, on, with vds near 0}}
        {integrator {XMAC} {drain on ci, which XMHI holds low, so vds is near 0}}
        {integrator {XMCL} {on, between enb and ci, which are both low, so vds is near 0}}
        {detector {XMFP XMFR XMFT} {drains on enb and sources on amp, ref and trip_ref, all low}}
        {detector {XMSP XMSR XMST} {amp, ref and trip_ref discharged, so every terminal is low}}
        {detector {XMCD} {diode on cm, which is tied to vdd}}
        {detector {XMCO} {drain on trip_n, which is tied to vdd, so vds is 0}}
        {detector {XMTN} {on, holding trip low, with vds near 0}}
        {detector {XMCU XMCZ} {power-down ties, on, with vds near 0}}
        {boost_latch {XMHD XMHP} {on, holding hc low and hold high, with vds near 0}}
        {boost_latch {XMQN1 XMQN2 XMEN1 XMEN2} {drains on tripped and boost, which are low, so vds is 0}}
        {boost_latch {XMBP1 XMBP2} {on, holding tripped_b high, with vds near 0}}
        {clock_buffer {XMRN} {diode on r, which is pulled to vss}}
        {clock_buffer {XM1P XM3P XMGP1 XMGP2} {on, holding s1, sq, gp and g_n high, with vds near 0}}
        {clock_buffer {XM2N XMUA XMYN XMCN1 XMCN2} {on, holding sq_n, r, ready and clk low, with vds near 0}}
        {c_xi {XSW0_S1 XSW1_S1 XSW2_S1 XSW3_S1} {bottom plates and sources on vss at any trim code}}
        {c_xo {XSW0_S1 XSW1_S1 XSW2_S1 XSW3_S1} {bottom plates and sources on vss at any trim code}}
    }

    # Resistors, none of which is a path of its own
    variable resistors {
        {gm_core XRB {in series with XMN2, so it carries only that leakage}}
        {gm_core XRF_1 {feedback from xo to xi, and xi drives only gates and capacitors}}
        {gm_core XRF_2 {feedback from xo to xi, and xi drives only gates and capacitors}}
        {detector XRT {in series with XMBS, so it carries only that leakage}}
        {detector XRD {d drives only the gate of XMFP and the coupling capacitor}}
        {clock_buffer XRBUF {bin drives only the gates of XM1N and XM1P and the coupling capacitor}}
        {c_xi XRH0_1 {both ends on vss, as the bottom plate is held there}}
        {c_xi XRH1_1 {both ends on vss, as the bottom plate is held there}}
        {c_xi XRH2_1 {both ends on vss, as the bottom plate is held there}}
        {c_xi XRH3_1 {both ends on vss, as the bottom plate is held there}}
        {c_xo XRH0_1 {both ends on vss, as the bottom plate is held there}}
        {c_xo XRH1_1 {both ends on vss, as the bottom plate is held there}}
        {c_xo XRH2_1 {both ends on vss, as the bottom plate is held there}}
        {c_xo XRH3_1 {both ends on vss, as the bottom plate is held there}}
    }
}

# Read the subcircuits of a netlist into a dict of cell, instance and entry
#
# Each entry holds the model, the nodes, the parameters and the line number.
# Lines outside a subcircuit are an error unless outside is skip, as in a deck
# whose first line is its title.
proc pd::parse {text {outside error}} {
    set lines {}
    set number 0
    set first [expr {$outside eq "skip" ? 2 : 1}]
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]
        if {$number < $first || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Walk the subcircuits
    set cells [dict create]
    set cell ""
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$cell ne ""} {
                error "line $number: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq ""} {
                error "line $number: .subckt with no name"
            }
            if {[dict exists $cells $cell]} {
                error "line $number: $cell is defined twice"
            }
            dict set cells $cell [dict create]
            continue
        }
        if {$key eq ".ends"} {
            if {$cell eq ""} {
                error "line $number: .ends outside any subcircuit"
            }
            if {[llength $words] > 1 && [lindex $words 1] ne $cell} {
                error "line $number: .ends [lindex $words 1] closes $cell"
            }
            set cell ""
            continue
        }
        if {$cell eq ""} {
            if {$outside eq "skip"} {
                continue
            }
            error "line $number: '$line' is outside any subcircuit"
        }
        if {![regexp {^[Xx]\w+$} [lindex $words 0]]} {
            error "line $number: cannot read '$line'"
        }

        # Split the nodes and model from the parameters
        set positional {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=([^=]+)$} $word -> name value]} {
                dict set parameters [string tolower $name] $value
            } elseif {[string first = $word] >= 0} {
                error "line $number: cannot read the parameter '$word'"
            } elseif {[dict size $parameters]} {
                error "line $number: node or model '$word' after a parameter"
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] < 2} {
            error "line $number: '$line' has no model"
        }
        set instance [lindex $words 0]
        if {[dict exists $cells $cell $instance]} {
            error "line $number: $instance appears twice in $cell"
        }
        dict set cells $cell $instance [dict create model [lindex $positional end] \
            nodes [lrange $positional 0 end-1] parameters $parameters line $number]
    }
    if {$cell ne ""} {
        error "$cell has no .ends"
    }
    return $cells
}

# Read netlist files into one dict of cells
proc pd::load {paths {outside error}} {
    set cells [dict create]
    foreach path $paths {
        if {![file isfile $path]} {
            error "no netlist $path"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {[catch {parse $text $outside} parsed]} {
            error "$path: $parsed"
        }
        dict for {cell instances} $parsed {
            if {[dict exists $cells $cell]} {
                error "$path: $cell is defined again"
            }
            dict set cells $cell $instances
        }
    }
    return $cells
}

# List the MOS devices and resistors as cell, instance, type, width and length
proc pd::devices {cells} {
    variable number
    set devices {}
    dict for {cell instances} $cells {
        dict for {instance entry} $instances {
            set model [dict get $entry model]
            set nodes [llength [dict get $entry nodes]]
            set parameters [dict get $entry parameters]
            switch -- $model {
                sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
                    set type [expr {$model eq "sky130_fd_pr__nfet_01v8" ? "nfet" : "pfet"}]
                    set size 4
                    set needed {w l}
                }
                sky130_fd_pr__res_xhigh_po_0p35 {
                    set type res
                    set size 3
                    set needed {l}
                    dict set parameters w 0.35
                }
                sky130_fd_pr__cap_mim_m3_1 {
                    continue
                }
                default {
                    if {[dict exists $cells $model]} {
                        continue
                    }
                    error "$cell $instance: unknown model $model"
                }
            }
            if {$nodes != $size} {
                error "$cell $instance: $model takes $size nodes, not $nodes"
            }
            foreach name $needed {
                if {![dict exists $parameters $name]} {
                    error "$cell $instance: no $name"
                }
                if {![regexp $number [dict get $parameters $name]]} {
                    error "$cell $instance: $name is '[dict get $parameters $name]', not a number"
                }
            }
            lappend devices [list $cell $instance $type [dict get $parameters w] [dict get $parameters l]]
        }
    }
    return $devices
}

# Count how often each cell is placed under the top cell
proc pd::placements {cells top} {
    set counts [dict create $top 1]
    set pending [list $top]
    while {[llength $pending]} {
        set pending [lassign $pending cell]
        dict for {instance entry} [dict get $cells $cell] {
            set model [dict get $entry model]
            if {[dict exists $cells $model]} {
                dict incr counts $model
                lappend pending $model
            }
        }
    }
    return $counts
}

# Name the figure of a single device
proc pd::shape_name {type width length} {
    return [string map {. p} "${type}_[format %g $width]_[format %g $length]"]
}

proc pd::shape_text {type width length} {
    return "$type [format %g $width]/[format %g $length]"
}

# Return the data given as a list, or the data of this file when none is given
proc pd::Data {given names} {
    if {![llength $given]} {
        return [lmap name $names {set pd::$name}]
    }
    if {[llength $given] != [llength $names]} {
        error "give [join $names {, }] or none of them"
    }
    return $given
}

# Check the rows against the netlists and return every problem found
#
# Every MOS device must lie in exactly one path or quiet group, and every
# resistor in the resistor list, with the shape the row gives. Every cell
# with a device must be placed once under the top cell, since each row
# counts its devices once.
proc pd::check {cells args} {
    variable top
    lassign [Data $args {paths quiet resistors}] paths quiet resistors
    set problems {}
    if {![dict exists $cells $top]} {
        return [list "no cell $top in the netlists"]
    }
    set counts [placements $cells $top]

    # Index the netlist's devices
    set found [dict create]
    foreach device [devices $cells] {
        lassign $device cell instance
        dict set found "$cell $instance" [lrange $device 2 end]
        set placed [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$placed != 1} {
            lappend problems "$cell is placed $placed times under $top, but each row counts its devices once"
        }
    }
    set problems [lsort -unique $problems]

    # Collect the rows' devices
    set listed [dict create]
    foreach path $paths {
        foreach device [dict get $path devices] {
            lassign $device cell instance type width length
            dict lappend listed "$cell $instance" [list path [dict get $path node] $type $width $length]
        }
    }
    foreach group $quiet {
        lassign $group cell instances
        foreach instance $instances {
            dict lappend listed "$cell $instance" [list quiet "" "" "" ""]
        }
    }
    foreach entry $resistors {
        lassign $entry cell instance
        dict lappend listed "$cell $instance" [list resistor "" res "" ""]
    }

    # Match each listed device with the netlist
    dict for {key uses} $listed {
        if {[llength $uses] > 1} {
            lappend problems "$key is listed [llength $uses] times"
        }
        if {![dict exists $found $key]} {
            lappend problems "$key is listed but not in the netlists"
            continue
        }
        lassign [dict get $found $key] type width length
        foreach use $uses {
            lassign $use kind node listed_type listed_width listed_length
            if {$kind eq "quiet" && $type eq "res"} {
                lappend problems "$key is a resistor in the quiet MOS list"
            } elseif {$kind eq "resistor" && $type ne "res"} {
                lappend problems "$key is listed as a resistor but is a $type"
            } elseif {$kind eq "path" && ($type ne $listed_type || $width != $listed_width
                    || $length != $listed_length)} {
                lappend problems "$key is [shape_text $type $width $length] in the netlists\
                    but [shape_text $listed_type $listed_width $listed_length] in the row for $node"
            }
        }
    }

    # Find the devices that no row names
    dict for {key shape} $found {
        if {![dict exists $listed $key]} {
            lassign $shape type width length
            lappend problems "$key ([shape_text $type $width $length]) is in no row; list it as a path or say why it is quiet"
        }
    }
    return $problems
}

# Check that the leakage deck holds each figure with the shapes of its row, and no other
proc pd::check_deck {cells args} {
    lassign [Data $args paths] paths
    set shapes [dict create]
    foreach device [devices $cells] {
        lassign $device cell instance type width length
        dict set shapes $cell $instance [list $type $width $length]
    }
    set problems {}
    foreach path $paths {
        set node [dict get $path node]
        if {[dict exists $path stack]} {
            set figure [dict get $path stack]
            if {![dict exists $shapes $figure]} {
                lappend problems "the leakage deck has no subcircuit $figure for $node"
                continue
            }
            set drawn [dict get $shapes $figure]
            set wanted [dict create]
            foreach device [dict get $path devices] {
                lassign $device cell instance type width length
                dict set wanted $instance [list $type $width $length]
            }
            foreach instance [lsort -unique [concat [dict keys $drawn] [dict keys $wanted]]] {
                if {![dict exists $drawn $instance]} {
                    lappend problems "$figure lacks $instance of the row for $node"
                } elseif {![dict exists $wanted $instance]} {
                    lappend problems "$figure holds $instance, which the row for $node does not name"
                } else {
                    lassign [dict get $drawn $instance] type width length
                    lassign [dict get $wanted $instance] listed_type listed_width listed_length
                    if {$type ne $listed_type || $width != $listed_width || $length != $listed_length} {
                        lappend problems "$figure $instance is [shape_text $type $width $length]\
                            but [shape_text $listed_type $listed_width $listed_length] in the row for $node"
                    }
                }
            }
            if {[dict exists $path blocking]} {
                foreach instance [dict get $path blocking] {
                    if {![dict exists $wanted $instance]} {
                        lappend problems "the row for $node blocks with $instance, which it does not hold"
                    }
                }
            }
            continue
        }
        foreach device [dict get $path devices] {
            lassign $device cell instance type width length
            set figure [shape_name $type $width $length]
            if {![dict exists $shapes $figure]} {
                lappend problems "the leakage deck has no subcircuit $figure for $cell $instance"
                continue
            }
            set drawn [dict values [dict get $shapes $figure]]
            if {[llength $drawn] != 1 || [lindex $drawn 0 0] ne $type
                    || [lindex $drawn 0 1] != $width || [lindex $drawn 0 2] != $length} {
                lappend problems "$figure must hold exactly one [shape_text $type $width $length]"
            }
        }
    }

    # Keep the deck to the figures that the rows read
    set used [lmap name [needed $paths] {regsub {_(pa|vds_v)$} $name ""}]
    foreach figure [dict keys $shapes] {
        if {$figure ni $used} {
            lappend problems "the leakage deck's $figure is read by no row"
        }
    }
    return [lsort -unique $problems]
}

# List the figures that the rows read from the leakage run
proc pd::needed {args} {
    lassign [Data $args paths] paths
    set names {supply_vds_v}
    foreach path $paths {
        if {[dict exists $path stack]} {
            lappend names [dict get $path stack]_pa [dict get $path stack]_vds_v
        } else {
            foreach device [dict get $path devices] {
                lassign $device cell instance type width length
                lappend names [shape_name $type $width $length]_pa
            }
        }
    }
    return [lsort -unique $names]
}

# Return one figure, which must be a number above zero
proc pd::figure {figures name} {
    variable number
    if {![dict exists $figures $name]} {
        error "no figure $name in the leakage run"
    }
    set value [dict get $figures $name]
    if {![regexp $number $value] || $value <= 0} {
        error "figure $name is '$value', not a positive number"
    }
    return $value
}

# Work out each row: devices, shape, vds, count, figure each and total (pA)
proc pd::rows {figures args} {
    lassign [Data $args paths] paths
    set rows {}
    foreach path $paths {
        set devices [dict get $path devices]
        set names [lmap device $devices {lindex $device 1}]
        set cell [lsort -unique [lmap device $devices {lindex $device 0}]]
        if {[llength $cell] != 1} {
            error "the row for [dict get $path node] spans the cells [join $cell {, }]"
        }

        # Group the shapes in order of first use
        set groups [dict create]
        foreach device $devices {
            dict incr groups [shape_text {*}[lrange $device 2 4]]
        }
        set shape [join [lmap {text count} $groups {
            expr {$count > 1 ? "$count × $text" : $text}
        }] ", "]

        if {[dict exists $path stack]} {
            set stack [dict get $path stack]
            set each [figure $figures ${stack}_pa]
            set vds [figure $figures ${stack}_vds_v]
            set count 1
            set blocking [dict get $path blocking]
        } else {
            if {[dict size $groups] != 1} {
                error "the row for [dict get $path node] mixes shapes ($shape); give each shape a row"
            }
            lassign [lindex $devices 0] - - type width length
            set each [figure $figures [shape_name $type $width $length]_pa]
            set vds [figure $figures supply_vds_v]
            set count [llength $devices]
            set blocking $names
        }
        lappend rows [dict create node [dict get $path node] cell $cell devices $names \
            blocking $blocking shape $shape vds $vds count $count each $each \
            total [expr {$count * $each}] stack [dict exists $path stack]]
    }
    return $rows
}

# Sum the rows (pA)
proc pd::total {rows} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [dict get $row total]}]
    }
    return $sum
}

# Return the row with the largest total
proc pd::largest {rows} {
    if {![llength $rows]} {
        error "no rows to pick the largest from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row total] > [dict get $best total]} {
            set best $row
        }
    }
    return $best
}

# Return ok when the hand sum lies within the bound of the testbench, else the reason
proc pd::judge {sum_na bench_na {bound ""}} {
    variable number
    if {$bound eq ""} {
        set bound $pd::bound
    }
    foreach name {sum_na bench_na bound} {
        if {![regexp $number [set $name]]} {
            error "$name must be a number, not '[set $name]'"
        }
    }
    if {$bench_na <= 0} {
        error "bench_na must be above zero, not $bench_na"
    }
    if {$bound < 0} {
        error "bound must not be below zero, not $bound"
    }
    set difference [expr {$sum_na / $bench_na - 1.0}]
    if {abs($difference) > $bound} {
        return [format "hand sum %.4g nA is %+.1f%% from the testbench's %.4g nA, more than %g%%" \
            $sum_na [expr {100 * $difference}] $bench_na [expr {100 * $bound}]]
    }
    return ok
}

# Run the testbench at a corner and return i_pd_na
proc pd::run_bench {corner name args} {
    variable root
    variable bench
    set figures [ngspice::run [file join $root $bench] -name $name \
        -header [sizing::header $corner {*}$args] -figures {i_pd_na}]
    set value [dict get $figures i_pd_na]
    if {$value <= 0} {
        error "run $name gave i_pd_na = $value, not a positive current"
    }
    return $value
}

# Run the leakage deck at a corner and return its figures
proc pd::run_leakage {corner name} {
    variable root
    variable deck
    return [ngspice::run [file join $root $deck] -name $name -header [corners::named $corner] \
        -figures [needed]]
}

# Read the netlists and the deck and stop on any problem of the rows
proc pd::verify {} {
    variable root
    variable netlists
    variable deck
    set cells [load [lmap path $netlists {file join $root $path}]]
    set problems [check $cells]
    lappend problems {*}[check_deck [load [list [file join $root $deck]] skip]]
    if {[llength $problems]} {
        error "the hand sum does not match the netlists:\n  [join $problems "\n  "]"
    }
    return $cells
}

# Write the report as Markdown
#
# facts holds rows, sum_pa, bench_na, gmin_na, verdict, command,
# netlists (path and MD5 pairs) and cells (the parsed netlists).
proc pd::report {facts} {
    dict with facts {}
    set sum_na [expr {$sum_pa / 1000.0}]
    set difference [expr {100 * ($sum_na / $bench_na - 1.0)}]
    set best [largest $rows]
    set share [expr {100 * [dict get $best total] / $sum_pa}]

    set out [list "# Power-down current" ""]
    lappend out "With en low the reference and its start-up are off, every mirror gate is tied to its rail,\
        the detector is discharged, the integrating capacitor is held low by XMHI, the buffer's first\
        stage is cut off and clk and ready are held low.\
        The supply current is then only the leakage of the devices that hold a node off the other rail,\
        and the specification limits it to 100 nA at tt, 27 C." ""
    lappend out "This file is generated by `$command`, which runs benches/pd.sp and tests/cases/pd_leakage.sp\
        at tt and checks every row against the netlists. Do not edit it by hand; rerun the command\
        after you change a netlist. tests/pd.test makes the same comparison." ""

    # Paths
    lappend out "## Paths from vdd to vss" ""
    lappend out "Each row is one node that power-down holds at a rail, with the devices that hold it off the\
        other rail. A single device's figure is measured on one device of the same shape with vgs = 0 and\
        |vds| = vdd. A stack is measured as drawn, and its vds is that of the devices named in bold.\
        Every vds is given as a magnitude." ""
    lappend out "| node | cell | devices | shape | vds (V) | count | each (pA) | total (pA) |"
    lappend out "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set names [lmap name [dict get $row devices] {
            expr {[dict get $row stack] && $name in [dict get $row blocking] ? "**$name**" : $name}
        }]
        set count [expr {[dict get $row stack] ? "stack" : [dict get $row count]}]
        lappend out [format "| %s | %s | %s | %s | %.2f | %s | %.3f | %.3f |" [dict get $row node] \
            [dict get $row cell] [join $names {, }] [dict get $row shape] [dict get $row vds] $count \
            [dict get $row each] [dict get $row total]]
    }
    lappend out ""

    # Terms in the figures
    lappend out "Each figure is the current that its device or stack draws from a supply source of its own,\
        so it holds the channel leakage, the junction current and the gate-induced drain leakage alike.\
        Gate tunnelling is off in these models. The schematic gives no drain or source area (the kit's\
        device subcircuits default to ad = as = 0), so nearly all the junction current is the gmin of\
        1e-12 S that ngspice places across each junction, about 1.8 pA for each junction at vdd.\
        This is why XMCH is in the ci row although its source and drain are both low. Its n-well is on\
        vdd, so it draws two such junction currents.\
        With gmin set to 1e-15 S the testbench gives [format %.3f $gmin_na] nA instead of\
        [format %.3f $bench_na] nA." ""

    # Resistors
    lappend out "## Resistors" ""
    lappend out "No resistor is a path from vdd to vss of its own." ""
    lappend out "| resistor | cell | between | why it carries no path |"
    lappend out "|---|---|---|---|"
    foreach entry $pd::resistors {
        lassign $entry cell instance reason
        set nodes [lrange [dict get $cells $cell $instance nodes] 0 1]
        lappend out "| $instance | $cell | [join $nodes { and }] | $reason |"
    }
    lappend out ""
    lappend out "Every other MOS device is on with vds near 0, a diode on a node tied to its rail, or has\
        every terminal on one rail. tcl/pd_hand.tcl gives the reason for each group.\
        The MIM capacitors carry no DC current and are left out of the sum." ""

    # Sum against the testbench
    lappend out "## Sum against the testbench" ""
    lappend out "| figure | value |"
    lappend out "|---|---|"
    lappend out [format "| hand sum | %.4f nA |" $sum_na]
    lappend out [format "| benches/pd.sp, i_pd_na | %.4f nA |" $bench_na]
    lappend out [format "| difference | %+.2f%% |" $difference]
    lappend out [format "| bound | %g%% |" [expr {100 * $pd::bound}]]
    lappend out ""
    set verdict_text [expr {$verdict eq "ok" ? "The sum lies within the bound." : "The sum fails: $verdict."}]
    lappend out "$verdict_text The largest row is [dict get $best node] ([join [dict get $best devices] {, }],\
        [dict get $best shape]), with [format %.0f $share]% of the sum." ""

    # Netlists
    lappend out "## Netlists" ""
    lappend out "| netlist | MD5 |"
    lappend out "|---|---|"
    foreach {path digest} $netlists {
        lappend out "| $path | $digest |"
    }
    return [join $out "\n"]
}
