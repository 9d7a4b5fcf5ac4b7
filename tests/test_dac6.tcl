source [file join $::harness::root tests sizing_benches.tcl]

# one deck at corners, four runs at a time, a run folder each
proc bench_runs {deck corners tag} {
    set runs {}
    set folders {}
    foreach corner $corners {
        set folder [run_folder ${tag}_$corner]
        ::lavik::write_file [file join $folder deck.sp] [corner_deck $deck $corner]
        lappend runs [list $folder list]
        dict set folders $corner $folder
    }
    lavik::spice::run_all ihp-sg13g2 $runs 4
    return $folders
}

# settle deck at corners, each run measured by lavik settle
proc settle_measured {deck corners tag} {
    set band [lavik::settle::spec_band [file join $::harness::root specs dac6.spec]]
    return [dict map {corner folder} [bench_runs $deck $corners $tag] {lavik::settle::measure $folder $band}]
}

proc settle_runs {corners {step {}}} {
    set deck [bench_deck settle_tb]
    set tag settle
    if {$step ne ""} {
        set nominal "tran $::lavik::generate::settle_step 45n 0 $::lavik::generate::settle_step"
        if {[string first $nominal $deck] < 0} {
            error "the settle deck has no line '$nominal'"
        }
        set deck [string map [list $nominal "tran $step 45n 0 $step"] $deck]
        set tag settle_$step
    }
    return [settle_measured $deck $corners $tag]
}

proc dac6_sizing {} {
    set spec [dac6_spec]
    set design [record_design [lavik::record::load [lavik::record::path dac6]]]
    return [list $spec $design]
}

# the time step: settling within 20 ps of a run at a four times finer step, at the slowest corner

test settle_step_accuracy {
    set coarse [dict get [settle_runs ss_hot] ss_hot]
    set fine [dict get [settle_runs ss_hot [format %gp [expr {[string trimright $::lavik::generate::settle_step p] / 4.0}]]] ss_hot]
    foreach figure {up_ns down_ns} {
        set difference [expr {1000 * abs([dict get $coarse $figure] - [dict get $fine $figure])}]
        puts [format "     %s at ss_hot: %.4f ns at %s, %.4f ns at a quarter of it, %.1f ps apart" $figure \
            [dict get $coarse $figure] $::lavik::generate::settle_step [dict get $fine $figure] $difference]
        expect {$difference <= 20} "$figure moves by $difference ps at a four times finer step"
    }
}

# predictions of lavik size beside the bench, at tt and at the corner it predicts slowest

lassign [dac6_sizing] dac6_spec dac6_design
set slowest_corner [lindex [split [lindex [lavik::size::slowest [lavik::size::settle_all $dac6_spec $dac6_design]] 0]] 0]
set bench_settles [settle_runs [lsort -unique [list tt $slowest_corner]]]

foreach corner [lsort -unique [list tt $slowest_corner]] {
    set settle [lavik::size::settling $dac6_spec [dict get $dac6_spec corners $corner] $dac6_design]
    set lines [lavik::size::bias_lines_at $dac6_spec [dict get $dac6_spec corners $corner] $dac6_design]
    set measured [dict get $bench_settles $corner]
    foreach {figure predicted scale} [list up_ns [dict get $settle up] 1 down_ns [dict get $settle down] 1 \
            vlow_step_mv [dict get $lines vlow_step] 1000 vcas_step_mv [dict get $lines vcas_step] 1000 \
            vbn_step_mv [dict get $lines vbn_step] 1000] {
        test size_predicts_${figure}_$corner [list apply {{figure predicted measured corner} {
            puts [format "     %s at %s: %.4g predicted, %.4g from the settle bench" $figure $corner $predicted $measured]
            near $predicted $measured 0.3 "predicted $figure at $corner"
        }} $figure [expr {$predicted * $scale}] [dict get $measured $figure] $corner]
    }
}

# the bench holds its settled values to 0.2 mV of the value 200 ns on

test settle_gaps {
    dict for {corner measured} $bench_settles {
        foreach figure {up_gap_mv down_gap_mv} {
            expect {[dict get $measured $figure] < 0.2} "$figure is [dict get $measured $figure] at $corner"
        }
    }
}

# a VLOW branch or capacitor one step short of its rule is refused, with the rule named

test bias_refuses_smaller_vlow_cap {
    set design [dict replace $dac6_design vlow_cap [lavik::size::with_fingers [dict get $dac6_design vlow_cap] \
        [expr {[dict get $dac6_design vlow_cap ng] - 1}]]]
    set faults [lavik::size::bias_faults $dac6_spec [lavik::size::bias_lines $dac6_spec $design]]
    expect {[string match "*VLOW step budget*" $faults]} "one finger fewer on VLOW left '$faults'"
}

test bias_refuses_smaller_vcas_cap {
    set design [dict replace $dac6_design vcas_cap [lavik::size::with_fingers [dict get $dac6_design vcas_cap] \
        [expr {[dict get $dac6_design vcas_cap ng] - 1}]]]
    set faults [lavik::size::bias_faults $dac6_spec [lavik::size::bias_lines $dac6_spec $design]]
    expect {[string match "*VBN step budget*" $faults]} "one finger fewer on VCAS left '$faults'"
}

test bias_refuses_narrower_sink {
    set widths $lavik::size::vlow_sink_widths
    set index [lsearch -real $widths [dict get $dac6_design vlow_sink w]]
    expect {$index > 0} "the sink of [dict get $dac6_design vlow_sink w] um is the narrowest candidate"
    set width [lindex $widths [expr {$index - 1}]]
    set design [dict replace $dac6_design vlow_sink [lavik::size::shape $width 0.13 [expr {int(ceil($width / 2.5 - 1e-9))}]]]
    set faults [lavik::size::bias_faults $dac6_spec [lavik::size::bias_lines $dac6_spec $design]]
    expect {[string match "*VLOW sink rule*" $faults] || [string match "*VLOW overdrive rule*" $faults]} \
        "a sink of $width um left '$faults'"
}

test bias_refuses_higher_vlow {
    set widths $lavik::size::vlow_reference_widths
    set index [lsearch -real $widths [dict get $dac6_design vlow_reference w]]
    expect {$index > 0} "the VLOW reference of [dict get $dac6_design vlow_reference w] um is the narrowest candidate"
    set design [dict replace $dac6_design vlow_reference [dict replace [dict get $dac6_design vlow_reference] \
        w [lindex $widths [expr {$index - 1}]]]]
    set faults [lavik::size::bias_faults $dac6_spec [lavik::size::bias_lines $dac6_spec $design]]
    expect {[string match "*VLOW overdrive rule*" $faults]} "a narrower VLOW reference left '$faults'"
}

# the overdrive rule by hand at one corner

test bias_overdrive_by_hand {
    set lines [lavik::size::bias_lines_at $dac6_spec [dict get $dac6_spec corners ss_cold] $dac6_design]
    dict with lines {}
    near $highest [expr {$vlow + $vlow_step + $drift}] 1e-12 "VLOW,max"
    near $overdrive [expr {1.08 - $highest - $vth}] 1e-12 "overdrive"
    near $average [expr {63 * $charge * 100 * 1e-3}] 1e-12 "average charge current"
    near $vlow_step [expr {63 * $charge / $vlow_cap}] 1e-12 "VLOW step"
}

# the busy bench with a burst of 200 ns, long enough for VLOW to reach its drift, against the sizing's
# average charge current through the VLOW follower

test busy_drift_by_hand {
    set deck [bench_deck busy_tb]
    foreach {old new} {
        "20n 100)" "20n 10)"
        "2024.95n 0 2025.05n {vdd} 2044.95n {vdd} 2045.05n 0" "224.95n 0 225.05n {vdd} 244.95n {vdd} 245.05n 0"
        " 2065n " " 265n "
    } {
        if {[string first $old $deck] < 0} {
            error "the busy deck has no '$old'"
        }
        set deck [string map [list $old $new] $deck]
    }
    set folder [dict get [bench_runs $deck tt busy_short] tt]
    set band [lavik::settle::spec_band [file join $::harness::root specs dac6.spec]]
    set measured [lavik::settle::busy_measure $folder $band]

    set corner [dict get $::dac6_spec corners tt]
    set lines [lavik::size::bias_lines_at $::dac6_spec $corner $::dac6_design]
    set settle [lavik::size::settling $::dac6_spec $corner $::dac6_design]
    puts [format "     tt: VLOW drift %.2f mV from %.1f uA through the follower, %.2f mV in the bench" \
        [expr {1000 * [dict get $lines drift]}] [dict get $lines average] [dict get $measured vlow_drift_mv]]
    puts [format "     tt: busy_up_ns %.3f, predicted settling %.3f ns" [dict get $measured busy_up_ns] [dict get $settle up]]
    near [expr {1000 * [dict get $lines drift]}] [dict get $measured vlow_drift_mv] 0.5 "VLOW drift at tt"
    near [dict get $settle up] [dict get $measured busy_up_ns] 0.3 "busy_up_ns at tt"
}

# the glitch of the step from 31 to 32 at tt against the output's own lag of one element's step and
# the charge that the two switch gates kick through their overlap into the outputs

test glitch_by_hand {
    set folder [dict get [bench_runs [bench_deck dynamic_tb] tt dynamic] tt]
    set code [catch {exec python3 [file join $::harness::root lib lavik dynamic.py] $folder} output]
    expect {$code == 0} "the dynamic post script failed: $output"
    set glitch [value [values $output] glitch_fvs]

    set settle [lavik::size::settling $::dac6_spec [dict get $::dac6_spec corners tt] $::dac6_design]
    set step [expr {2 * 4e-6 * 1000}]
    set lag [expr {$step * [dict get $settle tau] * 1e-9}]
    set kick [expr {2 * [dict get $settle gate_drain] * 1e-15 * [dict get $settle swing] * 1000}]
    set hand [expr {($lag + $kick) * 1e15}]
    puts [format "     glitch at tt: %.0f fV s, by hand %.0f (lag %.0f, kick %.0f)" $glitch $hand [expr {$lag * 1e15}] [expr {$kick * 1e15}]]
    near $glitch $hand 0.5 "glitch area at tt"
}

# element 17 with its drivers at one finger (tests/faults/driver_eighth.patch) on the schematic at every
# corner, beside the sizing's prediction; the 5 ns rows are expected to hold, so the fault survives


test driver_eighth_survives {
    set copy [faulted_copy tests/faults/driver_eighth.patch]
    set deck [lavik::generate::read_text [file join $copy build netlist settle_tb.spice]]
    if {![regexp {dac6_unit_17} $deck]} {
        error "the faulted settle deck holds no element 17 of its own"
    }
    set faulted [settle_measured $deck [dict keys [dict get $::dac6_spec corners]] settle_eighth]
    set scale [expr {0.15 / [dict get $::dac6_design driver_n w]}]
    set slowest 0.0
    dict for {corner measured} $faulted {
        set settle [lavik::size::settling $::dac6_spec [dict get $::dac6_spec corners $corner] $::dac6_design $scale]
        puts [format "     %-8s faulted up %.3f down %.3f ns; predicted %.3f and %.3f ns" $corner \
            [dict get $measured up_ns] [dict get $measured down_ns] [dict get $settle fault_up] [dict get $settle fault_down]]
        set slowest [expr {max($slowest, [dict get $measured up_ns], [dict get $measured down_ns])}]
        near [dict get $settle fault_up] [dict get $measured up_ns] 0.3 "predicted faulted up settling at $corner"
        near [dict get $settle fault_down] [dict get $measured down_ns] 0.3 "predicted faulted down settling at $corner"
    }
    expect {$slowest <= 5.0} "the faulted block settles in $slowest ns, past the 5 ns row"
}

# data-weighted averaging of the dynamic bench, by hand on five elements

test dwa_states_by_hand {
    set states [lavik::generate::dwa_states {2 3 4 0 5} 5]
    set expected {{1 1 0 0 0} {0 0 1 1 1} {1 1 1 1 0} {0 0 0 0 0} {1 1 1 1 1}}
    expect {$states eq $expected} "the states are $states"
    refuses {*code 6 is outside 0 to 5*} {lavik::generate::dwa_states {6} 5}
    refuses {*code -1 is outside 0 to 5*} {lavik::generate::dwa_states {-1} 5}
}
