source [file join $::harness::root tests sizing_benches.tcl]

proc with_bias {deck netlist} {
    if {![regsub {(?wi)^\.subckt dac6_bias .*?^\.ends} $deck [string trim $netlist] result]} {
        error "the deck holds no dac6_bias subcircuit"
    }
    return $result
}

# small-signal stack of the element at the unit bench's point, series source devices from the bottom
proc stack_devices {} {
    set series [dict get [lavik::record::load [lavik::record::path dac6]] device source series]
    set devices {}
    if {$series == 1} {
        lappend devices xms
    } else {
        for {set index 1} {$index <= $series} {incr index} {
            lappend devices xms_$index
        }
    }
    return [list {*}$devices xmc xmsp]
}

set stack_control "op\nlet idac = -i(vout)\nprint idac v(xbias.nref) v(xunit.ns)\n"
foreach device [stack_devices] {
    append stack_control "print @n.xunit.$device.nsg13_lv_nmos\[gm\] @n.xunit.$device.nsg13_lv_nmos\[gmb\] @n.xunit.$device.nsg13_lv_nmos\[gds\]\n"
}

proc stack_rout {values {devices {xms xmc xmsp}}} {
    set resistance 0
    foreach device $devices {
        foreach part {gm gmb gds} {
            set $part [value $values "@n.xunit.$device.nsg13_lv_nmos\[$part\]"]
        }
        set resistance [expr {$resistance + (1 + ($gm + $gmb) * $resistance) / $gds}]
    }
    return [expr {$resistance / 1e6}]
}

test unit_bench_against_stack {
    set deck [bench_deck unit_tb]
    set bench [values [ngspice [run_folder unit_bench] $deck]]
    set point [values [ngspice [run_folder unit_stack] [with_control $deck $::stack_control]]]

    near [value $bench iunit_ua] [expr {[value $point idac] * 1e6}] 0.001 "iunit_ua against the operating point"
    set difference [expr {([value $point v(xbias.nref)] - [value $point v(xunit.ns)]) * 1000}]
    expect {abs([value $bench ref_vds_mv] - $difference) < 0.5} \
        "ref_vds_mv is [value $bench ref_vds_mv], the operating point gives $difference"
    set hand [stack_rout $point [stack_devices]]
    puts [format "     rout_mohm %.1f from the bench, %.1f from the stack's gm, gmb and gds" [value $bench rout_mohm] $hand]
    near [value $bench rout_mohm] $hand 0.25 "rout_mohm against gm, gmb and gds of the stack"
}

test stack_rout_by_hand {
    set values {}
    foreach device {xms xmc xmsp} numbers {{20e-6 4e-6 2e-6} {30e-6 5e-6 1e-6} {40e-6 8e-6 4e-6}} {
        foreach part {gm gmb gds} number $numbers {
            dict set values "@n.xunit.$device.nsg13_lv_nmos\[$part\]" $number
        }
    }
    set source [expr {1 / 2e-6}]
    set cascode [expr {$source + (1 + 35e-6 * $source) / 1e-6}]
    set switch [expr {$cascode + (1 + 48e-6 * $cascode) / 4e-6}]
    near [stack_rout $values] [expr {$switch / 1e6}] 1e-9 "stack_rout"
}

test startup_bench_starts {
    set bench [values [ngspice [run_folder startup_bench] [bench_deck startup_tb]]]
    set current [value $bench iunit_ua]
    expect {$current > 3.88 && $current < 4.12} "iunit_ua is $current after the ramp"
}

# the built bias cell with its copy device MM cascoded from VCAS by a device of W, L and fingers
proc cascoded_copy {w l ng} {
    set text [bench_deck dac6_bias]
    if {![regsub -line {^(XMM(?:_\d+)?) NP (\S+) (\S+) (.*)$} $text \
            "\\1 NPC \\2 \\3 \\4\nXMMC NP VCAS NPC VSS sg13_lv_nmos w=${w}u l=${l}u ng=$ng m=1" text]} {
        error "the bias netlist has no copy device MM draining into NP"
    }
    if {![regexp {\.subckt dac6_bias .*?\n\.ends} $text netlist]} {
        error "the bias netlist holds no dac6_bias subcircuit"
    }
    return $netlist
}

# a copy mirror cascoded from VCAS and weaker than the VCAS diode holds the bias off
test startup_bench_sees_stuck_bias {
    set bench [values [ngspice [run_folder startup_stuck] [with_bias [bench_deck startup_tb] [cascoded_copy 0.5 10 1]]]]
    set current [value $bench iunit_ua]
    puts [format "     iunit_ua %.4f with the copy cascoded from VCAS" $current]
    expect {$current < 0.5} "iunit_ua is $current uA with a bias that should stay off"
}

# the same cascode at the element cascode's size starts from subthreshold current
test startup_bench_strong_cascoded_copy {
    set cascode [dict get [lavik::record::load [lavik::record::path dac6]] device cascode]
    set netlist [cascoded_copy [dict get $cascode w] [dict get $cascode l] [dict get $cascode ng]]
    set bench [values [ngspice [run_folder startup_strong] [with_bias [bench_deck startup_tb] $netlist]]]
    set current [value $bench iunit_ua]
    puts [format "     iunit_ua %.4f with the copy cascoded from VCAS by the element cascode's size" $current]
    expect {$current > 3.88 && $current < 4.12} "iunit_ua is $current after the ramp"
}
