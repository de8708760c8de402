# Runs inside Magic, sourced by the script that ::solvind::layout::run writes,
# which sets ::solvind_layout to a dict of sizes, gds, marks and folder.

set home [file dirname [file dirname [file normalize [info script]]]]
namespace eval ::solvind {}
foreach part {util kit sizes} {
    source [file join $home $part.tcl]
}
foreach part {geometry blocks floorplan} {
    source [file join $home layout $part.tcl]
}

crashbackups stop
drc off
units internal
set ::solvind::layout::folder [dict get $::solvind_layout folder]
cd $::solvind::layout::folder

set sizes [::solvind::sizes::load [dict get $::solvind_layout sizes]]
if {[dict get $sizes kit] ne "ihp-sg13g2"} {
    ::solvind::fail "the layout generator draws kit ihp-sg13g2 only, not [dict get $sizes kit]"
}
set result [::solvind::layout::generate $sizes]
set cell [dict get $sizes cell]

# OUTPUT
load $cell
select top cell
save $cell
gds write [dict get $::solvind_layout gds]
set lines {}
foreach mark [dict get $result marks] {
    lassign $mark layer x1 y1 x2 y2
    lappend lines "$layer 0 $x1 $y1 $x2 $y2"
}
::solvind::write_file [dict get $::solvind_layout marks] [join [concat $lines {{}}] \n]

# REPORT
dict for {array grid} [dict get $result grids] {
    puts "ARRAY $array (- for a dummy; each row also has a dummy at both ends)"
    foreach row $grid {
        puts "  [join [lmap name $row {expr {$name eq {} ? {-} : $name}}]]"
    }
}
puts "LAYOUT DONE $cell"
