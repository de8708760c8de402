source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [work_folder netlist]

# Writes SIZES into OUT, which already holds an older netlist, and returns the failure with what is left in the folder.
proc bad_sizes {sizes} {
    set folder [file join $::work [file rootname [file tail $sizes]]]
    file mkdir $folder
    set out [file join $folder cell.spice]
    set channel [open $out w]
    puts $channel "* previous netlist"
    close $channel
    set message [failure {::solvind::netlist::write $sizes $out}]
    return [list $message [text_of $out] [lsort [glob -tails -directory $folder *]]]
}

# Every kind
test netlist-1.1 {one device of each kind, in port order, in a complete file} -body {
    set sizes [file join $cases sizes_every_kind.tcl]
    set out [file join $work kinds.spice]
    ::solvind::netlist::write $sizes $out
    text_of $out
} -result [join [list \
    "* kinds, written by solvind netlist from [file join $cases sizes_every_kind.tcl]; do not edit" \
    ".subckt kinds OUT IN VDD VSS" \
    "xmn OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2" \
    "xmp OUT IN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1" \
    "xrh VDD bias VSS rhigh w=0.5u l=10u b=0" \
    "xrp bias IN VSS rppd w=1u l=4u b=1" \
    "xrs bias OUT VSS rsil w=0.5u l=50u b=0" \
    "xcm OUT VSS cap_cmim w=10u l=10u" \
    "xq1 VDD bias VSS VSS npn13G2 Nx=4" \
    ".ends kinds" \
    ""] \n]

test netlist-1.2 {no temporary file is left beside the netlist} -body {
    lsort [glob -tails -directory $work *]
} -result {kinds.spice}

test netlist-1.3 {every kind loads in the kit's models at typ and reaches an operating point} -body {
    set figures [::solvind::bench::run [file join $cases kinds_op.sp] [file join $work kinds.spice] $work \
        -corner {mos tt res typ cap typ hbt typ} -require idd_ma]
    expr {[dict get $figures idd_ma] > 0}
} -result 1

# The cell
test netlist-2.1 {gyrator_wk4n has the ports P VDD VSS IBIAS in that order} -body {
    set out [file join $work gyrator_wk4n.spice]
    ::solvind::netlist::write [file join $cases sizes_wk4n.tcl] $out
    set lines [split [string trimright [text_of $out] \n] \n]
    list [lindex $lines 1] [lindex $lines end]
} -result {{.subckt gyrator_wk4n P VDD VSS IBIAS} {.ends gyrator_wk4n}}

test netlist-2.2 {gyrator_wk4n uses kit devices only} -body {
    set models {}
    foreach line [split [text_of [file join $work gyrator_wk4n.spice]] \n] {
        if {[string match x* $line]} {
            foreach word $line {
                if {[string first = $word] < 0} {
                    set model $word
                }
            }
            lappend models $model
        }
    }
    set kit {}
    dict for {type device} [dict get [::solvind::kit::get ihp-sg13g2] devices] {
        lappend kit [dict get $device model]
    }
    set strangers {}
    foreach model [lsort -unique $models] {
        if {$model ni $kit} {
            lappend strangers $model
        }
    }
    list [llength $models] $strangers
} -match regexp -result {^[1-9][0-9]* \{\}$}

# Bad sizes files
test netlist-3.1 {a missing sizes file fails} -body {
    bad_sizes [file join $cases sizes_not_there.tcl]
} -match glob -result {{cannot read *sizes_not_there.tcl} {* previous netlist
} cell.spice}

test netlist-3.2 {a missing key fails} -body {
    bad_sizes [file join $cases sizes_no_devices.tcl]
} -match glob -result {{*sizes_no_devices.tcl: no 'devices'} {* previous netlist
} cell.spice}

test netlist-3.3 {garbled Tcl fails} -body {
    bad_sizes [file join $cases sizes_garbled.tcl]
} -match glob -result {{sizes file *sizes_garbled.tcl: missing close-brace} {* previous netlist
} cell.spice}

test netlist-3.4 {a wrong pin count fails} -body {
    bad_sizes [file join $cases sizes_pin_count.tcl]
} -match glob -result {{*: device m1 (nmos) has 3 pins, the kit's sg13_lv_nmos has 4} {* previous netlist
} cell.spice}

test netlist-3.5 {a width that is not a number fails} -body {
    bad_sizes [file join $cases sizes_width_text.tcl]
} -match glob -result {{*: w of device m1 must be a positive number, not 'wide'} {* previous netlist
} cell.spice}

test netlist-3.6 {a negative width fails} -body {
    bad_sizes [file join $cases sizes_width_negative.tcl]
} -match glob -result {{*: w of device m1 must be a positive number, not '-2'} {* previous netlist
} cell.spice}

test netlist-3.7 {an unknown device type fails and names the known ones} -body {
    bad_sizes [file join $cases sizes_unknown_type.tcl]
} -match glob -result {{kit ihp-sg13g2 has no device type 'inductor'; it has: nmos, pmos, rhigh, rppd, rsil, mim, npn} {* previous netlist
} cell.spice}

test netlist-3.8 {a port on no device fails} -body {
    bad_sizes [file join $cases sizes_port_unused.tcl]
} -match glob -result {{*: port S is on no device} {* previous netlist
} cell.spice}

# Limits of the sizes reader
set edges {
    4.1 {width zero}              {@W@ 0 @NG@ 1 @B@ 0}     {*: w of device m1 must be a positive number, not '0'}
    4.2 {smallest width}          {@W@ 0.001 @NG@ 1 @B@ 0} {no failure}
    4.3 {zero fingers}            {@W@ 1 @NG@ 0 @B@ 0}     {*: ng of device m1 must be a whole number, not '0'}
    4.4 {one finger}              {@W@ 1 @NG@ 1 @B@ 0}     {no failure}
    4.5 {fractional fingers}      {@W@ 1 @NG@ 1.5 @B@ 0}   {*: ng of device m1 must be a whole number, not '1.5'}
    4.6 {resistor bends below 0}  {@W@ 1 @NG@ 1 @B@ -1}    {*: b of device r1 must be a whole number, not '-1'}
}
foreach {number title replacements expected} $edges {
    test netlist-$number $title -body {
        set sizes [variant sizes_edge.tcl $work edge-$number.tcl $replacements]
        failure {::solvind::netlist::write $sizes [file join $work edge-$number.spice]}
    } -match glob -result $expected
}

# Emitter count of npn13G2 (DR17)
test netlist-4.7 {an npn13G2 of 11 emitters fails and the folder keeps its netlist} -body {
    bad_sizes [variant sizes_every_kind.tcl $work emitters-11.tcl {{nx 4} {nx 11}}]
} -match glob -result {{*: device q1 has 11 emitters, outside the 1 to 10 of the kit's npn13G2; more emitters are several equal devices} {* previous netlist
} cell.spice}

test netlist-4.8 {an npn13G2 of 10 emitters is written} -body {
    set sizes [variant sizes_every_kind.tcl $work emitters-10.tcl {{nx 4} {nx 10}}]
    set out [file join $work emitters-10.spice]
    ::solvind::netlist::write $sizes $out
    regexp -line {^xq1 .* npn13G2 Nx=10$} [text_of $out]
} -result 1

# Supplies and substrate
set supplies {
    5.1 {supplies and substrate}       {supplies {VDD VSS} substrate VSS}       {no failure}
    5.2 {one supply}                   {supplies VSS substrate VSS}             {no failure}
    5.3 {no supplies key}              {substrate VSS}                          {*: no 'supplies', the list of ports that are supply nets}
    5.4 {no substrate key}             {supplies {VDD VSS}}                     {*: no 'substrate', the port that the substrate is tied to}
    5.5 {an empty supply list}         {supplies {} substrate VSS}              {*: 'supplies' names no port}
    5.6 {a supply that is no port}     {supplies {VDD VCC VSS} substrate VSS}   {*: supply VCC is not a port}
    5.7 {a substrate that is no port}  {supplies {VDD VSS} substrate GND}       {*: substrate GND is not a port}
    5.8 {two substrates}               {supplies {VDD VSS} substrate {VSS VDD}} {*: 'substrate' must be one port, not 'VSS VDD'}
    5.9 {a substrate off the supplies} {supplies VDD substrate VSS}             {*: substrate VSS is not one of the supplies}
}
foreach {number title keys expected} $supplies {
    test netlist-$number $title -body {
        set sizes [variant sizes_supplies.tcl $work supplies-$number.tcl [list @SUPPLIES@ $keys]]
        failure {::solvind::netlist::write $sizes [file join $work supplies-$number.spice]}
    } -match glob -result $expected
}

# Instances of other cells
set instances {
    6.1 {an instance on a port}           {a {cell sub ports {P Q} pins {IN mid}}}  {no failure}
    6.2 {an instance with a pin short}    {a {cell sub ports {P Q} pins {IN}}}      {*: instance a has 1 pins, its cell sub has 2 ports}
    6.3 {an instance without a cell}      {a {ports {P Q} pins {IN mid}}}           {*: instance a needs a cell, its ports and pins}
    6.4 {an instance named as a device}   {m1 {cell sub ports {P Q} pins {IN mid}}} {*: instance name 'm1' must be *}
    6.5 {an instance with a bad net}      {a {cell sub ports {P Q} pins {IN 3x}}}   {*: instance a has a bad net name '3x'}
    6.6 {instances that are not a dict}   {a}                                       {*: 'instances' must be a dict}
}
foreach {number title instances expected} $instances {
    test netlist-$number $title -body {
        set sizes [file join $work instances-$number.tcl]
        ::solvind::write_file $sizes "dict create cell top kit ihp-sg13g2 ports {IN VSS} supplies VSS substrate VSS devices {m1 {type nmos pins {mid IN VSS VSS} w 1 l 0.13 ng 1}} instances [list $instances]\n"
        failure {::solvind::netlist::write $sizes [file join $work instances-$number.spice]}
    } -match glob -result $expected
}

test netlist-6.7 {an instance is written after the devices with its cell} -body {
    set spice [text_of [file join $work instances-6.1.spice]]
    lrange [split [string trim $spice] \n] end-1 end
} -result {{xa IN mid sub} {.ends top}}

cleanupTests
