set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set valuesfile [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff gyrator_wk4n_crossings.sim.y11 spec values.csv]}]
set limits [::solvind::crossings::spec_limits [::solvind::config::read [file join $root signoff gyrator_wk4n.limits.toml]]]
set rows [lmap limit $limits {dict get $limit row}]
set places [::solvind::values::places [::solvind::values::read $valuesfile] $rows layout]
set ranked [::solvind::values::ranked $limits $places]

# POINTS OF THE CROSSINGS RUN
# A crossing with the settings of a corner of the limits file is that corner, and signoff already holds every row there.
set settings [dict create]
set twins [dict create]
foreach entry [::solvind::crossings::corners [::solvind::config::read [file join $root signoff gyrator_wk4n_crossings.toml]]] {
    lassign $entry name kind models vdd temp
    dict set settings $name [list $kind [list $models [expr {double($vdd)}] [expr {double($temp)}]]]
}
dict for {name setting} $settings {
    lassign $setting kind point
    if {$kind eq "corner"} {
        dict for {other entry} $settings {
            if {$other ne $name && [lindex $entry 1] eq $point} {
                dict set twins $other $name
            }
        }
    }
}
if {[lsort [dict keys $settings]] ne [lsort [dict keys $places]]} {
    ::solvind::fail "$valuesfile does not hold exactly the points of the crossings configuration"
}

# CORNERS KEPT IN THE CONFIGURATION
set kept {}
foreach entry [::solvind::crossings::corners [::solvind::config::read [file join $root signoff gyrator_wk4n.toml]]] {
    if {[lindex $entry 1] eq "crossing"} {
        lappend kept [lindex $entry 0]
    }
}

# RANKING
set chosen {}
foreach entry $ranked {
    lassign $entry name margin row
    if {[llength $chosen] < [llength $kept] && [lindex [dict get $settings $name] 0] eq "crossing" && ![dict exists $twins $name]} {
        lappend chosen $name
    }
}
puts [format "%-5s %-18s %9s  %-16s %s" rank point margin row note]
set rank 0
foreach entry $ranked {
    lassign $entry name margin row
    incr rank
    set notes {}
    if {[lindex [dict get $settings $name] 0] eq "corner"} {
        lappend notes "corner of the limits file"
    }
    if {[dict exists $twins $name]} {
        lappend notes "same point as [dict get $twins $name]"
    }
    if {$name in $chosen} {
        lappend notes "least margin"
    }
    if {$name in $kept} {
        lappend notes "kept as a corner"
    }
    puts [string trimright [format "%-5d %-18s %8.2f%%  %-16s %s" $rank $name [expr {100 * $margin}] $row [join $notes {, }]]]
}
puts "least margin: [join $chosen {, }]"
puts "kept in signoff/gyrator_wk4n.toml: [join $kept {, }]"
puts [expr {[lsort $chosen] eq [lsort $kept] ? "the kept corners are the crossings with the least margin" : "the kept corners differ"}]
