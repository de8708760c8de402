set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set out [file join $root build studies cascode_bias]
file delete -force $out
file mkdir $out
set netlist [::solvind::read_file [file join $root build gyrator_wk4n gyrator_wk4n.spice]]
set config [::solvind::read_file [file join $root signoff gyrator_wk4n_crossings.toml]]

# VB3 GENERATORS
# The cell as built feeds vr with the diode mr and the triode mt in parallel. The
# other two put back the IR drop of the first cell (rb3, rppd 0.5 / 26 um) or keep
# a diode alone, sized so that n sits near 0.33 V at typ.
set stack {xmr vr vr VSS VSS [^\n]*\nxmt vr vb3 VSS VSS [^\n]*}
if {![regexp $stack $netlist]} {
    ::solvind::fail "the netlist has no mr and mt on vr; this study compares their stack"
}
set variants [list \
    rppd [regsub $stack $netlist {xrb3 vr VSS VSS rppd w=0.5u l=26u b=0}] \
    diode [regsub $stack $netlist {xmr vr vr VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2}] \
    built $netlist]

foreach {name text} $variants {
    set folder [file join $out $name]
    set cell [file join $folder gyrator_wk4n.spice]
    ::solvind::write_file $cell $text
    set variant [file join $folder crossings.toml]
    set schematic {schematic = "build/gyrator_wk4n/gyrator_wk4n.spice"}
    if {[string first $schematic $config] < 0} {
        ::solvind::fail "the crossings configuration names another schematic"
    }
    ::solvind::write_file $variant [string map [list $schematic "schematic = \"$cell\""] $config]

    set log [open [file join $folder crossings.txt] w]
    set misses [::solvind::crossings::run $variant $folder $log]
    close $log
    puts "$name: [llength $misses] misses"
    set text [::solvind::read_file [file join $folder crossings.txt]]
    foreach line [split $text \n] {
        if {[regexp {^  (\S+)\s+(.*)$} $line -> figure rest]} {
            puts [format "  %-14s %s" $figure $rest]
        }
    }
}
