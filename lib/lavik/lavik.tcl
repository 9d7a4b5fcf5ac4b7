namespace eval ::lavik {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable usage {usage: lavik COMMAND ARGS
  record CELL|FILE [--json FILE]   read and check a sizing record
  generate CELL                    write schematics, symbols and testbenches through xschem
  netlist CELL                     netlist the schematics and testbenches into build/netlist
  layout CELL                      draw the cells in KLayout into build/gds}
}

proc ::lavik::say {text} {
    puts stderr "lavik: $text"
}

proc ::lavik::record_of {name} {
    if {[file exists $name]} {
        return [record::load $name]
    }
    return [record::load [record::path $name]]
}

proc ::lavik::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::lavik::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        record {
            lassign $arguments name option target
            if {$name eq "" || ($option ne "" && ($option ne "--json" || $target eq ""))} {
                error $usage
            }
            set record [record_of $name]
            if {$option eq "--json"} {
                write_file $target [record::json $record]\n
            } else {
                puts "[dict get $record cell]: [dict size [dict get $record device]] devices"
            }
        }
        generate {
            if {[llength $arguments] != 1} {
                error $usage
            }
            generate::run [record_of [lindex $arguments 0]]
        }
        netlist {
            if {[llength $arguments] != 1} {
                error $usage
            }
            generate::netlist [record_of [lindex $arguments 0]]
        }
        layout {
            if {[llength $arguments] != 1} {
                error $usage
            }
            layout::run [record_of [lindex $arguments 0]]
        }
        default {
            error $usage
        }
    }
}
