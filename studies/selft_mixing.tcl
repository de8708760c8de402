set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set out [file join $root build studies selft_mixing]
file delete -force $out
file mkdir $out
set deck [::solvind::read_file [file join $here selft_mixing.sp]]
set empty [file join $out empty.spice]
::solvind::write_file $empty "* no cell\n"

# The same selft=0 instance, alone and with a self-heated one after it
foreach {case text} [list alone $deck "heated one after it" [string map {"*HEATED " ""} $deck]] {
    set path [file join $out [string map {" " _} $case].sp]
    ::solvind::write_file $path $text
    set figures [::solvind::bench::run $path $empty $out -corner {hbt typ} -require ic_isothermal_ma]
    puts [format "selft=0 instance, %-20s IC %.3f mA" $case [dict get $figures ic_isothermal_ma]]
}
