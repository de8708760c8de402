package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
lappend auto_path [file join $root tcl]
package require solvind

# Each suite works in its own folder under build/tests, emptied when the suite starts.
proc work_folder {name} {
    set path [file join $::root build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# The result of SCRIPT, or the message of a solvind failure. Any other error comes back marked, so that it matches no expected message.
proc outcome {script} {
    set status [catch {uplevel 1 $script} message options]
    if {$status != 1} {
        return $message
    }
    if {[dict get $options -errorcode] ne "SOLVIND"} {
        return "not a solvind failure: [dict get $options -errorinfo]"
    }
    return $message
}

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {$status != 1} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne "SOLVIND"} {
        return "not a solvind failure: [dict get $options -errorinfo]"
    }
    return $message
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A case from tests/cases with its placeholders replaced, written into FOLDER.
proc variant {case folder name replacements} {
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel [string map $replacements [text_of [file join $::cases $case]]]
    close $channel
    return $path
}

# Figures that lie further than TOLERANCE, relative, from their expected values.
proc misses {figures expected tolerance} {
    set found {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend found "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance * abs($value)} {
            lappend found "$name = [dict get $figures $name], expected $value"
        }
    }
    return $found
}
