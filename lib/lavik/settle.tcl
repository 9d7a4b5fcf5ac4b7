namespace eval ::lavik::settle {
    variable usage {usage: lavik settle [--busy] [--spec FILE | --band V] [FOLDER]}
    variable vectors {din ioutp ioutn vlow vcas vbn}
    variable outputs {ioutp ioutn}
    variable biases {vlow vcas vbn}
    variable settled_after 15e-9
    variable hold_after 200e-9
    variable figures {up_ns down_ns up_gap_mv down_gap_mv vlow_step_mv vcas_step_mv vbn_step_mv}
    variable busy_vectors {din ioutp ioutn vlow}
    variable busy_figures {busy_up_ns busy_down_ns vlow_drift_mv}
}

proc ::lavik::settle::fail {message} {
    return -code error -errorcode {LAVIK SETTLE} "lavik settle: $message"
}

proc ::lavik::settle::ns {time} {
    return [format %.6g [expr {$time * 1e9}]]
}

# string is double also takes nan, inf and hexadecimal
proc ::lavik::settle::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# wrdata output with wr_singlescale and wr_vecnames; columns are found by name
proc ::lavik::settle::read_wave {path {vectors {}}} {
    if {$vectors eq ""} {
        set vectors $::lavik::settle::vectors
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such file"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        fail "$path: the header starts with '[lindex $header 0]', not 'time'"
    }
    set columns [dict create time 0]
    foreach word [lrange $header 1 end] {
        set name [string tolower $word]
        regexp {^v\((\w+)\)$} $name -> name
        if {$name ni $vectors} {
            fail "$path: the header names '$word', not one of [join $vectors {, }]"
        }
        if {[dict exists $columns $name]} {
            fail "$path: the header names $name twice"
        }
        dict set columns $name [dict size $columns]
    }
    foreach name $vectors {
        if {![dict exists $columns $name]} {
            fail "$path: the header lacks $name"
        }
    }

    set rows {}
    set line 1
    foreach text [lrange $lines 1 end] {
        incr line
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != [llength $header]} {
            fail "$path line $line holds [llength $words] fields, not [llength $header]"
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path line $line: '$word' is not a number"
            }
        }
        set row [lmap word $words {expr {double($word)}}]
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            fail "$path line $line: time [lindex $row 0] s does not increase"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] rows of data, fewer than two"
    }
    return [dict create path $path columns $columns rows $rows]
}

# linear between the rows around the time
proc ::lavik::settle::value_at {wave name time what} {
    set rows [dict get $wave rows]
    set column [dict get $wave columns $name]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first || $time > $last} {
        fail "[dict get $wave path] runs from [ns $first] to [ns $last] ns, and $what at [ns $time] ns lies outside"
    }

    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time0 [lindex $rows $low 0]
    set time1 [lindex $rows $high 0]
    set value0 [lindex $rows $low $column]
    set value1 [lindex $rows $high $column]
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
}

# 50 % crossings of din, as {time rising|falling} pairs in time order
proc ::lavik::settle::crossings {wave} {
    set column [dict get $wave columns din]
    set rows [dict get $wave rows]
    set values [lmap row $rows {lindex $row $column}]
    set level [expr {([tcl::mathfunc::min {*}$values] + [tcl::mathfunc::max {*}$values]) / 2}]

    set found {}
    set side 0
    set before -1
    set index -1
    foreach row $rows {
        incr index
        set offset [expr {[lindex $row $column] - $level}]
        if {$offset == 0} {
            continue
        }
        set now [expr {$offset > 0 ? 1 : -1}]
        if {$side && $now != $side} {
            if {$index == $before + 1} {
                set old [lindex $rows $before]
                set fraction [expr {($level - [lindex $old $column]) / ([lindex $row $column] - [lindex $old $column])}]
                set time [expr {[lindex $old 0] + $fraction * ([lindex $row 0] - [lindex $old 0])}]
            } else {
                set time [lindex $rows $before+1 0]
            }
            lappend found [list $time [expr {$now > 0 ? "rising" : "falling"}]]
        }
        set side $now
        set before $index
    }
    return $found
}

# times of the up and down edges; rising and falling are the counts the file must hold
proc ::lavik::settle::edges {wave rising falling} {
    set times [dict create rising {} falling {}]
    foreach crossing [crossings $wave] {
        lassign $crossing time polarity
        dict lappend times $polarity $time
    }
    set counts [list [llength [dict get $times rising]] [llength [dict get $times falling]]]
    if {$counts ne [list $rising $falling]} {
        fail "[dict get $wave path]: din has [lindex $counts 0] rising and [lindex $counts 1] falling edges,\
            not $rising and $falling"
    }
    return [dict create up [lindex [dict get $times rising] 0] down [lindex [dict get $times falling] 0]]
}

# last return into settled +- band between the edge and the settled point, or {} when never out
proc ::lavik::settle::band_exit {wave name edge settled band} {
    variable settled_after
    set column [dict get $wave columns $name]
    set end [expr {$edge + $settled_after}]
    set points [list [list $edge [value_at $wave $name $edge "the edge"]]]
    foreach row [dict get $wave rows] {
        set time [lindex $row 0]
        if {$time > $edge && $time < $end} {
            lappend points [list $time [lindex $row $column]]
        }
    }
    lappend points [list $end $settled]

    set exit {}
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous time0 value0
        lassign $point time1 value1
        set offset0 [expr {$value0 - $settled}]
        set offset1 [expr {$value1 - $settled}]
        if {abs($offset0) > $band && abs($offset1) <= $band} {
            set boundary [expr {$offset0 > 0 ? $band : -$band}]
            set exit [expr {$time0 + ($time1 - $time0) * ($boundary - $offset0) / ($offset1 - $offset0)}]
        }
        set previous $point
    }
    return $exit
}

# largest |v - v(start)| from start to end
proc ::lavik::settle::step {wave name start end} {
    set column [dict get $wave columns $name]
    set reference [value_at $wave $name $start "the edge"]
    set largest [expr {abs([value_at $wave $name $end "the window's end"] - $reference)}]
    foreach row [dict get $wave rows] {
        set time [lindex $row 0]
        if {$time > $start && $time < $end} {
            set largest [expr {max($largest, abs([lindex $row $column] - $reference))}]
        }
    }
    return $largest
}

# ns from the edge to the later of the two outputs' last return into its band, and each output's
# settled value
proc ::lavik::settle::settling {wave direction edge band} {
    variable outputs
    variable settled_after
    set last {}
    set values {}
    foreach output $outputs {
        set value [value_at $wave $output [expr {$edge + $settled_after}] "the settled point of the $direction edge"]
        dict set values $output $value
        set exit [band_exit $wave $output $edge $value $band]
        if {$exit ne "" && ($last eq "" || $exit > $last)} {
            set last $exit
        }
    }
    return [list [expr {$last eq "" ? 0.0 : ($last - $edge) * 1e9}] $values]
}

# half an LSB across the load
proc ::lavik::settle::spec_band {path} {
    if {[catch {::lavik::spec::load $path} spec]} {
        fail $spec
    }
    set elements [expr {2 ** [dict get $spec resolution] - 1}]
    return [expr {0.5 * [dict get $spec full_scale_current] * 1e-6 / $elements * [dict get $spec load_resistance]}]
}

# the fine file must hold one rising and one falling edge, in either order; the hold of the rise holds the
# rise alone, the hold of the fall both edges, and no edge may come in the 200 ns after the held one
proc ::lavik::settle::measure {folder band} {
    variable outputs
    variable biases
    variable hold_after
    set fine [read_wave [file join $folder settle_fine.txt]]
    set hold_up [read_wave [file join $folder settle_hold_up.txt]]
    set hold_down [read_wave [file join $folder settle_hold_down.txt]]
    set edges [edges $fine 1 1]

    set figures {}
    set settled {}
    dict for {direction edge} $edges {
        lassign [settling $fine $direction $edge $band] time values
        dict set settled $direction $values
        dict set figures ${direction}_ns $time
    }

    foreach direction {up down} wave [list $hold_up $hold_down] falling {0 1} {
        set edge [dict get [edges $wave 1 $falling] $direction]
        foreach crossing [crossings $wave] {
            lassign $crossing time polarity
            if {$time > $edge && $time <= $edge + $hold_after} {
                fail "[dict get $wave path]: din has a $polarity edge at [ns $time] ns, within 200 ns after the $direction edge\
                    at [ns $edge] ns"
            }
        }
        set gap 0.0
        foreach output $outputs {
            set value [value_at $wave $output [expr {$edge + $hold_after}] "the point 200 ns after the $direction edge"]
            set gap [expr {max($gap, abs($value - [dict get $settled $direction $output]))}]
        }
        dict set figures ${direction}_gap_mv [expr {$gap * 1e3}]
    }

    set starts [lsort -real [dict values $edges]]
    set ends [list [lindex $starts 1] [lindex [dict get $fine rows] end 0]]
    foreach bias $biases {
        set largest 0.0
        foreach start $starts end $ends {
            set largest [expr {max($largest, [step $fine $bias $start $end])}]
        }
        dict set figures ${bias}_step_mv [expr {$largest * 1e3}]
    }
    return $figures
}

# the burst toggles din on every clock, then one rising and one falling edge are the steps; the
# drift is the mean of VLOW over the burst's last two clocks less VLOW before the burst
proc ::lavik::settle::busy_measure {folder band} {
    variable busy_vectors
    set wave [read_wave [file join $folder busy.txt] $busy_vectors]
    set crossings [crossings $wave]
    set burst [lrange $crossings 0 end-2]
    if {[llength $burst] < 4} {
        fail "[dict get $wave path]: din has [llength $burst] edges before the steps, fewer than a burst of four"
    }
    lassign [lindex $crossings end-1] up rising
    lassign [lindex $crossings end] down falling
    if {$rising ne "rising" || $falling ne "falling"} {
        fail "[dict get $wave path]: the last two edges of din are $rising and $falling, not rising and falling"
    }

    set figures {}
    foreach direction {up down} edge [list $up $down] {
        dict set figures busy_${direction}_ns [lindex [settling $wave $direction $edge $band] 0]
    }

    set quiet_end [lindex $burst 0 0]
    set first [lindex [dict get $wave rows] 0 0]
    if {$first >= $quiet_end} {
        fail "[dict get $wave path] starts at the burst's first edge, with no quiet VLOW before it"
    }
    set quiet [value_at $wave vlow $first "the quiet point"]
    set mean [mean $wave vlow [lindex $burst end-2 0] [lindex $burst end 0]]
    dict set figures vlow_drift_mv [expr {($mean - $quiet) * 1e3}]
    return $figures
}

# time average from start to end, by the trapezoid rule on the rows and both ends
proc ::lavik::settle::mean {wave name start end} {
    set column [dict get $wave columns $name]
    set points [list [list $start [value_at $wave $name $start "the window's start"]]]
    foreach row [dict get $wave rows] {
        set time [lindex $row 0]
        if {$time > $start && $time < $end} {
            lappend points [list $time [lindex $row $column]]
        }
    }
    lappend points [list $end [value_at $wave $name $end "the window's end"]]
    set area 0.0
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous time0 value0
        lassign $point time1 value1
        set area [expr {$area + 0.5 * ($value0 + $value1) * ($time1 - $time0)}]
    }
    return [expr {$area / ($end - $start)}]
}

proc ::lavik::settle::run {arguments} {
    variable usage
    variable figures
    set source {}
    set folder {}
    set busy 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --busy {
                set busy 1
            }
            --spec - --band {
                if {$source ne ""} {
                    fail "give one of --spec and --band, once\n$usage"
                }
                if {![llength $arguments]} {
                    fail "$word takes a value\n$usage"
                }
                set arguments [lassign $arguments value]
                set source [list $word $value]
            }
            default {
                if {[string match -* $word] || $folder ne ""} {
                    fail "'$word' is not an option or the run folder\n$usage"
                }
                set folder $word
            }
        }
    }
    if {$source eq ""} {
        fail "give the band with --spec FILE or --band V\n$usage"
    }
    if {$folder eq "" && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    if {$folder eq ""} {
        fail "no run folder given, and SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $folder]} {
        fail "run folder $folder: no such folder"
    }

    lassign $source option value
    if {$option eq "--spec"} {
        set band [spec_band $value]
    } elseif {![is_number $value] || $value <= 0} {
        fail "--band '$value' is not a positive number of volts"
    } else {
        set band [expr {double($value)}]
    }

    if {$busy} {
        set measured [busy_measure $folder $band]
        set figures $::lavik::settle::busy_figures
    } else {
        set measured [measure $folder $band]
    }
    foreach name $figures {
        puts [format "%s = %.4f" $name [dict get $measured $name]]
    }
}
