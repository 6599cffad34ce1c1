# Interdigitated mirror with dummies

source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval mirror {
    variable models {
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
    }
    # Diffusion stripe between gates, and the rail and track pitches
    variable stripe 0.29
    variable rail 0.5
    variable track 0.4
    variable space 0.3
}

proc mirror::defaults {} {
    return {
        type      nfet
        w         1.0
        l         0.5
        fingers   2
        pattern   {A B B A}
        drains    {A da B db}
        gate      g
        source    s
        bulk      b
        dummies   1
        ring      1
        ring_width 0.5
        origin    {0 0}
        labels    0
    }
}

# Check the device parameters of a row of fingers; single allows one finger
proc mirror::devices {what p {single 0}} {
    variable models
    dict with p {}
    if {![dict exists $models $type]} {
        error "$what: unknown device \"$type\" (known: [dict keys $models])"
    }
    layout::number "$what: w" $w 0.42 100
    # Shorter gates would need wider poly heads than the stripe allows
    layout::number "$what: l" $l 0.3 50
    layout::whole "$what: fingers" $fingers 1 64
    layout::whole "$what: dummies" $dummies 0 8
    if {$fingers == 1 && !$single} {
        error "$what: fingers is 1; a single finger ends on its drain, so it needs a mirror row of exactly one unit and no dummies"
    }
    if {$fingers > 1 && $fingers % 2} {
        error "$what: fingers is $fingers; a unit needs an even number so that it ends on its source"
    }
}

# Reject a missing or impossible parameter
proc mirror::check {parameters} {
    set p [layout::params mirror [defaults] $parameters]
    dict with p {}
    set single [expr {[llength $pattern] == 1 && [string is integer -strict $dummies] && $dummies == 0}]
    devices mirror $p $single
    if {[llength $pattern] == 0} {
        error "mirror: the pattern is empty"
    }
    if {[llength $drains] == 0 || [llength $drains] % 2} {
        error "mirror: drains must map each pattern letter to its drain net"
    }
    foreach letter $pattern {
        if {![regexp {^[A-Z]$} $letter]} {
            error "mirror: pattern letter \"$letter\" is not a single capital letter"
        }
        if {![dict exists $drains $letter]} {
            error "mirror: pattern letter \"$letter\" has no drain net"
        }
    }
    foreach letter [dict keys $drains] {
        if {$letter ni $pattern} {
            error "mirror: drain letter \"$letter\" is not in the pattern"
        }
    }
    set nets [list {*}[dict values $drains] $gate $source $bulk]
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "mirror: net name \"$net\" is not a plain name"
        }
    }
    if {[llength [lsort -unique [dict values $drains]]] != [llength [dict values $drains]]} {
        error "mirror: two letters share a drain net"
    }
    # A drain may be the gate (a diode), never the source or bulk
    foreach net [list $source $bulk] {
        if {$net in [dict values $drains]} {
            error "mirror: net \"$net\" is both a drain and the source or bulk"
        }
    }
    if {$gate eq $source || $gate eq $bulk} {
        error "mirror: the gate net \"$gate\" is also the source or bulk"
    }
    layout::placement mirror $p
    return $p
}

# Gates from left to right: dummy or the letter of their unit
proc mirror::gates {p} {
    set gates {}
    for {set i 0} {$i < [dict get $p dummies]} {incr i} { lappend gates {} }
    foreach letter [dict get $p pattern] {
        for {set i 0} {$i < [dict get $p fingers]} {incr i} { lappend gates $letter }
    }
    for {set i 0} {$i < [dict get $p dummies]} {incr i} { lappend gates {} }
    return $gates
}

# Diffusion stripes: the drain letter, or {} for the source
proc mirror::stripes {p} {
    set gates [gates $p]
    set stripes [list {}]
    set position 0
    for {set j 1} {$j < [llength $gates]} {incr j} {
        set left [lindex $gates [expr {$j - 1}]]
        set right [lindex $gates $j]
        set odd 0
        if {$left ne {} && $left eq $right} {
            # Stripes inside a unit alternate drain and source
            set odd [expr {$position % 2 == 0}]
        }
        if {$left ne {} && $left eq $right && $odd} {
            lappend stripes $left
        } else {
            lappend stripes {}
        }
        if {$left ne {} && $left eq $right} {
            incr position
        } else {
            set position 0
        }
    }

    # Close the row on a source, or on the drain of a lone finger
    if {[dict get $p fingers] == 1} {
        lappend stripes [lindex $gates end]
    } else {
        lappend stripes {}
    }
    return $stripes
}

# Drain track order, one per letter, in the order of the drains parameter
proc mirror::letters {p} {
    return [dict keys [dict get $p drains]]
}

# Contents box of the row, relative to its origin
proc mirror::contents {p} {
    variable stripe
    variable rail
    variable track
    variable space
    set pitch [expr {[dict get $p l] + $stripe}]
    set count [llength [gates $p]]
    set width [expr {$count * $pitch + $stripe}]
    set w [dict get $p w]
    set tracks [llength [letters $p]]
    set top [expr {$w + 0.9 + ($tracks - 1) * ($track + $space) + $track}]
    return [list -1.0 [expr {-0.7 - $rail}] [expr {$width + 0.2}] $top]
}

# Outer box of the primitive, with its ring when it has one
proc mirror::extent {parameters} {
    set p [check $parameters]
    lassign [dict get $p origin] ox oy
    lassign [contents $p] x0 y0 x1 y1
    set box [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    if {[dict get $p ring]} {
        set box [guard_ring::extent [ring_parameters $p $box]]
    }
    return $box
}

proc mirror::ring_parameters {p box} {
    set type [expr {[dict get $p type] eq "pfet" ? "ntap" : "ptap"}]
    return [list type $type inner [layout::grow $box 0.3] width [dict get $p ring_width] contents $box]
}

# Draw the row relative to origin; returns its box and the pins on metal
proc mirror::draw {parameters} {
    variable stripe
    variable rail
    variable track
    variable space
    set p [check $parameters]
    dict with p {}
    lassign $origin ox oy
    set pitch [expr {$l + $stripe}]
    set gates [gates $p]
    set stripes [stripes $p]
    set count [llength $gates]
    set width [expr {$count * $pitch + $stripe}]
    if {$type eq "nfet"} {
        set diffusion ndiffusion
        set contact ndcontact
    } else {
        set diffusion pdiffusion
        set contact pdcontact
    }
    set R {apply {{ox oy x0 y0 x1 y1} {
        list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]
    }}}

    # Diffusion and gates
    layout::rect $diffusion {*}[{*}$R $ox $oy 0 0 $width $w]
    set active {}
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$stripe + $i * $pitch}]
        if {[lindex $gates $i] eq {}} {
            layout::rect polysilicon {*}[{*}$R $ox $oy $gx -0.53 [expr {$gx + $l}] [expr {$w + 0.13}]]
        } else {
            layout::rect polysilicon {*}[{*}$R $ox $oy $gx -0.13 [expr {$gx + $l}] [expr {$w + 0.50}]]
            lappend active $gx
        }
    }

    # Source and drain stripes
    for {set j 0} {$j <= $count} {incr j} {
        set cx [expr {$j * $pitch + $stripe / 2.0}]
        layout::rect $contact {*}[{*}$R $ox $oy [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$w - 0.06}]]
        layout::rect locali {*}[{*}$R $ox $oy [expr {$cx - 0.085}] -0.02 [expr {$cx + 0.085}] [expr {$w + 0.02}]]
        layout::rect viali {*}[{*}$R $ox $oy [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$w - 0.06}]]
        set letter [lindex $stripes $j]
        if {$letter eq {}} {
            layout::rect metal1 {*}[{*}$R $ox $oy [expr {$cx - 0.115}] -0.7 [expr {$cx + 0.115}] $w]
        } else {
            set k [lsearch [letters $p] $letter]
            set ty [expr {$w + 0.9 + $k * ($track + $space)}]
            layout::rect metal1 {*}[{*}$R $ox $oy [expr {$cx - 0.115}] 0 [expr {$cx + 0.115}] [expr {$ty + $track}]]
            layout::via1 [expr {$ox + $cx}] [expr {$oy + $ty + $track / 2.0}]
        }
    }

    # Gate bar, its contacts and the gate's way up to met2
    set pins {}
    set bx0 [lindex $active 0]
    set bx1 [expr {[lindex $active end] + $l}]
    layout::rect polysilicon {*}[{*}$R $ox $oy $bx0 [expr {$w + 0.15}] $bx1 [expr {$w + 0.50}]]
    layout::rect pcontact {*}[{*}$R $ox $oy [expr {$bx0 + 0.05}] [expr {$w + 0.25}] [expr {$bx1 - 0.05}] [expr {$w + 0.42}]]
    layout::rect locali {*}[{*}$R $ox $oy -1.0 [expr {$w + 0.25}] [expr {$bx1 + 0.03}] [expr {$w + 0.42}]]
    layout::mcon {*}[{*}$R $ox $oy -0.835 [expr {$w + 0.25}] -0.665 [expr {$w + 0.42}]]
    layout::via1 [expr {$ox - 0.75}] [expr {$oy + $w + 0.335}]

    # Dummy gates tied to the source through li1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $gates $i] ne {}} continue
        set gx [expr {$stripe + $i * $pitch}]
        set cx [expr {$gx + $l / 2.0}]
        layout::rect pcontact {*}[{*}$R $ox $oy [expr {$cx - 0.085}] -0.45 [expr {$cx + 0.085}] -0.28]
        layout::rect locali {*}[{*}$R $ox $oy [expr {$gx - $stripe / 2.0 - 0.085}] -0.45 [expr {$gx + $l + $stripe / 2.0 + 0.085}] -0.02]
    }

    # Source rail
    set rail_box [{*}$R $ox $oy 0 [expr {-0.7 - $rail}] $width -0.7]

    # Ring, and the extent that tracks and rails span
    set box [{*}$R $ox $oy {*}[contents $p]]
    set span $box
    if {$ring} {
        set rp [ring_parameters $p $box]
        set span [guard_ring::draw $rp]
        lappend pins [list $bulk metal1 {*}$span]
        if {$source eq $bulk} {
            # Join the rail to the ring on both sides
            lassign $rail_box r0 r1 r2 r3
            set rail_box [list [lindex $span 0] $r1 [lindex $span 2] $r3]
        }
    }
    layout::rect metal1 {*}$rail_box
    if {$source ne $bulk || !$ring} {
        # Bring the source up to a met2 track over the rail
        lassign $rail_box r0 r1 r2 r3
        set mid [expr {($r1 + $r3) / 2.0}]
        set step [expr {max(2.0, ($r2 - $r0 - 0.6) / 8.0)}]
        for {set x [expr {$r0 + 0.3}]} {$x <= $r2 - 0.3 + 1e-9} {set x [expr {$x + $step}]} {
            layout::via1 $x $mid
        }
        set source_track [list [lindex $span 0] [expr {$mid - 0.2}] [lindex $span 2] [expr {$mid + 0.2}]]
        layout::rect metal2 {*}$source_track
        lappend pins [list $source metal2 {*}$source_track]
    }

    # Drain and gate tracks on met2 across the whole span
    lassign $span sx0 sy0 sx1 sy1
    set gy [expr {$oy + $w + 0.335}]
    set gate_track [list $sx0 [expr {$gy - 0.15}] $sx1 [expr {$gy + 0.15}]]
    layout::rect metal2 {*}$gate_track
    lappend pins [list $gate metal2 {*}$gate_track]
    foreach letter [letters $p] k [lsearch -all [letters $p] *] {
        set ty [expr {$oy + $w + 0.9 + $k * ($track + $space)}]
        set drain_track [list $sx0 $ty $sx1 [expr {$ty + $track}]]
        layout::rect metal2 {*}$drain_track
        lappend pins [list [dict get $drains $letter] metal2 {*}$drain_track]
    }

    # Port labels for a stand-alone instance
    if {$labels} {
        layout::label_pins $pins $ring_width
    }
    return [dict create box $span pins $pins]
}

# SPICE subcircuit from the same parameters, one line a finger
proc mirror::emit {name parameters} {
    variable models
    set p [check $parameters]
    dict with p {}
    set model [dict get $models $type]
    set ports {}
    foreach net [list {*}[dict values $drains] $gate $source $bulk] {
        if {$net ni $ports} { lappend ports $net }
    }
    set lines [list ".subckt $name [join $ports]"]
    set index 0
    set dummy 0
    foreach letter [gates $p] {
        if {$letter eq {}} {
            incr dummy
            lappend lines "XDUMMY$dummy $source $source $source $bulk $model w=$w l=$l"
        } else {
            incr index
            lappend lines "X$letter$index [dict get $drains $letter] $gate $source $bulk $model w=$w l=$l"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
