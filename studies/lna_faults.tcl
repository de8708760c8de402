set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set faults {
    clean      {patch {} row {}}
    rf_doubled {patch tests/faults/rf_doubled.patch row s11}
    gm1_half   {patch tests/faults/gm1_half.patch row bandwidth}
}
set corners {typ slow fast}
set scratch [file join $root build faults]

# LIMITS
# The s11 and bandwidth rows, each with the name of its figure on the sp bench's line.
proc limits {root} {
    set rows [dict create]
    foreach row [dict get [::solvind::config::read [file join $root signoff lna_wlan24.limits.toml]] spec] {
        dict set rows [dict get $row name] $row
    }
    foreach name {s11 bandwidth} {
        if {![dict exists $rows $name] || ![regexp {^sp\.(\w+)$} [dict get $rows $name figure] -> figure]} {
            ::solvind::fail "the limits file has no $name row on a figure of the sp bench"
        }
        dict set rows $name bench_figure $figure
    }
    return $rows
}

proc fails {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 1
    }
    return [expr {[dict exists $row max] && $value > [dict get $row max]}]
}

# SCRATCH COPY
# Tracked files deleted from the working tree are skipped, so that the copy is the tree as it stands.
proc copy_project {root folder} {
    file delete -force $folder
    file mkdir $folder
    foreach path [split [string trimright [exec git -C $root ls-files -z] \0] \0] {
        if {![file exists [file join $root $path]]} {
            continue
        }
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    file mkdir [file join $folder build]
    foreach part {wlan24} {
        if {![file isdirectory [file join $root build $part]]} {
            ::solvind::fail "build/$part is missing; run make wlan24 first"
        }
        file copy [file join $root build $part] [file join $folder build $part]
    }
}

proc apply_patch {folder patch} {
    foreach pass {{--dry-run} {}} {
        if {[catch {exec patch -p1 --forward --batch {*}$pass -d $folder -i $patch < /dev/null 2>@1} output]} {
            ::solvind::fail "$patch does not apply to a copy of the tree:\n$output"
        }
    }
}

# SP BENCH
# signoff sim exits non-zero when any row is missed, which a fault is meant to do, so its status
# is not read. A run that broke prints no figure on the corner's line and stops the study.
proc sp_figures {folder corner figures} {
    set command [list signoff sim signoff/lna_wlan24.toml sp --corner $corner --schematic]
    set here [pwd]
    cd $folder
    catch {exec {*}$command 2>@1} output
    cd $here
    if {[regexp -line "^sp $corner\[^:\]*: (\\d+ of \\d+ runs failed.*)$" $output -> broken]} {
        ::solvind::fail "$command in $folder: $broken"
    }
    if {![regexp -line "^sp $corner: (.*)$" $output -> line]} {
        ::solvind::fail "$command in $folder printed no line for sp at $corner:\n$output"
    }
    set values [dict create]
    foreach name $figures {
        if {![regexp "(?:^|, )$name=(\[^,\]+)" $line -> value] || ![::solvind::bench::number $value]} {
            ::solvind::fail "$command in $folder gave no number for $name: sp $corner: $line"
        }
        dict set values $name $value
    }
    return $values
}

# RUNS
proc study {faults corners scratch root} {
    set rows [limits $root]
    set figures [list [dict get $rows s11 bench_figure] [dict get $rows bandwidth bench_figure]]
    set table [list [format "%-11s %-6s %11s %8s  %-10s %s" fault corner s11_max_db bw_ghz row result]]
    puts [lindex $table 0]

    dict for {fault entry} $faults {
        set folder [file join $scratch $fault]
        copy_project $root $folder
        if {[dict get $entry patch] ne ""} {
            apply_patch $folder [file join $root [dict get $entry patch]]
        }
        if {[catch {exec [info nameofexecutable] [file join $folder bin solvind] views [file join $folder build wlan24] 2>@1} output]} {
            ::solvind::fail "solvind views in $folder:\n$output"
        }

        foreach corner $corners {
            set values [sp_figures $folder $corner $figures]
            set s11 [dict get $values [lindex $figures 0]]
            set bandwidth [dict get $values [lindex $figures 1]]
            set row [dict get $entry row]
            if {$row eq ""} {
                set missed {}
                foreach name {s11 bandwidth} value [list $s11 $bandwidth] {
                    if {[fails [dict get $rows $name] $value]} {
                        lappend missed $name
                    }
                }
                set row "-"
                set result [expr {[llength $missed] ? "fails [join $missed {, }]" : "met"}]
            } else {
                set value [expr {$row eq "s11" ? $s11 : $bandwidth}]
                set result [expr {[fails [dict get $rows $row] $value] ? "caught" : "missed"}]
            }
            lappend table [format "%-11s %-6s %11s %8s  %-10s %s" $fault $corner $s11 $bandwidth $row $result]
            puts [lindex $table end]
        }
    }

    ::solvind::write_file [file join $scratch schematic.txt] "[join $table \n]\n"
}

if {[catch {study $faults $corners $scratch $root} message options]} {
    if {[dict get $options -errorcode] eq "SOLVIND"} {
        puts stderr "lna_faults: $message"
    } else {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
