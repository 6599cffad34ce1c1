# Complex arithmetic

namespace eval cx {}

# Check a complex value and return its two parts
proc cx::Parts {z} {
    if {[catch {llength $z} count] || $count != 2
            || ![string is double -strict [lindex $z 0]] || ![string is double -strict [lindex $z 1]]} {
        error "not a complex number {re im}: '$z'"
    }
    return $z
}

proc cx::make {re {im 0.0}} {
    Parts [list $re $im]
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc cx::re {z} {
    return [lindex [Parts $z] 0]
}

proc cx::im {z} {
    return [lindex [Parts $z] 1]
}

proc cx::add {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc cx::sub {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc cx::mul {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Divide with Smith's scaling, so that small or large parts do not overflow
proc cx::div {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b] br bi
    if {$br == 0.0 && $bi == 0.0} {
        error "complex division by zero: ([fmt $a]) / ([fmt $b])"
    }
    if {abs($br) >= abs($bi)} {
        set ratio [expr {$bi / double($br)}]
        set scale [expr {$br + $bi * $ratio}]
        return [list [expr {($ar + $ai * $ratio) / $scale}] [expr {($ai - $ar * $ratio) / $scale}]]
    }
    set ratio [expr {$br / double($bi)}]
    set scale [expr {$br * $ratio + $bi}]
    return [list [expr {($ar * $ratio + $ai) / $scale}] [expr {($ai * $ratio - $ar) / $scale}]]
}

proc cx::neg {z} {
    lassign [Parts $z] re im
    return [list [expr {-$re}] [expr {-$im}]]
}

proc cx::conj {z} {
    lassign [Parts $z] re im
    return [list $re [expr {-$im}]]
}

proc cx::abs {z} {
    lassign [Parts $z] re im
    return [expr {hypot($re, $im)}]
}

# Return the angle in radians, from -pi to pi
proc cx::arg {z} {
    lassign [Parts $z] re im
    return [expr {atan2($im, $re)}]
}

proc cx::polar {magnitude angle} {
    return [make [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

# Format as 1.5-2j
proc cx::fmt {z {digits 6}} {
    lassign [Parts $z] re im
    return [format "%.*g%+.*gj" $digits $re $digits $im]
}
