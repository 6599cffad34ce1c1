# Guard-ring test instance

source [file join [file dirname [info script]] .. prims mirror.tcl]

# One ring of each type, each around a small row of its own device type
set rows {
    {type nfet w 1 l 0.5 fingers 2 pattern {A} drains {A dn} gate gn source vss bulk vss ring 0 origin {0 0}}
    {type pfet w 1 l 0.5 fingers 2 pattern {A} drains {A dp} gate gp source vdd bulk vdd ring 0 origin {12 0}}
}
set rings {ptap ntap}

# Layout or netlist, depending on where it runs
if {[info commands magic::gencell] ne {}} {
    foreach row $rows type $rings {
        set drawn [mirror::draw $row]
        set inner [layout::grow [dict get $drawn box] 0.4]
        lassign [guard_ring::draw [list type $type inner $inner width 0.5 contents [dict get $drawn box]]] x0 y0 x1 y1
        foreach pin [dict get $drawn pins] {
            lassign $pin net layer a0 b0 a1 b1
            layout::pin $net $layer $a0 $b0 [expr {$a0 + 0.5}] $b1
        }
        # Tie the ring to the row's source
        set bulk [dict get $row bulk]
        lassign [lsearch -index 0 -inline [dict get $drawn pins] $bulk] net layer a0 b0 a1 b1
        layout::rect metal2 $x0 $b0 $a1 $b1
        layout::via1 [expr {$x0 + 0.25}] [expr {($b0 + $b1) / 2.0}]
    }
} else {
    puts ".subckt guard_ring_test dn gn vss dp gp vdd"
    foreach row $rows {
        set lines [split [string trim [mirror::emit row $row]] \n]
        foreach line [lrange $lines 1 end-1] {
            puts "[lindex $line 0][dict get $row type] [lrange $line 1 end]"
        }
    }
    puts ".ends guard_ring_test"
}
