namespace eval ::solvind::sizes {}

# A sizes file is a Tcl script whose result is the sizes dict. It runs in a safe interpreter.
proc ::solvind::sizes::load {path} {
    set text [::solvind::read_file $path]
    set interpreter [interp create -safe]
    set status [catch {$interpreter eval $text} result]
    interp delete $interpreter
    if {$status} {
        ::solvind::fail "sizes file $path: $result"
    }
    if {[catch {dict size $result}]} {
        ::solvind::fail "sizes file $path: its result is not a dict"
    }
    check $result $path
    return $result
}

# A sizes dict as a script for load, one entry a line: HEADER lines as comments, the keys of SCALARS
# whole and those of GROUPS a member a line, names padded to WIDTH.
proc ::solvind::sizes::text {sizes header scalars groups width} {
    set lines [lmap line $header {string cat "# " $line}]
    lappend lines "" "dict create \\"
    foreach key $scalars {
        lappend lines "    $key [list [dict get $sizes $key]] \\"
    }
    foreach key $groups {
        lappend lines "    $key \[dict create \\"
        dict for {name value} [dict get $sizes $key] {
            lappend lines "        [format %-${width}s $name] [list $value] \\"
        }
        lappend lines "    \] \\"
    }
    set last [lindex $lines end]
    lset lines end [string range $last 0 end-2]
    return "[join $lines \n]\n"
}

proc ::solvind::sizes::number {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        ::solvind::fail "$what must be a positive number, not '$value'"
    }
}

proc ::solvind::sizes::check {sizes where} {
    foreach key {cell kit ports devices} {
        if {![dict exists $sizes $key]} {
            ::solvind::fail "$where: no '$key'"
        }
    }
    set cell [dict get $sizes cell]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        ::solvind::fail "$where: cell name '$cell' is not a plain identifier"
    }
    set kit [dict get $sizes kit]
    ::solvind::kit::get $kit
    set ports [dict get $sizes ports]
    if {[llength $ports] == 0} {
        ::solvind::fail "$where: the cell has no ports"
    }

    # SUPPLIES
    if {![dict exists $sizes supplies]} {
        ::solvind::fail "$where: no 'supplies', the list of ports that are supply nets"
    }
    if {![dict exists $sizes substrate]} {
        ::solvind::fail "$where: no 'substrate', the port that the substrate is tied to"
    }
    set supplies [dict get $sizes supplies]
    if {[llength $supplies] == 0} {
        ::solvind::fail "$where: 'supplies' names no port"
    }
    foreach supply $supplies {
        if {$supply ni $ports} {
            ::solvind::fail "$where: supply $supply is not a port"
        }
    }
    set substrate [dict get $sizes substrate]
    if {[llength $substrate] != 1} {
        ::solvind::fail "$where: 'substrate' must be one port, not '$substrate'"
    }
    if {$substrate ni $ports} {
        ::solvind::fail "$where: substrate $substrate is not a port"
    }
    if {$substrate ni $supplies} {
        ::solvind::fail "$where: substrate $substrate is not one of the supplies"
    }

    if {[catch {dict size [dict get $sizes devices]}] || [dict size [dict get $sizes devices]] == 0} {
        ::solvind::fail "$where: 'devices' must be a non-empty dict"
    }
    set used {}
    dict for {name device} [dict get $sizes devices] {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            ::solvind::fail "$where: device name '$name' must be lower case letters, digits and _"
        }
        if {[catch {dict size $device}] || ![dict exists $device type] || ![dict exists $device pins]} {
            ::solvind::fail "$where: device $name needs a type and pins"
        }
        set kind [::solvind::kit::device $kit [dict get $device type]]
        set pins [dict get $device pins]
        if {[llength $pins] != [llength [dict get $kind pins]]} {
            ::solvind::fail "$where: device $name ([dict get $device type]) has [llength $pins] pins, the kit's [dict get $kind model] has [llength [dict get $kind pins]]"
        }
        foreach net $pins {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                ::solvind::fail "$where: device $name has a bad net name '$net'"
            }
            lappend used $net
        }
        set keys [dict get {mos {w l ng} res {w l b} cap {w l} hbt {nx}} [dict get $kind class]]
        foreach key $keys {
            if {![dict exists $device $key]} {
                ::solvind::fail "$where: device $name needs '$key'"
            }
        }
        foreach key {w l} {
            if {[dict exists $device $key]} {
                number [dict get $device $key] "$where: $key of device $name"
            }
        }
        foreach key {ng b nx} {
            if {[dict exists $device $key]} {
                set value [dict get $device $key]
                if {![string is integer -strict $value] || $value < ($key eq "b" ? 0 : 1)} {
                    ::solvind::fail "$where: $key of device $name must be a whole number, not '$value'"
                }
            }
        }

        # emitters inside the kit's model range (DR17)
        if {[dict exists $kind emitters] && [dict exists $device nx]} {
            lassign [dict get $kind emitters] lowest highest
            if {[dict get $device nx] < $lowest || [dict get $device nx] > $highest} {
                ::solvind::fail "$where: device $name has [dict get $device nx] emitters, outside the $lowest to $highest of the kit's [dict get $kind model]; more emitters are several equal devices"
            }
        }
    }

    # instances of other cells, each with the ports of its own subcircuit
    if {[dict exists $sizes instances]} {
        if {[catch {dict size [dict get $sizes instances]}]} {
            ::solvind::fail "$where: 'instances' must be a dict"
        }
        dict for {name instance} [dict get $sizes instances] {
            if {![regexp {^[a-z][a-z0-9_]*$} $name] || [dict exists $sizes devices $name]} {
                ::solvind::fail "$where: instance name '$name' must be lower case letters, digits and _, and no device's"
            }
            foreach key {cell ports pins} {
                if {[catch {dict exists $instance $key} found] || !$found} {
                    ::solvind::fail "$where: instance $name needs a cell, its ports and pins"
                }
            }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $instance cell]]} {
                ::solvind::fail "$where: instance $name has a bad cell name '[dict get $instance cell]'"
            }
            if {[llength [dict get $instance pins]] != [llength [dict get $instance ports]]} {
                ::solvind::fail "$where: instance $name has [llength [dict get $instance pins]] pins, its cell [dict get $instance cell] has [llength [dict get $instance ports]] ports"
            }
            foreach net [dict get $instance pins] {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                    ::solvind::fail "$where: instance $name has a bad net name '$net'"
                }
                lappend used $net
            }
        }
    }
    foreach port $ports {
        if {$port ni $used} {
            ::solvind::fail "$where: port $port is on no device"
        }
    }
}
