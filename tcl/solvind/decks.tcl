namespace eval ::solvind::decks {
    variable pattern {@([A-Z][A-Z0-9_]*)@}
}

# The names of the placeholders @NAME@ in TEXT, each once, in order of first use.
proc ::solvind::decks::placeholders {text} {
    variable pattern
    set names {}
    foreach {whole name} [regexp -all -inline $pattern $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Writes TEMPLATE to OUT with every @NAME@ replaced from the dict VALUES.
proc ::solvind::decks::fill {template values out} {
    if {![file exists $template]} {
        ::solvind::fail "deck template $template does not exist"
    }
    if {![file isfile $template] || ![file readable $template]} {
        ::solvind::fail "deck template $template is not a readable file"
    }
    if {[catch {dict size $values}]} {
        ::solvind::fail "values for $template must be pairs of name and value, not '$values'"
    }
    set text [::solvind::read_file $template]
    set names [placeholders $text]

    # values against placeholders
    set unknown {}
    foreach name [dict keys $values] {
        if {$name ni $names} {
            lappend unknown $name
        }
    }
    if {[llength $unknown] > 0} {
        ::solvind::fail "$template holds no placeholder [join [lsort $unknown] {, }]; it holds [join [lsort $names] {, }]"
    }
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        ::solvind::fail "no value for [join [lsort $missing] {, }] in $template"
    }

    # Only plain numbers and names go in, because ngspice reads 2.4x9 as 2.4 without a word.
    set map {}
    dict for {name value} $values {
        if {![::solvind::bench::number $value] && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
            ::solvind::fail "value of $name for $template must be a plain number or a name, not '$value'"
        }
        lappend map @$name@ $value
    }

    ::solvind::write_file $out [string map $map $text]
    return $out
}
