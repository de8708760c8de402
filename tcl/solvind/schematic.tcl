namespace eval ::solvind::schematic {
    variable row_length 8
    variable pitch_x 240
    variable pitch_y 200
    variable ports_x -360
    variable port_pitch 40
}

# SYMBOLS

proc ::solvind::schematic::kit_xschem {kit} {
    set entry [::solvind::kit::get $kit]
    if {![dict exists $entry xschem]} {
        ::solvind::fail "kit $kit has no xschem symbols in the kit table"
    }
    set settings [dict get $entry xschem]
    dict set settings rcfile [file join [::solvind::kit::root $kit] [dict get $settings rcfile]]
    return $settings
}

# Pins of a symbol file as a list of {name x y}, in the order that xschem writes them for @pinlist.
proc ::solvind::schematic::symbol_pins {path} {
    set pins {}
    set numbered 0
    foreach line [split [::solvind::read_file $path] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            ::solvind::fail "symbol $path: a pin without a name: $line"
        }
        set number [llength $pins]
        if {[regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes -> number]} {
            incr numbered
        }
        lappend pins [list $number $name [format %g [expr {($x1 + $x2) / 2.0}]] [format %g [expr {($y1 + $y2) / 2.0}]]]
    }
    if {[llength $pins] == 0} {
        ::solvind::fail "symbol $path has no pins"
    }

    # xschem sorts by sim_pinnumber only when every pin has one
    if {$numbered == [llength $pins]} {
        set pins [lsort -integer -index 0 $pins]
    }
    return [lmap pin $pins {lrange $pin 1 end}]
}

# The symbol of device TYPE with the position of each symbol pin and the attribute that carries a net without a pin.
proc ::solvind::schematic::symbol {kit type} {
    set settings [kit_xschem $kit]
    set model [dict get [::solvind::kit::device $kit $type] model]
    if {![dict exists $settings pins $type]} {
        ::solvind::fail "kit $kit names no xschem pins for device type $type"
    }
    set pins [dict get $settings pins $type]
    set count [llength [dict get [::solvind::kit::device $kit $type] pins]]
    if {[llength $pins] != $count} {
        ::solvind::fail "kit $kit names [llength $pins] xschem pins for device type $type, which has $count"
    }
    set reference [dict get $settings library]/$model.sym
    set path [file join [file dirname [dict get $settings rcfile]] $reference]
    set found [symbol_pins $path]

    set expected {}
    foreach pin $pins {
        if {![string match @* $pin]} {
            lappend expected $pin
        }
    }
    set names [lmap pin $found {lindex $pin 0}]
    if {$names ne $expected} {
        ::solvind::fail "symbol $path has the pins [join $names {, }]; solvind expects [join $expected {, }] for $type"
    }

    set places {}
    foreach pin $found {
        dict set places [lindex $pin 0] [lrange $pin 1 2]
    }
    return [dict create reference $reference pins $pins places $places]
}

# DRAWING

# Lengths go in as metres in e- notation, not with a u suffix, because the resistor and capacitor symbols compute their displayed R and C with Tcl expr, which knows no suffixes.
proc ::solvind::schematic::metres {micrometres} {
    return [format %ge-6 $micrometres]
}

proc ::solvind::schematic::attributes {kit name device} {
    set kind [::solvind::kit::device $kit [dict get $device type]]
    set words [list name=$name model=[dict get $kind model] spiceprefix=x]
    switch [dict get $kind class] {
        mos {
            lappend words w=[metres [dict get $device w]] l=[metres [dict get $device l]] ng=[dict get $device ng] m=1
        }
        res {
            lappend words w=[metres [dict get $device w]] l=[metres [dict get $device l]] b=[dict get $device b] m=1
        }
        cap {
            lappend words w=[metres [dict get $device w]] l=[metres [dict get $device l]] m=1
        }
        hbt {
            lappend words Nx=[dict get $device nx]
        }
    }
    return $words
}

# Labels and ports are named in capitals, which device names never are, so that every instance name stays unique.
proc ::solvind::schematic::text {sizes} {
    variable row_length
    variable pitch_x
    variable pitch_y
    variable ports_x
    variable port_pitch

    ::solvind::sizes::check $sizes "sizes of the schematic"
    set cell [dict get $sizes cell]
    set kit [dict get $sizes kit]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {$cell, drawn by solvind schematic from its sizes; do not edit} $ports_x -160 0 0 0.4 0.4 {}"

    # PORTS
    set count 0
    foreach port [dict get $sizes ports] {
        incr count
        lappend lines "C {devices/iopin.sym} $ports_x [expr {($count - 1) * $port_pitch}] 0 0 {name=P$count lab=$port sim_pinnumber=$count}"
    }

    # DEVICES BY TYPE
    set labels 0
    set row 0
    dict for {type kind} [dict get [::solvind::kit::get $kit] devices] {
        set names {}
        dict for {name device} [dict get $sizes devices] {
            if {[dict get $device type] eq $type} {
                lappend names $name
            }
        }
        if {[llength $names] == 0} {
            continue
        }
        set symbol [symbol $kit $type]

        set column 0
        foreach name $names {
            if {$column == $row_length} {
                set column 0
                incr row
            }
            set device [dict get $sizes devices $name]
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set words [attributes $kit $name $device]
            set pinlabels {}
            foreach net [dict get $device pins] pin [dict get $symbol pins] {
                if {[string match @* $pin]} {
                    lappend words [string range $pin 1 end]=$net
                    continue
                }
                lassign [dict get $symbol places $pin] px py
                incr labels

                # text to the left of pins on the left, to the right of the others
                set flip [expr {$px < 0 ? 0 : 1}]
                lappend pinlabels "C {devices/lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 $flip {name=L$labels lab=$net}"
            }
            lappend lines "C {[dict get $symbol reference]} $x $y 0 0 {[join $words]}" {*}$pinlabels
            incr column
        }
        incr row
    }
    return "[join $lines \n]\n"
}

proc ::solvind::schematic::write {sizes out} {
    ::solvind::write_file $out [text $sizes]
    return $out
}

# XSCHEM NETLIST

# Netlists SCH with xschem in a folder of its own under BUILD, as a subcircuit, and returns the netlist's path.
proc ::solvind::schematic::netlist {sch kit build} {
    set xschem [::solvind::program xschem "the schematic is netlisted with it"]
    if {![file isfile $sch]} {
        ::solvind::fail "no schematic $sch"
    }
    set rcfile [dict get [kit_xschem $kit] rcfile]
    if {![file isfile $rcfile]} {
        ::solvind::fail "kit $kit has no xschemrc at $rcfile"
    }
    set sch [file normalize $sch]
    set folder [file normalize [file join $build xschem_[file rootname [file tail $sch]]]]
    file delete -force $folder
    file mkdir $folder
    set target [file join $folder schematic.spice]
    set log [file join $folder xschem.log]

    # xschem keeps its settings under HOME and crashes when HOME is unset, and the kit's xschemrc picks its kit by PDK and a netlist folder by PWD. All three are set for the run and put back after it, so that neither the user's own set-up nor another kit named in PDK leaks in.
    set environment [list HOME $folder PWD $folder PDK [dict get [::solvind::kit::get $kit] pdk]]
    set saved {}
    foreach {key value} $environment {
        if {[info exists ::env($key)]} {
            lappend saved $key [list $::env($key)]
        } else {
            lappend saved $key {}
        }
        set ::env($key) $value
    }
    set here [pwd]
    cd $folder

    # top_is_subckt writes the cell as a live .subckt instead of a commented one; spiceprefix keeps the x that the kit symbols put before each instance name
    try {
        set status [catch {exec $xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set spiceprefix 1} \
            -o $folder -N [file tail $target] $sch < /dev/null >& $log} message options]
    } finally {
        cd $here
        foreach {key value} $saved {
            if {[llength $value]} {
                set ::env($key) [lindex $value 0]
            } else {
                unset ::env($key)
            }
        }
    }

    if {$status} {
        set why [::solvind::exit_reason $options $message]
        ::solvind::fail "xschem failed on $sch: $why (log: $log)"
    }
    if {![file isfile $target] || [file size $target] == 0} {
        ::solvind::fail "xschem wrote no netlist for $sch (log: $log)"
    }
    return $target
}

# READING NETLISTS

# A SPICE number as a plain one with six digits, or an empty string when it is none.
proc ::solvind::schematic::number {text} {
    if {[catch {::solvind::spice_number $text value} value]} {
        return ""
    }
    return [format %.6g $value]
}

# One subcircuit as a dict of cell, ports and devices, each device a dict of model, nets and parameters. Anything not understood fails, so that nothing is passed over unread.
proc ::solvind::schematic::parse {text where} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                ::solvind::fail "$where: a continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set cell ""
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line $lines {
        if {$line eq ""} {
            continue
        }
        if {[string match *IS\ MISSING* $line]} {
            ::solvind::fail "$where: xschem found no symbol: [join [regexp -all -inline {[^*\s]\S*} $line]]"
        }
        if {[string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$cell ne ""} {
                    ::solvind::fail "$where: a second .subckt: $line"
                }
                if {[llength $words] < 2} {
                    ::solvind::fail "$where: a .subckt without a name"
                }
                set cell [lindex $words 1]
                set ports [lrange $words 2 end]
                set inside 1
            }
            .ends {
                if {!$inside} {
                    ::solvind::fail "$where: .ends without a .subckt"
                }
                set inside 0
            }
            .end {
            }
            x* {
                if {!$inside} {
                    ::solvind::fail "$where: a device outside the subcircuit: $line"
                }
                set name [lindex $words 0]
                if {[dict exists $devices $name]} {
                    ::solvind::fail "$where: device $name appears twice"
                }
                dict set devices $name [device [lrange $words 1 end] "$where: unparsed device line '$line'"]
            }
            default {
                ::solvind::fail "$where: unparsed line '$line'"
            }
        }
    }

    if {$cell eq ""} {
        ::solvind::fail "$where: no .subckt"
    }
    if {$inside} {
        ::solvind::fail "$where: .subckt $cell has no .ends"
    }
    if {[dict size $devices] == 0} {
        ::solvind::fail "$where: .subckt $cell holds no devices"
    }
    return [dict create cell $cell ports $ports devices $devices]
}

# Nets, then the model, then key=value parameters; m is 1 unless given.
proc ::solvind::schematic::device {words complaint} {
    set positional {}
    set parameters [dict create]
    foreach word $words {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
            set key [string tolower $key]
            set value [number $value]
            if {$value eq "" || [dict exists $parameters $key]} {
                ::solvind::fail $complaint
            }
            dict set parameters $key $value
        } elseif {[dict size $parameters] > 0 || [string first = $word] >= 0} {
            ::solvind::fail $complaint
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        ::solvind::fail $complaint
    }
    if {![dict exists $parameters m]} {
        dict set parameters m 1
    }
    return [dict create model [lindex $positional end] nets [lrange $positional 0 end-1] parameters $parameters]
}

# COMPARISON

# The first difference between two parsed subcircuits, or an empty string.
proc ::solvind::schematic::difference {drawn written} {
    if {[dict get $drawn cell] ne [dict get $written cell]} {
        return "the schematic is cell [dict get $drawn cell], the netlist [dict get $written cell] (xschem names the subcircuit after the .sch file)"
    }
    if {[dict get $drawn ports] ne [dict get $written ports]} {
        return "ports [dict get $drawn ports] in the schematic, [dict get $written ports] in the netlist"
    }

    set drawn_devices [dict get $drawn devices]
    dict for {name written_device} [dict get $written devices] {
        if {![dict exists $drawn_devices $name]} {
            return "device $name is in the netlist but not in the schematic"
        }
        set drawn_device [dict get $drawn_devices $name]
        foreach key {model nets} {
            if {[dict get $drawn_device $key] ne [dict get $written_device $key]} {
                return "device $name: $key [dict get $drawn_device $key] in the schematic, [dict get $written_device $key] in the netlist"
            }
        }
        set drawn_parameters [dict get $drawn_device parameters]
        set written_parameters [dict get $written_device parameters]
        foreach key [lsort -unique [concat [dict keys $drawn_parameters] [dict keys $written_parameters]]] {
            if {![dict exists $drawn_parameters $key]} {
                return "device $name: no $key in the schematic, $key [dict get $written_parameters $key] in the netlist"
            }
            if {![dict exists $written_parameters $key]} {
                return "device $name: $key [dict get $drawn_parameters $key] in the schematic, no $key in the netlist"
            }
            if {[dict get $drawn_parameters $key] ne [dict get $written_parameters $key]} {
                return "device $name: $key [dict get $drawn_parameters $key] in the schematic, [dict get $written_parameters $key] in the netlist"
            }
        }
    }
    foreach name [dict keys $drawn_devices] {
        if {![dict exists $written devices $name]} {
            return "device $name is in the schematic but not in the netlist"
        }
    }
    return ""
}

# Netlists SCH with xschem and holds it to the SPICE netlist SPICE; returns the number of devices compared.
proc ::solvind::schematic::compare {sch spice kit build} {
    set written [parse [::solvind::read_file $spice] $spice]
    set drawn [parse [::solvind::read_file [netlist $sch $kit $build]] "xschem netlist of $sch"]
    set found [difference $drawn $written]
    if {$found ne ""} {
        ::solvind::fail "$sch differs from $spice: $found"
    }
    return [dict size [dict get $written devices]]
}
