# Common-centroid differential pair

source [file join [file dirname [info script]] mirror.tcl]

namespace eval pair {
    # Met2 tracks of each row, from the diffusion up
    variable tracks {{drains A} {drains B} {gates A} {gates B}}
    # Pitch of the met1 risers that join the rows, and the gap between rows
    variable riser 0.6
    variable row_gap 0.3
}

proc pair::defaults {} {
    return {
        type      nfet
        w         1.0
        l         0.5
        fingers   2
        pattern   {ABBA}
        drains    {A da B db}
        gates     {A ga B gb}
        source    s
        bulk      b
        dummies   1
        ring      1
        ring_width 0.5
        origin    {0 0}
        labels    0
    }
}

# Reject a pattern whose letters, rows or centroids do not make a pair
proc pair::check_pattern {pattern} {
    if {[llength $pattern] == 0} {
        error "pair: the pattern is empty"
    }
    if {[llength $pattern] > 8} {
        error "pair: the pattern has [llength $pattern] rows, more than 8"
    }
    set length [string length [lindex $pattern 0]]
    set units [dict create A {} B {}]
    set y 0
    foreach row $pattern {
        if {$row eq {}} {
            error "pair: the pattern has an empty row"
        }
        set x 0
        foreach letter [split $row {}] {
            if {$letter ni {A B}} {
                error "pair: pattern letter \"$letter\" in row \"$row\" is not A or B"
            }
            dict lappend units $letter [list $x $y]
            incr x
        }
        if {[string length $row] != $length} {
            error "pair: row \"$row\" has [string length $row] units and the first row $length; every row needs as many"
        }
        incr y
    }
    set count_a [llength [dict get $units A]]
    set count_b [llength [dict get $units B]]
    if {$count_a != $count_b} {
        error "pair: A has $count_a units and B has $count_b; the two sides need as many"
    }

    # Compare the centroids as sums of unit steps, which are whole numbers and compare exactly
    foreach letter {A B} {
        set sx 0
        set sy 0
        foreach unit [dict get $units $letter] {
            incr sx [lindex $unit 0]
            incr sy [lindex $unit 1]
        }
        set sum($letter) [list $sx $sy]
        set centre($letter) [format "(%g, %g)" [expr {double($sx) / $count_a}] [expr {double($sy) / $count_a}]]
    }
    if {$sum(A) ne $sum(B)} {
        error "pair: pattern {$pattern} is not common-centroid: A centres at $centre(A) and B at $centre(B), in units from the top left"
    }
}

# Reject a missing or impossible parameter
proc pair::check {parameters} {
    set p [layout::params pair [defaults] $parameters]
    dict with p {}
    mirror::devices pair $p
    check_pattern $pattern
    foreach what {drains gates} {
        set map [set $what]
        if {[llength $map] != 4 || [lsort [dict keys $map]] ne {A B}} {
            error "pair: $what must name the nets of A and B, as {A net B net}, not \"$map\""
        }
    }
    set nets [list [dict get $drains A] [dict get $drains B] [dict get $gates A] [dict get $gates B] $source $bulk]
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "pair: net name \"$net\" is not a plain name"
        }
    }
    # The source may be the bulk, every other net stands alone
    if {[llength [lsort -unique [lrange $nets 0 4]]] != 5} {
        error "pair: the drains, gates and source must be five different nets, not [lrange $nets 0 4]"
    }
    if {$bulk in [lrange $nets 0 3]} {
        error "pair: the bulk net \"$bulk\" is also a drain or a gate"
    }
    layout::placement pair $p
    return $p
}

# Split the pattern into rows of letters, top row first
proc pair::rows {p} {
    return [lmap row [dict get $p pattern] {split $row {}}]
}

# Put one row in the form that the mirror's gate and stripe helpers take
proc pair::row_parameters {p letters} {
    return [dict create pattern $letters fingers [dict get $p fingers] dummies [dict get $p dummies]]
}

# List the gates of a row from left to right, {} for a dummy
proc pair::gates {p letters} {
    return [mirror::gates [row_parameters $p $letters]]
}

# List the diffusion stripes of a row, the drain letter or {} for the source
proc pair::stripes {p letters} {
    return [mirror::stripes [row_parameters $p $letters]]
}

# Tell whether the source has its own met2 track over each rail
proc pair::source_track {p} {
    return [expr {[dict get $p source] ne [dict get $p bulk] || ![dict get $p ring]}]
}

# List the nets that run on met1 risers between rows, right to left
proc pair::risers {p} {
    if {[llength [dict get $p pattern]] < 2} {
        return {}
    }
    set nets [list [dict get $p drains A] [dict get $p drains B] [dict get $p gates A] [dict get $p gates B]]
    if {[source_track $p]} {
        lappend nets [dict get $p source]
    }
    return $nets
}

# Measure one row from its rail to its top track, and the pitch of the rows
proc pair::row_height {p} {
    variable tracks
    set track $mirror::track
    set space $mirror::space
    set top [expr {[dict get $p w] + 0.9 + ([llength $tracks] - 1) * ($track + $space) + $track}]
    return [expr {$top + 0.7 + $mirror::rail}]
}

proc pair::row_pitch {p} {
    variable row_gap
    return [expr {[row_height $p] + $row_gap}]
}

# Place each row's diffusion above the origin, top row first
proc pair::row_bases {p} {
    set count [llength [dict get $p pattern]]
    set pitch [row_pitch $p]
    set bases {}
    for {set r 0} {$r < $count} {incr r} {
        lappend bases [expr {($count - 1 - $r) * $pitch}]
    }
    return $bases
}

# Place the riser centres right to left from just outside the diffusion
proc pair::riser_positions {p} {
    variable riser
    set positions {}
    set index 0
    foreach net [risers $p] {
        lappend positions [expr {-0.45 - $index * $riser}]
        incr index
    }
    return $positions
}

# Find the contents box of the rows, relative to the origin
proc pair::contents {p} {
    set pitch [expr {[dict get $p l] + $mirror::stripe}]
    set count [llength [gates $p [lindex [rows $p] 0]]]
    set width [expr {$count * $pitch + $mirror::stripe}]
    set left -0.2
    set positions [riser_positions $p]
    if {[llength $positions]} {
        set left [expr {[lindex $positions end] - 0.33}]
    }
    set bottom [expr {-0.7 - $mirror::rail}]
    set top [expr {[lindex [row_bases $p] 0] + [row_height $p] + $bottom}]
    return [list $left $bottom [expr {$width + 0.2}] $top]
}

# List the units with their row, column and centre in microns
proc pair::units {parameters} {
    set p [check $parameters]
    lassign [dict get $p origin] ox oy
    set pitch [expr {[dict get $p l] + $mirror::stripe}]
    set fingers [dict get $p fingers]
    set units {}
    set r 0
    foreach letters [rows $p] base [row_bases $p] {
        set u 0
        foreach letter $letters {
            set first [expr {[dict get $p dummies] + $u * $fingers}]
            set x0 [expr {$mirror::stripe + $first * $pitch}]
            set x1 [expr {$mirror::stripe + ($first + $fingers - 1) * $pitch + [dict get $p l]}]
            set x [expr {$ox + ($x0 + $x1) / 2.0}]
            set y [expr {$oy + $base + [dict get $p w] / 2.0}]
            lappend units [list $letter $r $u $x $y]
            incr u
        }
        incr r
    }
    return $units
}

# Move the contents box to the origin
proc pair::placed {p} {
    lassign [dict get $p origin] ox oy
    lassign [contents $p] x0 y0 x1 y1
    return [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
}

# Find the outer box of the primitive, with its ring when it has one
proc pair::extent {parameters} {
    set p [check $parameters]
    set box [placed $p]
    if {[dict get $p ring]} {
        set box [guard_ring::extent [mirror::ring_parameters $p $box]]
    }
    return $box
}

# Find the met2 track of a net in a row whose diffusion starts at y0
proc pair::track_y {p y0 kind letter} {
    variable tracks
    set k [lsearch -exact $tracks [list $kind $letter]]
    return [expr {$y0 + [dict get $p w] + 0.9 + $k * ($mirror::track + $mirror::space)}]
}

# Draw one row with its diffusion from x0 y0 and return its rail
proc pair::draw_row {p letters x0 y0 rail_right} {
    set stripe $mirror::stripe
    set track $mirror::track
    dict with p {}
    set pitch [expr {$l + $stripe}]
    set gates [gates $p $letters]
    set stripes [stripes $p $letters]
    set count [llength $gates]
    set width [expr {$count * $pitch + $stripe}]
    if {$type eq "nfet"} {
        set diffusion ndiffusion
        set contact ndcontact
    } else {
        set diffusion pdiffusion
        set contact pdcontact
    }
    set R [list apply {{ox oy x0 y0 x1 y1} {
        list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]
    }} $x0 $y0]

    # Draw the diffusion and gates
    layout::rect $diffusion {*}[{*}$R 0 0 $width $w]
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$stripe + $i * $pitch}]
        if {[lindex $gates $i] eq {}} {
            layout::rect polysilicon {*}[{*}$R $gx -0.53 [expr {$gx + $l}] [expr {$w + 0.13}]]
        } else {
            layout::rect polysilicon {*}[{*}$R $gx -0.13 [expr {$gx + $l}] [expr {$w + 0.50}]]
        }
    }

    # Contact the source and drain stripes
    for {set j 0} {$j <= $count} {incr j} {
        set cx [expr {$j * $pitch + $stripe / 2.0}]
        layout::rect $contact {*}[{*}$R [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$w - 0.06}]]
        layout::rect locali {*}[{*}$R [expr {$cx - 0.085}] -0.02 [expr {$cx + 0.085}] [expr {$w + 0.02}]]
        layout::rect viali {*}[{*}$R [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$w - 0.06}]]
        set letter [lindex $stripes $j]
        if {$letter eq {}} {
            layout::rect metal1 {*}[{*}$R [expr {$cx - 0.115}] -0.7 [expr {$cx + 0.115}] $w]
        } else {
            set ty [track_y $p $y0 drains $letter]
            layout::rect metal1 [expr {$x0 + $cx - 0.115}] $y0 [expr {$x0 + $cx + 0.115}] [expr {$ty + $track}]
            layout::via1 [expr {$x0 + $cx}] [expr {$ty + $track / 2.0}]
        }
    }

    # Bring each unit's gate bar out over the source stripe on its left
    #
    # The two letters need their own gate nets, so each unit has its own bar,
    # and its li strip stops short of the next unit's contact.
    set u 0
    foreach letter $letters {
        set first [expr {$dummies + $u * $fingers}]
        set bx0 [expr {$stripe + $first * $pitch}]
        set bx1 [expr {$stripe + ($first + $fingers - 1) * $pitch + $l}]
        set cx [expr {$bx0 - $stripe / 2.0}]
        layout::rect polysilicon {*}[{*}$R $bx0 [expr {$w + 0.15}] $bx1 [expr {$w + 0.50}]]
        layout::rect pcontact {*}[{*}$R [expr {$bx0 + 0.05}] [expr {$w + 0.25}] [expr {$bx1 - 0.25}] [expr {$w + 0.42}]]
        layout::rect locali {*}[{*}$R [expr {$cx - 0.085}] [expr {$w + 0.25}] [expr {$bx1 - 0.17}] [expr {$w + 0.42}]]
        layout::mcon {*}[{*}$R [expr {$cx - 0.085}] [expr {$w + 0.25}] [expr {$cx + 0.085}] [expr {$w + 0.42}]]
        set ty [track_y $p $y0 gates $letter]
        layout::rect metal1 [expr {$x0 + $cx - 0.115}] [expr {$y0 + $w + 0.19}] [expr {$x0 + $cx + 0.115}] [expr {$ty + $track}]
        layout::via1 [expr {$x0 + $cx}] [expr {$ty + $track / 2.0}]
        incr u
    }

    # Tie the dummy gates to the source through li1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $gates $i] ne {}} continue
        set gx [expr {$stripe + $i * $pitch}]
        set cx [expr {$gx + $l / 2.0}]
        layout::rect pcontact {*}[{*}$R [expr {$cx - 0.085}] -0.45 [expr {$cx + 0.085}] -0.28]
        layout::rect locali {*}[{*}$R [expr {$gx - $stripe / 2.0 - 0.085}] -0.45 [expr {$gx + $l + $stripe / 2.0 + 0.085}] -0.02]
    }

    # Run the source rail, out to the ring on the right when it is the bulk
    set right [expr {$rail_right eq {} ? $x0 + $width : $rail_right}]
    layout::rect metal1 $x0 [expr {$y0 - 0.7 - $mirror::rail}] $right [expr {$y0 - 0.7}]
    return [list $x0 [expr {$y0 - 0.7 - $mirror::rail}] $right [expr {$y0 - 0.7}]]
}

# Draw the rows relative to origin and return their box and the pins on metal
proc pair::draw {parameters} {
    variable tracks
    set p [check $parameters]
    dict with p {}
    lassign $origin ox oy

    # Draw the ring first, so the rails know where its right side lies
    set box [placed $p]
    set span $box
    set pins {}
    set rail_right {}
    if {$ring} {
        set span [guard_ring::draw [mirror::ring_parameters $p $box]]
        lappend pins [list $bulk metal1 {*}$span]
        if {![source_track $p]} {
            set rail_right [lindex $span 2]
        }
    }
    lassign $span sx0 sy0 sx1 sy1

    # Draw the rows, their tracks and the source on met2 over each rail
    set rails {}
    foreach letters [rows $p] base [row_bases $p] {
        set y0 [expr {$oy + $base}]
        set rail_box [draw_row $p $letters $ox $y0 $rail_right]
        foreach entry $tracks {
            lassign $entry kind letter
            set ty [track_y $p $y0 $kind $letter]
            set track_box [list $sx0 $ty $sx1 [expr {$ty + $mirror::track}]]
            layout::rect metal2 {*}$track_box
            lappend pins [list [dict get $p $kind $letter] metal2 {*}$track_box]
        }
        if {[source_track $p]} {
            lassign $rail_box r0 r1 r2 r3
            set mid [expr {($r1 + $r3) / 2.0}]
            set step [expr {max(2.0, ($r2 - $r0 - 0.6) / 8.0)}]
            for {set x [expr {$r0 + 0.3}]} {$x <= $r2 - 0.3 + 1e-9} {set x [expr {$x + $step}]} {
                layout::via1 $x $mid
            }
            set source_box [list $sx0 [expr {$mid - 0.2}] $sx1 [expr {$mid + 0.2}]]
            layout::rect metal2 {*}$source_box
            lappend pins [list $source metal2 {*}$source_box]
        }
    }

    # Join each net's tracks with a met1 riser left of the rows
    foreach net [risers $p] x [riser_positions $p] {
        set ys {}
        foreach pin $pins {
            lassign $pin name layer - y0 - y1
            if {$name eq $net && $layer eq "metal2"} {
                lappend ys [expr {($y0 + $y1) / 2.0}]
            }
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        layout::rect metal1 [expr {$ox + $x - 0.13}] [expr {$low - 0.16}] [expr {$ox + $x + 0.13}] [expr {$high + 0.16}]
        foreach y $ys {
            layout::via1 [expr {$ox + $x}] $y
        }
    }

    # Port labels for a stand-alone instance
    if {$labels} {
        layout::label_pins $pins $ring_width
    }
    return [dict create box $span pins $pins]
}

# Write the SPICE subcircuit from the same parameters, one line a finger
proc pair::emit {name parameters} {
    set p [check $parameters]
    dict with p {}
    set model [dict get $mirror::models $type]
    set ports {}
    foreach net [list [dict get $drains A] [dict get $drains B] [dict get $gates A] [dict get $gates B] $source $bulk] {
        if {$net ni $ports} { lappend ports $net }
    }
    set lines [list ".subckt $name [join $ports]"]
    set index [dict create A 0 B 0 DUMMY 0]
    foreach letters [rows $p] {
        foreach letter [gates $p $letters] {
            if {$letter eq {}} {
                dict incr index DUMMY
                lappend lines "XDUMMY[dict get $index DUMMY] $source $source $source $bulk $model w=$w l=$l"
            } else {
                dict incr index $letter
                lappend lines "X$letter[dict get $index $letter] [dict get $drains $letter] [dict get $gates $letter] $source $bulk $model w=$w l=$l"
            }
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
