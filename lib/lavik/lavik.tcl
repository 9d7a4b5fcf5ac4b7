namespace eval ::lavik {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable usage {usage: lavik COMMAND ARGS
  size SPEC [--record FILE] [--report FILE]
                                   size the DAC of a specification file into its sizing record
  record CELL|FILE [--json FILE]   read and check a sizing record
  generate CELL                    write schematics, symbols and testbenches through xschem
  netlist CELL                     netlist the schematics and testbenches into build/netlist
  layout CELL                      draw the cells in KLayout into build/gds
  characterise [--jobs N] [--kit KIT] [--corners LIST] [--devices LIST]
                                   device tables and the Pelgrom fit into build/tables
  lookup DEVICE CORNER TEMP -l UM -vds V -vsb V (-vgs V | -gmid 1/V | -idw uA/um)
                                   one point of the device tables
  plot                             gm/ID against ID/W at tt into build/plots
  settle [--spec FILE | --band V] [FOLDER]  figures of a settle bench run folder, by default $SIGNOFF_DIR
  elements CELL [FOLDER]           element currents of the static bench's runs into build/elements}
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
        size {
            set arguments [lassign $arguments path]
            if {$path eq "" || [llength $arguments] % 2} {
                error $usage
            }
            set options [dict create --record {} --report {}]
            foreach {option value} $arguments {
                if {![dict exists $options $option]} {
                    error $usage
                }
                dict set options $option $value
            }
            size::run $path [dict get $options --record] [dict get $options --report]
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
        characterise {
            characterise {*}$arguments
        }
        lookup {
            set arguments [lassign $arguments device corner temp]
            if {$temp eq ""} {
                error $usage
            }
            dict for {name value} [tables::lookup $device $corner $temp {*}$arguments] {
                puts [format "%-6s %.6g" $name $value]
            }
        }
        plot {
            if {[llength $arguments]} {
                error $usage
            }
            plot::run
        }
        settle {
            settle::run $arguments
        }
        elements {
            if {[llength $arguments] < 1 || [llength $arguments] > 2} {
                error $usage
            }
            lassign $arguments cell folder
            elements::run [record_of $cell] $folder
        }
        default {
            error $usage
        }
    }
}

proc ::lavik::characterise {args} {
    variable usage
    set kit ihp-sg13g2
    set jobs [spice::processors]
    set corners $tables::corners
    set devices $tables::devices
    if {[llength $args] % 2} {
        error $usage
    }
    foreach {option value} $args {
        switch -- $option {
            --kit {set kit $value}
            --jobs {set jobs $value}
            --corners {set corners [split $value ,]}
            --devices {set devices [split $value ,]}
            default {error $usage}
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "lavik characterise: --jobs '$jobs' is not a positive whole number"
    }
    spice::models $kit
    foreach device $devices {
        tables::check_device $device
    }
    foreach corner $corners {
        tables::check_corner $corner 27
    }
    file delete [pelgrom::path]
    tables::build $kit $jobs $corners $tables::temperatures $devices
    pelgrom::build $kit $jobs $devices
}
