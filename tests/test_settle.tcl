set settle_cases [file join $::harness::root tests cases settle]
set settle_vectors {din ioutp ioutn vlow vcas vbn}

# a fixture deck with some of its .param values and its wrdata column order replaced
proc settle_deck {file parameters {vectors {}}} {
    set deck [read_file [file join $::settle_cases $file]]
    foreach {name value} $parameters {
        if {![regsub "(?n)^(\\.param\\M.*\\m$name=)\\S+" $deck "\\1$value" deck]} {
            error "$file sets no .param $name"
        }
    }
    if {$vectors ne ""} {
        set deck [string map [list $::settle_vectors $vectors] $deck]
    }
    return $deck
}

proc settle_run {name file parameters {vectors {}}} {
    set folder [run_folder settle_$name]
    ngspice $folder [settle_deck $file $parameters $vectors]
    return $folder
}

proc settle_figures {name file parameters {vectors {}}} {
    return [lavik::settle::measure [settle_run $name $file $parameters $vectors] 0.002]
}

proc within_ps {value reference what} {
    if {abs($value - $reference) > 1e-3} {
        error [format "%s is %.6f ns against %.6f ns by hand" $what $value $reference]
    }
}

# ramps of T ns over 252 mV leave the 2 mV band at T x 250 / 252
proc ramp_exit {ramp} {
    return [expr {$ramp * 250.0 / 252}]
}

# band edge

test settle_band_edge {
    set figures [settle_figures bump_inside steps.spice {bump 1.99m}]
    within_ps [dict get $figures up_ns] [ramp_exit 3] "up_ns with a 1.99 mV bump"
    set figures [settle_figures bump_outside steps.spice {bump 2.01m}]
    within_ps [dict get $figures up_ns] [expr {14 - 5.05 - 1.0 * 2 / 2.01}] "up_ns with a 2.01 mV bump"
}

# the later output, by name and not by column

test settle_later_output {
    foreach {name parameters} {ioutp_late {up_p 4n up_n 2n} ioutn_late {up_p 2n up_n 4n}} {
        set figures [settle_figures $name steps.spice $parameters]
        within_ps [dict get $figures up_ns] [ramp_exit 4] "up_ns with $name"
    }
    set reference [settle_figures ioutp_late steps.spice {up_p 4n up_n 2n}]
    set folder [settle_run reordered steps.spice {up_p 4n up_n 2n} {v(ioutn) v(ioutp) vbn din vcas vlow}]
    set header [regexp -all -inline {\S+} [lindex [split [read_file [file join $folder settle_fine.txt]] \n] 0]]
    expect {$header eq {time v(ioutn) v(ioutp) vbn din vcas vlow}} "the reordered file starts with '$header'"
    set figures [lavik::settle::measure $folder 0.002]
    within_ps [dict get $figures up_ns] [ramp_exit 4] "up_ns with the columns reordered"
    dict for {name value} $reference {
        expect {abs([dict get $figures $name] - $value) < 1e-9} "$name is [dict get $figures $name] with the columns reordered, $value without"
    }
}

# edges of each polarity, in both orders

test settle_both_polarities {
    set figures [settle_figures polarity steps.spice {up_p 3n up_n 2n down_p 1.5n down_n 2.5n}]
    within_ps [dict get $figures up_ns] [ramp_exit 3] "up_ns"
    within_ps [dict get $figures down_ns] [ramp_exit 2.5] "down_ns"
    set figures [settle_figures down_first down_first.spice {down_p 2n up_p 3.5n}]
    within_ps [dict get $figures down_ns] [ramp_exit 2] "down_ns with the fall first"
    within_ps [dict get $figures up_ns] [ramp_exit 3.5] "up_ns with the fall first"
    expect {[dict get $figures up_gap_mv] == 0 && [dict get $figures down_gap_mv] == 0} \
        "gaps of [dict get $figures up_gap_mv] and [dict get $figures down_gap_mv] mV with the fall first, where the holds hold their levels"
}

# gaps to the holds and bias steps

test settle_gaps {
    foreach {up down} {0.19 0.21 0.21 0.19} {
        set figures [settle_figures gap_$up steps.spice [list up_gap ${up}m down_gap ${down}m]]
        near [dict get $figures up_gap_mv] $up 1e-6 "up_gap_mv"
        near [dict get $figures down_gap_mv] $down 1e-6 "down_gap_mv"
    }
}

test settle_bias_steps {
    foreach {first second} {3.1m -2.4m -2.4m 3.1m -3.1m 2.4m 2.4m -3.1m} {
        set figures [settle_figures vlow_${first}_$second steps.spice [list vlow_first $first vlow_second $second]]
        near [dict get $figures vlow_step_mv] 3.1 1e-6 "vlow_step_mv with $first then $second"
    }
    near [dict get $figures vcas_step_mv] 1.5 1e-6 "vcas_step_mv after the fall"
    near [dict get $figures vbn_step_mv] 0.8 1e-6 "vbn_step_mv after the rise"
}

# refusals, each on a copy of one good run with one file spoiled

set settle_good [settle_run good steps.spice {}]

proc spoiled_run {name file script} {
    set folder [file join $::harness::root build tests settle_spoiled_$name]
    file delete -force $folder
    file copy $::settle_good $folder
    set path [file join $folder $file]
    set lines [split [string trimright [read_file $path]] \n]
    ::lavik::write_file $path [join [apply [list lines $script] $lines] \n]\n
    return $folder
}

proc before_time {lines end} {
    return [lmap line $lines {
        if {[string is double -strict [lindex $line 0]] && [lindex $line 0] > $end} {
            break
        }
        set line
    }]
}

foreach {name file pattern script} {
    garbled_number settle_fine.txt {*settle_fine.txt line 100: '9.48O00000e-01' is not a number*}
        {lset lines 99 [lreplace [lindex $lines 99] 2 2 9.48O00000e-01]}
    short_row settle_hold_up.txt {*settle_hold_up.txt line 100 holds 6 fields, not 7*}
        {lset lines 99 [lrange [lindex $lines 99] 0 end-1]}
    header_lacks_name settle_hold_down.txt {*settle_hold_down.txt: the header lacks vbn*}
        {lmap line $lines {lrange $line 0 end-1}}
    unknown_name settle_fine.txt {*settle_fine.txt: the header names 'vcasc', not one of*}
        {lset lines 0 [string map {vcas vcasc} [lindex $lines 0]]}
    no_edge settle_fine.txt {*settle_fine.txt: din has 0 rising and 0 falling edges, not 1 and 1*}
        {lmap line $lines {if {[string is double -strict [lindex $line 1]]} {lreplace $line 1 1 0} else {set line}}}
    short_data settle_fine.txt {*settle_fine.txt runs from 0 to 30 ns, and the settled point of the down edge at 40.05 ns*}
        {before_time $lines 30e-9}
    edge_in_hold settle_hold_down.txt {*settle_hold_down.txt: din has a rising edge at 25.05 ns, within 200 ns after the down edge at 5.05 ns}
        {lmap line $lines {if {[string is double -strict [lindex $line 1]]} {lreplace $line 1 1 [expr {1.2 - [lindex $line 1]}]} else {set line}}}
    short_hold settle_hold_up.txt {*settle_hold_up.txt runs from 0 to * ns, and the point 200 ns after the up edge at 205.05 ns*}
        {before_time $lines 200e-9}
} {
    test settle_refuses_$name [string map [list @name $name @file $file @pattern $pattern @script $script] {
        set folder [spoiled_run @name @file {@script}]
        refuses {lavik settle: @pattern} {lavik::settle::measure $folder 0.002}
    }]
}

test settle_refuses_missing_file {
    set folder [spoiled_run missing_file settle_hold_down.txt {set lines}]
    file delete [file join $folder settle_hold_down.txt]
    refuses {lavik settle: *settle_hold_down.txt: no such file} {lavik::settle::measure $folder 0.002}
}

test settle_refuses_no_band {
    refuses {lavik settle: give the band with --spec FILE or --band V*} {lavik::settle::run [list $::settle_good]}
    refuses {lavik settle: give one of --spec and --band*} {
        lavik::settle::run [list --band 0.002 --spec [file join $::harness::root specs dac6.spec] $::settle_good]
    }
}

test settle_refuses_missing_folder {
    set missing [file join $::harness::root build tests settle_missing]
    file delete -force $missing
    refuses "lavik settle: run folder $missing: no such folder" {lavik::settle::run [list --band 0.002 $missing]}
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {lavik::settle::run {--band 0.002}} message]
    array set ::env $saved
    expect {$code == 1 && $message eq "lavik settle: no run folder given, and SIGNOFF_DIR is not set"} \
        "without a folder or SIGNOFF_DIR: '$message'"
}

# band from the specification file

test settle_spec_band {
    near [lavik::settle::spec_band [file join $::harness::root specs dac6.spec]] [expr {0.5 * 252 / 63.0 * 1000 * 1e-6}] 1e-12 \
        "band of dac6.spec in V"
}

# the command as the sign-off tool runs it

test settle_command_line {
    set figures [lavik::settle::measure $::settle_good 0.002]
    set expected [join [lmap name $::lavik::settle::figures {format "%s = %.4f" $name [dict get $figures $name]}] \n]
    set lavik [file join $::harness::root bin lavik]
    set output [exec env SIGNOFF_DIR=$::settle_good $lavik settle --spec [file join $::harness::root specs dac6.spec]]
    expect {$output eq $expected} "the command printed\n$output\nnot\n$expected"
    within_ps [dict get $figures up_ns] [ramp_exit 3] "up_ns of the plain deck"
    refuses {lavik settle: --band 'x' is not a positive number of volts} {exec $lavik settle --band x $::settle_good}
}

# busy: the two steps after a burst, and VLOW's mean over the burst's last two clocks

proc busy_figures {name parameters {vectors {}}} {
    set deck [settle_deck busy.spice $parameters]
    if {$vectors ne ""} {
        set deck [string map [list "din ioutp ioutn vlow" $vectors] $deck]
    }
    set folder [run_folder settle_busy_$name]
    ngspice $folder $deck
    return [lavik::settle::busy_measure $folder 0.002]
}

test settle_busy_figures {
    set figures [busy_figures plain {}]
    within_ps [dict get $figures busy_up_ns] [ramp_exit 3] "busy_up_ns"
    within_ps [dict get $figures busy_down_ns] [ramp_exit 3] "busy_down_ns"
    # 10 ns at 8.5 mV, then a triangle of 8.5 mV on 8.5 mV over 10 ns
    near [dict get $figures vlow_drift_mv] [expr {(10 * 8.5 + 10 * (8.5 + 8.5 / 2)) / 20}] 1e-6 "vlow_drift_mv"
}

test settle_busy_later_output {
    foreach {slow fast vectors} {up_p up_n {din ioutp ioutn vlow} up_n up_p {din ioutn vlow ioutp}} {
        set figures [busy_figures later_$slow [list $slow 4n $fast 2n] $vectors]
        within_ps [dict get $figures busy_up_ns] [ramp_exit 4] "busy_up_ns with $slow the slower"
    }
}

test settle_busy_refuses_short_burst {
    refuses {*din has 0 edges before the steps, fewer than a burst of four*} {busy_figures no_burst {burst 0}}
}

test settle_busy_refuses_missing_file {
    set folder [run_folder settle_busy_missing]
    refuses {*busy.txt: no such file*} {lavik::settle::busy_measure $folder 0.002}
}

test settle_busy_refuses_garbled_number {
    set folder [run_folder settle_busy_garbled]
    ngspice $folder [settle_deck busy.spice {}]
    set path [file join $folder busy.txt]
    set lines [split [string trimright [read_file $path]] \n]
    lset lines 50 [lreplace [lindex $lines 50] 2 2 1.2x]
    ::lavik::write_file $path [join $lines \n]\n
    refuses {*busy.txt line 51: '1.2x' is not a number*} {lavik::settle::busy_measure $folder 0.002}
}
