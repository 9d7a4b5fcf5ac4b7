namespace eval ::harness {
    namespace export test expect near refuses run_folder ngspice values value read_file
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
}

proc ::harness::load_misses {} {
    variable root
    variable misses
    set path [file join $root tests misses]
    if {![file exists $path]} {
        return
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# a listed miss is reported and counted apart, so that CI stays green on it
proc ::harness::test {name body} {
    variable passed
    variable failed
    variable missed
    variable misses
    set code [catch {uplevel #0 $body} message]
    set listed [expr {$name in $misses}]
    if {$code == 0} {
        incr passed
        puts "pass $name"
        if {$listed} {
            puts "     $name passes but is listed in tests/misses: take it off the list"
        }
    } elseif {$listed} {
        incr missed
        puts "miss $name (listed): $message"
    } else {
        incr failed
        puts "FAIL $name: $message"
    }
}

proc ::harness::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc ::harness::near {value reference tolerance what} {
    set error [expr {abs($value - $reference) / abs($reference)}]
    if {$error > $tolerance} {
        error [format "%s is %.4g against %.4g, %.1f %% apart (at most %.0f %%)" \
            $what $value $reference [expr {100 * $error}] [expr {100 * $tolerance}]]
    }
}

# body must raise an error whose message matches pattern
proc ::harness::refuses {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "accepted, where an error matching '$pattern' was expected"
    }
    if {![string match -nocase $pattern $message]} {
        error "refused with '$message', not '$pattern'"
    }
}

proc ::harness::run_folder {name} {
    variable root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    return $folder
}

# one ngspice run in its own folder; any error line voids it
proc ::harness::ngspice {folder deck} {
    set path [file join $folder deck.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    ::lavik::spice::environment ihp-sg13g2
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.spice 2>@1} output]
    cd $here
    set channel [open [file join $folder deck.log] w]
    puts $channel $output
    close $channel
    ::lavik::spice::check_log $folder $output
    if {$code} {
        error "ngspice exited with an error (see $folder/deck.log)"
    }
    return $output
}

# name = number lines of an ngspice log
proc ::harness::values {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([@A-Za-z_][\w.()\[\]@]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc ::harness::value {values name} {
    if {![dict exists $values $name]} {
        error "no line '$name = number' in the output"
    }
    return [dict get $values $name]
}

proc ::harness::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::harness::summary {} {
    variable passed
    variable failed
    variable missed
    if {$missed} {
        puts "$missed listed misses (tests/misses)"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}
