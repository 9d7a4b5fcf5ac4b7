namespace eval ::lavik::spice {
    variable kits {ihp-sg13g2}
    variable running 0
    variable failures {}
}

# kit and model folder

proc ::lavik::spice::models {kit} {
    variable kits
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {$kit ni $kits} {
        error "kit '$kit' is not supported; lavik runs on [join $kits {, }]"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
    if {![file isdirectory [file join $folder models]]} {
        error "kit '$kit' has no ngspice models under $::env(PDK_ROOT)"
    }
    return $folder
}

proc ::lavik::spice::processors {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc ::lavik::spice::folder {kit path} {
    file delete -force $path
    file mkdir $path
    file copy [file join [models $kit] .spiceinit] $path
    return $path
}

# one run: deck.sp in its own folder, one thread
proc ::lavik::spice::command {folder} {
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice is not on PATH"
    }
    return [list {*}$program -b [file join $folder deck.sp]]
}

# any of these lines voids a run; a singular pivot on the internal noise node of a PSP device (#NOI)
# carries no current and comes up only on the way to a cold operating point, which then converges
proc ::lavik::spice::check_log {folder output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*warning: singular matrix:\s+check node \S+#noi\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such variable|is not available or has zero length|no matching instances|singular matrix|cannot open} $line]} {
            error "ngspice in $folder: [string trim $line]"
        }
    }
}

proc ::lavik::spice::environment {kit} {
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
}

# runs are {folder script} pairs, script called with the folder and the log text when a run ends
proc ::lavik::spice::run_all {kit runs jobs} {
    variable running
    variable failures
    environment $kit
    set failures {}
    set running 0
    set queue $runs
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue run]
            lassign $run folder script
            set here [pwd]
            cd $folder
            set channel [open |[list {*}[command $folder] 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            incr running
            fileevent $channel readable [list ::lavik::spice::collect $channel $folder $script {}]
        }
        vwait ::lavik::spice::running
    }
    if {[llength $failures]} {
        error "[llength $failures] of [llength $runs] ngspice runs failed:\n[join $failures \n]"
    }
}

proc ::lavik::spice::collect {channel folder script text} {
    variable running
    variable failures
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list ::lavik::spice::collect $channel $folder $script $text]
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    ::lavik::write_file [file join $folder ngspice.log] $text
    if {[catch {
        check_log $folder $text
        if {$code} {
            error "ngspice in $folder exited with an error: $message"
        }
        uplevel #0 [list {*}$script $folder $text]
    } problem]} {
        lappend failures $problem
    }
    incr running -1
}
