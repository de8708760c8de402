# Design attempts on the LNA's active inductor for the IIP3 and tuning stretch rows. Each attempt is a
# copy of the tree with one template value changed, sized by make wlan24, and run through the AI's
# headroom study and the sp, iip3, tune and ai benches on the schematic.
# Run from the project root after make lut: tclsh studies/lna_attempts.tcl [NAME ...]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build attempts]
set attempts {
    m1_density {tcl/solvind/gyrator.tcl {density {m1 25 m3 6.25}} {density {m1 35 m3 6.25}}}
    peaking {tcl/solvind/lna.tcl {peaking 1.414} {peaking 1.2}}
}
set names [expr {[llength $argv] ? $argv : [dict keys $attempts]}]

proc run {folder log args} {
    if {[catch {exec {*}$args >& [file join $folder $log]}]} {
        return "exit non-zero (an error or a missed row), see [file join $folder $log]"
    }
    return ok
}

foreach name $names {
    if {![dict exists $attempts $name]} {
        error "unknown attempt $name; known: [join [dict keys $attempts] {, }]"
    }
    lassign [dict get $attempts $name] path old new
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach entry [exec git -C $root ls-files] {
        file mkdir [file dirname [file join $folder $entry]]
        file copy [file join $root $entry] [file join $folder $entry]
    }
    file mkdir [file join $folder build]
    file copy [file join $root build lut] [file join $folder build lut]

    # the one change
    set channel [open [file join $folder $path]]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "$path holds no '$old'"
    }
    set channel [open [file join $folder $path] w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel

    cd $folder
    puts "$name: make wlan24 [run $folder wlan24.log make wlan24]"
    puts "$name: headroom [run $folder headroom.log tclsh studies/lna_ai_headroom.tcl -jobs 2]"
    foreach {bench corners} {sp typ,slow,fast,ff_bcs_hot_high iip3 typ,slow tune typ,slow ai typ,slow,fast,ff_bcs_hot_high} {
        puts "$name: $bench [run $folder $bench.log signoff sim signoff/lna_wlan24.toml $bench --corner $corners --schematic -j 2 --out build/attempt_$bench]"
    }
    foreach log {headroom.log sp.log iip3.log tune.log ai.log} {
        set channel [open [file join $folder $log]]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(row |  [a-z0-9]+ +-?[0-9.]+  at|[0-9]+ margins under)} $line]} {
                puts "$name: $line"
            }
        }
        close $channel
    }
    cd $root
}
