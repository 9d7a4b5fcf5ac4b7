namespace eval ::lavik::spec {
    # key, units with their scale to the stored unit, least and greatest stored value
    variable keys {
        resolution           {{bit 1}              2 10}
        full_scale_current   {{uA 1 nA 1e-3 mA 1e3} 1 10000}
        full_scale_tolerance {{% 1}                0.1 50}
        reference_current    {{uA 1 nA 1e-3}       0.1 100}
        load_resistance      {{ohm 1 kohm 1e3}     10 1e5}
        load_capacitance     {{fF 1 pF 1e3}        1 1e5}
        supply_min           {{V 1 mV 1e-3}        0.8 1.32}
        supply_nominal       {{V 1 mV 1e-3}        0.8 1.32}
        supply_max           {{V 1 mV 1e-3}        0.8 1.32}
        temperature_min      {{C 1}                -55 125}
        temperature_max      {{C 1}                -55 125}
        settling_time        {{ns 1 ps 1e-3}       0.1 1000}
        sample_rate          {{MS/s 1 kS/s 1e-3}   0.001 10000}
        sigma_unit           {{% 1}                0.01 10}
        sigma_samples        {{samples 1}          10 1000}
        inl                  {{LSB 1}              0.01 10}
        dnl                  {{LSB 1}              0.01 10}
        area                 {{um2 1 mm2 1e6}      100 1e7}
    }
    variable whole {resolution sigma_samples}
    variable processes {tt ss ff sf fs}
}

proc ::lavik::spec::fail {path line message} {
    set where [expr {$line eq "" ? $path : "$path line $line"}]
    return -code error -errorcode {LAVIK SPEC} "specification $where: $message"
}

proc ::lavik::spec::quantity {path line key value unit} {
    variable keys
    variable whole
    lassign [dict get $keys $key] units least greatest
    if {$unit eq ""} {
        fail $path $line "$key '$value' has no unit ([join [dict keys $units] { or }])"
    }
    if {![string is double -strict $value]} {
        fail $path $line "$key '$value' is not a number"
    }
    if {![dict exists $units $unit]} {
        fail $path $line "$key is in '$unit', not in [join [dict keys $units] { or }]"
    }
    set number [expr {$value * [dict get $units $unit]}]
    if {$key in $whole && $number != round($number)} {
        fail $path $line "$key '$value' is not a whole number"
    }
    set stored [lindex [dict keys $units] 0]
    if {$number < $least || $number > $greatest} {
        fail $path $line "$key $value $unit is out of range ($least to $greatest $stored)"
    }
    return $number
}

# values are kept in the first unit of each key
proc ::lavik::spec::load {path} {
    variable keys
    variable processes
    if {![file readable $path]} {
        fail $path "" "no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set spec [dict create path $path corners {}]
    set line 0
    foreach text $lines {
        incr line
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {llength $text}]} {
            fail $path $line "cannot read '$text'"
        }
        set words [lassign $text key]
        if {$key ne "corner" && [dict exists $spec $key]} {
            fail $path $line "$key is given twice"
        }
        switch -- $key {
            cell {
                if {[llength $words] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $words 0]]} {
                    fail $path $line "cell takes one lower-case name, not '$words'"
                }
                dict set spec cell [lindex $words 0]
            }
            corner {
                if {[llength $words] != 6 || [lindex $words 3] ne "V" || [lindex $words 5] ne "C"} {
                    fail $path $line "corner takes NAME PROCESS SUPPLY V TEMPERATURE C, not '$words'"
                }
                lassign $words name process supply - temp
                if {[dict exists $spec corners $name]} {
                    fail $path $line "corner $name is given twice"
                }
                if {$process ni $processes} {
                    fail $path $line "corner $name has process '$process', not one of [join $processes {, }]"
                }
                foreach {what value} [list supply $supply temperature $temp] {
                    if {![string is double -strict $value]} {
                        fail $path $line "corner $name has $what '$value', not a number"
                    }
                }
                dict set spec corners $name [dict create process $process vdd $supply temp $temp line $line]
            }
            mismatch_corners {
                if {![llength $words]} {
                    fail $path $line "mismatch_corners names no corner"
                }
                dict set spec mismatch_corners $words
                dict set spec mismatch_line $line
            }
            default {
                if {![dict exists $keys $key]} {
                    fail $path $line "unknown key '$key'"
                }
                if {[llength $words] > 2} {
                    fail $path $line "$key takes a value and a unit, not '$words'"
                }
                dict set spec $key [quantity $path $line $key {*}[lrange [concat $words {{} {}}] 0 1]]
            }
        }
    }

    foreach key [list cell {*}[dict keys $keys] mismatch_corners] {
        if {![dict exists $spec $key]} {
            fail $path "" "missing key $key"
        }
    }
    if {![dict size [dict get $spec corners]]} {
        fail $path "" "no corner is given"
    }
    foreach {low high} {supply_min supply_nominal supply_nominal supply_max temperature_min temperature_max} {
        if {[dict get $spec $low] > [dict get $spec $high]} {
            fail $path "" "$low [dict get $spec $low] is above $high [dict get $spec $high]"
        }
    }
    dict for {name corner} [dict get $spec corners] {
        set line [dict get $corner line]
        if {[dict get $corner vdd] < [dict get $spec supply_min] || [dict get $corner vdd] > [dict get $spec supply_max]} {
            fail $path $line "corner $name at [dict get $corner vdd] V is outside the supply range"
        }
        if {[dict get $corner temp] < [dict get $spec temperature_min] || [dict get $corner temp] > [dict get $spec temperature_max]} {
            fail $path $line "corner $name at [dict get $corner temp] C is outside the temperature range"
        }
    }
    foreach name [dict get $spec mismatch_corners] {
        if {![dict exists $spec corners $name]} {
            fail $path [dict get $spec mismatch_line] "mismatch corner '$name' is not a corner of the specification"
        }
    }
    return $spec
}
