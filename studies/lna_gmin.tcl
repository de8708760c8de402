# The op bench at slow over 40 mismatch samples, and the sp bench at slow over the configuration's
# 20, with signoff/lna_wlan24.toml's [spice] options replaced by each candidate below. Prints the
# failed runs of each.
# Run from the project root after make wlan24: tclsh studies/lna_gmin.tcl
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
}
set channel [open signoff/lna_wlan24.toml]
set text [read $channel]
close $channel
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
}
