# The op bench at slow over 40 mismatch samples, the sp bench at slow over the configuration's 20, two
# crossings of studies/lna_crossings.tcl and one point of studies/lna_ai_headroom.tcl, with the [spice]
# options replaced by each candidate below. Prints the failed runs of each.
# Run from the project root after make wlan24 and the crossings study: tclsh studies/lna_gmin.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set work build/studies/lna_gmin
file delete -force $work
file mkdir $work
set candidates {
    "method=gear gmin=1e-15"
    "method=gear gmin=1e-14"
    "method=gear gmin=1e-13"
    "method=gear gmin=1e-12"
    "method=gear gmin=1e-15 rshunt=1e12"
    "method=gear gmin=1e-14 rshunt=1e12"
    "method=gear gmin=1e-13 rshunt=1e12"
    "method=gear gmin=1e-12 rshunt=1e12"
    "method=gear gmin=1e-15 noopiter"
    "method=gear gmin=1e-14 rshunt=1e12 noopiter"
    "method=gear gmin=1e-13 rshunt=1e12 noopiter"
    "method=gear gmin=1e-15 rshunt=1e12 noopiter"
    "method=gear gmin=1e-15 rshunt=1e11"
}
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
set text [slurp signoff/lna_wlan24.toml]
set crossings [slurp build/lna_crossings/lna_wlan24_crossings.toml]
set study [slurp studies/lna_ai_headroom.tcl]
foreach options $candidates {
    set name [regsub -all {[^a-z0-9]+} $options _]
    set config [file join $work $name.toml]
    if {![regsub -line {^options = .*$} $text "options = \"$options\"" copy]} {
        error "no options line in signoff/lna_wlan24.toml"
    }
    set channel [open $config w]
    puts -nonewline $channel $copy
    close $channel
    foreach {bench samples} {op 40 sp 20} {
        set status [catch {exec signoff sim $config $bench --corner slow --schematic --samples $samples -j 2 --out [file join $work ${name}_$bench] 2>@1} output]
        set failed [regexp -all -inline -line {^.*\d+ of \d+ runs (?:failed|gave no value).*$} $output]
        if {$status && [llength $failed] == 0 && ![regexp -line {^row \S+, missed} $output]} {
            error "signoff sim with $options on $bench ended with no result: $output"
        }
        set summary none
        if {![regexp {\d+ of \d+ runs gave no value: at [^,]*} $output summary] && [llength $failed]} {
            regexp {\d+ of \d+ runs failed} [lindex $failed 0] summary
        }
        puts [format "%-44s %-3s %2d samples: %s" $options $bench $samples $summary]
    }

    # two crossings that failed with one of the sets, and one headroom point
    regsub -line {^options = .*$} $crossings "options = \"$options\"" copy
    set config [file join $work ${name}_crossings.toml]
    set channel [open $config w]
    puts -nonewline $channel $copy
    close $channel
    foreach {corner tune} {ss_bcs_hbtwcs_hot_low 0.9 fs_bcs_hot_low 0.6} {
        catch {exec signoff sim $config sp --corner $corner --schematic --samples 0 --at vtune=$tune -j 1 --out [file join $work ${name}_$corner] 2>@1} output
        set summary [expr {[regexp {gave no value} $output] ? "failed" : "converged"}]
        puts [format "%-44s sp  %s TUNE %s: %s" $options $corner $tune $summary]
    }
    if {![regsub {\.option [^"]*"} $study ".option $options\"" copy]} {
        error "no .option line in studies/lna_ai_headroom.tcl"
    }
    set script [file join $here lna_gmin_headroom.tcl]
    set channel [open $script w]
    puts -nonewline $channel $copy
    close $channel
    set status [catch {exec tclsh $script -worker fs wcs 1.14 85 1.0 [file join $work ${name}_headroom] 2>@1} output]
    file delete $script
    puts [format "%-44s headroom fs wcs 1.14 V 85 C: %s" $options [expr {$status ? "failed" : "converged"}]]
}
