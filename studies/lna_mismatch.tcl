# The op, sp and wake benches over 20 mismatch samples at slow, fast and ff_bcs_hot_high, beside the typ
# samples that signoff run takes. Run from the project root after make wlan24; prints each run's range line.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set status 0
foreach corner {slow fast ff_bcs_hot_high} {
    foreach bench {op sp wake} {
        set out [file join build studies lna_mismatch ${bench}_$corner]
        file delete -force $out
        catch {exec signoff sim signoff/lna_wlan24.toml $bench --corner $corner --schematic --samples 20 --out $out 2>@1} log
        set lines [lsearch -all -inline -regexp [split $log \n] {^\S+ \S+ mismatch: }]
        if {[llength $lines] != 1 || [regexp {runs failed|gave no value} $log]} {
            puts "$bench $corner: no mismatch figures; see $out"
            set status 1
            continue
        }
        puts [lindex $lines 0]
    }
}
exit $status
