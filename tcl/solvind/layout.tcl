namespace eval ::solvind::layout {}

# Draw the cell of a sizes file in Magic and write OUTDIR/CELL.gds and its well
# report OUTDIR/CELL.wells. Magic runs in OUTDIR/CELL.layout, which holds its
# script, log and the cells it saves.
proc ::solvind::layout::run {sizesfile outdir} {
    set sizes [::solvind::sizes::load $sizesfile]
    set cell [dict get $sizes cell]
    set kit [dict get $sizes kit]
    set magicrc [file join [::solvind::kit::root $kit] [dict get [::solvind::kit::get $kit] magicrc]]
    if {![file readable $magicrc]} {
        ::solvind::fail "kit $kit has no Magic start-up file $magicrc"
    }
    set why "the layout needs Magic to draw it and KLayout to finish its GDS"
    set magic [::solvind::program magic $why]
    set klayout [::solvind::program klayout $why]

    set outdir [file normalize $outdir]
    set folder [file join $outdir $cell.layout]
    file delete -force $folder
    file mkdir $folder
    set drawn [file join $folder $cell.gds]
    set marks [file join $folder $cell.marks]
    set log [file join $folder magic.log]
    set generator [file join $::solvind::home layout main.tcl]
    set settings [dict create sizes [file normalize $sizesfile] gds $drawn marks $marks folder $folder]
    ::solvind::write_file [file join $folder run.tcl] [join [list \
        [list set ::solvind_layout $settings] \
        "if {\[catch {source [list $generator]} message options\]} {" \
        "    puts stderr \"LAYOUT FAILED: \$message\"" \
        "    if {\[dict get \$options -errorcode\] ne {SOLVIND}} {puts stderr \$::errorInfo}" \
        "    exit 1" \
        "}" \
        "exit 0" ""] \n]

    # MAGIC
    set here [pwd]
    cd $folder
    set status [catch {exec $magic -dnull -noconsole -rcfile $magicrc run.tcl < /dev/null >& $log} message options]
    cd $here
    set text [::solvind::read_file $log]
    if {$status} {
        if {[regexp -line {^LAYOUT FAILED: (.*)$} $text -> reason]} {
            ::solvind::fail "layout of $sizesfile: $reason (log: $log)"
        }
        set why [::solvind::exit_reason $options $message]
        ::solvind::fail "magic failed on $sizesfile: $why (log: $log)"
    }
    if {![regexp -line {^LAYOUT DONE } $text] || ![file exists $drawn]} {
        ::solvind::fail "magic wrote no GDS for $cell (log: $log)"
    }

    # IMPLANT MARKS
    set target [file join $outdir $cell.gds]
    set temporary $target.part[pid]
    set script [file join $::solvind::home layout marks.py]
    if {[catch {exec $klayout -b -r $script -rd source=$drawn -rd marks=$marks -rd target=$temporary 2>@1} message]} {
        file delete $temporary
        ::solvind::fail "adding the implant marks to $cell failed: $message"
    }
    if {![file exists $temporary]} {
        ::solvind::fail "adding the implant marks to $cell wrote no GDS"
    }

    # WELL REPORT
    # Read from the finished GDS before it is moved into place, so a failed report leaves the older pair.
    if {[catch {wells $temporary [dict get $sizes supplies] [file join $outdir $cell.wells]} message options]} {
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $target
    return $target
}

# Write REPORT with the area and perimeter of every n-well in GDS that is tied to a
# net other than SUPPLIES. A well that is floating or on an unlabelled net fails.
proc ::solvind::layout::wells {gds supplies report} {
    set klayout [::solvind::program klayout "the well report reads the GDS with KLayout"]
    if {![file isfile $gds]} {
        ::solvind::fail "well report $report: no GDS $gds"
    }
    set temporary $report.part[pid]
    set script [file join $::solvind::home layout wells.py]
    if {[catch {exec $klayout -b -r $script -rd source=$gds -rd supplies=$supplies -rd target=$temporary 2>@1} message]} {
        file delete $temporary
        if {[regexp -line {^ERROR: (?:\w+Error: )?(.*)$} $message -> reason]} {
            set message $reason
        }
        ::solvind::fail "well report $report: [string trim $message]"
    }
    if {![file exists $temporary]} {
        ::solvind::fail "well report $report: KLayout wrote nothing"
    }
    if {[catch {::solvind::wells::read $temporary} message options]} {
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $report
    return $report
}
