# Specification reader

namespace eval spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable crystal_keys {xtal_r1 xtal_l1 xtal_c1 xtal_c0 xtal_cl trim_code}
}

proc spec::Path {path} {
    variable root
    if {$path eq ""} {
        return [file join $root signoff xo16m.limits.toml]
    }
    return $path
}

proc spec::Fail {path line message} {
    error "$path:$line: $message" {} [list SPEC $path $line]
}

# Read the subset of TOML that the limits file uses
#
# The result is a dict of values, lines and path. values holds the top-level
# keys, and every [[name]] header adds a dict to the list under name. lines
# maps each table and key, by its path of names and entry numbers, to its
# line number.
proc spec::parse {{path ""}} {
    set path [Path $path]
    if {![file isfile $path]} {
        error "cannot read the specification $path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set values [dict create]
    set lines [dict create]
    set table {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Start a new entry of an array of tables
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            if {[dict exists $values $name] && ![dict exists $lines [list $name 0]]} {
                Fail $path $number "\[\[$name\]\] reuses the plain key $name"
            }
            set entries {}
            if {[dict exists $values $name]} {
                set entries [dict get $values $name]
            }
            set table [list $name [llength $entries]]
            lappend entries [dict create]
            dict set values $name $entries
            dict set lines $table $number
            continue
        }
        if {[regexp {^\[} $line]} {
            Fail $path $number "only \[\[name\]\] table headers are read here, not '$line'"
        }

        # Read key = value into the current table
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            Fail $path $number "expected a comment, a \[\[name\]\] header or key = value, not '$line'"
        }
        if {[catch {Value $rest 0} result]} {
            Fail $path $number "value of $key: $result"
        }
        lassign $result value index
        set tail [string trim [string range $rest $index end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            Fail $path $number "unexpected text after the value of $key: '$tail'"
        }
        if {$table eq ""} {
            if {[dict exists $values $key]} {
                Fail $path $number "key $key is given twice"
            }
            dict set values $key $value
        } else {
            lassign $table name entry
            set entries [dict get $values $name]
            set current [lindex $entries $entry]
            if {[dict exists $current $key]} {
                Fail $path $number "key $key is given twice in this \[\[$name\]\]"
            }
            dict set current $key $value
            lset entries $entry $current
            dict set values $name $entries
        }
        dict set lines [list {*}$table $key] $number
    }
    return [dict create values $values lines $lines path $path]
}

# Parse one value at index of text and return it with the index after it
proc spec::Value {text index} {
    set index [Skip $text $index]
    set first [string index $text $index]
    switch -- $first {
        "" {
            error "no value"
        }
        "\"" {
            return [String $text $index]
        }
        "'" {
            set stop [string first "'" $text [expr {$index + 1}]]
            if {$stop < 0} {
                error "unterminated string"
            }
            return [list [string range $text [expr {$index + 1}] [expr {$stop - 1}]] [expr {$stop + 1}]]
        }
        "\[" {
            set items {}
            set index [Skip $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\]"} {
                lassign [Value $text $index] item index
                lappend items $item
                set index [Skip $text $index]
                set next [string index $text $index]
                if {$next eq ","} {
                    set index [Skip $text [expr {$index + 1}]]
                } elseif {$next ne "\]"} {
                    error "expected , or \] in an array"
                }
            }
            return [list $items [expr {$index + 1}]]
        }
        "\{" {
            set table [dict create]
            set index [Skip $text [expr {$index + 1}]]
            if {[string index $text $index] eq "\}"} {
                return [list $table [expr {$index + 1}]]
            }
            while 1 {
                if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=} $text match key]} {
                    error "expected key = value in an inline table"
                }
                if {[dict exists $table $key]} {
                    error "key $key is given twice in an inline table"
                }
                lassign [Value $text [expr {$index + [string length $match]}]] item index
                dict set table $key $item
                set index [Skip $text $index]
                set next [string index $text $index]
                if {$next eq "\}"} {
                    return [list $table [expr {$index + 1}]]
                }
                if {$next ne ","} {
                    error "expected , or \} in an inline table"
                }
                set index [Skip $text [expr {$index + 1}]]
            }
        }
    }

    # Read a bare number or boolean
    set word ""
    regexp -start $index {\A[^\s,\]\}#]+} $text word
    set stop [expr {$index + [string length $word]}]
    if {$word in {true false}} {
        return [list [expr {$word eq "true"}] $stop]
    }
    set digits {[0-9](?:_?[0-9])*}
    set number [string map [list D $digits] {\A[+-]?D(?:\.D)?(?:[eE][+-]?D)?\Z}]
    if {[regexp $number $word]} {
        return [list [string map {_ ""} $word] $stop]
    }
    error "'$word' is not a string, number, boolean, array or inline table"
}

proc spec::Skip {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# Read a basic string with its escapes
proc spec::String {text index} {
    set value ""
    set index [expr {$index + 1}]
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\""} {
            return [list $value [expr {$index + 1}]]
        }
        if {$char ne "\\"} {
            append value $char
            incr index
            continue
        }
        set code [string index $text [expr {$index + 1}]]
        switch -- $code {
            b { append value "\b" }
            t { append value "\t" }
            n { append value "\n" }
            f { append value "\f" }
            r { append value "\r" }
            "\"" { append value "\"" }
            "\\" { append value "\\" }
            u {
                set hex [string range $text [expr {$index + 2}] [expr {$index + 5}]]
                if {![regexp {^[0-9A-Fa-f]{4}$} $hex]} {
                    error "bad \\u escape in a string"
                }
                append value [format %c [scan $hex %x]]
                incr index 4
            }
            default {
                error "unknown escape \\$code in a string"
            }
        }
        incr index 2
    }
    error "unterminated string"
}

# Return every corner with its crystal parameters checked
proc spec::corners {{path ""}} {
    variable crystal_keys
    set parsed [parse [Path $path]]
    set path [dict get $parsed path]
    set lines [dict get $parsed lines]
    set values [dict get $parsed values]
    if {![dict exists $values corner] || [llength [dict get $values corner]] == 0} {
        error "$path: no \[\[corner\]\] tables"
    }

    set corners {}
    set names {}
    set entry 0
    foreach corner [dict get $values corner] {
        set header [dict get $lines [list corner $entry]]
        foreach key {name process vdd temp params} {
            if {![dict exists $corner $key]} {
                Fail $path $header "this \[\[corner\]\] has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            Fail $path $header "corner $name is given twice"
        }
        lappend names $name
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                Fail $path [dict get $lines [list corner $entry $key]] "$key of corner $name is not a number"
            }
        }

        # Keep the typical passives where the file leaves res and cap out
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typical
            }
        }

        set where [dict get $lines [list corner $entry params]]
        set params [dict get $corner params]
        if {[catch {dict size $params}]} {
            Fail $path $where "params of corner $name is not a table"
        }
        foreach key $crystal_keys {
            if {![dict exists $params $key]} {
                Fail $path $where "corner $name has no $key in params"
            }
            set value [dict get $params $key]
            if {![string is double -strict $value] || $value < 0 || ($key ne "trim_code" && $value == 0)} {
                Fail $path $where "$key of corner $name must be a positive number, not '$value'"
            }
        }
        set code [dict get $params trim_code]
        if {![string is integer -strict $code] || $code > 15} {
            Fail $path $where "trim_code of corner $name must be an integer from 0 to 15, not '$code'"
        }
        lappend corners [dict merge [dict create name $name process {} vdd {} temp {} res {} cap {} params {}] $corner]
        incr entry
    }
    return $corners
}

proc spec::crystal {{path ""} {corner tt}} {
    variable crystal_keys
    set path [Path $path]
    foreach entry [corners $path] {
        if {[dict get $entry name] eq $corner} {
            set params [dict get $entry params]
            set crystal [dict create]
            foreach key $crystal_keys {
                dict set crystal $key [dict get $params $key]
            }
            return $crystal
        }
    }
    error "$path: no corner named $corner"
}

# Return every [[spec]] row with its optional fields filled in
#
# A row without min or max has "" there, samples is 0 for a nominal run,
# stretch is 0 or 1 and corners lists every corner when the row names none.
proc spec::rows {{path ""}} {
    set path [Path $path]
    set all [lmap corner [corners $path] {dict get $corner name}]
    set parsed [parse $path]
    set lines [dict get $parsed lines]
    set values [dict get $parsed values]
    if {![dict exists $values spec]} {
        error "$path: no \[\[spec\]\] rows"
    }

    set rows {}
    set names {}
    set entry 0
    foreach row [dict get $values spec] {
        set header [dict get $lines [list spec $entry]]
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                Fail $path $header "this \[\[spec\]\] has no $key"
            }
        }
        set name [dict get $row name]
        if {$name in $names} {
            Fail $path $header "row $name is given twice"
        }
        lappend names $name
        if {![dict exists $row min] && ![dict exists $row max]} {
            Fail $path $header "row $name has neither min nor max"
        }
        foreach key {min max samples} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                Fail $path [dict get $lines [list spec $entry $key]] "$key of row $name is not a number"
            }
        }
        if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] > [dict get $row max]} {
            Fail $path $header "row $name has min above max"
        }
        if {[dict exists $row corners]} {
            foreach corner [dict get $row corners] {
                if {$corner ni $all} {
                    Fail $path [dict get $lines [list spec $entry corners]] "row $name names an unknown corner $corner"
                }
            }
        }
        set defaults [dict create name {} figure {} min {} max {} unit {} cell {} samples 0 stretch 0 corners $all]
        lappend rows [dict merge $defaults $row]
        incr entry
    }
    return $rows
}

proc spec::limit {name which {path ""}} {
    if {$which ni {min max}} {
        error "limit must be min or max, not '$which'"
    }
    set path [Path $path]
    foreach row [rows $path] {
        if {[dict get $row name] eq $name} {
            set value [dict get $row $which]
            if {$value eq ""} {
                error "$path: row $name has no $which"
            }
            return $value
        }
    }
    error "$path: no row named $name"
}
