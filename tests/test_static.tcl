source [file join $::harness::root tests sizing_benches.tcl]

# the static bench with more digits printed and extra control lines before .endc
proc static_deck {{extra {}}} {
    set deck [bench_deck static_tb]
    set first "set num_threads=1"
    if {[string first $first $deck] < 0} {
        error "the static deck has no line '$first'"
    }
    set deck [string map [list $first "$first\nset numdgt=12"] $deck]
    if {$extra ne ""} {
        set deck [string map [list "\n.endc" "\n[join $extra \n]\n.endc"] $deck]
    }
    return $deck
}

proc with_seed {deck seed} {
    return [string map [list "\n.param vdd=" "\n.option seed=$seed\n.param vdd="] $deck]
}

# decks by name, each in its own folder, four at a time; the values each printed
proc static_runs {decks} {
    set runs {}
    set folders {}
    dict for {name deck} $decks {
        set folder [run_folder static_$name]
        ::lavik::write_file [file join $folder deck.sp] $deck
        lappend runs [list $folder list]
        dict set folders $name $folder
    }
    lavik::spice::run_all ihp-sg13g2 $runs 4
    return [dict map {name folder} $folders {values [read_file [file join $folder ngspice.log]]}]
}

# dac6 as ideal element currents in uA from tests/cases/static/ideal_dac6.spice, 10 Mohm on IOUTP
proc ideal_deck {currents} {
    set kept {}
    set inside 0
    foreach line [split [bench_deck static_tb] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend kept $line
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        }
    }
    set ports [lmap index [lavik::elements::indices [llength $currents]] {string cat D\[ $index \]}]
    set lines [list ".include [file join $::harness::root tests cases static ideal_dac6.spice]" \
        ".subckt dac6 VDD VSS IREF [join $ports] IOUTP IOUTN" "xbias VDD VSS IREF VCAS VLOW ideal_bias"]
    set index 0
    foreach current $currents {
        lappend lines "x$index VDD VSS D\[$index\] IOUTP IOUTN ideal_element iu=${current}u"
        incr index
    }
    lappend lines "rshunt IOUTP VSS 10meg" .ends
    set deck [string map {"set num_threads=1" "set num_threads=1\nset numdgt=12"} [join $kept \n]]
    return [string map [list "\n.control" "\n[join $lines \n]\n.control"] $deck]
}

# the figures of element currents by hand: INL(k) = N S(k) / T - k and DNL(k) = N I(k-1) / T - 1,
# S(k) the sum of the first k currents and T the sum of all N; the currents at IOUTP come through the
# 10 Mohm shunt, I' = (I + VDD / 10 Mohm) / (1 + 1 kohm / 10 Mohm) at 1.2 V, which INL and DNL do not see
proc by_hand {currents} {
    set count [llength $currents]
    set total [tcl::mathop::+ {*}$currents]
    set inl 0.0
    set dnl 0.0
    set sum 0.0
    for {set code 1} {$code <= $count} {incr code} {
        set current [lindex $currents [expr {$code - 1}]]
        set sum [expr {$sum + $current}]
        set inl [expr {max($inl, abs($count * $sum / $total - $code))}]
        set dnl [expr {max($dnl, abs($count * $current / $total - 1))}]
    }
    set gain [expr {1 / (1 + 1e3 / 10e6)}]
    return [dict create inl_lsb $inl dnl_lsb $dnl ifs_ua [expr {($total + 1.2 / 10e6 * 1e6) * $gain}] \
        iunit_ua [expr {[lindex $currents [expr {$count / 2}]] * $gain}] ielem_17 [expr {[lindex $currents 17] * $gain}]]
}

# 63 unequal currents near 4 uA, then one of them moved
proc ideal_currents {index current} {
    set currents {}
    foreach element [lavik::elements::indices 63] {
        lappend currents [format %.6f [expr {4.0 + 0.004 * ((37 * $element) % 63 - 31) / 31.0}]]
    }
    if {$index ne ""} {
        lset currents $index $current
    }
    return $currents
}

# the INL and DNL arithmetic of the bench on ideal currents: the worst code first and last, of each sign

test static_arithmetic_by_hand {
    set cases {
        first_high {0 5.0}
        first_low {0 3.0}
        last_high {62 5.0}
        last_low {62 3.0}
        past_limit {0 5.03}
    }
    set decks [dict map {name change} $cases {ideal_deck [ideal_currents {*}$change]}]
    set measured [static_runs $decks]
    dict for {name change} $cases {
        set hand [by_hand [ideal_currents {*}$change]]
        set run [dict get $measured $name]
        puts [format "     %-10s inl %.6f dnl %.6f LSB, by hand %.6f and %.6f" $name \
            [value $run inl_lsb] [value $run dnl_lsb] [dict get $hand inl_lsb] [dict get $hand dnl_lsb]]
        foreach figure {inl_lsb dnl_lsb} {
            set error [expr {abs([value $run $figure] - [dict get $hand $figure])}]
            expect {$error < 1e-6} "$name: $figure is [value $run $figure], by hand [dict get $hand $figure]"
        }
        near [value $run ifs_ua] [dict get $hand ifs_ua] 1e-6 "$name: ifs_ua"
        near [value $run iunit_ua] [dict get $hand iunit_ua] 1e-6 "$name: iunit_ua"
        near [value $run ielem_17] [dict get $hand ielem_17] 1e-6 "$name: ielem_17"
        near [value $run rout_mohm] 10.0 1e-3 "$name: rout_mohm of the 10 Mohm shunt"
        # an offset of the single-ended output is taken out by the endpoints
        expect {abs([value $run inl_se_lsb] - [value $run inl_lsb]) < 1e-6} \
            "$name: inl_se_lsb [value $run inl_se_lsb] against inl_lsb [value $run inl_lsb]"
    }
    # one element 1 uA high at the first code: 62/253 LSB of both
    set first [dict get $measured first_high]
    expect {abs([value $first dnl_lsb] - 62.0 / 253) < 2e-3} "first_high: dnl_lsb [value $first dnl_lsb] against about 62/253"
    expect {[value [dict get $measured past_limit] dnl_lsb] > 0.25} "past_limit: dnl_lsb is not past 0.25"
}

test static_refuses_missing_current {
    set deck [ideal_deck [ideal_currents {} {}]]
    if {![regsub {(?n)^(x0 VDD VSS D\[0\] IOUTP IOUTN ideal_element iu=)\S+$} $deck {\1{iu_missing}} deck]} {
        error "the fixture has no element 0 to spoil"
    }
    refuses {*ngspice*} {ngspice [run_folder static_missing] $deck}
}

# the bench against separate operating points and against the sparse solver, one sample at tt

set static_tt [dict create]
test static_against_operating_points {
    set codes {17 45}
    set extra [list {let code_lsb = lsb}]
    foreach code $codes {
        lappend extra "let code_$code = id\[$code\]"
    }
    lappend extra "print code_lsb [join [lmap code $codes {string cat code_ $code}]]" {alter vforce dc = 0}
    foreach code $codes {
        lappend extra "alter vcode dc = $code" op "let op_$code = i(vmp) - i(vmn)" "print op_$code"
    }
    set klu [with_seed [corner_deck [static_deck $extra] tt 1] 1]
    set sparse [string map {".options klu " ".options "} [with_seed [corner_deck [static_deck] tt 1] 1]]
    expect {[string first ".options klu" $sparse] < 0} "the sparse deck still asks for KLU"
    set nominal [corner_deck [static_deck] tt]
    set ::static_tt [static_runs [dict create klu $klu sparse $sparse nominal $nominal]]
    set run [dict get $::static_tt klu]
    set lsb [value $run code_lsb]
    foreach code $codes {
        set apart [expr {abs([value $run op_$code] - [value $run code_$code]) / $lsb}]
        puts [format "     code %d: bench and a separate operating point %.2e LSB apart" $code $apart]
        expect {$apart < 1e-4} "code $code: the bench is $apart LSB from a separate operating point"
    }
    set sparse [dict get $::static_tt sparse]
    set worst 0.0
    foreach figure {inl_lsb dnl_lsb inl_se_lsb} {
        set worst [expr {max($worst, abs([value $run $figure] - [value $sparse $figure]))}]
    }
    foreach index [lavik::elements::indices 63] {
        set worst [expr {max($worst, abs([value $run ielem_$index] - [value $sparse ielem_$index]) * 1e-6 / $lsb)}]
    }
    puts [format "     KLU and the sparse solver: %.2e LSB apart at most" $worst]
    expect {$worst < 1e-4} "KLU and the sparse solver are $worst LSB apart"
}

test static_full_scale_by_unit {
    set run [dict get $::static_tt nominal]
    set unit [unit_current tt]
    puts [format "     tt: ifs_ua %.3f uA, 63 x the unit bench %.3f uA" [value $run ifs_ua] [expr {63 * $unit}]]
    near [value $run ifs_ua] [expr {63 * $unit}] 0.01 "ifs_ua against 63 unit currents"
    expect {[value $run iunit_ua] == [value $run ielem_31]} \
        "iunit_ua [value $run iunit_ua] is not ielem_31 [value $run ielem_31]"
}

# rout_mohm against the small-signal impedance of an ac run at code 63
test static_rout_by_ac {
    set extra [list {alter vforce dc = 0} {alter vcode dc = 63} {alter vmp acmag = 1} {ac lin 1 1 1} \
        {let zout_mohm = (-1 / real(i(vmp)) - 1000) / 1e6} {print zout_mohm}]
    set run [dict get [static_runs [dict create rout [corner_deck [static_deck $extra] tt]]] rout]
    puts [format "     tt: rout_mohm %.4f, ac %.4f Mohm" [value $run rout_mohm] [value $run zout_mohm]]
    near [value $run rout_mohm] [value $run zout_mohm] 0.03 "rout_mohm against the ac run"
}

# sigma/I of lavik size against the 40-sample rows that make elements leaves in build/elements

test static_sigma_predicted {
    set spec [dac6_spec]
    set source [dict get [record_design [lavik::record::load [lavik::record::path dac6]]] source]
    set coefficients [lavik::pelgrom::coefficients sg13_lv_nmos]
    # the sigma_unit row as signoff sim computed it from the same runs
    set rows {}
    foreach line [split [read_file [file join $::harness::root build signoff dac6.sim.static spec values.csv]] \n] {
        if {[regexp {^sigma_unit,"(\w+), sigma/mean of 40 samples",([-+0-9.eE]+),} $line -> corner value]} {
            dict set rows $corner $value
        }
    }
    expect {[lsort [dict keys $rows]] eq {ff_cold ss_hot tt}} "signoff's values.csv holds sigma_unit at [dict keys $rows]"
    foreach corner {tt ss_hot ff_cold} {
        set runs [lavik::elements::load [file join $::harness::root build elements dac6_$corner.txt]]
        set samples [lmap {name currents} $runs {
            if {$name eq "nominal"} continue
            lindex $currents 31
        }]
        expect {[llength $samples] == 40} "$corner: [llength $samples] samples in build/elements, not 40"
        lassign [lavik::elements::mean_sigma $samples] mean sigma
        set point [lavik::size::at_current sg13_lv_nmos [dict get $spec corners $corner] $source \
            [lavik::size::unit_current $spec] 0.3 0]
        set predicted [lavik::size::sigma_row $coefficients $source [dict get $point gmid]]
        puts [format "     %-7s sigma/I %.3f %% predicted, %.3f %% over 40 samples" $corner \
            [expr {100 * $predicted}] [expr {100 * $sigma / $mean}]]
        near $predicted [expr {$sigma / $mean}] 0.3 "predicted sigma/I at $corner"
        near [expr {$sigma / $mean}] [dict get $rows $corner] 1e-6 "sigma/I from build/elements against signoff's row at $corner"
    }
}

# one unit source with L halved, element 17: its current near 2 units and DNL near +1 LSB

test unit_l_halved_caught {
    set copy [faulted_copy tests/faults/unit_l_halved.patch]
    set deck [lavik::generate::read_text [file join $copy build netlist static_tb.spice]]
    if {![regexp {dac6_unit_17} $deck]} {
        error "the faulted static deck holds no element 17 of its own"
    }
    set deck [string map {"set num_threads=1" "set num_threads=1\nset numdgt=12"} $deck]
    set run [dict get [static_runs [dict create l_halved [corner_deck $deck tt]]] l_halved]
    set ratio [expr {[value $run ielem_17] / [value $run ielem_16]}]
    puts [format "     tt: element 17 %.3f uA, %.2f units; dnl_lsb %.3f, inl_lsb %.3f" \
        [value $run ielem_17] $ratio [value $run dnl_lsb] [value $run inl_lsb]]
    expect {$ratio > 1.5 && $ratio < 2.5} "element 17 carries $ratio units, not near 2"
    expect {[value $run dnl_lsb] > 0.25} "dnl_lsb [value $run dnl_lsb] does not fail the 0.25 LSB row"
}

# lavik elements on run logs written here

proc element_logs {folder runs count} {
    file delete -force $folder
    foreach run $runs {
        set lines {}
        foreach index [lavik::elements::indices $count] {
            lappend lines "ielem_$index = [expr {4.0 + $index * 1e-3}]"
        }
        ::lavik::write_file [file join $folder $run run.log] [join $lines \n]\n
    }
}

test elements_written {
    set folder [file join $::harness::root build tests elements_runs]
    element_logs $folder {tt tt_sample_1 tt_sample_2 ss_hot} 63
    set record [lavik::record::load [lavik::record::path dac6]]
    set written [lavik::elements::run $record $folder [file join $::harness::root build tests elements_out]]
    expect {[lsort [dict keys $written]] eq {ss_hot tt}} "written for [dict keys $written]"
    set runs [lavik::elements::load [dict get $written tt]]
    expect {[dict keys $runs] eq {nominal sample_1 sample_2}} "the runs at tt are [dict keys $runs]"
    expect {[lindex [dict get $runs sample_2] 62] == 4.062} "element 62 of sample 2 is [lindex [dict get $runs sample_2] 62]"
    # mean 2.5 and sigma sqrt(5/3) by hand, in both orders
    foreach values {{1 2 3 4} {4 3 2 1}} {
        lassign [lavik::elements::mean_sigma $values] mean sigma
        near $mean 2.5 1e-12 "mean of $values"
        near $sigma [expr {sqrt(5.0 / 3)}] 1e-12 "sigma of $values"
    }
}

test elements_refuses {
    set record [lavik::record::load [lavik::record::path dac6]]
    set folder [file join $::harness::root build tests elements_bad]
    refuses {*elements_missing is missing*} {lavik::elements::run $record [file join $::harness::root build tests elements_missing] \
        [file join $::harness::root build tests elements_out]}
    element_logs $folder {tt tt_sample_1} 62
    refuses {*holds 62 of the 63 element currents*} {lavik::elements::run $record $folder [file join $::harness::root build tests elements_out]}
    element_logs $folder {tt tt_sample_1} 63
    ::lavik::write_file [file join $folder tt_sample_1 run.log] "ielem_0 = nan\n"
    refuses {*ielem_0 is 'nan', not a number*} {lavik::elements::run $record $folder [file join $::harness::root build tests elements_out]}
    element_logs $folder {tt tt_sample_1 tt_sample_3} 63
    refuses {*samples at tt are 1, 3, not 1 to 2*} {lavik::elements::run $record $folder [file join $::harness::root build tests elements_out]}
    element_logs $folder {tt_sample_1} 63
    refuses {*samples at tt but no nominal run*} {lavik::elements::run $record $folder [file join $::harness::root build tests elements_out]}
    element_logs $folder {tt tt_sample_1} 63
    file delete -force [file join $folder tt_sample_1 run.log]
    refuses {*run.log is missing*} {lavik::elements::run $record $folder [file join $::harness::root build tests elements_out]}
}

# a singular pivot voids a run, unless it is on a PSP device's internal noise node
test check_log_noise_node {
    lavik::spice::check_log here "Warning: singular matrix:  check node n.xdac.x61.xms_2.nsg13_lv_nmos#NOI"
    refuses {*singular matrix*} {lavik::spice::check_log here "Warning: singular matrix:  check node xdac.x29.vx"}
    refuses {*singular matrix*} {lavik::spice::check_log here "Warning: singular matrix:  check node n.xdac.x1.xmpn.nsg13_lv_pmos#NOIX"}
    refuses {*Error*} {lavik::spice::check_log here "Error: the operating point could not be simulated"}
}
