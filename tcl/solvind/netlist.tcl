namespace eval ::solvind::netlist {}

proc ::solvind::netlist::micron {value} {
    return [format %gu $value]
}

proc ::solvind::netlist::line {kit name device} {
    set kind [::solvind::kit::device $kit [dict get $device type]]
    set words [list x$name {*}[dict get $device pins] [dict get $kind model]]
    switch [dict get $kind class] {
        mos {
            lappend words w=[micron [dict get $device w]] l=[micron [dict get $device l]] ng=[dict get $device ng]
        }
        res {
            lappend words w=[micron [dict get $device w]] l=[micron [dict get $device l]] b=[dict get $device b]
        }
        cap {
            lappend words w=[micron [dict get $device w]] l=[micron [dict get $device l]]
        }
        hbt {
            lappend words Nx=[dict get $device nx]
        }
    }
    return [join $words]
}

proc ::solvind::netlist::subckt {sizes {source ""}} {
    set cell [dict get $sizes cell]
    set kit [dict get $sizes kit]
    set lines [list "* $cell, written by solvind netlist[expr {$source eq {} ? {} : " from $source"}]; do not edit"]
    lappend lines ".subckt $cell [join [dict get $sizes ports]]"
    dict for {name device} [dict get $sizes devices] {
        lappend lines [line $kit $name $device]
    }
    if {[dict exists $sizes instances]} {
        dict for {name instance} [dict get $sizes instances] {
            lappend lines [join [list x$name {*}[dict get $instance pins] [dict get $instance cell]]]
        }
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc ::solvind::netlist::write {sizesfile out} {
    set sizes [::solvind::sizes::load $sizesfile]
    set text [subckt $sizes $sizesfile]
    ::solvind::write_file $out $text
    return $out
}
