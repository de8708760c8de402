namespace eval ::solvind::spec {
    variable keys {cell kit limits frequency band sweep z0 cload vdd temperature tune rows}
    variable row_keys {min max unit stretch samples}
    variable counts {frequency 1 z0 1 cload 1 band 2 sweep 2 vdd 3 temperature 3 tune 3}
}

# LOAD

# Numbers come back in SI, row bounds in the units of their rows, and every row gets stretch 0 or 1.
proc ::solvind::spec::load {path} {
    variable keys
    variable counts
    if {![file isfile $path]} {
        ::solvind::fail "spec file $path does not exist"
    }

    # Comment lines are dropped rather than the file evaluated, so a spec can run no code.
    set kept {}
    foreach line [split [::solvind::read_file $path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend kept $line
        }
    }
    set raw [join $kept \n]
    if {![distinct_dict $raw]} {
        ::solvind::fail "spec file $path is not a dict of distinct keys"
    }
    foreach key $keys {
        if {![dict exists $raw $key]} {
            ::solvind::fail "$path: missing key $key"
        }
    }
    foreach key [dict keys $raw] {
        if {$key ni $keys} {
            ::solvind::fail "$path: unknown key $key; a spec has [join $keys {, }]"
        }
    }
    set spec $raw

    # names
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $raw cell]]} {
        ::solvind::fail "$path: cell '[dict get $raw cell]' is not a cell name"
    }
    if {[catch {::solvind::kit::get [dict get $raw kit]} message]} {
        ::solvind::fail "$path: kit: $message"
    }
    if {[llength [dict get $raw limits]] != 1} {
        ::solvind::fail "$path: limits must be one path, not '[dict get $raw limits]'"
    }

    # numbers
    dict for {key count} $counts {
        set text [dict get $raw $key]
        if {[catch {llength $text} length] || $length != $count} {
            ::solvind::fail "$path: $key must be [lindex {{} one two three} $count] number[expr {$count > 1 ? "s" : ""}], not '$text'"
        }
        set values {}
        foreach word $text {
            lappend values [::solvind::spice_number $word "$path: $key"]
        }
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {$low >= $high} {
                ::solvind::fail "$path: $key '$text' is not in ascending order"
            }
        }
        dict set spec $key [expr {$count == 1 ? [lindex $values 0] : $values}]
    }
    foreach key {frequency sweep z0 cload} {
        if {[lindex [dict get $spec $key] 0] <= 0} {
            ::solvind::fail "$path: $key '[dict get $raw $key]' must be positive"
        }
    }
    lassign [dict get $spec sweep] bottom top
    foreach key {frequency band} {
        foreach value [dict get $spec $key] {
            if {$value < $bottom || $value > $top} {
                ::solvind::fail "$path: $key '[dict get $raw $key]' lies outside the sweep '[dict get $raw sweep]'"
            }
        }
    }

    # rows
    set rows [dict get $raw rows]
    if {![distinct_dict $rows] || [dict size $rows] == 0} {
        ::solvind::fail "$path: rows must be a dict of distinct row names"
    }
    dict set spec rows {}
    dict for {name row} $rows {
        dict set spec rows $name [row "$path: row $name" $row]
    }
    return $spec
}

proc ::solvind::spec::row {where row} {
    variable row_keys
    if {![distinct_dict $row]} {
        ::solvind::fail "$where is not a dict of distinct keys: '$row'"
    }
    foreach key [dict keys $row] {
        if {$key ni $row_keys} {
            ::solvind::fail "$where: unknown key $key; a row has [join $row_keys {, }]"
        }
    }

    set stretch 0
    if {[dict exists $row stretch]} {
        set stretch [dict get $row stretch]
        if {![string is boolean -strict $stretch]} {
            ::solvind::fail "$where: stretch must be 1 or 0, not '$stretch'"
        }
        set stretch [expr {$stretch ? 1 : 0}]
    }
    dict set row stretch $stretch

    foreach side {min max} {
        if {[dict exists $row $side]} {
            dict set row $side [::solvind::spice_number [dict get $row $side] "$where: $side"]
        }
    }
    if {!$stretch && ![dict exists $row min] && ![dict exists $row max]} {
        ::solvind::fail "$where has neither min nor max, which only a stretch row may lack"
    }
    if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] > [dict get $row max]} {
        ::solvind::fail "$where: min is above max"
    }
    if {[dict exists $row samples]} {
        set samples [dict get $row samples]
        if {![string is integer -strict $samples] || $samples < 1} {
            ::solvind::fail "$where: samples must be a positive whole number, not '$samples'"
        }
    }
    return $row
}

proc ::solvind::spec::distinct_dict {text} {
    return [expr {![catch {dict size $text} size] && 2 * $size == [llength $text]}]
}

# AGAINST THE LIMITS FILE

proc ::solvind::spec::against_limits {spec root} {
    set file [dict get $spec limits]
    set limits [limits_file [::solvind::config::path $file $root] $root]
    set differences {}

    # kit
    set kit [value $limits kit none]
    if {$kit ne [dict get $spec kit]} {
        lappend differences "kit: spec [dict get $spec kit], limits $kit"
    }

    # rows
    set rows [dict get $spec rows]
    set names {}
    foreach entry [value $limits spec {}] {
        set name [value $entry name ""]
        lappend names $name
        if {![dict exists $rows $name]} {
            lappend differences "row $name is in the limits file but not in the spec"
            continue
        }
        set row [dict get $rows $name]
        foreach key {min max unit samples stretch} {
            set ours [value $row $key none]
            set theirs [value $entry $key none]
            if {$key eq "stretch"} {
                set ours [expr {[string is true -strict $ours] ? "true" : "false"}]
                set theirs [expr {[string is true -strict $theirs] ? "true" : "false"}]
            }
            if {![same $ours $theirs]} {
                lappend differences "$name $key: spec $ours, limits $theirs"
            }
        }

        # a row held over TUNE takes the spec's settings
        if {[dict exists $entry at vtune]} {
            set theirs [dict get $entry at vtune]
            set ours [dict get $spec tune]
            if {[llength $ours] != [llength $theirs] || ![tcl::mathop::* 1 {*}[lmap a $ours b $theirs {same $a $b}]]} {
                lappend differences "$name vtune: spec $ours, limits $theirs"
            }
        }
    }
    foreach name [dict keys $rows] {
        if {$name ni $names} {
            lappend differences "row $name is in the spec but not in the limits file"
        }
    }

    # operating range
    set corners [value $limits corner {}]
    foreach {key field} {vdd vdd temperature temp} {
        set ours [dict get $spec $key]
        set values {}
        foreach corner $corners {
            lappend values [value $corner $field none]
        }
        if {[llength $values] == 0 || [catch {lsort -real $values} sorted]} {
            lappend differences "the corners' $field values are not numbers: '$values'"
            continue
        }
        set low [lindex $sorted 0]
        set high [lindex $sorted end]
        if {![same [lindex $ours 0] $low] || ![same [lindex $ours end] $high]} {
            lappend differences "$key range: spec [lindex $ours 0] to [lindex $ours end], corners $low to $high"
        }
    }

    if {[llength $differences]} {
        ::solvind::fail "spec of [dict get $spec cell] disagrees with $file: [join $differences {; }]"
    }
    return
}

proc ::solvind::spec::limits_file {path root} {
    if {![file isfile $path]} {
        ::solvind::fail "limits file $path does not exist"
    }
    return [::solvind::config::read $path $root]
}

proc ::solvind::spec::value {table key default} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : $default}]
}

proc ::solvind::spec::same {ours theirs} {
    if {[string is double -strict $ours] && [string is double -strict $theirs]} {
        return [expr {abs($ours - $theirs) <= 1e-9 * max(abs($ours), abs($theirs))}]
    }
    return [expr {$ours eq $theirs}]
}
