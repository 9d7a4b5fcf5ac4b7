proc bench_deck {name} {
    set path [file join $::harness::root build netlist $name.spice]
    if {![file exists $path]} {
        error "$path is missing: run make netlists"
    }
    return [read_file $path]
}

proc with_control {deck control} {
    if {![regsub {(?wi)^\.control$.*^\.endc$} $deck ".control\n$control\n.endc" result]} {
        error "the deck has no .control block"
    }
    return $result
}

# process vdd temp
proc corner_point {corner} {
    set corners {
        tt      {tt 1.2 27}
        ss_hot  {ss 1.08 85}
        ss_cold {ss 1.08 -20}
        ff_hot  {ff 1.32 85}
        ff_cold {ff 1.32 -20}
        sf_low  {sf 1.08 27}
        fs_low  {fs 1.08 27}
    }
    if {![dict exists $corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

proc corner_deck {deck corner {mismatch 0}} {
    lassign [corner_point $corner] process vdd temp
    set section mos_$process[expr {$mismatch ? "_mismatch" : ""}]
    if {![regsub {(?i)(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_tt\M} $deck "\\1$section" deck]} {
        error "the deck loads no mos_tt section"
    }
    if {![regsub {(?ni)^\.param\s+vdd\s*=\s*\S+\s*$} $deck ".param vdd=$vdd\n.temp $temp" deck]} {
        error "the deck sets no .param vdd"
    }
    return $deck
}

proc without_control {deck} {
    if {![regsub {(?wi)^\.control$.*^\.endc$} $deck "" result]} {
        error "the deck has no .control block"
    }
    return $result
}

# nominal element current in uA
proc unit_current {corner} {
    set deck [corner_deck [bench_deck unit_tb] $corner]
    return [value [values [ngspice [run_folder unit_current_$corner] $deck]] iunit_ua]
}

# sigma over mean of the element current
proc unit_sigma {corner seeds} {
    if {[llength [lsort -unique $seeds]] < 2 || [llength [lsort -unique $seeds]] != [llength $seeds]} {
        error "unit_sigma needs two different seeds or more, not '$seeds'"
    }
    set circuit [corner_deck [without_control [bench_deck unit_tb]] $corner 1]
    set runs {}
    set chunk [expr {([llength $seeds] + 3) / 4}]
    for {set first 0} {$first < [llength $seeds]} {incr first $chunk} {
        set folder [run_folder unit_sigma_${corner}_$first]
        ::lavik::write_file [file join $folder unit.cir] $circuit
        set lines [list "* unit samples" .control "set num_threads=1"]
        foreach seed [lrange $seeds $first [expr {$first + $chunk - 1}]] {
            lappend lines "setseed $seed" "source unit.cir" "option noopiter" op "let iunit_ua = -i(vout) * 1e6" \
                "echo sample $seed" "print iunit_ua" remcirc
        }
        lappend lines .endc
        ::lavik::write_file [file join $folder deck.sp] [join $lines \n]\n
        lappend runs [list $folder ::unit_collect]
    }
    set ::unit_samples {}
    lavik::spice::run_all ihp-sg13g2 $runs 4

    set currents [lmap seed $seeds {
        if {![dict exists $::unit_samples $seed]} {
            error "sample $seed of unit_sigma at $corner lacks iunit_ua"
        }
        dict get $::unit_samples $seed
    }]
    set mean [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
    set sigma [expr {sqrt([lavik::pelgrom::variance $currents])}]
    if {$sigma == 0} {
        error "the element current does not spread over the seeds at $corner"
    }
    return [expr {$sigma / $mean}]
}

proc unit_collect {folder output} {
    set seed {}
    foreach line [split $output \n] {
        if {[regexp {^sample (\d+)$} $line -> seed]} {
            continue
        }
        if {[regexp {^iunit_ua = (\S+)$} $line -> current]} {
            if {$seed eq "" || ![is_number $current]} {
                error "ngspice in $folder printed '$line' outside a sample or not as a number"
            }
            dict set ::unit_samples $seed $current
        }
    }
}

# bias lines; VBN is the IREF node
proc bias_point {corner} {
    set control "op\nprint v(iref) v(vcas) v(vlow)"
    set deck [corner_deck [with_control [bench_deck unit_tb] $control] $corner]
    set point [values [ngspice [run_folder bias_point_$corner] $deck]]
    return [dict create vbn [value $point v(iref)] vcas [value $point v(vcas)] vlow [value $point v(vlow)]]
}

# 63 elements as one instance
proc lumped_deck {corner bias step} {
    lassign [corner_point $corner] process vdd temp
    set lines [list "* dac6 elements switching together" \
        ".lib cornerMOSlv.lib mos_$process" ".temp $temp" [string trim [bench_deck dac6_unit]] \
        "xunit vdd 0 vbn vcas vlow d ioutp ioutn dac6_unit m=63" \
        "vvdd vdd 0 $vdd" \
        "vvbn vbn 0 [dict get $bias vbn]" \
        "vvcas vcas 0 [dict get $bias vcas]" \
        "vvlow vlow 0 [dict get $bias vlow]" \
        "vd d 0 pwl(0 0 5n 0 5.1n $vdd 25n $vdd 25.1n 0)"]
    foreach output {ioutp ioutn} {
        lappend lines "rload_$output $output vdd 1k" "cload_$output $output vdd 300f"
    }
    lappend lines .control "set num_threads=1" "tran $step 45n 0 $step" \
        "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt v(d) v(ioutp) v(ioutn)" .endc .end
    return [join $lines \n]
}

# string is double accepts nan and inf
proc is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# wrdata rows under their header
proc wave_rows {path names} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set lines [split [string trim [read_file $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "$path starts with '$header', not '$names'"
    }
    set rows [lmap line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set numbers 0
        foreach word $words {
            incr numbers [is_number $word]
        }
        if {[llength $words] != [llength $names] || $numbers != [llength $names]} {
            error "$path holds the row '[string trim $line]', not [llength $names] numbers"
        }
        lmap word $words {expr {double($word)}}
    }]
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

proc value_at {rows column time} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $time && $previous ne ""} {
            lassign [list [lindex $previous 0] [lindex $previous $column]] time0 value0
            lassign [list [lindex $row 0] [lindex $row $column]] time1 value1
            return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
        set previous $row
    }
    error "no row at [expr {$time * 1e9}] ns"
}

# first crossing after a time
proc crossing {rows column level after} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] < $after} {
            continue
        }
        set value [lindex $row $column]
        if {$previous ne "" && ($value - $level) * ([lindex $previous $column] - $level) <= 0
            && $value != [lindex $previous $column]} {
            set fraction [expr {($level - [lindex $previous $column]) / ($value - [lindex $previous $column])}]
            return [expr {[lindex $previous 0] + $fraction * ([lindex $row 0] - [lindex $previous 0])}]
        }
        set previous $row
    }
    error "column $column does not cross $level after [expr {$after * 1e9}] ns"
}

# last return into the band
proc band_entry {rows column settled band start until} {
    set entry {}
    set outside {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start} {
            continue
        }
        if {$time > $until} {
            break
        }
        set offset [expr {[lindex $row $column] - $settled}]
        if {abs($offset) > $band} {
            set outside $row
            set entry {}
        } elseif {$outside ne "" && $entry eq ""} {
            set edge [expr {$band * ([lindex $outside $column] > $settled ? 1 : -1)}]
            set fraction [expr {($settled + $edge - [lindex $outside $column]) / ([lindex $row $column] - [lindex $outside $column])}]
            set entry [expr {[lindex $outside 0] + $fraction * ($time - [lindex $outside 0])}]
        }
    }
    if {$outside ne "" && $entry eq ""} {
        error "column $column is still outside its band at [expr {$until * 1e9}] ns"
    }
    return $entry
}

# the step is held at 5 ps; at ss_hot a 1.25 ps step moves up_ns by 1.2 ps and down_ns by 0.8 ps
proc lumped_settle {corner {step 5e-12}} {
    set vdd [lindex [corner_point $corner] 1]
    set bias [bias_point $corner]
    set folder [run_folder lumped_settle_$corner]
    ngspice $folder [lumped_deck $corner $bias $step]
    set rows [wave_rows [file join $folder waves.txt] {time v(d) v(ioutp) v(ioutn)}]

    set result [dict merge $bias [dict create step_ps [expr {$step * 1e12}]]]
    foreach edge {up down} start {5e-9 25e-9} until {25e-9 45e-9} {
        set middle [crossing $rows 1 [expr {$vdd / 2}] $start]
        set last {}
        foreach column {2 3} output {ioutp ioutn} {
            set settled [value_at $rows $column [expr {$middle + 15e-9}]]
            dict set result ${output}_$edge $settled
            set entry [band_entry $rows $column $settled 0.002 $middle $until]
            if {$entry ne "" && ($last eq "" || $entry > $last)} {
                set last $entry
            }
        }
        if {$last eq ""} {
            error "neither output leaves its 2 mV band after the $edge edge at $corner"
        }
        dict set result ${edge}_ns [expr {($last - $middle) * 1e9}]
    }
    return $result
}

proc dac6_spec {} {
    set spec [lavik::spec::load [file join $::harness::root specs dac6.spec]]
    dict for {name corner} [dict get $spec corners] {
        dict set spec corners $name name $name
    }
    return $spec
}

# the record's sizes as a design, series sources at their whole length
proc record_design {record} {
    set design {}
    dict for {kind sizes} [dict get $record device] {
        dict set design $kind [dict create w [dict get $sizes w] l [expr {[dict get $sizes l] * [dict get $sizes series]}] \
            ng [dict get $sizes ng] series [dict get $sizes series]]
    }
    return $design
}

# the project with a fault patch applied, generated and netlisted in build/tests/fault_copy
proc faulted_copy {patch} {
    set copy [file join $::harness::root build tests fault_copy]
    file delete -force $copy
    file mkdir $copy
    foreach part {bin lib designs specs} {
        file copy [file join $::harness::root $part] $copy
    }
    if {[catch {exec patch -p1 -d $copy -i [file join $::harness::root $patch]} message]} {
        error "$patch does not apply: $message"
    }
    exec [file join $copy bin lavik] generate dac6 2>@1
    exec [file join $copy bin lavik] netlist dac6 2>@1
    return $copy
}
