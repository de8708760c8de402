namespace eval ::solvind::values {
    variable header {row where value unit netlist}
}

# READER

# signoff's spec/values.csv as a list of dicts with the keys of its header. A header alone fails unless EMPTY is true.
proc ::solvind::values::read {path {empty false}} {
    variable header
    ::solvind::bench::readable $path "values file"
    set lines [split [string trimright [::solvind::read_file $path] \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        ::solvind::fail "$path: the first line is not '[join $header ,]'"
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header] || [string first \" $line] >= 0} {
            ::solvind::fail "$path:$number: not [llength $header] plain fields: '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || $netlist eq ""} {
            ::solvind::fail "$path:$number: a row, place or netlist is empty: '$line'"
        }
        if {![::solvind::bench::number $value]} {
            ::solvind::fail "$path:$number: $row at $where is not a number: '$value'"
        }
        lappend values [dict create row $row where $where value [expr {double($value)}] unit $unit netlist $netlist]
    }
    if {[llength $values] == 0 && !$empty} {
        ::solvind::fail "$path holds no values"
    }
    return $values
}

# The values of ROWS as a dict of place, row and value. Each must come from NETLIST and stand once at its place.
proc ::solvind::values::places {values rows netlist} {
    set places [dict create]
    foreach entry $values {
        set row [dict get $entry row]
        if {$row ni $rows} {
            continue
        }
        set where [dict get $entry where]
        if {[dict get $entry netlist] ne $netlist} {
            ::solvind::fail "$row at $where is from the $netlist netlist, not the [dict get $entry netlist] one"
        }
        if {[dict exists $places $where $row]} {
            ::solvind::fail "$row stands twice at $where"
        }
        dict set places $where $row [dict get $entry value]
    }
    if {[dict size $places] == 0} {
        ::solvind::fail "no value of [join $rows {, }]"
    }
    return $places
}

# MARGIN
# A bound's margin is the value's distance inside it as a share of the bound, so a miss is negative.

proc ::solvind::values::margin {value side bound} {
    if {$bound == 0} {
        ::solvind::fail "a bound of 0 has no relative margin"
    }
    expr {[::solvind::crossings::inside $value $side $bound] / abs(double($bound))}
}

# Each place as {where margin row}, least margin first, with ties in the order of the names.
# LIMITS are those of ::solvind::crossings::spec_limits, and every place must hold each of their rows.
proc ::solvind::values::ranked {limits places} {
    set ranked {}
    dict for {where rows} $places {
        set least {}
        foreach limit $limits {
            set row [dict get $limit row]
            if {![dict exists $rows $row]} {
                ::solvind::fail "$where has no value of $row"
            }
            foreach side {min max} {
                if {![dict exists $limit $side]} {
                    continue
                }
                set margin [margin [dict get $rows $row] $side [dict get $limit $side]]
                if {$least eq "" || $margin < [lindex $least 1]} {
                    set least [list $where $margin $row]
                }
            }
        }
        if {$least eq ""} {
            ::solvind::fail "no limit to rank $where by"
        }
        lappend ranked $least
    }
    return [lsort -real -index 1 [lsort -index 0 $ranked]]
}

# SPREAD

# The values of ROW at the places 'WHERE sample N', in the order of N
proc ::solvind::values::samples {values row where} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] ne $row || ![regexp {^(.+) sample (\d+)$} [dict get $entry where] -> place number]} {
            continue
        }
        if {$place eq $where} {
            lappend found [list $number [dict get $entry value]]
        }
    }
    if {[llength $found] < 2} {
        ::solvind::fail "$row has [llength $found] samples at $where, too few for a spread"
    }
    if {[llength [lsort -unique -index 0 $found]] != [llength $found]} {
        ::solvind::fail "$row has a sample twice at $where"
    }
    return [lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}]
}

# Least, greatest, mean and sigma (n - 1) of a list of numbers
proc ::solvind::values::spread {numbers} {
    set count [llength $numbers]
    if {$count < 2} {
        ::solvind::fail "a spread needs at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    dict create least [tcl::mathfunc::min {*}$numbers] greatest [tcl::mathfunc::max {*}$numbers] \
        mean $mean sigma [expr {sqrt($squares / ($count - 1))}]
}

# Distance from NOMINAL to the nearer bound of LIMIT in units of SIGMA, with that bound
proc ::solvind::values::against {limit nominal sigma} {
    if {$sigma <= 0} {
        ::solvind::fail "sigma must be positive, not $sigma"
    }
    set nearest {}
    foreach side {min max} {
        if {![dict exists $limit $side]} {
            continue
        }
        set bound [dict get $limit $side]
        set distance [expr {[::solvind::crossings::inside $nominal $side $bound] / double($sigma)}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} {
            set nearest [list $distance $bound]
        }
    }
    if {$nearest eq ""} {
        ::solvind::fail "the limit has no bound"
    }
    return $nearest
}

# How many of NUMBERS lie past a bound of LIMIT
proc ::solvind::values::outside {limit numbers} {
    if {!([dict exists $limit min] || [dict exists $limit max])} {
        ::solvind::fail "the limit has no bound"
    }
    set count 0
    foreach number $numbers {
        foreach side {min max} {
            if {[dict exists $limit $side] && [::solvind::crossings::inside $number $side [dict get $limit $side]] < 0} {
                incr count
                break
            }
        }
    }
    return $count
}
