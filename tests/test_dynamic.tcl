source [file join $::harness::root tests cases dynamic waves.tcl]

# the script as the sign-off tool runs it, from the project root
proc dynamic_command {arguments} {
    set log [file join $::harness::root build tests dynamic_command]
    file mkdir $log
    set output [file join $log stdout.txt]
    set errors [file join $log stderr.txt]
    set here [pwd]
    cd $::harness::root
    set code [catch {exec python3 lib/lavik/dynamic.py {*}$arguments > $output 2> $errors} message]
    cd $here
    if {$code && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "python3 did not run: $message"
    }
    return [list $code [read_file $output] [read_file $errors]]
}

# a failure must leave one line on stderr and nothing on stdout
proc dynamic_figures {args} {
    lassign [dynamic_command $args] code output errors
    if {$code} {
        if {$output ne ""} {
            error "failed and still printed '$output'"
        }
        set errors [string trimright $errors \n]
        if {[llength [split $errors \n]] != 1} {
            error "failed with [llength [split $errors \n]] lines on stderr: $errors"
        }
        error $errors
    }
    if {$errors ne ""} {
        error "passed with '$errors' on stderr"
    }
    if {![regexp {^sfdr_db = (-?[0-9]+\.[0-9]{4})\nglitch_fvs = ([0-9]+\.[0-9]{2})\n$} $output -> sfdr glitch]} {
        error "printed '$output', not the two figure lines"
    }
    return [dict create sfdr_db $sfdr glitch_fvs $glitch]
}

proc with_signoff_dir {folder body} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set code [catch {uplevel 1 $body} result]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return -code $code $result
}

proc within_db {value reference what} {
    if {abs($value - $reference) > 0.1} {
        error [format "%s is %.4f dB against %.4f dB by hand" $what $value $reference]
    }
}

# sfdr of a planted spur

foreach {name tones} {
    spur_above {{5 0.2 0.3} {15 0.4e-3 1.1} {2 0.1e-3 2.0}}
    spur_below {{5 0.2 0.3} {3 0.2e-3 0.7} {25 0.05e-3 1.9}}
} {
    test dynamic_sfdr_$name [string map [list @name $name @tones $tones] {
        set figures [dynamic_figures [::dynamic_waves::folder @name tones {@tones}]]
        lassign [lindex {@tones} 0] bin fundamental
        set spur [tcl::mathfunc::max {*}[lmap tone [lrange {@tones} 1 end] {lindex $tone 1}]]
        within_db [dict get $figures sfdr_db] [expr {20 * log10($fundamental / $spur)}] "sfdr_db with a @name"
    }]
}

# records that are not coherent

test dynamic_refuses_not_coprime {
    set folder [::dynamic_waves::folder not_coprime cycles 4 tones {{4 0.2 0.3} {15 0.4e-3 1.1}}]
    refuses {dynamic: the record is not coherent: 4 cycles in 64 samples*} {dynamic_figures $folder}
}

test dynamic_refuses_spur_above_fundamental {
    set folder [::dynamic_waves::folder spur_above_fundamental tones {{5 0.01 0.3} {7 0.2 0.5}}]
    refuses {dynamic: the record is not coherent: bin 7 *} {dynamic_figures $folder}
}

# garbled files, each a copy of one good run with one file spoiled

set dynamic_good [::dynamic_waves::folder good]

proc dynamic_spoiled {name file script} {
    set folder [file join $::harness::root build tests dynamic_spoiled_$name]
    file delete -force $folder
    file copy $::dynamic_good $folder
    set path [file join $folder $file]
    set lines [split [string trimright [read_file $path]] \n]
    ::lavik::write_file $path [join [apply [list lines $script] $lines] \n]\n
    return $folder
}

foreach {name file pattern script} {
    garbled_number dynamic.txt {*dynamic.txt line 10: '1.07O4' is not a number}
        {lset lines 9 [lreplace [lindex $lines 9] 1 1 1.07O4]}
    short_row glitch.txt {*glitch.txt line 5 holds 2 fields, not 3}
        {lset lines 4 [lrange [lindex $lines 4] 0 end-1]}
    header_lacks_ioutn dynamic.txt {*dynamic.txt: the header lacks ioutn}
        {lmap line $lines {lrange $line 0 end-1}}
    unknown_name glitch.txt {*glitch.txt: the header names 'ioutq', not one of ioutp, ioutn}
        {lset lines 0 [string map {ioutp ioutq} [lindex $lines 0]]}
    time_not_increasing dynamic.txt {*dynamic.txt line 6: time * s does not increase}
        {lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]}
    missing_setup_line dynamic_setup.txt {*dynamic_setup.txt: no line sets start}
        {lsearch -all -inline -not $lines start*}
    garbled_setup_line dynamic_setup.txt {*dynamic_setup.txt line 3: 'five' is not a number}
        {lset lines 2 {cycles five}}
    sample_outside dynamic_setup.txt {*dynamic.txt runs from 0 to 664 ns, and a sample instant at 665 ns lies outside}
        {lset lines 3 {start 3.5e-08}}
    short_glitch glitch.txt {*glitch.txt runs from 0 to 24 ns, and the level 10 ns after the edge at 30 ns lies outside}
        {lrange $lines 0 end-1}
} {
    test dynamic_refuses_$name [string map [list @name $name @file $file @pattern $pattern @script $script] {
        set folder [dynamic_spoiled @name @file {@script}]
        refuses {dynamic: @pattern} {dynamic_figures $folder}
    }]
}

test dynamic_refuses_missing_file {
    set folder [dynamic_spoiled missing_file glitch.txt {set lines}]
    file delete [file join $folder glitch.txt]
    refuses {dynamic: *glitch.txt: no such file} {dynamic_figures $folder}
}

test dynamic_refuses_no_folder {
    with_signoff_dir {} {
        refuses {dynamic: no run folder given, and SIGNOFF_DIR is not set} {dynamic_figures}
    }
    set missing [file join $::harness::root build tests dynamic_missing]
    file delete -force $missing
    refuses "dynamic: run folder $missing: no such folder" {dynamic_figures $missing}
}

# glitch area of a 0.2 ns ramp of 8 mV and a 2 mV, 2 ns triangle, printed to 0.01 fVs

proc negated {knots} {
    return [lmap knot $knots {lassign $knot offset ioutp ioutn; list $offset $ioutn $ioutp}]
}

test dynamic_glitch_area {
    set ramp [expr {2 * 0.1 * 4 / 2}]
    set triangle [expr {2.0 * 2 / 2}]
    set hand [expr {1000 * ($ramp + $triangle)}]
    set glitch [dict get $::dynamic_waves::defaults glitch]
    foreach {name options} [list \
        plain {} \
        swapped_columns {order {ioutn ioutp}} \
        vector_names {order {v(ioutp) v(ioutn)}} \
        falling_step [list glitch [negated $glitch]] \
    ] {
        set figures [dynamic_figures [::dynamic_waves::folder glitch_$name {*}$options]]
        near [dict get $figures glitch_fvs] $hand 1e-5 "glitch_fvs, $name"
    }
}

# the level before the edge is a time-weighted mean, here 4 mV plus a 1 mV, 1 ns triangle over 1.9 ns

test dynamic_glitch_level_before {
    set glitch [lreplace [dict get $::dynamic_waves::defaults glitch] 1 0 \
        {-1.5 1.076 1.072} {-1 1.077 1.072} {-0.5 1.076 1.072}]
    set figures [dynamic_figures [::dynamic_waves::folder glitch_level_before glitch $glitch]]
    set before [expr {4 + 1.0 * 1 / 2 / 1.9}]
    set hand [expr {1000 * (0.1 * ($before - 4 + $before) / 2 + 0.1 * 4 / 2 + 2.0 * 2 / 2)}]
    near [dict get $figures glitch_fvs] $hand 1e-5 "glitch_fvs with a bump before the edge"
}

# the command as the sign-off tool runs it

test dynamic_command_line {
    with_signoff_dir $::dynamic_good {
        lassign [dynamic_command {}] code output errors
    }
    set expected [format "sfdr_db = %.4f\nglitch_fvs = %.2f\n" [expr {20 * log10(0.2 / 0.4e-3)}] 2400.0]
    expect {$code == 0 && $output eq $expected && $errors eq ""} \
        "the command exited with $code and printed\n$output\n$errors\nnot\n$expected"
}
