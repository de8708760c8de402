set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set netlist [file join $root build wlan24 lna_wlan24.spice]
set out [file join $root build lna_crossings branches]
file delete -force $out
file mkdir $out

# POINTS
# The worst supply crossing at both MOS extremes, and typ for comparison, all with TUNE at 0.9 V.
set points {
    ff_bcs_hot_high {corner {mos ff res bcs cap bcs hbt bcs} vdd 1.26 temp 85}
    ss_bcs_hot_high {corner {mos ss res bcs cap bcs hbt bcs} vdd 1.26 temp 85}
    typ             {corner {mos tt res typ cap typ hbt typ} vdd 1.2 temp 27}
}
set vtune 0.9

# BRANCHES FROM VDD
# Each device is named by its instance path under the block, and its drain current is read.
# The PSP devices give ids as a positive channel current for both types.
set branches {
    "Mb (Q1 feed)"                 {xmb}
    "Rdc through mpd"              {xmpd}
    "follower Mf"                  {xmf}
    "follower replica feed mfb"    {xmfb}
    "sink diode feed mgs"          {xmgs}
    "AI instance"                  {xai.xmp0 xai.xmpj1 xai.xmpj2 xai.xmpj3 xai.xmp4 xai.xmpj4}
    "AI bias, fixed part mai"      {xmai}
    "AI bias, tuned part mto"      {xmto}
    "TUNE branch mtp"              {xmtp}
    "PTAT core and start-up"       {xmpa_p xmpb_p xmse_p}
    "rsil core and start-up"       {xmpa_f xmpb_f xmse_f}
    "Mb mirror reference mpt, mbr" {xmpt xmbr}
    "PD inverter mip"              {xmip}
    "PD pull-ups, off"             {xmbu xmtu xmpu_p xmpu_f}
}

# DEVICES ON VDD
# Every device with VDD on a pin other than its bulk must be in exactly one branch, so that a
# change of the netlist cannot drop a branch from the sum. MIM capacitors carry no DC current.
proc subcircuits {text} {
    set cells [dict create]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            dict set cells $name pins $pins
            dict set cells $name lines {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [string match -nocase x* $line]} {
            dict with cells $name {
                lappend lines $line
            }
        }
    }
    return $cells
}

proc fed {cells cell supply prefix} {
    set found {}
    foreach line [dict get $cells $cell lines] {
        set words [regsub -all {\S+=\S+} $line ""]
        set instance [lindex $words 0]
        set model [lindex $words end]
        set pins [lrange $words 1 end-1]
        if {[dict exists $cells $model]} {
            set inner [lindex [dict get $cells $model pins] [lsearch -exact $pins $supply]]
            if {$inner ne ""} {
                lappend found {*}[fed $cells $model $inner $prefix$instance.]
            }
            continue
        }
        switch -glob -- $model {
            cap_* {continue}
            sg13_* {set pins [lrange $pins 0 2]}
            npn13G2 - rppd - rhigh - rsil {set pins [lrange $pins 0 end-1]}
            default {::solvind::fail "$prefix$instance: model $model is not known to this study"}
        }
        if {$supply in $pins} {
            lappend found [string tolower $prefix$instance]
        }
    }
    return $found
}

set cells [subcircuits [::solvind::read_file $netlist]]
set listed {}
foreach {label devices} $branches {
    lappend listed {*}$devices
}
set fed [fed $cells lna_wlan24 VDD ""]
foreach device $fed {
    if {[llength [lsearch -all -exact $listed $device]] != 1} {
        ::solvind::fail "$device is fed from VDD and is not in exactly one branch"
    }
}
foreach device $listed {
    if {$device ni $fed} {
        ::solvind::fail "branch device $device is not fed from VDD in $netlist"
    }
}

# DECK
proc figure {device} {
    return [string map {. _} $device]
}

proc probe {device} {
    global cells
    set path [split $device .]
    set cell lna_wlan24
    foreach instance [lrange $path 0 end-1] {
        foreach line [dict get $cells $cell lines] {
            if {[string equal -nocase [lindex $line 0] $instance]} {
                set cell [lindex [regsub -all {\S+=\S+} $line ""] end]
            }
        }
    }
    foreach line [dict get $cells $cell lines] {
        if {[string equal -nocase [lindex $line 0] [lindex $path end]]} {
            set model [lindex [regsub -all {\S+=\S+} $line ""] end]
        }
    }
    switch -- $model {
        sg13_lv_nmos {return "@n.xdut.$device.nsg13_lv_nmos\[ids\]"}
        sg13_lv_pmos {return "@n.xdut.$device.nsg13_lv_pmos\[ids\]"}
        npn13G2 {return "@q.xdut.$device.qnpn13g2\[ic\]"}
    }
    ::solvind::fail "$device: no current vector for model $model"
}

set lines {
    "lna_wlan24 supply current per branch"
    ".option noopiter"
    ""
    "* SUPPLY AND CONTROLS"
    "vdd vdd 0 {vdd}"
    "vpd pd 0 dc 0"
    "vtune tune 0 {vtune}"
    ""
    "* CELL"
    "xdut rfin rfout vdd 0 pd tune lna_wlan24"
    ""
    ".control"
    "op"
    "let idd_ma = -1000 * vdd#branch"
    "print idd_ma"
}
foreach device [concat $listed xq1a xq1b] {
    lappend lines "let [figure $device] = 1000 * [probe $device]" "print [figure $device]"
}
lappend lines "let q1_base = 1000 * (@q.xdut.xq1a.qnpn13g2\[ib\] + @q.xdut.xq1b.qnpn13g2\[ib\])" "print q1_base"
lappend lines ".endc" ".end"
set deck [file join $out lna_branches.sp]
::solvind::write_file $deck "[join $lines \n]\n"

# RUNS
set results [dict create]
dict for {name point} $points {
    set figures [::solvind::bench::run $deck $netlist $out -corner [dict get $point corner] \
        -vdd [dict get $point vdd] -temp [dict get $point temp] -params [list vtune $vtune]]
    dict set results $name $figures
}

# TABLE
set names [dict keys $points]
set format "%-30s[string repeat { %16s} [llength $names]]"
puts "supply current per branch in mA, TUNE at $vtune V"
puts [format $format branch {*}$names]
set csv [list [join [concat branch $names] ,]]
set sums [dict create]
foreach name $names {
    dict set sums $name 0.0
}
foreach {label devices} $branches {
    set row {}
    foreach name $names {
        set current 0.0
        foreach device $devices {
            set current [expr {$current + [dict get $results $name [figure $device]]}]
        }
        dict set sums $name [expr {[dict get $sums $name] + $current}]
        lappend row $current
    }
    puts [format $format $label {*}[lmap value $row {format %.4g $value}]]
    lappend csv [join [concat [list "\"$label\""] $row] ,]
}

set failed 0
set sum_row {}
set total_row {}
set gap_row {}
foreach name $names {
    set sum [dict get $sums $name]
    set total [dict get $results $name idd_ma]
    set gap [expr {100 * ($sum - $total) / $total}]
    lappend sum_row [format %.4f $sum]
    lappend total_row [format %.4f $total]
    lappend gap_row [format %.3f $gap]
    if {abs($gap) > 1} {
        set failed 1
    }
}
puts [format $format "sum of branches" {*}$sum_row]
puts [format $format "total from VDD" {*}$total_row]
puts [format $format "sum against total (%)" {*}$gap_row]
lappend csv [join [concat sum $sum_row] ,] [join [concat total $total_row] ,]

# Q1 is fed by Mb and Rdc, and its base current flows from the collector through Rf.
puts ""
set q1_row {}
set base_row {}
set feed_row {}
foreach name $names {
    set figures [dict get $results $name]
    lappend q1_row [format %.4f [expr {[dict get $figures xq1a] + [dict get $figures xq1b]}]]
    lappend base_row [format %.4f [dict get $figures q1_base]]
    lappend feed_row [format %.4f [expr {[dict get $figures xmb] + [dict get $figures xmpd] \
        - [dict get $figures xq1a] - [dict get $figures xq1b] - [dict get $figures q1_base]}]]
}
puts [format $format "Q1 collector (q1a, q1b)" {*}$q1_row]
puts [format $format "Q1 base, through Rf" {*}$base_row]
puts [format $format "Mb + Rdc less Q1" {*}$feed_row]
lappend csv [join [concat q1_collector $q1_row] ,] [join [concat q1_base $base_row] ,]
::solvind::write_file [file join $out branches.csv] "[join $csv \n]\n"

if {$failed} {
    puts "the branches do not add up to the total within 1 %"
}
exit $failed
