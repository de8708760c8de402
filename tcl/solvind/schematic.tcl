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
    return [pins_of [::solvind::read_file $path] "symbol $path"]
}

proc ::solvind::schematic::pins_of {text where} {
    set pins {}
    set numbered 0
    foreach line [split $text \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            ::solvind::fail "$where: a pin without a name: $line"
        }
        set number [llength $pins]
        if {[regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes -> number]} {
            incr numbered
        }
        lappend pins [list $number $name [format %g [expr {($x1 + $x2) / 2.0}]] [format %g [expr {($y1 + $y2) / 2.0}]]]
    }
    if {[llength $pins] == 0} {
        ::solvind::fail "$where has no pins"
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

# Symbol of a subcircuit cell, a box with one pin on its left for each port. Every pin carries sim_pinnumber, which fixes the order of @pinlist to that of PORTS.
proc ::solvind::schematic::symbol_text {cell ports} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        ::solvind::fail "symbol of cell '$cell': the cell name is not a plain identifier"
    }
    if {[llength $ports] == 0} {
        ::solvind::fail "symbol of cell $cell: no ports; a subcircuit symbol needs one pin for each port"
    }
    foreach port $ports {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $port]} {
            ::solvind::fail "symbol of cell $cell: port '$port' is not a plain identifier"
        }
        if {[llength [lsearch -all -exact $ports $port]] > 1} {
            ::solvind::fail "symbol of cell $cell: port $port is named twice"
        }
    }

    set pitch 20
    set top [expr {-$pitch * [llength $ports] / 2 - 10}]
    set bottom [expr {$top + $pitch * [llength $ports] + 20}]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}"]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}"
    foreach {x1 y1 x2 y2} [list -60 $top 60 $top 60 $top 60 $bottom 60 $bottom -60 $bottom -60 $bottom -60 $top] {
        lappend lines "L 4 $x1 $y1 $x2 $y2 {}"
    }
    set number 0
    foreach port $ports {
        set y [expr {$top + 20 + $pitch * $number}]
        incr number
        lappend lines "L 4 -80 $y -60 $y {}"
        lappend lines "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=inout sim_pinnumber=$number}"
        lappend lines "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    }
    lappend lines "T {@symname} -60 [expr {$top - 40}] 0 0 0.3 0.3 {}"
    lappend lines "T {@name} -60 [expr {$top - 20}] 0 0 0.2 0.2 {}"
    return "[join $lines \n]\n"
}

proc ::solvind::schematic::write_symbol {cell ports out} {
    ::solvind::write_file $out [symbol_text $cell $ports]
    return $out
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

    # INSTANCES OF OTHER CELLS
    set symbols [instanced_cells $sizes]
    set y [expr {$row * $pitch_y}]
    set column 0
    set height 0
    if {[dict exists $sizes instances]} {
        dict for {name instance} [dict get $sizes instances] {
            if {$column == $row_length / 2} {
                set column 0
                set y [expr {$y + $height + $pitch_y}]
                set height 0
            }
            set found [pins_of [dict get $symbols [dict get $instance cell]] "symbol of cell [dict get $instance cell]"]
            set top [tcl::mathfunc::min {*}[lmap pin $found {lindex $pin 2}]]
            set bottom [tcl::mathfunc::max {*}[lmap pin $found {lindex $pin 2}]]
            set height [expr {max($height, $bottom - $top)}]
            set x [expr {$column * 2 * $pitch_x}]
            set origin [expr {$y - $top}]
            lappend lines "C {[dict get $instance cell].sym} $x $origin 0 0 {name=x$name}"
            foreach net [dict get $instance pins] pin $found {
                lassign $pin - px py
                incr labels
                set flip [expr {$px < 0 ? 0 : 1}]
                lappend lines "C {devices/lab_pin.sym} [expr {$x + $px}] [expr {$origin + $py}] 0 $flip {name=L$labels lab=$net}"
            }
            incr column
        }
    }
    return "[join $lines \n]\n"
}

# Symbol text of every cell instanced in SIZES, by cell.
proc ::solvind::schematic::instanced_cells {sizes} {
    set symbols [dict create]
    if {![dict exists $sizes instances]} {
        return $symbols
    }
    set cell [dict get $sizes cell]
    set models [lmap {type kind} [dict get [::solvind::kit::get [dict get $sizes kit]] devices] {string tolower [dict get $kind model]}]
    set ports [dict create]
    dict for {name instance} [dict get $sizes instances] {
        set other [dict get $instance cell]
        if {$other eq $cell} {
            ::solvind::fail "schematic of $cell: instance $name is of the cell itself"
        }
        if {[string tolower $other] in $models} {
            ::solvind::fail "schematic of $cell: instance $name is of cell $other, which is a model of kit [dict get $sizes kit]"
        }

        # xschem names a device after its name attribute, without the x that the netlist puts before it
        if {[dict exists $sizes devices x$name]} {
            ::solvind::fail "schematic of $cell: instance $name and device x$name would both be named x$name in xschem"
        }
        if {[dict exists $ports $other] && [dict get $ports $other] ne [dict get $instance ports]} {
            ::solvind::fail "schematic of $cell: instance $name gives cell $other the ports [dict get $instance ports], another instance [dict get $ports $other]"
        }
        dict set ports $other [dict get $instance ports]
        dict set symbols $other [symbol_text $other [dict get $instance ports]]
    }
    return $symbols
}

# With FOLDER, the symbol of every instanced cell is written there as CELL.sym. ::solvind::schematic::netlist finds symbols beside the schematic, so FOLDER is normally the schematic's own.
proc ::solvind::schematic::write {sizes out {folder ""}} {
    set text [text $sizes]
    set symbols [instanced_cells $sizes]
    if {$folder ne ""} {
        dict for {cell symbol} $symbols {
            ::solvind::write_file [file join $folder $cell.sym] $symbol
        }
    }
    ::solvind::write_file $out $text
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
    if {[string first : [file dirname $sch]] >= 0} {
        ::solvind::fail "schematic $sch is in a folder with a colon in its path, which xschem's library path cannot hold"
    }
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
    # The schematic's folder goes first on the library path, so that the symbols of instanced cells are found there by file name. Appended at the end, a cell named like one of xschem's own devices (nmos4, res) would be drawn as that device instead.
    set settings "set top_is_subckt 1; set spiceprefix 1; set XSCHEM_LIBRARY_PATH \[join \[list [list [file dirname $sch]] \$XSCHEM_LIBRARY_PATH\] :\]"
    try {
        set status [catch {exec $xschem -n -s -q -x --rcfile $rcfile \
            --tcl $settings \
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

    # xschem exits with status 10 and an empty log when a net is left on one pin, as a missing symbol does. The netlist is searched for the symbols it missed, so that the failure names them.
    if {$status} {
        set why [::solvind::exit_reason $options $message]
        if {[file isfile $target]} {
            set missing [lmap line [split [::solvind::read_file $target] \n] {
                if {![string match *IS\ MISSING* $line]} continue
                join [regexp -all -inline {[^*\s]\S*} $line]
            }]
            if {[llength $missing]} {
                append why "; it found no symbol: [join $missing {; }]"
            }
        }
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

# The first subcircuit of TEXT as a dict of cell, ports, devices and instances. A device is a dict of model, nets and parameters, an instance a dict of cell and nets. Any further subcircuit must be the cell of an instance, as xschem writes them for instanced cells; they are read but not returned. Anything not understood fails, so that nothing is passed over unread.
proc ::solvind::schematic::parse {text where kit} {
    set models [lmap {type kind} [dict get [::solvind::kit::get $kit] devices] {string tolower [dict get $kind model]}]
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

    set blocks {}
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
                if {$inside} {
                    ::solvind::fail "$where: a .subckt inside .subckt [dict get $block cell]: $line"
                }
                if {[llength $words] < 2} {
                    ::solvind::fail "$where: a .subckt without a name"
                }
                set cell [lindex $words 1]
                if {$cell in [lmap done $blocks {dict get $done cell}]} {
                    ::solvind::fail "$where: a second .subckt $cell"
                }
                set block [dict create cell $cell ports [lrange $words 2 end] devices {} instances {}]
                set inside 1
            }
            .ends {
                if {!$inside} {
                    ::solvind::fail "$where: .ends without a .subckt"
                }
                lappend blocks $block
                set inside 0
            }
            .end {
            }
            x* {
                if {!$inside} {
                    ::solvind::fail "$where: a device outside the subcircuit: $line"
                }
                set name [lindex $words 0]
                if {[dict exists $block devices $name] || [dict exists $block instances $name]} {
                    ::solvind::fail "$where: device $name appears twice"
                }
                set element [element [lrange $words 1 end] $models $kit "$where: unparsed device line '$line'"]
                if {[dict exists $element cell]} {
                    dict set block instances $name $element
                } else {
                    dict set block devices $name $element
                }
            }
            default {
                ::solvind::fail "$where: unparsed line '$line'"
            }
        }
    }

    if {$inside} {
        ::solvind::fail "$where: .subckt [dict get $block cell] has no .ends"
    }
    if {[llength $blocks] == 0} {
        ::solvind::fail "$where: no .subckt"
    }
    set top [lindex $blocks 0]
    if {[dict size [dict get $top devices]] == 0 && [dict size [dict get $top instances]] == 0} {
        ::solvind::fail "$where: .subckt [dict get $top cell] holds no devices"
    }

    # instanced cells only after the first
    set used {}
    foreach block $blocks {
        dict for {name instance} [dict get $block instances] {
            lappend used [dict get $instance cell]
        }
    }
    foreach block [lrange $blocks 1 end] {
        if {[dict get $block cell] ni $used} {
            ::solvind::fail "$where: a second .subckt [dict get $block cell], which no instance uses"
        }
    }
    return $top
}

# Nets, then the model, then key=value parameters; m is 1 unless given. A last net word that is no model of the kit is the cell of an instance, which takes no parameters.
proc ::solvind::schematic::element {words models kit complaint} {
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

    set last [lindex $positional end]
    set nets [lrange $positional 0 end-1]
    if {[string tolower $last] ni $models} {
        if {[dict size $parameters] > 0} {
            ::solvind::fail "$complaint: $last is no model of kit $kit, and an instance of another cell takes no parameters"
        }
        return [dict create cell $last nets $nets]
    }
    if {![dict exists $parameters m]} {
        dict set parameters m 1
    }
    return [dict create model $last nets $nets parameters $parameters]
}

# COMPARISON

# The first difference between the devices or instances of two parsed subcircuits, or an empty string.
# A device is compared by model, nets and parameters, an instance by its cell and nets.
proc ::solvind::schematic::members {group drawn written} {
    set keys [expr {$group eq "devices" ? {model nets} : {cell nets}}]
    foreach {these those side other} [list $written $drawn netlist schematic $drawn $written schematic netlist] {
        dict for {name member} $these {
            if {![dict exists $those $name]} {
                set what [expr {$group eq "devices" ? "device $name" : "instance $name of [dict get $member cell]"}]
                return "$what is in the $side but not in the $other"
            }
        }
    }
    set kind [expr {$group eq "devices" ? "device" : "instance"}]
    dict for {name written_member} $written {
        set drawn_member [dict get $drawn $name]
        foreach key $keys {
            if {[dict get $drawn_member $key] ne [dict get $written_member $key]} {
                return "$kind $name: $key [dict get $drawn_member $key] in the schematic, [dict get $written_member $key] in the netlist"
            }
        }
        if {$group ne "devices"} {
            continue
        }
        set drawn_parameters [dict get $drawn_member parameters]
        set written_parameters [dict get $written_member parameters]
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
    return ""
}

# The first difference between two parsed subcircuits, or an empty string.
proc ::solvind::schematic::difference {drawn written} {
    if {[dict get $drawn cell] ne [dict get $written cell]} {
        return "the schematic is cell [dict get $drawn cell], the netlist [dict get $written cell] (xschem names the subcircuit after the .sch file)"
    }
    if {[dict get $drawn ports] ne [dict get $written ports]} {
        return "ports [dict get $drawn ports] in the schematic, [dict get $written ports] in the netlist"
    }

    foreach group {devices instances} {
        set found [members $group [dict get $drawn $group] [dict get $written $group]]
        if {$found ne ""} {
            return $found
        }
    }
    return ""
}

# Netlists SCH with xschem and holds its first subcircuit to the SPICE netlist SPICE; returns the number of devices and instances compared.
proc ::solvind::schematic::compare {sch spice kit build} {
    set written [parse [::solvind::read_file $spice] $spice $kit]
    set drawn [parse [::solvind::read_file [netlist $sch $kit $build]] "xschem netlist of $sch" $kit]
    set found [difference $drawn $written]
    if {$found ne ""} {
        ::solvind::fail "$sch differs from $spice: $found"
    }
    return [expr {[dict size [dict get $written devices]] + [dict size [dict get $written instances]]}]
}
