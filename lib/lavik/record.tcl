namespace eval ::lavik::record {
    variable scalars {cell bits unit_current}
    variable devices {
        source cascode switch driver_n driver_p inverter_n inverter_p
        mirror mirror_p vcas_diode vlow_reference vlow_follower vlow_sink
        vlow_cap vcas_cap vbn_cap
    }
    variable models {sg13_lv_nmos sg13_lv_pmos}
}

proc ::lavik::record::fail {path message} {
    return -code error -errorcode {LAVIK RECORD} "sizing record $path: $message"
}

proc ::lavik::record::positive {path what value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail $path "$what is '$value', not a positive number"
    }
    return $value
}

# the record is Tcl, read in a safe interpreter that knows only its own commands
proc ::lavik::record::load {path} {
    variable scalars
    variable devices
    variable models

    if {![file readable $path]} {
        fail $path "no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set reader [interp create -safe]
    set record [dict create path $path device {}]
    foreach name $scalars {
        interp alias $reader $name {} ::lavik::record::collect scalar $name
    }
    interp alias $reader device {} ::lavik::record::collect device device
    foreach command [$reader eval {info commands}] {
        if {$command ni [list {*}$scalars device rename]} {
            $reader eval [list rename $command {}]
        }
    }
    $reader eval {rename rename {}}
    variable collected {}
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        fail $path $message
    }

    foreach entry $collected {
        lassign $entry kind name arguments
        if {$kind eq "scalar"} {
            if {[llength $arguments] != 1} {
                fail $path "$name takes one value, not '$arguments'"
            }
            if {[dict exists $record $name]} {
                fail $path "$name is given twice"
            }
            dict set record $name [lindex $arguments 0]
            continue
        }
        set arguments [lassign $arguments device model]
        if {$device ni $devices} {
            fail $path "unknown device '$device'"
        }
        if {[dict exists $record device $device]} {
            fail $path "device $device is given twice"
        }
        if {$model ni $models} {
            fail $path "device $device has model '$model', not one of $models"
        }
        if {[llength $arguments] ni {6 8}} {
            fail $path "device $device needs w, l and ng, and may add series, not '$arguments'"
        }
        set sizes [dict create model $model series 1]
        foreach {key value} $arguments {
            if {$key ni {w l ng series}} {
                fail $path "device $device has unknown key '$key'"
            }
            dict set sizes $key [positive $path "$key of $device" $value]
        }
        foreach key {w l ng} {
            if {![dict exists $sizes $key]} {
                fail $path "device $device lacks $key"
            }
        }
        foreach key {ng series} {
            if {![string is integer -strict [dict get $sizes $key]]} {
                fail $path "$key of $device is '[dict get $sizes $key]', not a whole number"
            }
        }
        dict set record device $device $sizes
    }

    foreach name $scalars {
        if {![dict exists $record $name]} {
            fail $path "missing key $name"
        }
    }
    foreach name {bits unit_current} {
        positive $path $name [dict get $record $name]
    }
    if {![string is integer -strict [dict get $record bits]]} {
        fail $path "bits is '[dict get $record bits]', not a whole number"
    }
    foreach device $devices {
        if {![dict exists $record device $device]} {
            fail $path "missing device $device"
        }
    }
    return $record
}

proc ::lavik::record::collect {kind name args} {
    variable collected
    lappend collected [list $kind $name $args]
    return
}

proc ::lavik::record::path {cell} {
    return [file join $::lavik::root designs $cell sizing.tcl]
}

proc ::lavik::record::json {record} {
    package require json::write
    set devices {}
    dict for {name sizes} [dict get $record device] {
        lappend devices $name [json::write object \
            model [json::write string [dict get $sizes model]] \
            w [dict get $sizes w] l [dict get $sizes l] ng [dict get $sizes ng] series [dict get $sizes series]]
    }
    return [json::write object \
        cell [json::write string [dict get $record cell]] \
        bits [dict get $record bits] \
        unit_current [dict get $record unit_current] \
        device [json::write object {*}$devices]]
}
