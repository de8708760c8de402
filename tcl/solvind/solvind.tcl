namespace eval ::solvind {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

foreach part {util kit sizes netlist schematic layout wells bench decks config spec crossings values lut gyrator lna datasheet linearity} {
    source [file join $::solvind::home $part.tcl]
}

package provide solvind 0.1
