# Saturation margins of the LNA's active inductor inside lna_wlan24 at TUNE 0.3, 0.6 and 0.9 V over the
# schematic crossings (DR13). Run from the project root after make wlan24; prints the least margin of each
# device with its crossing and TUNE, and every margin under 50 mV.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require solvind

set netlist [file join $root build wlan24 lna_wlan24.spice]
set work [file join $root build studies lna_ai_headroom]
file delete -force $work
file mkdir $work
set floor 50

# DECK
set lines {
    "lna_wlan24 active-inductor headroom over TUNE"
    "vdd vdd 0 {vdd}"
    "vpd pd 0 0"
    "vtune tune 0 0.3"
    "xdut rfin rfout vdd 0 pd tune lna_wlan24"
    ".option method=gear rshunt=1e12 noopiter"
    ".control"
    "foreach setting 0.3 0.6 0.9"
    "  alter vtune dc = $setting"
    "  op"
    "  let x = v(xdut.xai.x)"
    "  let n = v(xdut.xai.n)"
    "  let j2 = 1000 * (v(vdd) - x - @n.xdut.xai.xmpj2.nsg13_lv_pmos[vdss])"
    "  let m3 = 1000 * (x - n - @n.xdut.xai.xm3.nsg13_lv_nmos[vdss])"
    "  let m1 = 1000 * (n - @n.xdut.xai.xm1.nsg13_lv_nmos[vdss])"
    "  let j4 = 1000 * (v(vdd) - v(xdut.xai.vb3) - @n.xdut.xai.xmpj4.nsg13_lv_pmos[vdss])"
    "  let feed = 1000 * v(xdut.xai.g)"
    "  echo MARGINS $setting $&j2 $&m3 $&m1 $&j4 $&feed"
    "end"
    "let done = 1"
    "print done"
    ".endc" ".end"
}
set deck [file join $work headroom.sp]
::solvind::write_file $deck "[join $lines \n]\n"

# CROSSINGS
set crossings {}
foreach mos {ss ff sf fs} {
    foreach passive {bcs wcs} {
        foreach vdd {1.14 1.26} {
            foreach temp {-40 85} {
                lappend crossings [list $mos $passive $vdd $temp]
            }
        }
    }
}
foreach vdd {1.14 1.26} {
    foreach temp {-40 85} {
        lappend crossings [list tt typ $vdd $temp]
    }
}

set least [dict create]
set misses {}
foreach crossing $crossings {
    lassign $crossing mos passive vdd temp
    set hbt [expr {$passive eq "typ" ? "typ" : $passive}]
    set corner [dict create mos $mos res $passive cap $passive hbt $hbt dio tt]
    ::solvind::bench::run $deck $netlist $work -corner $corner -vdd $vdd -temp $temp -require done
    set folder [lindex [lsort -dictionary [glob -directory $work headroom.lna_wlan24.*]] end]
    set found 0
    foreach line [split [::solvind::read_file [file join $folder run.log]] \n] {
        if {![regexp {^MARGINS (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> tune j2 m3 m1 j4 feed]} {
            continue
        }
        incr found
        set where "$mos $passive [format %g $vdd] V [format %g $temp] C TUNE $tune"
        foreach name {j2 m3 m1 j4 feed} {
            set value [set $name]
            if {![string is double -strict $value]} {
                ::solvind::fail "$name at $where is not a number: '$value'"
            }
            if {![dict exists $least $name] || $value < [lindex [dict get $least $name] 0]} {
                dict set least $name [list $value $where]
            }
            if {$name ne "feed" && $value < $floor} {
                lappend misses [format "%-4s %7.1f mV at %s" $name $value $where]
            }
        }
    }
    if {$found != 3} {
        ::solvind::fail "the run at $crossing printed $found of 3 TUNE settings; see $folder/run.log"
    }
}

puts "least margin over [llength $crossings] crossings and TUNE 0.3, 0.6, 0.9 V (mV)"
dict for {name entry} $least {
    puts [format "  %-5s %7.1f  at %s" $name {*}$entry]
}
puts "[llength $misses] margins under $floor mV"
foreach miss $misses {
    puts "  $miss"
}
