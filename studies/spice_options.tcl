# SPICE OPTIONS

# The options of the configuration's [spice] section
proc spice_options {path} {
    set config [::solvind::config::read $path]
    if {![dict exists $config spice options]} {
        ::solvind::fail "$path has no options in its \[spice\] section"
    }
    return [dict get $config spice options]
}

# TEXT of a configuration with the options line of its [spice] section set to OPTIONS
proc with_spice_options {text options where} {
    if {[string first \" $options] >= 0} {
        ::solvind::fail "spice options '$options' hold a quote"
    }
    set section ""
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[?([A-Za-z_]+)\]\]?\s*$} $line -> section]} {
            lappend lines $line
            continue
        }
        if {$section eq "spice" && [regexp {^(\s*options\s*=\s*)"[^"]*"} $line -> key]} {
            incr found
            set line "$key\"$options\""
        }
        lappend lines $line
    }
    if {$found != 1} {
        ::solvind::fail "$where: $found options lines in \[spice\], so the options cannot be replaced"
    }
    return [join $lines \n]
}

# FIGURE CHANGES
# Each file has the columns corner,bench,vtune,figure,value. Gives, for each bench and figure found in
# both, the largest change relative to the first file's value and where it is, the largest change in
# the figure's own unit and where, and the points that only one file has.
proc figure_changes {before after} {
    set tables {}
    foreach path [list $before $after] {
        set table [dict create]
        set lines [split [string trimright [::solvind::read_file $path] \n] \n]
        if {[lindex $lines 0] ne "corner,bench,vtune,figure,value"} {
            ::solvind::fail "$path does not start with the header corner,bench,vtune,figure,value"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split $line ,]
            if {[llength $fields] != 5 || ![::solvind::bench::number [lindex $fields 4]]} {
                ::solvind::fail "$path:$number: '$line' is not corner,bench,vtune,figure,value"
            }
            dict set table [lrange $fields 0 3] [lindex $fields 4]
        }
        lappend tables $table
    }
    lassign $tables old new

    set changes [dict create]
    set alone {}
    dict for {key value} $old {
        if {![dict exists $new $key]} {
            lappend alone "[join [lsearch -all -inline -not -exact $key ""]] only in $before"
            continue
        }
        lassign $key corner bench vtune figure
        set change [expr {[dict get $new $key] - $value}]
        set relative [expr {$value == 0 ? ($change == 0 ? 0.0 : Inf) : abs($change / $value)}]
        set name $bench.$figure
        set where [string trim "$corner $vtune"]
        if {![dict exists $changes $name]} {
            dict set changes $name [dict create relative -1 absolute -1]
        }
        if {$relative > [dict get $changes $name relative]} {
            dict set changes $name relative $relative
            dict set changes $name where $where
            dict set changes $name before $value
            dict set changes $name after [dict get $new $key]
        }
        if {abs($change) > [dict get $changes $name absolute]} {
            dict set changes $name absolute [expr {abs($change)}]
            dict set changes $name absolute_where $where
        }
    }
    dict for {key value} $new {
        if {![dict exists $old $key]} {
            lappend alone "[join [lsearch -all -inline -not -exact $key ""]] only in $after"
        }
    }
    return [list $changes $alone]
}

# One entry of figure_changes in words
proc change_text {change} {
    format "%.3g at %s (%.6g to %.6g), %.3g at %s" [dict get $change relative] [dict get $change where] \
        [dict get $change before] [dict get $change after] [dict get $change absolute] [dict get $change absolute_where]
}
