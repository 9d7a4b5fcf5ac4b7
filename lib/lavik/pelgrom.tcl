namespace eval ::lavik::pelgrom {
    variable samples 200
    variable copies 8
    variable chunks 4
    variable temp 27
    variable drain 0.6

    # w l in um: squares, long and wide shapes
    variable geometries {
        {0.5 0.5} {1 1} {2 2} {4 4} {8 8}
        {0.5 2} {0.5 4} {0.5 8} {1 4} {1 8} {2 8}
        {2 0.5} {4 0.5} {8 0.5} {4 1} {8 1} {8 2}
    }

    # gate voltages in V (magnitudes), one near weak inversion and one in strong inversion
    variable gates {
        sg13_lv_nmos {0.15 0.7}
        sg13_lv_pmos {0.25 0.9}
    }

    variable convention {pair difference: sigma(ln(I1/I2))^2 = ((gm/ID) AVT)^2/(W L) + AB^2/(W L) + (AW/W)^2 + (AL/L)^2, so a single device has each coefficient divided by sqrt(2)}
    variable columns {device avt[mV*um] ab[%*um] aw[nm] al[nm]}
}

proc ::lavik::pelgrom::path {} {
    return [file join [::lavik::tables::folder] pelgrom.txt]
}

proc ::lavik::pelgrom::points_path {} {
    return [file join [::lavik::tables::folder] pelgrom_points.txt]
}

# pairs of every geometry on one gate and one drain source
proc ::lavik::pelgrom::netlist {device section} {
    variable geometries
    variable copies
    variable gates
    variable drain
    variable temp
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set lines [list "* pairs of $device, $section" ".lib cornerMOSlv.lib $section" ".temp $temp" \
        "vg g 0 [expr {$sign * [lindex [dict get $gates $device] 0]}]" \
        "vd d 0 [expr {$sign * $drain}]"]
    foreach geometry $geometries index [::lavik::tables::range [llength $geometries]] {
        lassign $geometry width length
        for {set copy 0} {$copy < $copies} {incr copy} {
            foreach side {a b} {
                lappend lines "x$side${index}_$copy d g 0 0 $device w=${width}u l=${length}u ng=1"
            }
        }
    }
    lappend lines .end
    return [join $lines \n]\n
}

proc ::lavik::pelgrom::vectors {device outputs copies} {
    variable geometries
    set names {}
    foreach index [::lavik::tables::range [llength $geometries]] {
        for {set copy 0} {$copy < $copies} {incr copy} {
            foreach side {a b} {
                foreach output $outputs {
                    lappend names "@n.x$side${index}_$copy.n$device\[$output\]"
                }
            }
        }
    }
    return $names
}

# ngspice sources the netlist once a seed, so each seed gives the same sample in any chunk;
# the currents are saved before each op because a print of an unsaved device parameter is slow
proc ::lavik::pelgrom::driver {device seeds} {
    variable gates
    variable copies
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    lassign [dict get $gates $device] weak strong
    set names [vectors $device ids $copies]
    set lines [list "* mismatch pairs of $device, seeds [lindex $seeds 0] to [lindex $seeds end]" \
        .control "set num_threads=1"]
    foreach seed $seeds {
        lappend lines "setseed $seed" "source pairs.cir" "save [join $names]" \
            "op" "echo sample $seed weak" "print [join $names]" \
            "alter vg dc = [expr {$sign * $strong}]" \
            "op" "echo sample $seed strong" "print [join $names]" \
            "remcirc"
    }
    lappend lines .endc
    return [join $lines \n]\n
}

proc ::lavik::pelgrom::nominal_driver {device} {
    variable gates
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    lassign [dict get $gates $device] weak strong
    set names [vectors $device {ids gm} 1]
    return [join [list "* nominal pairs of $device" .control "set num_threads=1" \
        "source pairs.cir" "save [join $names]" "op" "echo nominal weak" "print [join $names]" \
        "alter vg dc = [expr {$sign * $strong}]" "op" "echo nominal strong" "print [join $names]" \
        .endc] \n]\n
}

# values by sample and bias: dict {sample bias} -> dict {side index vector} -> number
proc ::lavik::pelgrom::parse {device output} {
    set found [dict create]
    set current {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(?:sample (\d+)|nominal) (weak|strong)\s*$} $line -> sample bias]} {
            set current [list [expr {$sample eq "" ? "nominal" : $sample}] $bias]
            continue
        }
        if {[regexp "^\\s*@n\\.x(\[ab\])(\\d+)_(\\d+)\\.n$device\\\[(\\w+)\\\]\\s*=\\s*(\\S+)\\s*\$" $line -> side index copy vector value]} {
            if {$current eq ""} {
                error "ngspice printed '$line' before any sample"
            }
            if {![string is double -strict $value]} {
                error "ngspice printed '$line', not a number"
            }
            dict set found $current [list $side $index $copy $vector] $value
        }
    }
    return $found
}

proc ::lavik::pelgrom::value {values run item what} {
    if {![dict exists $values $run $item]} {
        error "no $what in the Monte Carlo output"
    }
    return [dict get $values $run $item]
}

# per geometry: threshold and current-factor differences of every sample, split by the two biases
proc ::lavik::pelgrom::differences {device found seeds} {
    variable geometries
    variable copies
    set result {}
    foreach geometry $geometries index [::lavik::tables::range [llength $geometries]] {
        foreach bias {weak strong} {
            set current [value $found [list nominal $bias] [list a $index 0 ids] "nominal current of pair $index"]
            set slope [value $found [list nominal $bias] [list a $index 0 gm] "nominal gm of pair $index"]
            if {$current <= 0} {
                error "nominal current of pair $index at the $bias bias is $current"
            }
            set ratio($bias) [expr {$slope / $current}]
        }
        set weak_logs {}
        set strong_logs {}
        foreach seed $seeds {
            for {set copy 0} {$copy < $copies} {incr copy} {
                foreach bias {weak strong} {
                    set a [value $found [list $seed $bias] [list a $index $copy ids] "current of device a, pair ${index}_$copy, sample $seed"]
                    set b [value $found [list $seed $bias] [list b $index $copy ids] "current of device b, pair ${index}_$copy, sample $seed"]
                    if {$a <= 0 || $b <= 0} {
                        error "pair ${index}_$copy, sample $seed, $bias bias: currents $a and $b are not both positive"
                    }
                    lappend ${bias}_logs [expr {log($a / $b)}]
                }
            }
        }
        lappend result [dict create width [lindex $geometry 0] length [lindex $geometry 1] \
            weak_gmid $ratio(weak) strong_gmid $ratio(strong) \
            {*}[split_variance $weak_logs $strong_logs $ratio(weak) $ratio(strong)]]
    }
    return $result
}

# ln(I1/I2) = -(gm/ID) dVT + dB at both biases; the two equations give dVT and dB of each sample
proc ::lavik::pelgrom::split_variance {weak_logs strong_logs weak_gmid strong_gmid} {
    if {[llength $weak_logs] != [llength $strong_logs] || [llength $weak_logs] < 3} {
        error "the two biases hold [llength $weak_logs] and [llength $strong_logs] samples"
    }
    if {abs($weak_gmid - $strong_gmid) < 1} {
        error "gm/ID of the two biases ($weak_gmid and $strong_gmid) are too close to split"
    }
    set thresholds {}
    set factors {}
    foreach weak $weak_logs strong $strong_logs {
        lappend thresholds [expr {-($weak - $strong) / ($weak_gmid - $strong_gmid)}]
        lappend factors [expr {($weak_gmid * $strong - $strong_gmid * $weak) / ($weak_gmid - $strong_gmid)}]
    }
    return [dict create samples [llength $weak_logs] \
        threshold_variance [variance $thresholds] factor_variance [variance $factors]]
}

proc ::lavik::pelgrom::variance {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$sum / ($count - 1)}]
}

# least squares on relative residuals: threshold variance against 1/(W L), factor variance
# against 1/(W L), 1/W^2 and 1/L^2; widths and lengths in um
proc ::lavik::pelgrom::fit {rows} {
    package require math::linearalgebra
    if {[llength $rows] < 4} {
        error "the fit needs four geometries or more, not [llength $rows]"
    }
    set numerator 0.0
    set denominator 0.0
    set matrix {}
    set target {}
    foreach row $rows {
        foreach key {width length threshold_variance factor_variance} {
            if {![dict exists $row $key]} {
                error "a fit row lacks $key"
            }
            set value [dict get $row $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "a fit row has $key '$value', not a positive number"
            }
            set $key $value
        }
        set area [expr {$width * $length}]
        set numerator [expr {$numerator + 1.0 / ($area * $threshold_variance)}]
        set denominator [expr {$denominator + 1.0 / ($area * $threshold_variance) ** 2}]
        lappend matrix [list [expr {1.0 / ($area * $factor_variance)}] \
            [expr {1.0 / ($width ** 2 * $factor_variance)}] [expr {1.0 / ($length ** 2 * $factor_variance)}]]
        lappend target 1.0
    }
    set threshold [expr {$numerator / $denominator}]
    lassign [math::linearalgebra::leastSquaresSVD $matrix $target] factor width_term length_term
    foreach {name value} [list AVT^2 $threshold AB^2 $factor AW^2 $width_term AL^2 $length_term] {
        if {$value <= 0} {
            error "the fit gives $name = $value, not positive; the geometries do not separate the terms"
        }
    }
    return [dict create avt [expr {1e3 * sqrt($threshold)}] ab [expr {1e2 * sqrt($factor)}] \
        aw [expr {1e3 * sqrt($width_term)}] al [expr {1e3 * sqrt($length_term)}]]
}

# sigma of ln(I1/I2) of a pair, as a fraction; coefficients in mV um, % um, nm, nm
proc ::lavik::pelgrom::pair_sigma {coefficients width length gmid} {
    set area [expr {$width * $length}]
    dict with coefficients {}
    return [expr {sqrt(($gmid * $avt * 1e-3) ** 2 / $area + ($ab * 1e-2) ** 2 / $area
        + ($aw * 1e-3 / $width) ** 2 + ($al * 1e-3 / $length) ** 2)}]
}

# the model card's one-device sigmas, scaled to the pair convention
proc ::lavik::pelgrom::card {kit device} {
    set path [file join [::lavik::spice::models $kit] models sg13g2_moslv_mismatch.lib]
    if {![file readable $path]} {
        error "no mismatch parameters at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set prefix [string map {sg13_lv_ sg13g2_lv_} $device]
    foreach name {delvto factuo dw dl} {
        if {![regexp -line "^\\s*\\.param\\s+${prefix}_${name}_mm\\s*=\\s*(\\S+)\\s*\$" $text -> value($name)]} {
            error "$path gives no ${prefix}_${name}_mm"
        }
        if {![string is double -strict $value($name)]} {
            error "$path gives ${prefix}_${name}_mm = '$value($name)', not a number"
        }
    }
    set root2 [expr {sqrt(2)}]
    return [dict create avt [expr {$root2 * $value(delvto) * 1e3}] ab [expr {$root2 * $value(factuo) * 1e2}] \
        aw [expr {$root2 * $value(dw) * 1e9}] al [expr {$root2 * $value(dl) * 1e9}]]
}

# reading the fit

proc ::lavik::pelgrom::coefficients {device} {
    variable columns
    set path [path]
    foreach {number line} [::lavik::tables::records $path "Pelgrom fit" $columns] {
        if {[llength $line] != [llength $columns]} {
            error "Pelgrom fit $path: '$line' does not hold [llength $columns] fields"
        }
        lassign $line name avt ab aw al
        foreach value [list $avt $ab $aw $al] {
            if {![string is double -strict $value] || $value <= 0} {
                error "Pelgrom fit $path: '$line' holds '$value', not a positive number"
            }
        }
        if {$name eq $device} {
            return [dict create avt $avt ab $ab aw $aw al $al]
        }
    }
    error "Pelgrom fit $path holds no row for $device"
}

# characterise

proc ::lavik::pelgrom::build {kit jobs devices} {
    variable samples
    variable chunks
    variable found
    set runs {}
    foreach device $devices {
        set folder [file join $::lavik::root build characterise pelgrom $device]
        ::lavik::spice::folder $kit $folder/nominal
        ::lavik::write_file $folder/nominal/pairs.cir [netlist $device mos_tt]
        ::lavik::write_file $folder/nominal/deck.sp [nominal_driver $device]
        lappend runs [list $folder/nominal [list ::lavik::pelgrom::collect $device]]
        set size [expr {($samples + $chunks - 1) / $chunks}]
        for {set first 1} {$first <= $samples} {incr first $size} {
            set seeds {}
            for {set seed $first} {$seed < $first + $size && $seed <= $samples} {incr seed} {
                lappend seeds $seed
            }
            set run $folder/seeds_$first
            ::lavik::spice::folder $kit $run
            ::lavik::write_file $run/pairs.cir [netlist $device mos_tt_mismatch]
            ::lavik::write_file $run/deck.sp [driver $device $seeds]
            lappend runs [list $run [list ::lavik::pelgrom::collect $device]]
        }
    }
    set found [dict create]
    ::lavik::spice::run_all $kit $runs $jobs
    write $devices
}

proc ::lavik::pelgrom::collect {device folder output} {
    variable found
    dict for {run values} [parse $device $output] {
        dict set found $device $run $values
    }
    puts "characterise: Monte Carlo of $device pairs, [file tail $folder]"
    flush stdout
}

proc ::lavik::pelgrom::write {devices} {
    variable found
    variable samples
    variable copies
    variable convention
    variable columns
    variable temp
    variable gates
    set seeds [::lavik::tables::range $samples]
    set seeds [lmap seed $seeds {expr {$seed + 1}}]
    set fits {}
    set points {}
    foreach device $devices {
        if {![dict exists $found $device]} {
            error "no Monte Carlo output for $device"
        }
        set rows [differences $device [dict get $found $device] $seeds]
        set coefficients [fit $rows]
        lassign [dict get $gates $device] weak strong
        lappend fits [format "%s %.4g %.4g %.4g %.4g" $device {*}[dict values $coefficients]]
        foreach row $rows {
            foreach key {width length weak_gmid strong_gmid threshold_variance factor_variance} {
                set $key [dict get $row $key]
            }
            set area [expr {$width * $length}]
            lappend points [format "%s %g %g %g %.4g %g %.4g %.4g %.4g %.4g %.4g" $device $width $length \
                $weak $weak_gmid $strong $strong_gmid \
                [expr {1e3 * sqrt($threshold_variance)}] [expr {[dict get $coefficients avt] / sqrt($area)}] \
                [expr {1e2 * sqrt($factor_variance)}] \
                [expr {1e2 * [pair_sigma [dict replace $coefficients avt 0] $width $length 0]}]]
        }
    }
    set header "# Pelgrom fit from mos_tt_mismatch at $temp C, seeds 1 to $samples, $copies pairs of each geometry a seed; written by lavik characterise\n# $convention"
    ::lavik::write_file [path] "$header\n[join $columns]\n[join $fits \n]\n"
    ::lavik::write_file [points_path] "$header\ndevice w\[um\] l\[um\] vgs_weak\[V\] gmid_weak\[1/V\] vgs_strong\[V\] gmid_strong\[1/V\] sigma_vt\[mV\] fit_vt\[mV\] sigma_beta\[%\] fit_beta\[%\]\n[join $points \n]\n"
    puts "characterise: Pelgrom coefficients, $convention"
    puts [join $columns]
    puts [join $fits \n]
}
