set characterise_cases [file join $::harness::root tests cases characterise]

proc with_tables {folder body} {
    set ::lavik::tables::location $folder
    ::lavik::tables::forget
    set code [catch {uplevel 1 $body} message options]
    set ::lavik::tables::location {}
    ::lavik::tables::forget
    return -options $options $message
}

# one operating point a device, each on its own sources; pmos values are magnitudes
proc operating_points {name points} {
    set lines [list "* $name"]
    set index 0
    foreach point $points {
        lassign $point device corner temp length drain bulk gate
        if {$index == 0} {
            lappend lines ".lib cornerMOSlv.lib mos_$corner" ".temp $temp"
        }
        set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
        lappend lines "vg$index g$index 0 [expr {$sign * $gate}]" "vd$index d$index 0 [expr {$sign * $drain}]" \
            "vb$index b$index 0 [expr {-$sign * $bulk}]" \
            "x$index d$index g$index 0 b$index $device w=2u l=${length}u ng=1"
        incr index
    }
    lappend lines .control op
    set index 0
    foreach point $points {
        set device [lindex $point 0]
        foreach output {ids gm gmb gds vdss vth cgg cgsol cgdol cgd cdd cjd} {
            lappend lines "print @n.x$index.n$device\[$output\]"
        }
        incr index
    }
    lappend lines .endc .end
    set values [values [ngspice [run_folder $name] [join $lines \n]]]

    set results {}
    set index 0
    foreach point $points {
        set device [lindex $point 0]
        foreach output {ids gm gmb gds vdss vth cgg cgsol cgdol cgd cdd cjd} {
            set $output [value $values "@n.x$index.n$device\[$output\]"]
        }
        lappend results [dict create idw [expr {$ids / 2e-6}] gmid [expr {$gm / $ids}] \
            gmbid [expr {$gmb / $ids}] gdsid [expr {$gds / $ids}] vdsat $vdss vth $vth \
            cggw [expr {($cgg + $cgsol + $cgdol) / 2e-6 * 1e9}] cgdw [expr {($cgd + $cgdol) / 2e-6 * 1e9}] \
            cddw [expr {($cdd + $cgdol + $cjd) / 2e-6 * 1e9}]]
        incr index
    }
    return $results
}

# tables against the simulator

set off_grid_points {
    {sg13_lv_nmos tt 27 7 0.3375 0.2 0.555}
    {sg13_lv_nmos tt 27 0.16 0.31 0.45 0.805}
}

test tables_lookup_against_operating_point {
    set worst 0
    foreach point $off_grid_points direct [operating_points lookup_nmos $off_grid_points] {
        lassign $point device corner temp length drain bulk gate
        set table [lavik::tables::lookup $device $corner $temp -l $length -vds $drain -vsb $bulk -vgs $gate]
        dict for {name value} $direct {
            near [dict get $table $name] $value 0.02 "$name of $device at l $length, vds $drain, vsb $bulk, vgs $gate"
            set worst [expr {max($worst, abs([dict get $table $name] / $value - 1))}]
        }
    }
    puts [format "     worst of nine columns at two points: %.2f %%" [expr {100 * $worst}]]
}

test tables_lookup_pmos_against_operating_point {
    set point {sg13_lv_pmos ss 85 2.5 0.44 0.1 0.62}
    set direct [lindex [operating_points lookup_pmos [list $point]] 0]
    lassign $point device corner temp length drain bulk gate
    set table [lavik::tables::lookup $device $corner $temp -l $length -vds $drain -vsb $bulk -vgs $gate]
    dict for {name value} $direct {
        near [dict get $table $name] $value 0.02 "$name of $device at l $length, vds $drain, vsb $bulk, vgs $gate"
    }
}

# forty fixed pseudo-random points a device over the whole grid
proc spread_points {device count} {
    expr {srand(7)}
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [list $device tt 27 \
            [format %.4g [expr {exp(log(0.13) + rand() * log(10 / 0.13))}]] \
            [format %.4g [expr {0.05 + rand() * 1.27}]] [format %.4g [expr {rand() * 1.1}]] \
            [format %.4g [expr {0.25 + rand() * 1.0}]]]
    }
    return $points
}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test tables_lookup_spread_$device [string map [list @device $device] {
        set points [spread_points @device 40]
        set worst [dict create]
        set misses {}
        foreach point $points direct [operating_points spread_@device $points] {
            lassign $point device corner temp length drain bulk gate
            set table [lavik::tables::lookup $device $corner $temp -l $length -vds $drain -vsb $bulk -vgs $gate]
            dict for {name value} $direct {
                set error [expr {abs([dict get $table $name] / $value - 1)}]
                if {![dict exists $worst $name] || $error > [lindex [dict get $worst $name] 0]} {
                    dict set worst $name [list $error $length $drain $bulk $gate]
                }
                if {$error > 0.02} {
                    lappend misses [format "%s %.1f %% at l %s, vds %s, vsb %s, vgs %s" $name [expr {100 * $error}] $length $drain $bulk $gate]
                }
            }
        }
        dict for {name found} $worst {
            puts [format "     worst %-5s %.2f %% at l %s, vds %s, vsb %s, vgs %s" $name [expr {100 * [lindex $found 0]}] {*}[lrange $found 1 end]]
        }
        expect {![llength $misses]} "[llength $misses] columns beyond 2 %: [join $misses {; }]"
    }]
}

test tables_lookup_by_gmid_and_density {
    set point [lavik::tables::lookup sg13_lv_nmos tt 27 -l 7 -vds 0.3375 -vsb 0.2 -vgs 0.555]
    set by_ratio [lavik::tables::lookup sg13_lv_nmos tt 27 -l 7 -vds 0.3375 -vsb 0.2 -gmid [dict get $point gmid]]
    set by_density [lavik::tables::lookup sg13_lv_nmos tt 27 -l 7 -vds 0.3375 -vsb 0.2 -idw [dict get $point idw]]
    expect {abs([dict get $by_ratio vgs] - 0.555) < 0.002} "vgs at gm/ID [dict get $point gmid] is [dict get $by_ratio vgs], not 0.555"
    expect {abs([dict get $by_density vgs] - 0.555) < 0.002} "vgs at ID/W [dict get $point idw] is [dict get $by_density vgs], not 0.555"
}

# capacitances per width against an ac run at one table point
test tables_capacitance_against_ac {
    set deck {* capacitances of sg13_lv_nmos at l 1 um, vds 0.6, vgs 0.6
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0.6 ac 0
vd d 0 0.6 ac 1
x1 d g 0 0 sg13_lv_nmos w=2u l=1u ng=1
.control
ac lin 1 1meg 1meg
let cdrain = imag(i(vd)) / (2 * pi * 1e6)
let cgatedrain = imag(i(vg)) / (2 * pi * 1e6)
print cdrain cgatedrain
alter vd ac 0
alter vg ac 1
ac lin 1 1meg 1meg
let cgate = imag(i(vg)) / (2 * pi * 1e6)
print cgate
.endc
.end}
    set measured [values [ngspice [run_folder capacitance_ac] $deck]]
    set table [lavik::tables::lookup sg13_lv_nmos tt 27 -l 1 -vds 0.6 -vsb 0 -vgs 0.6]
    near [dict get $table cggw] [expr {-[value $measured cgate] / 2e-6 * 1e9}] 0.02 "cggw against the ac gate capacitance"
    near [dict get $table cddw] [expr {-[value $measured cdrain] / 2e-6 * 1e9}] 0.02 "cddw against the ac drain capacitance"
    near [dict get $table cgdw] [expr {[value $measured cgatedrain] / 2e-6 * 1e9}] 0.02 "cgdw against the ac gate current of a drain step"
}

# slopes of the table's own current against its gm/ID and gds/ID
test tables_slopes_by_hand {
    set at [list sg13_lv_nmos tt 27 -l 1 -vsb 0]
    set below [lavik::tables::lookup {*}$at -vds 0.5 -vgs 0.59]
    set above [lavik::tables::lookup {*}$at -vds 0.5 -vgs 0.61]
    set middle [lavik::tables::lookup {*}$at -vds 0.5 -vgs 0.6]
    set slope [expr {log([dict get $above idw] / [dict get $below idw]) / 0.02}]
    near [dict get $middle gmid] $slope 0.02 "gm/ID against the slope of ln(ID/W) in vgs"

    set lower [lavik::tables::lookup {*}$at -vds 0.475 -vgs 0.6]
    set upper [lavik::tables::lookup {*}$at -vds 0.525 -vgs 0.6]
    set slope [expr {log([dict get $upper idw] / [dict get $lower idw]) / 0.05}]
    near [dict get $middle gdsid] $slope 0.05 "gds/ID against the slope of ln(ID/W) in vds"
}

# limits of the lookup

test tables_lookup_at_edges {
    foreach {option value} {-l 0.13 -l 10 -vds 0.05 -vds 1.32 -vsb 0 -vsb 1.1} {
        set query [dict create -l 1 -vds 0.6 -vsb 0 -vgs 0.6]
        dict set query $option $value
        lavik::tables::lookup sg13_lv_nmos tt 27 {*}$query
    }
    lavik::tables::lookup sg13_lv_nmos tt 27 -l 1 -vds 0.6 -vsb 0 -vgs 0
    lavik::tables::lookup sg13_lv_nmos tt 27 -l 1 -vds 0.6 -vsb 0 -vgs 1.32
}

foreach {name option value pattern} {
    length_short -l 0.1299 {*l 0.1299 is outside the tables*}
    length_long -l 10.001 {*l 10.001 is outside the tables*}
    drain_low -vds 0.0499 {*vds 0.0499 is outside the tables*}
    drain_high -vds 1.3201 {*vds 1.3201 is outside the tables*}
    bulk_negative -vsb -0.001 {*vsb -0.001 is outside the tables*}
    bulk_high -vsb 1.1001 {*vsb 1.1001 is outside the tables*}
    gate_negative -vgs -0.001 {*vgs -0.001 is outside the tables*}
    gate_high -vgs 1.3201 {*vgs 1.3201 is outside the tables*}
    ratio_high -gmid 45 {*gm/ID 45 is outside the tables*}
    ratio_low -gmid 0.5 {*gm/ID 0.5 is outside the tables*}
    density_high -idw 1e4 {*ID/W 1e4 uA/um is outside the tables*}
    garbled_length -l 1u {*l '1u' is not a number*}
} {
    test tables_lookup_refuses_$name [string map [list @option $option @value $value @pattern $pattern] {
        set query [dict create -l 1 -vds 0.6 -vsb 0]
        if {"@option" in {-gmid -idw}} {
            dict set query @option @value
        } else {
            dict set query -vgs 0.6
            dict set query @option @value
        }
        refuses {@pattern} {lavik::tables::lookup sg13_lv_nmos tt 27 {*}$query}
    }]
}

test tables_lookup_refuses_two_indices {
    refuses {*exactly one of -vgs, -gmid and -idw*} {
        lavik::tables::lookup sg13_lv_nmos tt 27 -l 1 -vds 0.6 -vsb 0 -vgs 0.6 -gmid 10
    }
}

# the peak of gm/ID splits the curve; the lookup takes the branch above it
proc synthetic_curve {ratios} {
    set gates {}
    foreach index [lavik::tables::range [llength $ratios]] {
        lappend gates [expr {0.1 * $index}]
    }
    return [dict create vgs $gates gmid $ratios]
}

test tables_gmid_branch_above_early_peak {
    set gate [lavik::tables::gate_at_gmid [synthetic_curve {10 20 30 25 15 5}] 15]
    expect {abs($gate - 0.4) < 1e-9} "gate is $gate, not 0.4 on the falling branch"
}

test tables_gmid_branch_above_late_peak {
    set gate [lavik::tables::gate_at_gmid [synthetic_curve {5 15 20 25 30 15}] 15]
    expect {abs($gate - 0.5) < 1e-9} "gate is $gate, not 0.5 on the falling branch"
}

test tables_gmid_beyond_peak {
    refuses {*gm/ID 30.01 is outside the tables (at most 30 here)*} {
        lavik::tables::gate_at_gmid [synthetic_curve {10 20 30 25 15 5}] 30.01
    }
}

# four-point Lagrange weights reproduce a cubic
test tables_weights_cubic {
    set axis {0 1 2 4 5 7}
    set total 0.0
    set sum 0.0
    foreach {index weight} [lavik::tables::weights $axis 3.3 x] {
        set x [lindex $axis $index]
        set total [expr {$total + $weight * (2 * $x ** 3 - $x ** 2 + 3)}]
        set sum [expr {$sum + $weight}]
    }
    near $total [expr {2 * 3.3 ** 3 - 3.3 ** 2 + 3}] 1e-12 "cubic from the weights"
    near $sum 1.0 1e-12 "sum of the weights"
}

# bad inputs

test tables_missing {
    with_tables [file join $characterise_cases no_tables] {
        refuses {*table*sg13_lv_nmos*tt_27C*l8.txt is missing*} {
            lavik::tables::load sg13_lv_nmos tt 27 8
        }
    }
}

test tables_garbled_value {
    with_tables [file join $characterise_cases tables_garbled] {
        refuses {*l8.txt line 5: not 12 numbers*0.3x*} {
            lavik::tables::load sg13_lv_nmos tt 27 8
        }
    }
}

test tables_short_row {
    with_tables [file join $characterise_cases tables_garbled] {
        refuses {*l4.txt line 6: not 12 numbers*} {
            lavik::tables::load sg13_lv_nmos tt 27 4
        }
    }
}

test tables_wrong_header {
    with_tables [file join $characterise_cases tables_garbled] {
        refuses {*l2.txt: header*does not name the columns*} {
            lavik::tables::load sg13_lv_nmos tt 27 2
        }
    }
}

test tables_gap {
    with_tables [file join $characterise_cases tables_garbled] {
        refuses {*l1.txt has no curve at vsb 0.3, vds 0.1*} {
            lavik::tables::load sg13_lv_nmos tt 27 1
        }
    }
}

test tables_unknown_corner {
    refuses {*unknown corner 'tf'*} {
        lavik::tables::lookup sg13_lv_nmos tf 27 -l 1 -vds 0.6 -vsb 0 -vgs 0.6
    }
}

test tables_unknown_temperature {
    refuses {*no tables at 30 C*} {
        lavik::tables::lookup sg13_lv_nmos tt 30 -l 1 -vds 0.6 -vsb 0 -vgs 0.6
    }
}

test tables_device_not_in_kit {
    refuses {*device 'sg13_lv_nfet' is not in the kit's low-voltage MOS models*} {
        lavik::tables::lookup sg13_lv_nfet tt 27 -l 1 -vds 0.6 -vsb 0 -vgs 0.6
    }
}

test characterise_unknown_corner {
    refuses {*unknown corner 'tf'*} {
        lavik::main {characterise --corners tt,tf}
    }
}

test characterise_device_not_in_kit {
    refuses {*device 'sg13_hv_nmos' is not in the kit's low-voltage MOS models*} {
        lavik::main {characterise --devices sg13_hv_nmos}
    }
}

test characterise_made_up_kit {
    refuses {*kit 'nokit' is not supported; lavik runs on ihp-sg13g2*} {
        lavik::main {characterise --kit nokit}
    }
}

test plot_refuses_unknown_temperature {
    refuses {*no tables at 30 C*} {
        lavik::plot::run tt 30
    }
}

test plot_missing_tables {
    with_tables [file join $characterise_cases no_tables] {
        refuses {*table*is missing*} {
            lavik::plot::run
        }
    }
}

# Pelgrom fit

set pelgrom_shapes {{0.5 0.5} {0.5 8} {8 0.5} {2 8} {2 2} {8 8}}

proc synthetic_rows {avt ab aw al shapes} {
    set rows {}
    foreach shape $shapes {
        lassign $shape width length
        set area [expr {$width * $length}]
        lappend rows [dict create width $width length $length \
            threshold_variance [expr {($avt * 1e-3) ** 2 / $area}] \
            factor_variance [expr {($ab * 1e-2) ** 2 / $area + ($aw * 1e-3 / $width) ** 2 + ($al * 1e-3 / $length) ** 2}]]
    }
    return $rows
}

test pelgrom_fit_recovers_synthetic {
    set fitted [lavik::pelgrom::fit [synthetic_rows 5.5 0.7 5.6 2.8 $pelgrom_shapes]]
    foreach name {avt ab aw al} expected {5.5 0.7 5.6 2.8} {
        near [dict get $fitted $name] $expected 1e-9 "fitted $name"
    }
}

test pelgrom_split_recovers_synthetic {
    set thresholds {0.002 -0.001 0.0005 -0.0015 0.003}
    set factors {0.01 0.004 -0.006 0.002 -0.008}
    set weak {}
    set strong {}
    foreach threshold $thresholds factor $factors {
        lappend weak [expr {-30 * $threshold + $factor}]
        lappend strong [expr {-4 * $threshold + $factor}]
    }
    set split [lavik::pelgrom::split_variance $weak $strong 30 4]
    near [dict get $split threshold_variance] [lavik::pelgrom::variance $thresholds] 1e-9 "threshold variance"
    near [dict get $split factor_variance] [lavik::pelgrom::variance $factors] 1e-9 "factor variance"
}

test pelgrom_split_limits {
    lavik::pelgrom::split_variance {0.1 0.2 0.3} {0.1 0.3 0.2} 5.001 4
    refuses {*gm/ID of the two biases*too close*} {
        lavik::pelgrom::split_variance {0.1 0.2 0.3} {0.1 0.3 0.2} 4.999 4
    }
    refuses {*the two biases hold 2 and 2 samples*} {
        lavik::pelgrom::split_variance {0.1 0.2} {0.1 0.3} 30 4
    }
}

test pelgrom_fit_limits {
    lavik::pelgrom::fit [synthetic_rows 5.5 0.7 5.6 2.8 [lrange $pelgrom_shapes 0 3]]
    refuses {*four geometries or more, not 3*} {
        lavik::pelgrom::fit [synthetic_rows 5.5 0.7 5.6 2.8 [lrange $pelgrom_shapes 0 2]]
    }
}

test pelgrom_fit_refuses_garbled_rows {
    set rows [synthetic_rows 5.5 0.7 5.6 2.8 $pelgrom_shapes]
    refuses {*lacks factor_variance*} {
        lavik::pelgrom::fit [lreplace $rows 0 0 [dict remove [lindex $rows 0] factor_variance]]
    }
    refuses {*threshold_variance '0'*not a positive number*} {
        lavik::pelgrom::fit [lreplace $rows 1 1 [dict replace [lindex $rows 1] threshold_variance 0]]
    }
}

test pelgrom_fit_refuses_inseparable {
    set rows [synthetic_rows 5.5 0.7 5.6 2.8 $pelgrom_shapes]
    set wide [lindex $rows 2]
    dict set wide factor_variance [expr {[dict get $wide factor_variance] / 20}]
    refuses {*not positive; the geometries do not separate the terms*} {
        lavik::pelgrom::fit [lreplace $rows 2 2 $wide]
    }
}

test pelgrom_parse_refuses_garbled {
    refuses {*= 1.2.3e-06', not a number*} {
        lavik::pelgrom::parse sg13_lv_nmos "sample 1 weak\n@n.xa0_0.nsg13_lv_nmos\[ids\] = 1.2.3e-06"
    }
    refuses {*before any sample*} {
        lavik::pelgrom::parse sg13_lv_nmos "@n.xa0_0.nsg13_lv_nmos\[ids\] = 1e-06"
    }
}

test pelgrom_missing_sample {
    set found [lavik::pelgrom::parse sg13_lv_nmos "nominal weak\n@n.xa0_0.nsg13_lv_nmos\[ids\] = 1e-06\n@n.xa0_0.nsg13_lv_nmos\[gm\] = 3e-05"]
    refuses {*no nominal current of pair 0 in the Monte Carlo output*} {
        lavik::pelgrom::differences sg13_lv_nmos $found {1 2 3}
    }
}

test pelgrom_fit_file_garbled {
    with_tables [file join $characterise_cases tables_garbled] {
        refuses {*Pelgrom fit*holds 'x5.5', not a positive number*} {
            lavik::pelgrom::coefficients sg13_lv_nmos
        }
    }
    with_tables [file join $characterise_cases no_tables] {
        refuses {*Pelgrom fit*pelgrom.txt is missing*} {
            lavik::pelgrom::coefficients sg13_lv_nmos
        }
    }
}

# second source: the model card's own sigmas, read from the kit
test pelgrom_against_model_card {
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set fitted [lavik::pelgrom::coefficients $device]
        set card [lavik::pelgrom::card ihp-sg13g2 $device]
        puts [format "     %s fit AVT %.3f AB %.3f AW %.2f AL %.2f, card %.3f %.3f %.2f %.2f" $device \
            {*}[dict values $fitted] {*}[dict values $card]]
        near [dict get $fitted avt] [dict get $card avt] 0.10 "AVT of $device against the card"
        near [dict get $fitted ab] [dict get $card ab] 0.10 "AB of $device against the card"
    }
}

# the first-cut source mirrored from one equal device, 200 seeds at ff_cold
proc mirror_sigma {seeds} {
    set netlist {* mirror of the first-cut source
.lib cornerMOSlv.lib mos_ff_mismatch
.temp -20
iref 0 g 4u
vd d 0 0.6
x1 g g 0 0 sg13_lv_nmos w=1.9u l=8u ng=1
x2 d g 0 0 sg13_lv_nmos w=1.9u l=8u ng=1
.end
}
    set names {@n.x1.nsg13_lv_nmos[ids] @n.x2.nsg13_lv_nmos[ids]}
    set runs {}
    set chunk [expr {([llength $seeds] + 3) / 4}]
    for {set first 0} {$first < [llength $seeds]} {incr first $chunk} {
        set folder [run_folder mirror_ff_cold_$first]
        ::lavik::write_file [file join $folder mirror.cir] $netlist
        set lines [list "* mirror samples" .control]
        foreach seed [lrange $seeds $first [expr {$first + $chunk - 1}]] {
            lappend lines "setseed $seed" "source mirror.cir" "save [join $names]" op "echo sample $seed" \
                "print [join $names]" remcirc
        }
        lappend lines .endc
        ::lavik::write_file [file join $folder deck.sp] [join $lines \n]\n
        lappend runs [list $folder ::mirror_collect]
    }
    set ::mirror_logs {}
    lavik::spice::run_all ihp-sg13g2 $runs [lavik::spice::processors]

    set ratios {}
    foreach seed $seeds {
        set currents [lmap name $names {
            if {![dict exists $::mirror_logs $seed $name]} {
                error "sample $seed lacks $name"
            }
            dict get $::mirror_logs $seed $name
        }]
        lappend ratios [expr {log([lindex $currents 1] / [lindex $currents 0])}]
    }
    return [expr {sqrt([lavik::pelgrom::variance $ratios])}]
}

proc mirror_collect {folder output} {
    set seed {}
    foreach line [split $output \n] {
        if {[regexp {^sample (\d+)$} $line -> seed]} {
            continue
        }
        if {[regexp {^(@n\.x[12]\.nsg13_lv_nmos\[ids\]) = (\S+)$} $line -> name value]} {
            dict set ::mirror_logs $seed $name $value
        }
    }
}

test pelgrom_predicts_ff_cold {
    set seeds [lavik::tables::range 200]
    set seeds [lmap seed $seeds {expr {$seed + 1}}]
    set measured [mirror_sigma $seeds]
    set point [lavik::tables::lookup sg13_lv_nmos ff -20 -l 8 -vds 0.6 -vsb 0 -idw [expr {4 / 1.9}]]
    set predicted [lavik::pelgrom::pair_sigma [lavik::pelgrom::coefficients sg13_lv_nmos] 1.9 8 [dict get $point gmid]]
    puts [format "     1.9/8 um at 4 uA, ff_cold: %.3f %% over 200 samples, %.3f %% from the fit at gm/ID %.2f" \
        [expr {100 * $measured}] [expr {100 * $predicted}] [dict get $point gmid]]
    near $predicted $measured 0.15 "predicted sigma of the mirror"
}
