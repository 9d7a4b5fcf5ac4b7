namespace eval ::dynamic_waves {
    variable pi [expr {acos(-1)}]
    variable common 1.074

    # tones are {bin volts radians} of ioutp - ioutn; glitch knots are {ns from the edge, ioutp, ioutn}
    variable defaults {
        period 1e-08
        samples 64
        cycles 5
        start 2.9e-08
        glitch_edge 2e-08
        offset 3e-3
        tones {{5 0.2 0.3} {15 0.4e-3 1.1} {2 0.1e-3 2.0}}
        order {ioutp ioutn}
        glitch {
            {-20 1.076 1.072} {-0.1 1.076 1.072} {0.1 1.072 1.076}
            {2 1.072 1.076} {3 1.072 1.078} {4 1.072 1.076} {12 1.072 1.076}
        }
    }
}

# one wrdata file, the outputs in the given column order and as named there, bare or as v(NAME)
proc ::dynamic_waves::write_wave {path order rows} {
    set lines [list [join [concat time $order] "    "]]
    foreach row $rows {
        set values [dict create time [lindex $row 0] ioutp [lindex $row 1] ioutn [lindex $row 2]]
        set columns [concat time [string map {v( "" ) ""} $order]]
        lappend lines [join [lmap name $columns {format %.17g [dict get $values $name]}] "    "]
    }
    ::lavik::write_file $path [join $lines \n]\n
}

# the sum of the tones at each sample instant, and the common level between them
proc ::dynamic_waves::sine_rows {case} {
    variable pi
    variable common
    set period [dict get $case period]
    set start [dict get $case start]
    set count [dict get $case samples]
    set rows [list [list 0.0 $common $common]]
    for {set k 0} {$k < $count} {incr k} {
        set vd [dict get $case offset]
        foreach tone [dict get $case tones] {
            lassign $tone bin amplitude phase
            set vd [expr {$vd + $amplitude * sin(2 * $pi * $bin * $k / $count + $phase)}]
        }
        set instant [expr {$start + $k * $period}]
        lappend rows [list $instant [expr {$common + $vd / 2}] [expr {$common - $vd / 2}]]
        lappend rows [list [expr {$instant + $period / 2}] $common $common]
    }
    return $rows
}

proc ::dynamic_waves::glitch_rows {case} {
    set edge [dict get $case glitch_edge]
    return [lmap knot [dict get $case glitch] {
        lassign $knot offset ioutp ioutn
        list [expr {$edge + $offset * 1e-9}] $ioutp $ioutn
    }]
}

# a run folder as the dynamic bench leaves it; options override the defaults above
proc ::dynamic_waves::folder {name args} {
    variable defaults
    set case [dict merge $defaults $args]
    set folder [file join $::harness::root build tests dynamic_$name]
    file delete -force $folder
    file mkdir $folder

    set order [dict get $case order]
    write_wave [file join $folder dynamic.txt] $order [sine_rows $case]
    write_wave [file join $folder glitch.txt] $order [glitch_rows $case]
    set lines [lmap name {period samples cycles start glitch_edge} {list $name [dict get $case $name]}]
    ::lavik::write_file [file join $folder dynamic_setup.txt] [join $lines \n]\n
    return $folder
}
