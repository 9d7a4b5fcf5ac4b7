source [file join $::harness::root tests sizing_benches.tcl]

set spec_cases [file join $::harness::root tests cases spec]
set size_out [file join $::harness::root build tests size]
file delete -force $size_out
file mkdir $size_out

# the full sizing runs in parallel, one process a specification
proc size_all {names} {
    set channels {}
    foreach name $names {
        set command [list [file join $::harness::root bin lavik] size [file join $::spec_cases $name.spec] \
            --record [file join $::size_out $name.tcl] --report [file join $::size_out $name.txt]]
        dict set channels $name [open "|$command 2>@1"]
    }
    set results {}
    dict for {name channel} $channels {
        set output [read $channel]
        set status [catch {close $channel} message]
        dict set results $name [list $status $output]
    }
    return $results
}

set size_runs [size_all {quarter_percent quarter_percent_slow headroom_low_supply area_short settling_short}]

proc refused {name pattern} {
    lassign [dict get $::size_runs $name] status output
    expect {$status != 0} "$name was sized"
    if {![string match $pattern $output]} {
        error "$name was refused with '[string trim $output]', not '$pattern'"
    }
    foreach path [list [file join $::size_out $name.tcl] [file join $::size_out $name.txt]] {
        expect {![file exists $path]} "$name wrote $path"
    }
}

# specification file

test spec_loads {
    set spec [dac6_spec]
    near [dict get $spec load_resistance] 1000 1e-9 "load resistance in ohm"
    near [dict get $spec area] 30000 1e-9 "area in um2"
    expect {[dict size [dict get $spec corners]] == 7} "[dict size [dict get $spec corners]] corners"
}

# every corner and limit of the specification is the one of the sign-off limits
test spec_matches_limits {
    set spec [dac6_spec]
    set text [read_file [file join $::harness::root signoff dac6.limits.toml]]
    foreach {- name process vdd temp} [regexp -all -inline {\[\[corner\]\]\s*name = "(\w+)"\s*process = "(\w+)"\s*vdd = ([\d.]+)\s*temp = (-?\d+)} $text] {
        set corner [dict get $spec corners $name]
        expect {[dict get $corner process] eq $process && [dict get $corner vdd] == $vdd && [dict get $corner temp] == $temp} \
            "corner $name differs from the limits"
        dict unset spec corners $name
    }
    expect {![dict size [dict get $spec corners]]} "corners [dict keys [dict get $spec corners]] are not in the limits"
    set rows {}
    foreach part [lrange [split [string map {{[[} \x01} $text] \x01] 1 end] {
        if {[regexp {^spec\]\]\s*name = "(\w+)"} $part -> name]} {
            dict set rows $name $part
        }
    }
    foreach {row key value} [list sigma_unit max [expr {[dict get $spec sigma_unit] / 100}] inl max [dict get $spec inl] \
            dnl max [dict get $spec dnl] settle_up max [dict get $spec settling_time] \
            settle_down max [dict get $spec settling_time] area max [dict get $spec area] \
            full_scale min [expr {[dict get $spec full_scale_current] * (1 - [dict get $spec full_scale_tolerance] / 100.0)}] \
            full_scale max [expr {[dict get $spec full_scale_current] * (1 + [dict get $spec full_scale_tolerance] / 100.0)}]] {
        if {![regexp "(?n)^$key = (\\S+)" [dict get $rows $row] -> limit]} {
            error "row $row has no $key"
        }
        near $value $limit 1e-9 "$key of $row"
    }
    if {![regexp {samples = (\d+)} [dict get $rows sigma_unit] -> samples]} {
        error "row sigma_unit has no samples"
    }
    expect {$samples == [dict get $spec sigma_samples]} "sigma_samples [dict get $spec sigma_samples] against $samples"
}

foreach {name pattern} {
    missing_settling {*missing key settling_time*}
    no_unit {*line 8: load_resistance '1' has no unit*}
    resolution_range {*resolution 12 bit is out of range*}
    garbled_number {*sigma_unit '1,0' is not a number*}
    wrong_unit {*area is in 'mm', not in um2 or mm2*}
    corner_supply {*corner ss_hot at 1.07 V is outside the supply range*}
    corner_process {*corner ff_cold has process 'nokit'*}
    mismatch_corner {*mismatch corner 'ff_freezing' is not a corner*}
    unbalanced {*line 11: cannot read*}
    reference_current {*reference current 5 uA is not the unit current 4 uA*}
    missing_file {*specification*no such file*}
} {
    test size_refuses_$name [string map [list @name $name @pattern $pattern] {
        set record [file join $::size_out @name.tcl]
        refuses {@pattern} {
            exec [file join $::harness::root bin lavik] size [file join $::spec_cases @name.spec] \
                --record $record --report [file join $::size_out @name.txt]
        }
        expect {![file exists $record]} "a record was written"
    }]
}

test size_refuses_low_supply {
    refused headroom_low_supply {*infeasible: headroom at ss_*short*}
}

test size_refuses_area_just_past {
    refused area_short {*infeasible: area * over the limit of 24500 um2*}
}

test size_refuses_settling {
    refused settling_short {*infeasible: settling 3.8* over the limit of 3.8 ns*}
}

# quarter percent: the unit gate area within 20 % of sixteen times

proc quarter_area {name} {
    lassign [dict get $::size_runs $name] status output
    expect {$status == 0} "the 0.25 % specification was refused: [string trim $output]"
    set quarter [lavik::record::load [file join $::size_out $name.tcl]]
    set whole [lavik::record::load [lavik::record::path dac6]]
    set areas {}
    foreach record [list $whole $quarter] {
        set source [dict get $record device source]
        lappend areas [expr {[dict get $source w] * [dict get $source l] * [dict get $source series]}]
    }
    lassign $areas one quarter_area
    puts [format "     unit gate area %.2f um2 at 1 %%, %.2f um2 at 0.25 %%, %.2f times" $one $quarter_area [expr {$quarter_area / $one}]]
    near $quarter_area [expr {16 * $one}] 0.2 "unit gate area at 0.25 %"
    set source [dict get $quarter device source]
    expect {[dict get $source series] > 1 && [dict get $source l] * [dict get $source series] > 10} \
        "the 0.25 % source is not composed in series past 10 um"
}

test size_quarter_percent {
    quarter_area quarter_percent
}

# the same with 10 ns of settling, since the cascode of a source sixteen times larger slows the outputs
test size_quarter_percent_area {
    quarter_area quarter_percent_slow
}

# worst picks, both orders

test size_worst_both_orders {
    foreach values {{a 1.0 b 2.0} {b 2.0 a 1.0}} {
        expect {[lindex [lavik::size::worst $values max] 0] eq "b"} "max of $values"
        expect {[lindex [lavik::size::worst $values min] 0] eq "a"} "min of $values"
    }
    refuses {*no value to choose a worst from*} {lavik::size::worst {} max}
}

test size_slowest_both_orders {
    foreach settles {{tt {up 3.0 down 3.1} ss_cold {up 3.2 down 3.6}} {ss_cold {up 3.2 down 3.6} tt {up 3.0 down 3.1}}} {
        lassign [lavik::size::slowest $settles] where time
        expect {$where eq "ss_cold down" && $time == 3.6} "slowest of $settles is $where"
    }
}

# hand calculations, one point each

test size_unit_current_by_hand {
    set spec [dac6_spec]
    near [lavik::size::unit_current $spec] 4.0 1e-12 "Iu = 252 uA / 63"
    near [lavik::size::output_low $spec [dict get $spec corners ss_hot]] [expr {1.08 - 277.2e-6 * 1000}] 1e-12 "VOUT,min at ss_hot"
    near [lavik::size::zu_required $spec] [expr {63.0 ** 2 * 1000 / 0.2}] 1e-12 "Zu required"
}

test size_sigma_by_hand {
    set coefficients {avt 5.0 ab 1.0 aw 5.0 al 2.0}
    set shape {w 2.0 l 10.0 ng 1 series 2}
    set pair [expr {((6.0 * 5e-3) ** 2 + 1e-4) / 20.0 + (5e-3 / 2.0) ** 2 / 2 + (2e-3 / 10.0) ** 2 * 2}]
    near [lavik::size::sigma_device $coefficients $shape 6.0] [expr {sqrt($pair / 2)}] 1e-12 "sigma_d"
    near [lavik::size::sigma_row $coefficients $shape 6.0] [expr {sqrt($pair / 2 * 1.25)}] 1e-12 "sigma_row"
}

test size_zu_by_hand {
    set stack {}
    foreach part {source cascode switch} numbers {{5 1 0.05} {25 4 0.2} {20 3 1.0}} {
        lassign $numbers gmid gmbid gdsid
        dict set stack $part [dict create gmid $gmid gmbid $gmbid gdsid $gdsid]
    }
    set current 4e-6
    set source [expr {1 / (0.05 * $current)}]
    set cascode [expr {$source + (1 + 29 * $current * $source) / (0.2 * $current)}]
    set switch [expr {$cascode + (1 + 23 * $current * $cascode) / (1.0 * $current)}]
    near [lavik::size::zu [dac6_spec] $stack] $switch 1e-12 "Zu"
}

test size_footprint_by_hand {
    near [lavik::size::footprint {w 4 l 0.13 ng 2}] [expr {(2 + 0.4) * (2 * 0.63 + 0.5)}] 1e-12 "switch footprint"
    near [lavik::size::footprint {w 2 l 10 ng 1 series 2}] [expr {2 * 2.4 * (5.5 + 0.5)}] 1e-12 "series source footprint"
}

# predictions against ngspice

test size_predicts_sigma {
    set record [lavik::record::load [lavik::record::path dac6]]
    set spec [dac6_spec]
    set source [dict get [record_design $record] source]
    set coefficients [lavik::pelgrom::coefficients sg13_lv_nmos]
    set point [lavik::size::at_current sg13_lv_nmos [dict get $spec corners ff_cold] $source 4.0 0.3 0]
    set predicted [lavik::size::sigma_row $coefficients $source [dict get $point gmid]]
    set seeds [lmap seed [lavik::tables::range 200] {expr {$seed + 1}}]
    set measured [unit_sigma ff_cold $seeds]
    puts [format "     sigma/I at ff_cold: %.3f %% predicted, %.3f %% over 200 samples" [expr {100 * $predicted}] [expr {100 * $measured}]]
    near $predicted $measured 0.3 "predicted sigma/I"
}

test size_predicts_full_scale {
    set spec [dac6_spec]
    set measured [expr {63 * [unit_current tt]}]
    set predicted [expr {63 * [lavik::size::unit_current $spec]}]
    puts [format "     full scale %.2f uA predicted, 63 x the unit bench %.2f uA" $predicted $measured]
    near $predicted $measured 0.02 "predicted full-scale current"
}

test size_predicts_settling_ss_hot {
    set record [lavik::record::load [lavik::record::path dac6]]
    set spec [dac6_spec]
    set settle [lavik::size::settling $spec [dict get $spec corners ss_hot] [record_design $record] 0.125]
    set bench [lumped_settle ss_hot]
    puts [format "     ss_hot: up %.2f ns predicted, %.2f ns simulated; down %.2f ns predicted, %.2f ns simulated" \
        [dict get $settle up] [dict get $bench up_ns] [dict get $settle down] [dict get $bench down_ns]]
    near [dict get $settle up] [dict get $bench up_ns] 0.3 "predicted up settling"
    near [dict get $settle down] [dict get $bench down_ns] 0.3 "predicted down settling"
}

test size_predicts_rout_tt {
    set record [lavik::record::load [lavik::record::path dac6]]
    set spec [dac6_spec]
    set design [record_design $record]
    set vcas [dict get $design vcas_diode]
    set stack [lavik::size::stack $spec [dict get $spec corners tt] $design]
    set predicted [expr {[lavik::size::zu $spec $stack] / 1e6}]
    set bench [values [ngspice [run_folder size_rout] [bench_deck unit_tb]]]
    puts [format "     Zu at tt: %.1f Mohm predicted, %.1f Mohm from the unit bench" $predicted [value $bench rout_mohm]]
    near $predicted [value $bench rout_mohm] 0.3 "predicted output resistance"
}

# records with series devices

test record_series_expands {
    set record [lavik::record::load [lavik::record::path dac6]]
    dict set record device source series 2
    set names {}
    foreach device [lavik::topology::devices $record dac6_unit] {
        lassign $device name kind model w l ng drain gate source
        if {$kind eq "source"} {
            lappend names "$name $drain $source"
        }
    }
    expect {$names eq {{MS_1 MS_1 VSS} {MS_2 NS MS_1}}} "series source is '$names'"
}

test record_refuses_fractional_series {
    refuses {*series of source is '1.5', not a whole number*} {
        lavik::record::load [file join $::harness::root tests cases sizing_fractional_series.tcl]
    }
}

# the settling equation against its own terms at one corner
test size_settling_by_hand {
    set record [lavik::record::load [lavik::record::path dac6]]
    set design [record_design $record]
    set spec [dac6_spec]
    set settle [lavik::size::settling $spec [dict get $spec corners ss_hot] $design 0.125]
    dict with settle {}
    near $cdac [expr {63 * ($drain + $cx / $gain)}] 1e-12 "C_DAC"
    near $tau [expr {1000 * (300 + $cdac) * 1e-6}] 1e-12 "tau"
    near $kick [expr {63 * $gate_drain * $swing / (300 + $cdac)}] 1e-12 "kick"
    near $tail [expr {$tau * log((0.252 + $kick) / 0.002)}] 1e-12 "tail"
    near $down [expr {$db_rise + $fall + $tail}] 1e-12 "down"
}

# the headroom rule just inside and just past its limit
test size_margins_at_limits {
    foreach {vx sign} {0.5001 1 0.4999 -1} {
        set stack [dict create vx $vx ns 0.30 nref 0.30 vbn 0.50 \
            source {vdsat 0.29} cascode {vdsat 0.15} reference {vdsat 0.10}]
        set margins [lavik::size::margins $stack]
        expect {$sign * [dict get $margins cascode] > 0} "cascode margin [dict get $margins cascode] at VX $vx"
        near [dict get $margins source] 0.01 1e-9 "source margin"
        near [dict get $margins reference] 0.05 1e-9 "reference margin"
    }
}
