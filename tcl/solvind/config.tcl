namespace eval ::solvind::config {
    variable bare {[A-Za-z0-9_-]+}
}

# Tables become dicts and arrays of tables lists of dicts. Strings, numbers, true and false keep their text.
proc ::solvind::config::read {path {root ""}} {
    if {$root eq ""} {
        set root $::solvind::root
    }
    return [lindex [load [file normalize $path] $root {}] 0]
}

# A path of the configuration, which is relative to the project's root unless absolute.
proc ::solvind::config::path {relative {root ""}} {
    if {$root eq ""} {
        set root $::solvind::root
    }
    return [file normalize [file join $root $relative]]
}

proc ::solvind::config::load {path root chain} {
    if {![file isfile $path]} {
        ::solvind::fail "configuration $path does not exist"
    }
    lassign [parse $path] data kinds lines
    if {![dict exists $data include]} {
        return [list $data $kinds]
    }

    # included file
    set include [dict get $data include]
    set where "$path:[dict get $lines include]"
    set included [path $include $root]
    if {$included in $chain || $included eq $path} {
        ::solvind::fail "$where: including $include again makes a loop"
    }
    if {![file isfile $included]} {
        ::solvind::fail "$where: included file $include does not exist"
    }
    lassign [load $included $root [concat $chain [list $path]]] merged known
    set merged [dict remove $merged include]
    set known [dict remove $known include]

    # Included files add up, so a name set in both is an error rather than an override.
    dict for {name value} $data {
        set where "$path:[dict get $lines $name]"
        set kind [dict get $kinds $name]
        if {![dict exists $merged $name]} {
            dict set merged $name $value
            dict set known $name $kind
        } elseif {$kind ne [dict get $known $name] || $kind ni {table tables}} {
            ::solvind::fail "$where: $name is set in $include too"
        } elseif {$kind eq "tables"} {
            dict set merged $name [concat [dict get $merged $name] $value]
        } else {
            dict for {key item} $value {
                if {[dict exists $merged $name $key]} {
                    ::solvind::fail "$where: $name.$key is set in $include too"
                }
                dict set merged $name $key $item
            }
        }
    }
    return [list $merged $known]
}

# The file's own names, each with its kind (string, number, boolean, array, table or tables) and first line.
proc ::solvind::config::parse {path} {
    variable bare
    set data [dict create]
    set kinds [dict create]
    set lines [dict create]
    set table ""
    set number 0
    foreach line [split [::solvind::read_file $path] \n] {
        incr number
        set where "$path:$number"
        set body [string trim [string trimright $line \r]]
        if {$body eq "" || [string index $body 0] eq "#"} {
            continue
        }

        # headers
        if {[regexp "^\\\[\\\[\\s*($bare)\\s*\\\]\\\]\\s*(#.*)?\$" $body -> name]} {
            if {![dict exists $kinds $name]} {
                dict set kinds $name tables
                dict set lines $name $number
                dict set data $name {}
            } elseif {[dict get $kinds $name] ne "tables"} {
                ::solvind::fail "$where: \[\[$name\]\] after $name was set as [described [dict get $kinds $name]]"
            }
            dict lappend data $name [dict create]
            set table $name
            continue
        }
        if {[regexp "^\\\[\\s*($bare)\\s*\\\]\\s*(#.*)?\$" $body -> name]} {
            if {[dict exists $kinds $name]} {
                ::solvind::fail "$where: \[$name\] after $name was set as [described [dict get $kinds $name]]"
            }
            dict set kinds $name table
            dict set lines $name $number
            dict set data $name [dict create]
            set table $name
            continue
        }
        if {[string index $body 0] eq "\["} {
            ::solvind::fail "$where: a header must be \[name\] or \[\[name\]\] with a bare name: '$body'"
        }

        # key = value
        if {![regexp "^($bare)\\s*=\\s*(.*)\$" $body -> key text]} {
            ::solvind::fail "$where: not a comment, header or key = value line: '$body'"
        }
        lassign [value $text $where $key] value rest kind
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            ::solvind::fail "$where: text after the value of $key: '$rest'"
        }

        if {$table eq ""} {
            if {[dict exists $kinds $key]} {
                ::solvind::fail "$where: $key is set twice"
            }
            dict set kinds $key $kind
            dict set lines $key $number
            dict set data $key $value
        } elseif {[dict get $kinds $table] eq "table"} {
            if {[dict exists $data $table $key]} {
                ::solvind::fail "$where: $key is set twice in \[$table\]"
            }
            dict set data $table $key $value
        } else {
            set entries [dict get $data $table]
            set entry [lindex $entries end]
            if {[dict exists $entry $key]} {
                ::solvind::fail "$where: $key is set twice in this \[\[$table\]\]"
            }
            dict set entry $key $value
            lset entries end $entry
            dict set data $table $entries
        }
    }

    if {[dict exists $kinds include] && [dict get $kinds include] ne "string"} {
        ::solvind::fail "$path:[dict get $lines include]: include must be a string"
    }
    return [list $data $kinds $lines]
}

proc ::solvind::config::described {kind} {
    return [dict get {
        string "a string" number "a number" boolean "true or false" array "an array"
        table "a table" tables "an array of tables"
    } $kind]
}

# One value at the start of TEXT, the text after it and its kind.
proc ::solvind::config::value {text where key} {
    set first [string index $text 0]
    if {$text eq ""} {
        ::solvind::fail "$where: $key has no value"
    }
    if {$first eq "\""} {
        return [list {*}[string_value $text $where] string]
    }
    if {$first eq "\["} {
        return [list {*}[array_value $text $where $key] array]
    }
    if {$first eq "\{"} {
        return [list {*}[inline_table $text $where $key] table]
    }
    if {$first eq "'"} {
        ::solvind::fail "$where: literal strings are not read, quote $key with \": '$text'"
    }
    if {[regexp {^(true|false)([\s,\}\]#].*)?$} $text -> word rest]} {
        return [list $word $rest boolean]
    }
    if {[regexp {^([-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?)([\s,\}\]#].*)?$} $text -> word - - - rest]} {
        return [list $word $rest number]
    }
    ::solvind::fail "$where: $key is not a string, number, true, false, array or inline table: '$text'"
}

# An inline table on one line, such as {vtune = [0.3, 0.6, 0.9]}, as a dict.
proc ::solvind::config::inline_table {text where key} {
    set table [dict create]
    set rest [string trimleft [string range $text 1 end]]
    if {[string index $rest 0] eq "\}"} {
        return [list $table [string range $rest 1 end]]
    }
    while {1} {
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $rest -> name rest]} {
            ::solvind::fail "$where: the inline table $key needs name = value pairs: '$text'"
        }
        if {[dict exists $table $name]} {
            ::solvind::fail "$where: $name is given twice in the inline table $key"
        }
        lassign [value $rest $where $key.$name] item rest
        dict set table $name $item
        set rest [string trimleft $rest]
        switch -- [string index $rest 0] {
            , {set rest [string trimleft [string range $rest 1 end]]}
            \} {return [list $table [string range $rest 1 end]]}
            default {
                ::solvind::fail "$where: the inline table $key must close with \} on its own line: '$text'"
            }
        }
    }
}

proc ::solvind::config::string_value {text where} {
    if {[string range $text 0 2] eq "\"\"\""} {
        ::solvind::fail "$where: multi-line strings are not read"
    }
    set value ""
    set index 1
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\""} {
            return [list $value [string range $text [expr {$index + 1}] end]]
        }
        if {$char eq "\\"} {
            incr index
            set escaped [string index $text $index]
            switch -- $escaped {
                \" - \\ {append value $escaped}
                n {append value \n}
                t {append value \t}
                default {
                    ::solvind::fail "$where: unknown escape \\$escaped in a string"
                }
            }
        } elseif {[string is control $char] && $char ne "\t"} {
            ::solvind::fail "$where: control character in a string"
        } else {
            append value $char
        }
        incr index
    }
    ::solvind::fail "$where: unterminated string: $text"
}

# Arrays of strings or of numbers on one line, with an optional comma after the last.
proc ::solvind::config::array_value {text where key} {
    set items {}
    set kinds {}
    set rest [string trimleft [string range $text 1 end]]
    while {1} {
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            ::solvind::fail "$where: the array $key must close on its own line"
        }
        if {[string index $rest 0] eq "\]"} {
            return [list $items [string range $rest 1 end]]
        }
        if {[string index $rest 0] eq "\""} {
            lassign [string_value $rest $where] item rest
            lappend kinds string
        } elseif {[regexp {^([-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?)(.*)$} $rest -> item - - - rest]} {
            lappend kinds number
        } else {
            ::solvind::fail "$where: the array $key may hold only strings or numbers: '$text'"
        }
        if {[llength [lsort -unique $kinds]] > 1} {
            ::solvind::fail "$where: the array $key mixes strings and numbers: '$text'"
        }
        lappend items $item
        set rest [string trimleft $rest]
        if {[string index $rest 0] eq ","} {
            set rest [string trimleft [string range $rest 1 end]]
        } elseif {[string index $rest 0] ne "\]"} {
            ::solvind::fail "$where: the array $key needs a comma between its items: '$text'"
        }
    }
}
