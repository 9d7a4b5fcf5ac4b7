namespace eval ::lavik::tables {
    variable kit ihp-sg13g2
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable corners {tt ss ff sf fs}
    variable temperatures {-20 27 85}

    variable width 2
    variable lengths {0.13 0.15 0.18 0.2 0.25 0.35 0.5 0.75 1 1.5 2 3 4 6 8 10}
    variable gate_step 0.01
    variable gate_top 1.32
    variable drains {
        0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4
        0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.32
    }
    variable bulks {0 0.3 0.5 0.8 1.1}

    variable columns {
        vsb[V] vds[V] vgs[V] idw[uA/um] gmid[1/V] gmbid[1/V] gdsid[1/V]
        vdsat[V] vth[V] cggw[fF/um] cgdw[fF/um] cddw[fF/um]
    }

    # each column from the device's operating point, w in um
    variable formulas {
        idw   {ids * 1e6 / w}
        gmid  {gm / ids}
        gmbid {gmb / ids}
        gdsid {gds / ids}
        vdsat {vdss}
        vth   {vth}
        cggw  {(cgg + cgsol + cgdol) * 1e15 / w}
        cgdw  {(cgd + cgdol) * 1e15 / w}
        cddw  {(cdd + cgdol + cjd) * 1e15 / w}
    }

    variable location {}
    variable loaded
    array set loaded {}
}

proc ::lavik::tables::folder {} {
    variable location
    if {$location ne ""} {
        return $location
    }
    return [file join $::lavik::root build tables]
}

proc ::lavik::tables::path {device corner temp length} {
    return [file join [folder] $device ${corner}_${temp}C l$length.txt]
}

proc ::lavik::tables::check_corner {corner temp} {
    variable corners
    variable temperatures
    if {$corner ni $corners} {
        error "unknown corner '$corner'; the tables hold [join $corners {, }]"
    }
    if {$temp ni $temperatures} {
        error "no tables at $temp C; they are made at [join $temperatures {, }] C"
    }
}

# the device must be a subcircuit of the kit's low-voltage models
proc ::lavik::tables::check_device {device} {
    variable kit
    variable devices
    set models [file join [::lavik::spice::models $kit] models sg13g2_moslv_mod.lib]
    set channel [open $models]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+[regsub -all {\W} $device {\\&}]\\s" $text]} {
        error "device '$device' is not in the kit's low-voltage MOS models"
    }
    if {$device ni $devices} {
        error "device '$device' is not characterised; lavik characterises [join $devices {, }]"
    }
}

proc ::lavik::tables::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc ::lavik::tables::names {} {
    variable columns
    return [lmap column $columns {lindex [split $column {[}] 0}]
}

# decks

proc ::lavik::tables::deck {device corner temp} {
    variable width
    variable lengths
    variable gate_step
    variable gate_top
    variable drains
    variable bulks
    variable formulas

    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set inner n$device
    set lines [list "* $device at mos_$corner, $temp C" \
        ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" \
        "vg g 0 0" "vd d 0 0" "vb b 0 0"]
    foreach length $lengths index [range [llength $lengths]] {
        lappend lines "x$index d g 0 b $device w=${width}u l=${length}u ng=1"
    }

    lappend lines .control "set wr_singlescale" "set num_threads=1" "option numdgt=5"
    set saved {}
    set derived {}
    set lets {}
    foreach index [range [llength $lengths]] {
        # string map takes the first key that matches, so longer names come first
        set map [list w $width]
        foreach output {cgsol cgdol vdss cgg cgd cdd cjd ids gmb gds vth gm} {
            lappend saved "@n.x$index.$inner\[$output\]"
            lappend map $output "@n.x$index.$inner\[$output\]"
        }
        dict for {name formula} $formulas {
            lappend lets "let ${name}_$index = [string map $map $formula]"
            lappend derived ${name}_$index
        }
    }
    lappend lines "save [join $saved]"
    foreach bulk $bulks bulk_index [range [llength $bulks]] {
        lappend lines "alter vb dc = [expr {-$sign * $bulk}]"
        foreach drain $drains drain_index [range [llength $drains]] {
            lappend lines "alter vd dc = [expr {$sign * $drain}]" \
                "dc vg 0 [expr {$sign * $gate_top}] [expr {$sign * $gate_step}]" \
                {*}$lets "wrdata sweep_${bulk_index}_$drain_index [join $derived]" "destroy all"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# sweeps to tables, one file a length
proc ::lavik::tables::write_tables {device corner temp folder} {
    variable width
    variable lengths
    variable bulks
    variable drains
    variable formulas
    variable columns
    variable gate_step
    variable gate_top

    set count [dict size $formulas]
    set points [expr {int(round($gate_top / $gate_step)) + 1}]
    set expected [expr {1 + [llength $lengths] * $count}]
    foreach bulk $bulks bulk_index [range [llength $bulks]] {
        foreach drain $drains drain_index [range [llength $drains]] {
            set sweep [file join $folder sweep_${bulk_index}_$drain_index]
            if {![file readable $sweep]} {
                error "sweep $sweep is missing"
            }
            set channel [open $sweep]
            set rows [split [string trim [read $channel]] \n]
            close $channel
            if {[llength $rows] != $points} {
                error "sweep $sweep has [llength $rows] points, not $points"
            }
            foreach row $rows point [range $points] {
                if {[llength $row] != $expected} {
                    error "sweep $sweep: a row has [llength $row] values, not $expected"
                }
                set prefix [format "%g %g %.2f" $bulk $drain [expr {$point * $gate_step}]]
                set first 1
                foreach length $lengths {
                    set last [expr {$first + $count - 1}]
                    if {!([lindex $row $first] > 0)} {
                        error "$device at l $length, vsb $bulk, vds $drain, point $point: ID/W [lindex $row $first] is not positive"
                    }
                    lappend lines($length) "$prefix [lrange $row $first $last]"
                    set first [expr {$last + 1}]
                }
            }
        }
    }
    set note "# $device, mos_$corner, $temp C, w $width um, ng 1; written by lavik characterise"
    if {$device eq "sg13_lv_pmos"} {
        append note "; voltages and currents are magnitudes"
    }
    foreach length $lengths {
        ::lavik::write_file [path $device $corner $temp $length] \
            "$note\n# l $length um\n[join $columns]\n[join $lines($length) \n]\n"
    }
}

# reading

# data lines of a text table after its comments and its header, each with its line number
proc ::lavik::tables::records {path what columns} {
    if {![file readable $path]} {
        error "$what $path is missing; run lavik characterise"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set header {}
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {$header ne [join $columns]} {
                error "$what $path: header '$header' does not name the columns [join $columns]"
            }
            continue
        }
        lappend records $number $line
    }
    if {$header eq ""} {
        error "$what $path has no header"
    }
    if {![llength $records]} {
        error "$what $path has no rows"
    }
    return $records
}

proc ::lavik::tables::load {device corner temp length} {
    variable loaded
    variable columns
    set path [path $device $corner $temp $length]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }

    set count [llength $columns]
    set rows [dict create]
    foreach {line_number line} [records $path table $columns] {
        # the sum fails on any field that is not a number
        if {[catch {llength $line} length] || $length != $count || [catch {::tcl::mathop::+ {*}$line}]} {
            error "table $path line $line_number: not $count numbers: '[string range $line 0 80]'"
        }
        set values [lassign $line bulk drain]
        dict lappend rows [list [format %g $bulk] [format %g $drain]] $values
    }

    set bulks [lsort -real -unique [lmap key [dict keys $rows] {lindex $key 0}]]
    set drains [lsort -real -unique [lmap key [dict keys $rows] {lindex $key 1}]]
    set table [dict create path $path bulks $bulks drains $drains curves {}]
    foreach bulk $bulks {
        foreach drain $drains {
            set key [list $bulk $drain]
            if {![dict exists $rows $key]} {
                error "table $path has no curve at vsb $bulk, vds $drain"
            }
            dict set table curves $key [columns_of $path $key [dict get $rows $key]]
        }
    }
    set loaded($path) $table
    return $table
}

# one curve as a dict of columns, gate voltage rising
proc ::lavik::tables::columns_of {path key rows} {
    set names [lrange [names] 2 end]
    set rows [lsort -real -index 0 $rows]
    set curve [dict create]
    foreach name $names {
        dict set curve $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            dict lappend curve $name $value
        }
    }
    set gates [dict get $curve vgs]
    if {[llength [lsort -unique -real $gates]] != [llength $gates] || [llength $gates] < 2} {
        error "table $path: the curve at vsb [lindex $key 0], vds [lindex $key 1] has repeated or too few gate voltages"
    }
    return $curve
}

proc ::lavik::tables::forget {} {
    variable loaded
    array unset loaded
}

# lookup

# Lagrange weights on up to four neighbours; a point outside the axis is an error
proc ::lavik::tables::weights {axis value what {logarithmic 0}} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    set slack [expr {1e-9 * max(abs($low), abs($high), 1e-3)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error "$what $value is outside the tables ($low to $high)"
    }
    set count [llength $axis]
    foreach point $axis index [range $count] {
        if {abs($point - $value) <= $slack} {
            return [list $index 1.0]
        }
    }
    set index [lsearch -real -sorted -bisect $axis $value]
    set first [expr {max(0, min($index - 1, $count - 4))}]
    set last [expr {min($count - 1, $first + 3)}]
    set x [expr {$logarithmic ? log($value) : double($value)}]
    set result {}
    for {set j $first} {$j <= $last} {incr j} {
        set weight 1.0
        set xj [expr {$logarithmic ? log([lindex $axis $j]) : double([lindex $axis $j])}]
        for {set k $first} {$k <= $last} {incr k} {
            if {$k != $j} {
                set xk [expr {$logarithmic ? log([lindex $axis $k]) : double([lindex $axis $k])}]
                set weight [expr {$weight * ($x - $xk) / ($xj - $xk)}]
            }
        }
        lappend result $j $weight
    }
    return $result
}

# idw and gdsid are mixed as logarithms
proc ::lavik::tables::mix {parts} {
    set sums [dict create]
    foreach {point weight} $parts {
        dict for {name value} $point {
            if {$name in {idw gdsid}} {
                set value [expr {log($value)}]
            }
            if {[dict exists $sums $name]} {
                dict set sums $name [expr {[dict get $sums $name] + $weight * $value}]
            } else {
                dict set sums $name [expr {$weight * $value}]
            }
        }
    }
    dict for {name value} $sums {
        if {$name in {idw gdsid}} {
            dict set sums $name [expr {exp($value)}]
        }
    }
    return $sums
}

# every column at one gate voltage of one curve, linear between the 10 mV points
proc ::lavik::tables::on_curve {curve gate} {
    set gates [dict get $curve vgs]
    set low [lindex $gates 0]
    set high [lindex $gates end]
    if {$gate < $low - 1e-9 || $gate > $high + 1e-9} {
        error "vgs $gate is outside the tables ($low to $high)"
    }
    set index [lsearch -real -sorted -bisect $gates $gate]
    set index [expr {max(0, min($index, [llength $gates] - 2))}]
    set weight [expr {($gate - [lindex $gates $index]) / double([lindex $gates $index+1] - [lindex $gates $index])}]
    set parts {}
    foreach side [list $index [expr {$index + 1}]] part [list [expr {1 - $weight}] $weight] {
        set point [dict create]
        dict for {name values} $curve {
            dict set point $name [lindex $values $side]
        }
        lappend parts $point $part
    }
    set result [mix $parts]
    dict set result vgs $gate
    return $result
}

# gate voltage of a curve at a given gm/ID, on the branch above the peak of gm/ID
proc ::lavik::tables::gate_at_gmid {curve target} {
    set gates [dict get $curve vgs]
    set ratios [dict get $curve gmid]
    set peak 0
    foreach ratio $ratios index [range [llength $ratios]] {
        if {$ratio > [lindex $ratios $peak]} {
            set peak $index
        }
    }
    if {$target > [lindex $ratios $peak]} {
        error "gm/ID $target is outside the tables (at most [format %.4g [lindex $ratios $peak]] here)"
    }
    for {set index $peak} {$index < [llength $ratios] - 1} {incr index} {
        set high [lindex $ratios $index]
        set low [lindex $ratios $index+1]
        if {$target <= $high && $target >= $low} {
            set weight [expr {$high == $low ? 0.0 : ($high - $target) / double($high - $low)}]
            return [expr {[lindex $gates $index] + $weight * ([lindex $gates $index+1] - [lindex $gates $index])}]
        }
    }
    error "gm/ID $target is outside the tables (at least [format %.4g [lindex $ratios end]] here)"
}

proc ::lavik::tables::gate_at_density {curve target} {
    set gates [dict get $curve vgs]
    set densities [dict get $curve idw]
    if {$target < [lindex $densities 0] || $target > [lindex $densities end]} {
        error "ID/W $target uA/um is outside the tables ([format %.4g [lindex $densities 0]] to [format %.4g [lindex $densities end]] here)"
    }
    for {set index 0} {$index < [llength $densities] - 1} {incr index} {
        set low [lindex $densities $index]
        set high [lindex $densities $index+1]
        if {$target >= $low && $target <= $high} {
            set weight [expr {$high == $low ? 0.0 : log($target / double($low)) / log($high / double($low))}]
            return [expr {[lindex $gates $index] + $weight * ([lindex $gates $index+1] - [lindex $gates $index])}]
        }
    }
    error "ID/W $target uA/um is not reached on a rising part of the curve"
}

# lookup DEVICE CORNER TEMP -l UM -vds V -vsb V and one of -vgs V, -gmid 1/V, -idw uA/um
proc ::lavik::tables::lookup {device corner temp args} {
    variable lengths
    variable bulks
    variable drains
    check_device $device
    check_corner $corner $temp
    if {[llength $args] % 2} {
        error "lookup options come in pairs, not '$args'"
    }
    set query [dict create]
    foreach {option value} $args {
        if {$option ni {-l -vds -vsb -vgs -gmid -idw}} {
            error "unknown lookup option '$option'"
        }
        dict set query [string range $option 1 end] $value
    }
    foreach name {l vds vsb} {
        if {![dict exists $query $name]} {
            error "lookup needs -$name"
        }
    }
    set index [lmap name {vgs gmid idw} {expr {[dict exists $query $name] ? $name : [continue]}}]
    if {[llength $index] != 1} {
        error "lookup needs exactly one of -vgs, -gmid and -idw"
    }
    set target [dict get $query $index]
    if {![string is double -strict $target]} {
        error "$index '$target' is not a number"
    }

    set by_length [weights $lengths [dict get $query l] l 1]
    set by_bulk [weights $bulks [dict get $query vsb] vsb]
    set by_drain [weights $drains [dict get $query vds] vds]
    set parts {}
    foreach {length_index length_weight} $by_length {
        set table [load $device $corner $temp [lindex $lengths $length_index]]
        foreach {bulk_index bulk_weight} $by_bulk {
            foreach {drain_index drain_weight} $by_drain {
                set key [list [format %g [lindex $bulks $bulk_index]] [format %g [lindex $drains $drain_index]]]
                if {![dict exists $table curves $key]} {
                    error "table [dict get $table path] has no curve at vsb [lindex $key 0], vds [lindex $key 1]"
                }
                set curve [dict get $table curves $key]
                switch -- $index {
                    vgs {set gate $target}
                    gmid {set gate [gate_at_gmid $curve $target]}
                    idw {set gate [gate_at_density $curve $target]}
                }
                lappend parts [on_curve $curve $gate] [expr {$length_weight * $bulk_weight * $drain_weight}]
            }
        }
    }
    set point [mix $parts]
    dict set point $index $target
    return $point
}

# characterise

proc ::lavik::tables::build {kit jobs corners temperatures devices} {
    set runs {}
    foreach device $devices {
        check_device $device
        foreach corner $corners {
            foreach temp $temperatures {
                check_corner $corner $temp
                set run [file join $::lavik::root build characterise tables $device ${corner}_${temp}C]
                ::lavik::spice::folder $kit $run
                ::lavik::write_file [file join $run deck.sp] [deck $device $corner $temp]
                lappend runs [list $run [list ::lavik::tables::finish $device $corner $temp]]
            }
        }
    }
    variable finished 0
    variable total [llength $runs]
    ::lavik::spice::run_all $kit $runs $jobs
}

proc ::lavik::tables::finish {device corner temp folder output} {
    variable finished
    variable total
    write_tables $device $corner $temp $folder
    file delete {*}[glob -nocomplain -directory $folder sweep_*]
    puts "characterise: tables of $device at $corner, $temp C ([incr finished] of $total)"
    flush stdout
}
