namespace eval ::lavik::size {
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos

    # design rules
    variable headroom 0.05
    variable sigma_margin 1.43
    variable reference_units 4
    variable zu_inl 0.05
    variable settle_share 0.7
    variable settle_knee 0.05
    variable near_miss 0.01
    variable longest 10
    variable widest 10
    variable grid 0.01

    # candidates, smallest first
    variable switch_length 0.13
    variable switch_widths {2 3 4 5 6 7 8 10 12}
    variable cascode_gmid 28
    variable cascode_lengths {1 1.5 2 3 4}
    variable diode_lengths {0.35 0.5 0.75 1 1.5 2 3 5 10}
    variable driver_length 0.13
    variable driver_fingers 8
    variable driver_finger_widths {0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1}
    variable source_gmids {3.5 4 4.5 5 5.5 6 6.5 7 8 9 10 12 14}

    # bias lines
    variable vlow_overdrive 0.15
    variable vlow_step_limit 0.02
    variable vbn_step_limit 0.0005
    variable sink_room 0.05
    variable vlow_reference_widths {0.4 0.5 0.6 0.8 1 1.2 1.5 2 3 4}
    variable vlow_sink_widths {0.5 0.6 0.8 1 1.2 1.5 2 2.5 3 4 5 6 8 10 15 20}
    variable cap_fingers_most 200

    # bias devices of fixed size, and the first finger of each sized one
    variable fixed {
        mirror_p       {sg13_lv_pmos 2 2 1}
        vlow_reference {sg13_lv_nmos 1 10 1}
        vlow_follower  {sg13_lv_nmos 4 0.5 1}
        vlow_sink      {sg13_lv_nmos 2.5 0.13 1}
        vlow_cap       {sg13_lv_pmos 10 10 1}
        vcas_cap       {sg13_lv_nmos 10 10 1}
        vbn_cap        {sg13_lv_nmos 10 10 1}
    }

    variable cache
    array set cache {}
}

proc ::lavik::size::fail {message} {
    return -code error -errorcode {LAVIK SIZE} "lavik size: $message"
}

# tables

proc ::lavik::size::temperature {corner} {
    return [dict get $corner temp]
}

proc ::lavik::size::look {device corner args} {
    variable cache
    set key [list $device [dict get $corner process] [dict get $corner temp] {*}$args]
    if {![info exists cache($key)]} {
        set cache($key) [::lavik::tables::lookup $device [dict get $corner process] [dict get $corner temp] {*}$args]
    }
    return $cache($key)
}

proc ::lavik::size::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# a stack of n devices of L/n is taken as one device of length L, whose density at a given
# inversion level is that of L/n divided by n
proc ::lavik::size::at_current {device corner shape current vds vsb} {
    lassign [composition $shape] parallel series
    set length [expr {[dict get $shape l] / $series}]
    set density [expr {double($current) * $series / [dict get $shape w]}]
    set vds [clamp $vds 0.05 1.32]
    return [look $device $corner -l $length -vds $vds -vsb $vsb -idw $density]
}

proc ::lavik::size::composition {shape} {
    variable longest
    variable widest
    if {[dict exists $shape series]} {
        set series [dict get $shape series]
    } else {
        set series [expr {max(1, int(ceil([dict get $shape l] / $longest - 1e-9)))}]
    }
    set parallel [expr {max([dict get $shape ng], int(ceil([dict get $shape w] / $widest - 1e-9)))}]
    return [list $parallel $series]
}

proc ::lavik::size::shape {w l {ng 1}} {
    return [dict create w $w l $l ng $ng]
}

proc ::lavik::size::round_to {value step} {
    return [expr {$step * round($value / $step)}]
}

# worst of a dict of values; ties go to the first
proc ::lavik::size::worst {values {sense max}} {
    set found {}
    dict for {name value} $values {
        if {$found eq "" || ($sense eq "max" ? $value > [lindex $found 1] : $value < [lindex $found 1])} {
            set found [list $name $value]
        }
    }
    if {$found eq ""} {
        fail "no value to choose a worst from"
    }
    return $found
}

# step 1 and 2: unit current and output window

proc ::lavik::size::unit_current {spec} {
    return [expr {double([dict get $spec full_scale_current]) / (2 ** [dict get $spec resolution] - 1)}]
}

proc ::lavik::size::output_low {spec corner} {
    set high [expr {[dict get $spec full_scale_current] * (1 + [dict get $spec full_scale_tolerance] / 100.0)}]
    return [expr {[dict get $corner vdd] - $high * 1e-6 * [dict get $spec load_resistance]}]
}

# the on switch has its gate at VDD and its source at VX, which is also its source-bulk voltage
proc ::lavik::size::switch_point {spec corner switch} {
    variable nmos
    set current [unit_current $spec]
    set vdd [dict get $corner vdd]
    set vout [output_low $spec $corner]
    set vx [expr {$vdd - 0.6}]
    for {set step 0} {$step < 40} {incr step} {
        set point [at_current $nmos $corner $switch $current [expr {$vout - $vx}] [clamp $vx 0 1.1]]
        set next [expr {$vdd - [dict get $point vgs]}]
        if {abs($next - $vx) < 1e-5} {
            break
        }
        set vx [expr {0.5 * ($vx + $next)}]
    }
    if {abs($next - $vx) >= 1e-5} {
        fail "the switch's source voltage does not converge at [dict get $corner name]"
    }
    dict set point vx $next
    dict set point vout $vout
    return $point
}

# step 3: the bias stack at one corner for a given VCAS diode

proc ::lavik::size::cascode_at {spec corner cascode ns top} {
    variable nmos
    return [at_current $nmos $corner $cascode [unit_current $spec] [expr {$top - $ns}] $ns]
}

proc ::lavik::size::source_at {spec corner source ns} {
    variable nmos
    return [at_current $nmos $corner $source [unit_current $spec] $ns 0]
}

# NS from VCAS through the element cascode, NREF through the reference cascode
proc ::lavik::size::stack {spec corner design} {
    set switch [switch_point $spec $corner [dict get $design switch]]
    set vx [dict get $switch vx]
    set diode [diode_vgs $::lavik::size::nmos $corner [dict get $design vcas_diode] [unit_current $spec]]
    set vcas [dict get $diode vgs]

    set ns 0.3
    for {set step 0} {$step < 40} {incr step} {
        set source [source_at $spec $corner [dict get $design source] $ns]
        set cascode [cascode_at $spec $corner [dict get $design cascode] $ns $vx]
        set next [expr {max(0.0, $vcas - [dict get $cascode vgs])}]
        if {abs($next - $ns) < 1e-5} {
            break
        }
        set ns $next
    }
    set vbn [dict get $source vgs]
    set nref $ns
    for {set step 0} {$step < 40} {incr step} {
        set reference [cascode_at $spec $corner [dict get $design cascode] $nref $vbn]
        set next [expr {max(0.0, $vcas - [dict get $reference vgs])}]
        if {abs($next - $nref) < 1e-5} {
            break
        }
        set nref $next
    }
    return [dict create switch $switch diode $diode source $source cascode $cascode reference $reference \
        vx $vx vcas $vcas ns $ns nref $nref vbn $vbn vout [dict get $switch vout] \
        corner $corner shape [dict get $design source]]
}

# margins in V: source VDS over vdsat, each cascode VDS over vdsat plus the headroom rule
proc ::lavik::size::margins {stack} {
    variable headroom
    dict with stack {}
    return [dict create \
        source [expr {$ns - [dict get $source vdsat]}] \
        cascode [expr {$vx - $ns - [dict get $cascode vdsat] - $headroom}] \
        reference [expr {$vbn - $nref - [dict get $reference vdsat] - $headroom}]]
}

# NS window at one corner: the source's vdsat below, the tighter cascode rule above
proc ::lavik::size::ns_window {spec corner design} {
    variable headroom
    set vx [dict get [switch_point $spec $corner [dict get $design switch]] vx]
    set ns 0.3
    for {set step 0} {$step < 3} {incr step} {
        set source [source_at $spec $corner [dict get $design source] $ns]
        set vbn [dict get $source vgs]
        set low [dict get $source vdsat]
        set cascode [cascode_at $spec $corner [dict get $design cascode] $ns $vx]
        set reference [cascode_at $spec $corner [dict get $design cascode] $ns $vbn]
        set high [expr {min($vx - [dict get $cascode vdsat], $vbn - [dict get $reference vdsat]) - $headroom}]
        set ns [clamp [expr {0.5 * ($low + $high)}] 0.05 1.1]
    }
    return [list $low $high $vx]
}

# widths of a VCAS diode of one length that put NS inside the window, narrowest first
proc ::lavik::size::diode_widths {spec corner design window length} {
    variable nmos
    lassign $window low high vx
    set widths {}
    foreach level [list $high $low] {
        set level [clamp $level 0.05 1.1]
        set gate [dict get [cascode_at $spec $corner [dict get $design cascode] $level $vx] vgs]
        set vcas [expr {$level + $gate}]
        set diode [look $nmos $corner -l $length -vds [clamp $vcas 0.05 1.32] -vsb 0 -vgs $vcas]
        lappend widths [expr {[unit_current $spec] / [dict get $diode idw]}]
    }
    return $widths
}

# the VCAS diode that centres NS in the windows of every corner, at the length with the most room;
# where the windows miss, the margins of this diode name the corner that is short
proc ::lavik::size::vcas_diode {spec design} {
    variable diode_lengths
    variable grid
    set windows {}
    dict for {name corner} [dict get $spec corners] {
        dict set windows $name [ns_window $spec [corner_named $spec $name] $design]
    }
    set best {}
    foreach length $diode_lengths {
        set narrowest 0.15
        set widest Inf
        dict for {name window} $windows {
            lassign [diode_widths $spec [corner_named $spec $name] $design $window $length] narrow wide
            set narrowest [expr {max($narrowest, $narrow)}]
            set widest [expr {min($widest, $wide)}]
        }
        if {$best eq "" || $widest / $narrowest > [lindex $best 0]} {
            set best [list [expr {$widest / $narrowest}] [expr {sqrt($narrowest * $widest)}] $length]
        }
    }
    lassign $best room width length
    set fingers [expr {max(1, int(ceil($width / 10.0)))}]
    return [shape [expr {$fingers * [round_to [expr {$width / $fingers}] $grid]}] $length $fingers]
}

# headroom of a design at every corner; the worst margin names its corner and device
proc ::lavik::size::headroom {spec design} {
    set stacks {}
    set found {}
    dict for {name corner} [dict get $spec corners] {
        set stack [stack $spec $corner $design]
        dict set stacks $name $stack
        dict for {part margin} [margins $stack] {
            dict set found [list $name $part] $margin
        }
    }
    lassign [worst $found min] where margin
    return [list $stacks [list $margin {*}$where]]
}

# step 4 and 5: source area for the row's sigma, W and L from the density at tt

proc ::lavik::size::sigma_device {coefficients shape gmid} {
    lassign [composition $shape] parallel series
    set w [dict get $shape w]
    set l [dict get $shape l]
    # coefficients in mV um, % um, nm and nm
    dict with coefficients {}
    set pair [expr {(($gmid * $avt * 1e-3) ** 2 + ($ab * 1e-2) ** 2) / ($w * $l)
        + ($aw * 1e-3 / $w) ** 2 * $parallel / $series + ($al * 1e-3 / $l) ** 2 * $series / $parallel}]
    return [expr {sqrt($pair / 2)}]
}

proc ::lavik::size::sigma_row {coefficients shape gmid} {
    variable reference_units
    set device [sigma_device $coefficients $shape $gmid]
    return [expr {$device * sqrt(1 + 1.0 / $reference_units)}]
}

proc ::lavik::size::corner_named {spec name} {
    set corner [dict get $spec corners $name]
    dict set corner name $name
    return $corner
}

# W and L at a given gm/ID at tt with W L equal to area
proc ::lavik::size::source_shape {spec gmid area} {
    variable nmos
    variable grid
    variable longest
    variable widest
    set typical [typical $spec]
    set current [unit_current $spec]
    set low [expr {log(0.5)}]
    set high [expr {log(400.0)}]
    for {set step 0} {$step < 40} {incr step} {
        set length [expr {exp(0.5 * ($low + $high))}]
        set series [expr {max(1, int(ceil($length / $longest - 1e-9)))}]
        set point [look $nmos $typical -l [expr {$length / $series}] -vds 0.3 -vsb 0 -gmid $gmid]
        set width [expr {$current * $series / [dict get $point idw]}]
        if {$width * $length > $area} {
            set high [expr {log($length)}]
        } else {
            set low [expr {log($length)}]
        }
    }
    set length [expr {exp($high)}]
    set series [expr {max(1, int(ceil($length / $longest - 1e-9)))}]
    set point [look $nmos $typical -l [expr {$length / $series}] -vds 0.3 -vsb 0 -gmid $gmid]
    set width [expr {$current * $series / [dict get $point idw]}]
    set length [expr {$series * [round_to [expr {$length / $series}] $grid]}]
    set fingers [expr {max(1, int(ceil($width / $widest - 1e-9)))}]
    set width [expr {$fingers * [round_to [expr {$width / $fingers + 0.5 * $grid}] $grid]}]
    return [dict create w $width l [round_to $length $grid] ng $fingers series $series]
}

proc ::lavik::size::typical {spec} {
    dict for {name corner} [dict get $spec corners] {
        if {[dict get $corner process] eq "tt"} {
            return [corner_named $spec $name]
        }
    }
    fail "the specification has no corner of process tt"
}

# gm/ID of the source at each mismatch corner, the highest first
proc ::lavik::size::matching_corner {spec shape} {
    variable nmos
    set ratios {}
    foreach name [dict get $spec mismatch_corners] {
        set corner [corner_named $spec $name]
        set point [at_current $nmos $corner $shape [unit_current $spec] 0.3 0]
        dict set ratios $name [dict get $point gmid]
    }
    return [worst $ratios max]
}

proc ::lavik::size::source {spec coefficients gmid} {
    variable sigma_margin
    set target [expr {[dict get $spec sigma_unit] / 100.0 / $sigma_margin}]
    set area 25.0
    for {set step 0} {$step < 30} {incr step} {
        set shape [source_shape $spec $gmid $area]
        lassign [matching_corner $spec $shape] corner ratio
        set sigma [sigma_row $coefficients $shape $ratio]
        set next [expr {$area * ($sigma / $target) ** 2}]
        if {abs($next / $area - 1) < 1e-3} {
            break
        }
        set area $next
    }

    # the density steps where the source splits into two, so the area may have to pass the target
    for {set step 0} {$step < 60 && $sigma > $target} {incr step} {
        set area [expr {$area * 1.01}]
        set shape [source_shape $spec $gmid $area]
        lassign [matching_corner $spec $shape] corner ratio
        set sigma [sigma_row $coefficients $shape $ratio]
    }
    return [dict create shape $shape corner $corner gmid $ratio sigma $sigma target $target area $area]
}

# step 6: cascode at its gm/ID, output resistance of the stack

proc ::lavik::size::cascode_shape {spec length} {
    variable nmos
    variable cascode_gmid
    variable grid
    set point [look $nmos [typical $spec] -l $length -vds 0.2 -vsb 0.3 -gmid $cascode_gmid]
    set width [expr {[unit_current $spec] / [dict get $point idw]}]
    set fingers [expr {max(1, int(ceil($width / 10.0 - 1e-9)))}]
    return [shape [expr {$fingers * [round_to [expr {$width / $fingers}] $grid]}] $length $fingers]
}

proc ::lavik::size::zu_required {spec} {
    variable zu_inl
    set elements [expr {2 ** [dict get $spec resolution] - 1}]
    return [expr {$elements ** 2 * [dict get $spec load_resistance] / (4 * $zu_inl)}]
}

# the devices of a series source from the bottom up, each drain found by bisection at the
# current of the stack and the gate at VBN; the top device takes the rest up to NS
proc ::lavik::size::series_points {spec stack {current {}}} {
    variable nmos
    set shape [dict get $stack shape]
    set corner [dict get $stack corner]
    lassign [composition $shape] parallel series
    set length [expr {[dict get $shape l] / $series}]
    if {$current eq ""} {
        set current [unit_current $spec]
    }
    set density [expr {$current / [dict get $shape w]}]
    set vbn [dict get $stack vbn]
    set ns [dict get $stack ns]
    set points {}
    set below 0.0
    for {set index 1} {$index < $series} {incr index} {
        lassign [list 0.05 [expr {$ns - $below}]] low high
        for {set step 0} {$step < 30} {incr step} {
            set vds [expr {0.5 * ($low + $high)}]
            # a deep stack can leave a device under the tables' least VDS, where it is taken at that VDS
            set point [look $nmos $corner -l $length -vds [clamp $vds 0.05 1.32] -vsb [clamp $below 0 1.1] -vgs [expr {$vbn - $below}]]
            if {[dict get $point idw] > $density} {
                set high $vds
            } else {
                set low $vds
            }
        }
        lappend points $point
        set below [expr {$below + $vds}]
    }
    lappend points [look $nmos $corner -l $length -vds [clamp [expr {$ns - $below}] 0.05 1.32] \
        -vsb [clamp $below 0 1.1] -vgs [expr {$vbn - $below}]]
    return $points
}

# r = r_below + (1 + (gm + gmb) r_below) / gds, device by device from the source up
proc ::lavik::size::zu {spec stack} {
    set current [expr {[unit_current $spec] * 1e-6}]
    set points [list [dict get $stack source]]
    if {[dict exists $stack shape] && [lindex [composition [dict get $stack shape]] 1] > 1} {
        set points [series_points $spec $stack]
    }
    lappend points [dict get $stack cascode] [dict get $stack switch]
    set resistance 0.0
    foreach point $points {
        set gm [expr {([dict get $point gmid] + [dict get $point gmbid]) * $current}]
        set gds [expr {[dict get $point gdsid] * $current}]
        set resistance [expr {$resistance + (1 + $gm * $resistance) / $gds}]
    }
    return $resistance
}

# step 3 to 6 for one switch and cascode: the lowest source gm/ID that keeps every margin

proc ::lavik::size::design_at {spec coefficients switch cascode gmid} {
    set source [source $spec $coefficients $gmid]
    set design [dict create switch $switch cascode $cascode source [dict get $source shape]]
    dict set design vcas_diode [vcas_diode $spec $design]
    lassign [headroom $spec $design] stacks worst
    return [dict create design $design matching $source stacks $stacks worst $worst gmid $gmid]
}

proc ::lavik::size::lowest_gmid {spec coefficients switch cascode} {
    variable source_gmids
    set scanned {}
    set first {}
    foreach gmid $source_gmids {
        set trial [design_at $spec $coefficients $switch $cascode $gmid]
        lappend scanned $gmid $trial
        if {[lindex [dict get $trial worst] 0] >= 0} {
            set first $gmid
            break
        }
    }

    # the margins hold in a narrow band of gm/ID, so search around the best point of the scan
    if {$first eq ""} {
        set index 0
        set best 0
        foreach {gmid trial} $scanned {
            if {[lindex [dict get $trial worst] 0] > [lindex [dict get [lindex $scanned [expr {2 * $best + 1}]] worst] 0]} {
                set best $index
            }
            incr index
        }
        set count [expr {[llength $scanned] / 2}]
        set low [lindex $scanned [expr {2 * max($best - 1, 0)}]]
        set high [lindex $scanned [expr {2 * min($best + 1, $count - 1)}]]
        set top [lindex $scanned [expr {2 * $best + 1}]]
        set ratio [expr {(sqrt(5) - 1) / 2}]
        for {set step 0} {$step < 10 && [lindex [dict get $top worst] 0] < 0} {incr step} {
            set left [expr {$high - $ratio * ($high - $low)}]
            set right [expr {$low + $ratio * ($high - $low)}]
            set at_left [design_at $spec $coefficients $switch $cascode $left]
            set at_right [design_at $spec $coefficients $switch $cascode $right]
            foreach trial [list $at_left $at_right] {
                if {[lindex [dict get $trial worst] 0] > [lindex [dict get $top worst] 0]} {
                    set top $trial
                }
            }
            if {[lindex [dict get $at_left worst] 0] > [lindex [dict get $at_right worst] 0]} {
                set high $right
            } else {
                set low $left
            }
        }
        if {[lindex [dict get $top worst] 0] < 0} {
            return [dict replace $top feasible 0]
        }
        set first [dict get $top gmid]
        set below $low
    } else {
        set below [lindex $scanned end-3]
        set top [lindex $scanned end]
    }

    # bisect between the last gm/ID that failed and the first that held
    if {$below ne "" && $below < $first} {
        set low $below
        set high $first
        while {$high - $low > 0.02} {
            set middle [expr {0.5 * ($low + $high)}]
            set trial [design_at $spec $coefficients $switch $cascode $middle]
            if {[lindex [dict get $trial worst] 0] >= 0} {
                set top $trial
                set high $middle
            } else {
                set low $middle
            }
        }
    }
    return [dict replace $top feasible 1]
}

# step 7 and 8: driver and settling with stiff bias lines

# VLOW: a flipped follower; MLF, fed with Iu from MP3 into VLA, holds VLOW at VLG - VGS,f,
# and MLS, its gate on VLA, sinks whatever the drivers push into VLOW
proc ::lavik::size::diode_vgs {device corner shape current} {
    set vgs 0.5
    for {set step 0} {$step < 60} {incr step} {
        set point [at_current $device $corner $shape $current $vgs 0]
        if {abs([dict get $point vgs] - $vgs) < 1e-6} {
            return $point
        }
        set vgs [expr {0.5 * ($vgs + [dict get $point vgs])}]
    }
    fail "a diode of [dict get $shape w]/[dict get $shape l] um does not converge at [dict get $corner name]"
}

proc ::lavik::size::vlow_at {spec corner design {sunk 0.0}} {
    variable nmos
    variable pmos
    set current [unit_current $spec]
    set vdd [dict get $corner vdd]
    set reference [diode_vgs $nmos $corner [dict get $design vlow_reference] $current]
    set vlg [dict get $reference vgs]
    set mirror [dict get $design mirror_p]
    set vsg [dict get [diode_vgs $pmos $corner $mirror $current] vgs]

    set vla 0.5
    set vlow 0.3
    for {set step 0} {$step < 80} {incr step} {
        set source [look $pmos $corner -l [dict get $mirror l] -vds [clamp [expr {$vdd - $vla}] 0.05 1.32] -vsb 0 -vgs $vsg]
        set bias [expr {[dict get $source idw] * [dict get $mirror w]}]
        set follower [at_current $nmos $corner [dict get $design vlow_follower] $bias [expr {$vla - $vlow}] [clamp $vlow 0 1.1]]
        set next_vlow [expr {$vlg - [dict get $follower vgs]}]
        # a sink too narrow for the current runs off the tables, where its gate would pass VDD
        if {[catch {at_current $nmos $corner [dict get $design vlow_sink] [expr {$bias + $sunk}] [clamp $next_vlow 0.05 1.32] 0} sink]} {
            return [dict create vlow $next_vlow vla $vdd vlg $vlg bias $bias vsg $vsg room -1.0]
        }
        set next_vla [dict get $sink vgs]
        if {abs($next_vlow - $vlow) < 1e-6 && abs($next_vla - $vla) < 1e-6} {
            break
        }
        set vlow [expr {0.5 * ($vlow + $next_vlow)}]
        set vla [expr {0.5 * ($vla + $next_vla)}]
    }
    if {abs($next_vlow - $vlow) >= 1e-5} {
        fail "VLOW does not converge at [dict get $corner name]"
    }
    return [dict create vlow $next_vlow vla $next_vla vlg $vlg bias $bias vsg $vsg \
        room [expr {$vdd - $vsg - $next_vla + [dict get $source vth]}]]
}

# capacitance in fF of one finger of a capacitor device at its gate voltage
proc ::lavik::size::cap_finger {device corner shape vgs} {
    set point [look $device $corner -l [dict get $shape l] -vds 0.05 -vsb 0 -vgs [clamp $vgs 0.05 1.32]]
    return [expr {[dict get $point cggw] * [dict get $shape w] / [dict get $shape ng]}]
}

# capacitances in fF, charges in fC, currents in uA and voltages in V
proc ::lavik::size::bias_lines_at {spec corner design} {
    variable nmos
    variable pmos
    variable driver_length
    set elements [expr {2 ** [dict get $spec resolution] - 1}]
    set vdd [dict get $corner vdd]
    set quiet [vlow_at $spec $corner $design]
    set vlow [dict get $quiet vlow]
    set swing [expr {$vdd - $vlow}]

    set stack [stack $spec $corner $design]
    set caps [switch_caps $design $stack]
    dict with caps {}
    lassign [off_gate $corner $gate [dict get $design driver_n] [dict get $design driver_p] $vdd $vlow \
        [expr {0.5 * $swing}]] node
    set charge [expr {$node * $swing}]
    set average [expr {$elements * $charge * [dict get $spec sample_rate] * 1e-3}]

    set busy [vlow_at $spec $corner $design $average]
    set drift [expr {[dict get $busy vlow] - $vlow}]
    set cap [dict get $design vlow_cap]
    set vlow_cap [expr {[cap_finger $pmos $corner $cap $swing] * [dict get $cap ng]}]
    set vlow_step [expr {$elements * $charge / $vlow_cap}]
    set highest [expr {$vlow + $vlow_step + $drift}]
    set driver [look $nmos $corner -l $driver_length -vds 0.05 -vsb [clamp $highest 0 1.1] -vgs [expr {$vdd - $highest}]]
    set overdrive [expr {$vdd - $highest - [dict get $driver vth]}]

    # VX jumps by the gate swing through the on switch's gate-source capacitance, VCAS takes the
    # cascodes' gate-drain charge, and VBN follows VCAS through MRC divided by the reference's gain
    set cascode [dict get $stack cascode]
    set cascode_width [dict get $design cascode w]
    set gate_source [expr {$gate - $gate_drain}]
    set vx_step [expr {$gate_source * $swing / $cx}]
    set vcas [dict get $stack vcas]
    set vcas_line [expr {$elements * [dict get $cascode cggw] * $cascode_width
        + [cap_finger $nmos $corner [dict get $design vcas_cap] $vcas] * [dict get $design vcas_cap ng]}]
    set vcas_step [expr {$elements * [dict get $cascode cgdw] * $cascode_width * $vx_step / $vcas_line}]
    set reference_gain [reference_gain $spec $corner $design $stack]
    set vbn_step [expr {$vcas_step / $reference_gain}]

    return [dict create vlow $vlow vla [dict get $quiet vla] vlg [dict get $quiet vlg] room [dict get $quiet room] \
        busy_vla [dict get $busy vla] busy_room [dict get $busy room] node $node charge $charge average $average \
        drift $drift vlow_cap $vlow_cap vlow_step $vlow_step highest $highest vth [dict get $driver vth] \
        overdrive $overdrive cx $cx vx_step $vx_step vcas_line $vcas_line vcas_step $vcas_step \
        reference_gain $reference_gain vbn_step $vbn_step]
}

# the reference's current moves with NREF through its output conductance; referred to VBN that
# is NREF divided by gm r of the reference, two strings of four devices of L/2 at Iu/2 each
proc ::lavik::size::reference_gain {spec corner design stack} {
    set source [dict get $design source]
    lassign [composition $source] parallel series
    set string [dict create w [dict get $source w] l [expr {2 * [dict get $source l]}] ng [dict get $source ng] \
        series [expr {2 * $series}]]
    set half [expr {0.5 * [unit_current $spec]}]
    set reference [dict create shape $string corner $corner vbn [dict get $stack vbn] ns [dict get $stack nref]]
    set resistance 0.0
    foreach point [series_points $spec $reference $half] {
        set gm [expr {([dict get $point gmid] + [dict get $point gmbid]) * $half * 1e-6}]
        set gds [expr {[dict get $point gdsid] * $half * 1e-6}]
        set resistance [expr {$resistance + (1 + $gm * $resistance) / $gds}]
    }
    set gmid [dict get [at_current $::lavik::size::nmos $corner $string $half [dict get $stack nref] 0] gmid]
    return [expr {0.5 * $resistance * $gmid * [unit_current $spec] * 1e-6}]
}

proc ::lavik::size::bias_lines {spec design} {
    set found {}
    dict for {name corner} [dict get $spec corners] {
        dict set found $name [bias_lines_at $spec [corner_named $spec $name] $design]
    }
    return $found
}

# rules of the bias lines that a design breaks, each with its corner and figure
proc ::lavik::size::bias_faults {spec lines} {
    variable vlow_overdrive
    variable vlow_step_limit
    variable vbn_step_limit
    variable sink_room
    set faults {}
    dict for {name line} $lines {
        dict with line {}
        if {$overdrive < $vlow_overdrive} {
            lappend faults [format "VLOW overdrive rule at %s: the driver NMOS keeps %.1f mV over its threshold with VLOW at %.3f V, at least %.0f mV" \
                $name [expr {1000 * $overdrive}] $highest [expr {1000 * $vlow_overdrive}]]
        }
        if {$busy_room < $sink_room} {
            lappend faults [format "VLOW sink rule at %s: sinking %.1f uA puts VLA %.1f mV under the MP3 saturation edge, at least %.0f mV" \
                $name $average [expr {1000 * $busy_room}] [expr {1000 * $sink_room}]]
        }
        if {$vlow_step > $vlow_step_limit} {
            lappend faults [format "VLOW step budget at %s: %.1f mV per full-scale step, at most %.0f mV" \
                $name [expr {1000 * $vlow_step}] [expr {1000 * $vlow_step_limit}]]
        }
        if {$vbn_step > $vbn_step_limit} {
            lappend faults [format "VBN step budget at %s: %.3f mV per full-scale step, at most %.1f mV" \
                $name [expr {1000 * $vbn_step}] [expr {1000 * $vbn_step_limit}]]
        }
    }
    return $faults
}

proc ::lavik::size::with_fingers {shape fingers} {
    set width [expr {[dict get $shape w] / [dict get $shape ng]}]
    return [shape [expr {$width * $fingers}] [dict get $shape l] $fingers]
}

# step 8: for each reference diode from the narrowest (highest VLOW) up, the narrowest sink that
# keeps MP3 saturated, then the fewest capacitor fingers for the budgets; the first design that
# keeps every rule is taken
proc ::lavik::size::size_bias_lines {spec design} {
    variable vlow_reference_widths
    variable vlow_sink_widths
    variable vlow_step_limit
    variable vbn_step_limit
    variable sink_room
    variable cap_fingers_most
    set last {}
    foreach width $vlow_reference_widths {
        dict set design vlow_reference w $width
        set lines {}
        foreach sink $vlow_sink_widths {
            dict set design vlow_sink [shape $sink 0.13 [expr {int(ceil($sink / 2.5 - 1e-9))}]]
            if {[catch {bias_lines $spec $design} lines]} {
                set lines {}
                break
            }
            set room [lindex [worst [dict map {name line} $lines {dict get $line busy_room}] min] 1]
            if {$room >= $sink_room} {
                break
            }
        }
        # a reference diode whose current density leaves the tables is skipped
        if {$lines eq ""} {
            continue
        }
        foreach {kind figure limit} [list vlow_cap vlow_step $vlow_step_limit vcas_cap vbn_step $vbn_step_limit] {
            dict set design $kind [with_fingers [dict get $design $kind] 1]
            set lines [bias_lines $spec $design]
            lassign [worst [dict map {name line} $lines {dict get $line $figure}] max] where step
            if {$step <= $limit} {
                continue
            }
            set fingers [expr {max(2, int(floor($step / $limit)))}]
            while {1} {
                if {$fingers > $cap_fingers_most} {
                    fail [format "infeasible: %s needs more than %d fingers of 10/10 um for its budget at %s" \
                        $kind $cap_fingers_most $where]
                }
                dict set design $kind [with_fingers [dict get $design $kind] $fingers]
                set lines [bias_lines $spec $design]
                lassign [worst [dict map {name line} $lines {dict get $line $figure}] max] where step
                if {$step <= $limit} {
                    break
                }
                incr fingers
            }
        }
        set last [list $design $lines]
        if {[bias_faults $spec $lines] eq ""} {
            return [list $design $lines]
        }
    }
    if {$last eq ""} {
        fail "infeasible: no VLOW reference diode of the candidates stays inside the tables"
    }
    lassign $last design lines
    fail "infeasible: [lindex [bias_faults $spec $lines] 0], with the widest VLOW reference diode"
}

# current in uA of a device at a bias, from the tables
proc ::lavik::size::drive {device corner shape vgs vds vsb} {
    lassign [composition $shape] parallel series
    set point [look $device $corner -l [dict get $shape l] -vds [clamp $vds 0.05 1.32] -vsb $vsb -vgs $vgs]
    return [list [expr {[dict get $point idw] * [dict get $shape w]}] $point]
}

# capacitances in fF of the on switch at VX, and of VX itself: cascode drain, switch sources and the
# on switch's gate-source capacitance; gain is (gm + gmb) / gds of the on switch
proc ::lavik::size::switch_caps {design stack} {
    set switch [dict get $stack switch]
    set width [dict get $design switch w]
    set gate_drain [expr {[dict get $switch cgdw] * $width}]
    set drain [expr {[dict get $switch cddw] * $width}]
    set gate [expr {[dict get $switch cggw] * $width}]
    set cx [expr {[dict get $stack cascode cddw] * [dict get $design cascode w] + ($gate - $gate_drain) + 2 * $drain}]
    set gain [expr {([dict get $switch gmid] + [dict get $switch gmbid]) / [dict get $switch gdsid]}]
    return [dict create gate $gate gate_drain $gate_drain drain $drain cx $cx gain $gain]
}

# the off-going gate node in fF (switch gate and both driver drains) with the drivers at VDS vds,
# and the currents in uA that pull it down to VLOW and up to VDD
proc ::lavik::size::off_gate {corner gate pull_n pull_p vdd vlow vds} {
    variable nmos
    variable pmos
    lassign [drive $nmos $corner $pull_n [expr {$vdd - $vlow}] $vds $vlow] sink sink_point
    lassign [drive $pmos $corner $pull_p $vdd $vds 0] source source_point
    set node [expr {$gate + [dict get $sink_point cddw] * [dict get $pull_n w]
        + [dict get $source_point cddw] * [dict get $pull_p w]}]
    return [list $node $sink $source]
}

# capacitances in fF, currents in uA and times in ns
proc ::lavik::size::settling {spec corner design {scale 1.0}} {
    variable nmos
    variable pmos
    set elements [expr {2 ** [dict get $spec resolution] - 1}]
    set load [dict get $spec load_resistance]
    set vdd [dict get $corner vdd]
    set current [unit_current $spec]

    # the on switch, a common-gate stage of gain A = (gm + gmb) / gds, shows the capacitance of
    # VX at its drain divided by A
    set stack [stack $spec $corner $design]
    set caps [switch_caps $design $stack]
    dict with caps {}
    set cdac [expr {$elements * ($drain + $cx / $gain)}]
    set total [expr {[dict get $spec load_capacitance] + $cdac}]
    set tau [expr {$load * $total * 1e-6}]

    set vlow [dict get [vlow_at $spec $corner $design] vlow]
    set swing [expr {$vdd - $vlow}]
    set kick [expr {$elements * $gate_drain * $swing / $total}]
    set step [expr {[dict get $spec full_scale_current] * 1e-6 * $load}]
    set band [expr {0.5 * $current * 1e-6 * $load}]
    set tail [expr {$tau * log(($step + $kick) / $band)}]

    # the off-going gate falls from VDD to mid-swing through the driver NMOS, whose source is VLOW
    set down_shape [dict get $design driver_n]
    set up_shape [dict get $design driver_p]
    set fault {}
    foreach {name factor} [list nominal 1.0 eighth $scale] {
        set pull_n [dict replace $down_shape w [expr {[dict get $down_shape w] * $factor}]]
        set pull_p [dict replace $up_shape w [expr {[dict get $up_shape w] * $factor}]]
        lassign [off_gate $corner $gate $pull_n $pull_p $vdd $vlow [expr {0.75 * $swing}]] node sink source
        set fall($name) [expr {$node * 0.5 * $swing / $sink}]
        set rise($name) [expr {$node * 0.5 * $swing / $source}]
    }

    # DB, the input inverter's output, drives the gates of MNP and MPP
    set inverter_n [dict get $design inverter_n]
    set inverter_p [dict get $design inverter_p]
    lassign [drive $nmos $corner $inverter_n $vdd [expr {0.5 * $vdd}] 0] inverter_sink sink_point
    lassign [drive $pmos $corner $inverter_p $vdd [expr {0.5 * $vdd}] 0] inverter_source source_point
    set driver_gates [expr {[dict get $sink_point cggw] * [dict get $down_shape w] + [dict get $source_point cggw] * [dict get $up_shape w]}]
    set db [expr {$driver_gates + [dict get $sink_point cddw] * [dict get $inverter_n w] + [dict get $source_point cddw] * [dict get $inverter_p w]}]
    set db_fall [expr {$db * 0.5 * $vdd / $inverter_sink}]
    set db_rise [expr {$db * 0.5 * $vdd / $inverter_source}]

    # up: GN falls from D at once, GP rises after DB falls; down: GP falls after DB rises
    set transfer_up [expr {max($fall(nominal), $db_fall + $rise(nominal))}]
    set transfer_down [expr {max($db_rise + $fall(nominal), $rise(nominal))}]
    set late_up [expr {max($fall(eighth), $db_fall + $rise(eighth))}]
    set late_down [expr {max($db_rise + $fall(eighth), $rise(eighth))}]
    set late_kick [expr {$gate_drain * $swing / $total}]
    set late_tail [expr {$tau * log(($current * 1e-6 * $load + $late_kick) / $band)}]

    return [dict create tau $tau cdac $cdac cx $cx gain $gain drain $drain total $total vlow $vlow swing $swing kick $kick \
        step $step band $band tail $tail gate $gate gate_drain $gate_drain sink $sink \
        fall $fall(nominal) rise $rise(nominal) db_fall $db_fall db_rise $db_rise \
        up [expr {$transfer_up + $tail}] down [expr {$transfer_down + $tail}] \
        fault_up [expr {max($transfer_up + $tail, $late_up + $late_tail)}] \
        fault_down [expr {max($transfer_down + $tail, $late_down + $late_tail)}] \
        fall_eighth $fall(eighth)]
}

proc ::lavik::size::with_driver {spec design width} {
    variable driver_length
    variable driver_fingers
    set total [expr {$driver_fingers * $width}]
    set half [expr {$driver_fingers / 2}]
    foreach {kind fingers} [list driver_n $driver_fingers driver_p $driver_fingers inverter_n $half inverter_p $half] {
        dict set design $kind [shape [round_to [expr {$fingers * $width}] 0.005] $driver_length $fingers]
    }
    return $design
}

proc ::lavik::size::settle_all {spec design} {
    variable driver_fingers
    set eighth [expr {0.15 / [dict get $design driver_n w]}]
    set found {}
    dict for {name corner} [dict get $spec corners] {
        dict set found $name [settling $spec [corner_named $spec $name] $design $eighth]
    }
    return $found
}

proc ::lavik::size::slowest {settles} {
    set times {}
    dict for {name settle} $settles {
        dict set times "$name up" [dict get $settle up]
        dict set times "$name down" [dict get $settle down]
    }
    return [worst $times max]
}

# step 9: footprints in um2 of a device, a site of the array and the block

proc ::lavik::size::footprint {shape} {
    lassign [composition $shape] parallel series
    set finger [expr {[dict get $shape w] / $parallel}]
    set length [expr {[dict get $shape l] / $series}]
    return [expr {$series * ($finger + 0.4) * ($parallel * ($length + 0.5) + 0.5)}]
}

# device footprints fill half of an array site and a third of the switch row and bias cell
proc ::lavik::size::area {spec design} {
    set elements [expr {2 ** [dict get $spec resolution] - 1}]
    set used [expr {$elements + 4}]
    set columns [expr {int(ceil(sqrt($used)))}]
    set rows [expr {int(ceil(double($used) / $columns))}]
    set sites [expr {($columns + 2) * ($rows + 2)}]
    set site [expr {2.0 * ([footprint [dict get $design source]] + [footprint [dict get $design cascode]])}]
    set element 0.0
    foreach {kind count} {switch 2 driver_n 2 driver_p 2 inverter_n 1 inverter_p 1} {
        set element [expr {$element + $count * [footprint [dict get $design $kind]]}]
    }
    set row [expr {3.0 * $elements * $element}]
    set bias 0.0
    foreach {kind count} {cascode 1 mirror 1 mirror_p 4 vcas_diode 1 vlow_reference 1 vlow_follower 1 vlow_sink 1} {
        set bias [expr {$bias + $count * [footprint [dict get $design $kind]]}]
    }
    set capacitors 0.0
    foreach kind {vlow_cap vcas_cap vbn_cap} {
        set capacitors [expr {$capacitors + [footprint [dict get $design $kind]]}]
    }
    set bias [expr {3.0 * $bias + 1.2 * $capacitors}]
    set core [expr {$sites * $site + $row + $bias}]
    set ring [expr {4 * sqrt($core) * 2.4 + 4 * 2.4 ** 2}]
    return [dict create columns $columns rows $rows sites $sites site $site row $row bias $bias capacitors $capacitors \
        core $core ring $ring total [expr {$core + $ring}]]
}

# the whole sizing; every limit that cannot be met fails here, before anything is written

proc ::lavik::size::design {spec coefficients} {
    variable grid
    variable switch_length
    variable switch_widths
    variable cascode_lengths
    variable driver_finger_widths
    variable settle_share
    variable settle_knee
    variable near_miss
    variable fixed
    variable nmos


    # narrowest switch with which the headroom holds, then the shortest cascode that gives Zu
    set required [zu_required $spec]
    set chosen {}
    set best {}
    foreach width $switch_widths {
        set fingers 2
        while {$width / $fingers > 2.5 || abs($width / $fingers - [round_to [expr {$width / $fingers}] $grid]) > 1e-9} {
            incr fingers
        }
        set switch [shape $width $switch_length $fingers]
        foreach length $cascode_lengths {
            set trial [lowest_gmid $spec $coefficients $switch [cascode_shape $spec $length]]
            if {$best eq "" || [lindex [dict get $trial worst] 0] > [lindex [dict get $best worst] 0]} {
                set best $trial
            }
            # a longer cascode can mend a margin a few mV short, not a wide miss
            if {![dict get $trial feasible]} {
                if {[lindex [dict get $trial worst] 0] < -$near_miss} {
                    break
                }
                continue
            }
            set resistances {}
            dict for {name stack} [dict get $trial stacks] {
                dict set resistances $name [zu $spec $stack]
            }
            lassign [worst $resistances min] corner lowest
            dict set trial zu $resistances
            if {$lowest >= $required} {
                set chosen $trial
                break
            }
            dict set best zu_short [list $corner $lowest $length]
        }
        if {$chosen ne ""} {
            break
        }
    }
    if {$chosen eq ""} {
        if {[dict get $best feasible]} {
            lassign [dict get $best zu_short] corner lowest length
            fail [format "infeasible: output resistance %.1f Mohm at %s with a %g um cascode, at least %.1f Mohm needed" \
                [expr {$lowest / 1e6}] $corner $length [expr {$required / 1e6}]]
        }
        lassign [dict get $best worst] margin corner part
        fail [format "infeasible: headroom at %s, the %s is %.1f mV short with a %g um switch at source gm/ID %.2f" \
            $corner $part [expr {-1000 * $margin}] [dict get $best design switch w] [dict get $best gmid]]
    }
    set design [dict get $chosen design]
    dict set design mirror [dict get $design source]
    dict for {kind sizes} $fixed {
        lassign $sizes model w l ng
        dict set design $kind [shape $w $l $ng]
    }

    # bias lines first with the smallest driver, again once the driver is chosen
    lassign [size_bias_lines $spec [with_driver $spec $design [lindex $driver_finger_widths 0]]] sized
    foreach kind {vlow_reference vlow_sink vlow_cap vcas_cap} {
        dict set design $kind [dict get $sized $kind]
    }

    # smallest driver that keeps the settling within its share of the limit at the slowest corner;
    # where the load and VX set the settling and no driver reaches the share, the smallest driver
    # within the knee of the fastest, and the report names the share as missed
    set target [expr {$settle_share * [dict get $spec settling_time]}]
    set trials {}
    foreach width $driver_finger_widths {
        set trial [with_driver $spec $design $width]
        set trial_settles [settle_all $spec $trial]
        lappend trials [list $width $trial $trial_settles [slowest $trial_settles]]
    }
    set fastest [lindex $trials end 3 1]
    set chosen_driver {}
    foreach limit [list $target [expr {$fastest + $settle_knee}]] {
        foreach entry $trials {
            if {[lindex $entry 3 1] <= $limit} {
                set chosen_driver $entry
                break
            }
        }
        if {$chosen_driver ne ""} {
            break
        }
    }
    lassign $chosen_driver width design settles slowest_settle
    lassign $slowest_settle where time
    if {$time > [dict get $spec settling_time]} {
        fail [format "infeasible: settling %.2f ns at %s with %g um driver fingers, over the limit of %g ns" \
            $time $where $width [dict get $spec settling_time]]
    }

    lassign [size_bias_lines $spec $design] design lines
    set settles [settle_all $spec $design]

    set area [area $spec $design]
    if {[dict get $area total] > [dict get $spec area]} {
        fail [format "infeasible: area %.0f um2 over the limit of %.0f um2" [dict get $area total] [dict get $spec area]]
    }

    set result [dict create spec $spec design $design chosen $chosen settles $settles lines $lines area $area \
        target $target required $required coefficients $coefficients]
    set linearity [linearity $result]
    foreach row {inl dnl} {
        if {[dict get $linearity $row] > [dict get $spec $row]} {
            fail [format "infeasible: %s %.3f LSB over the limit of %g LSB" $row [dict get $linearity $row] [dict get $spec $row]]
        }
    }
    dict set result linearity $linearity
    return $result
}

# worst INL over 3 x 40 samples near 3.3 sigma, worst DNL over 63 x 40 near 3.5 sigma
proc ::lavik::size::linearity {result} {
    set spec [dict get $result spec]
    set elements [expr {2 ** [dict get $spec resolution] - 1}]
    set matching [dict get $result chosen matching]
    set device [sigma_device [dict get $result coefficients] [dict get $matching shape] [dict get $matching gmid]]
    set lowest [lindex [worst [dict get $result chosen zu] min] 1]
    set systematic [expr {$elements ** 2 * [dict get $spec load_resistance] / (4 * $lowest)}]
    set random [expr {$device * sqrt($elements) / 2}]
    return [dict create device $device systematic $systematic random $random \
        inl [expr {3.3 * $random}] dnl [expr {3.5 * $device}] inl_se [expr {$systematic + 3.3 * $random}]]
}

# report

proc ::lavik::size::line {text args} {
    variable lines
    lappend lines [format $text {*}$args]
}

proc ::lavik::size::shape_text {shape} {
    lassign [composition $shape] parallel series
    set text [format "W %g um, L %g um, %d finger%s" [dict get $shape w] [dict get $shape l] \
        [dict get $shape ng] [expr {[dict get $shape ng] > 1 ? "s" : ""}]]
    if {$series > 1} {
        append text [format ", %d in series of L %g um" $series [expr {[dict get $shape l] / $series}]]
    }
    return $text
}

proc ::lavik::size::report {result} {
    variable lines {}
    variable headroom
    variable sigma_margin
    variable reference_units
    variable zu_inl
    variable settle_share
    variable cascode_gmid
    set spec [dict get $result spec]
    set design [dict get $result design]
    set chosen [dict get $result chosen]
    set matching [dict get $chosen matching]
    set elements [expr {2 ** [dict get $spec resolution] - 1}]
    set load [dict get $spec load_resistance]
    set current [unit_current $spec]
    set coefficients [dict get $result coefficients]

    line "lavik size [::lavik::generate::relative [file normalize [dict get $spec path]]]"
    line ""
    line "1 unit current"
    line "  Iu = IFS / (2^N - 1) = %g uA / %d = %.4f uA" [dict get $spec full_scale_current] $elements $current
    line ""
    line "2 output window, switch on with its gate at VDD and its source-bulk voltage at VX"
    line "  VOUT,min = VDD - IFS (1 + %g %%) RL" [dict get $spec full_scale_tolerance]
    line "  switch [shape_text [dict get $design switch]]"
    line "  %-8s %8s %8s %8s %8s %8s" corner VDD VOUT,min VGS,sw VX vdsat,sw
    dict for {name stack} [dict get $chosen stacks] {
        set switch [dict get $stack switch]
        line "  %-8s %8.3f %8.3f %8.3f %8.3f %8.3f" $name [dict get [corner_named $spec $name] vdd] \
            [dict get $stack vout] [dict get $switch vgs] [dict get $stack vx] [dict get $switch vdsat]
    }
    line "  table points: sg13_lv_nmos at ID/W = Iu / W, VDS = VOUT,min - VX, VSB = VX"
    line ""
    line "3 source gm/ID, the lowest with NS >= vdsat,s, VX - NS >= vdsat,c + %.0f mV and VBN - NREF >= vdsat,rc + %.0f mV" \
        [expr {1000 * $headroom}] [expr {1000 * $headroom}]
    line "  source gm/ID at tt %.2f 1/V (searched from the lowest up, bisected to 0.05)" [dict get $chosen gmid]
    line "  VCAS diode [shape_text [dict get $design vcas_diode]], NS = VCAS - VGS,c(VSB = NS)"
    line "  %-8s %7s %7s %7s %7s %7s %9s %9s %9s" corner VBN VCAS NS NREF vdsat,s source casc ref
    dict for {name stack} [dict get $chosen stacks] {
        set margins [margins $stack]
        line "  %-8s %7.3f %7.3f %7.3f %7.3f %7.3f %6.1f mV %6.1f mV %6.1f mV" $name [dict get $stack vbn] \
            [dict get $stack vcas] [dict get $stack ns] [dict get $stack nref] [dict get $stack source vdsat] \
            [expr {1000 * [dict get $margins source]}] [expr {1000 * [dict get $margins cascode]}] \
            [expr {1000 * [dict get $margins reference]}]
    }
    lassign [dict get $chosen worst] margin corner part
    line "  binding: %s at %s, %.1f mV" $part $corner [expr {1000 * $margin}]
    line ""
    line "4 source area for the sigma/I row, element against the %d-unit reference" $reference_units
    dict with coefficients {}
    line "  Pelgrom fit of sg13_lv_nmos: AVT %g mV um, AB %g %% um, AW %g nm, AL %g nm (pair)" $avt $ab $aw $al
    line "  sigma_pair^2 = ((gm/ID AVT)^2 + AB^2) / (W L) + (AW / W)^2 m / n + (AL / L)^2 n / m, m fingers, n in series"
    line "  sigma_d = sigma_pair / sqrt(2), sigma_row = sigma_d sqrt(1 + 1/%d)" $reference_units
    line "  target sigma_row = %g %% / %g = %.4f %%" [dict get $spec sigma_unit] $sigma_margin [expr {100 * [dict get $matching target]}]
    line "  gm/ID at the mismatch corners, the highest taken: [join [lmap name [dict get $spec mismatch_corners] {format "%s %.3f" $name [dict get [at_current $::lavik::size::nmos [corner_named $spec $name] [dict get $matching shape] $current 0.3 0] gmid]}] {, }]"
    set shape [dict get $matching shape]
    set device [sigma_device $coefficients $shape [dict get $matching gmid]]
    line "  at %s, gm/ID %.3f: sigma_d = %.4f %%, sigma_row = %.4f %%, W L = %.2f um2" [dict get $matching corner] \
        [dict get $matching gmid] [expr {100 * $device}] [expr {100 * [dict get $matching sigma]}] \
        [expr {[dict get $shape w] * [dict get $shape l]}]
    line ""
    line "5 source from the current density at tt, gm/ID %.2f, VDS 0.3 V" [dict get $chosen gmid]
    line "  source [shape_text $shape]"
    line ""
    line "6 cascode at gm/ID %g at tt (VDS 0.2 V, VSB 0.3 V), shortest L with Zu >= N^2 RL / (4 x %g)" $cascode_gmid $zu_inl
    line "  cascode [shape_text [dict get $design cascode]]"
    line "  Zu required %.2f Mohm; Zu = r + (1 + (gm + gmb) r) / gds, source, cascode and switch in turn" [expr {[dict get $result required] / 1e6}]
    line "  [join [lmap {name value} [dict get $chosen zu] {format "%s %.1f" $name [expr {$value / 1e6}]}] {, }] Mohm"
    line ""
    line "7 driver, smallest finger of eight with settling <= %.0f %% of %g ns = %.2f ns at the slowest corner" \
        [expr {100 * $settle_share}] [dict get $spec settling_time] [dict get $result target]
    lassign [slowest [dict get $result settles]] where time
    if {$time > [dict get $result target]} {
        line "  no driver reaches %.2f ns: the load and VX set the settling; the smallest within %.2f ns of the fastest is taken" \
            [dict get $result target] $::lavik::size::settle_knee
        line "  plan target missed: %.3f ns at %s" $time $where
    }
    foreach kind {driver_n driver_p inverter_n inverter_p} {
        line "  %-10s [shape_text [dict get $design $kind]]" $kind
    }
    line ""
    set bias [dict get $result lines]
    line "8 bias lines, per full-scale step and at %g MS/s with every element toggling" [dict get $spec sample_rate]
    line "  VLOW from a flipped follower: VLOW = VLG - VGS,f(Iu, VSB = VLOW), MLS sinking Iu + N Q f"
    line "  reference [shape_text [dict get $design vlow_reference]], follower [shape_text [dict get $design vlow_follower]]"
    line "  sink [shape_text [dict get $design vlow_sink]]"
    foreach kind {vlow_cap vcas_cap vbn_cap} {
        line "  %-8s [shape_text [dict get $design $kind]]" $kind
    }
    line "  Q = C_gate,off (VDD - VLOW); step = N Q / C_VLOW; drift = VLOW(Iu + N Q f) - VLOW(Iu)"
    line "  overdrive = VDD - VLOW,max - Vth(VSB = VLOW,max), VLOW,max = VLOW + step + drift, at least %.0f mV" [expr {1000 * $::lavik::size::vlow_overdrive}]
    line "  VCAS step = N C_gd,c dVX / C_VCAS, dVX = C_gs,sw (VDD - VLOW) / C_X; VBN step = VCAS step / (gm r) of the reference"
    line "  %-8s %6s %6s %6s %7s %7s %7s %7s %7s %9s %7s %8s %8s" corner VLG VLOW VLA "Q fC" "N Q f" drift C_VLOW step overdrive dVX "VCAS" "VBN"
    dict for {name entry} $bias {
        line "  %-8s %6.3f %6.3f %6.3f %7.2f %4.1f uA %4.1f mV %4.1f pF %4.1f mV %6.1f mV %4.1f mV %5.2f mV %5.3f mV" $name \
            [dict get $entry vlg] [dict get $entry vlow] [dict get $entry vla] [dict get $entry charge] [dict get $entry average] \
            [expr {1000 * [dict get $entry drift]}] [expr {[dict get $entry vlow_cap] / 1000}] [expr {1000 * [dict get $entry vlow_step]}] \
            [expr {1000 * [dict get $entry overdrive]}] [expr {1000 * [dict get $entry vx_step]}] \
            [expr {1000 * [dict get $entry vcas_step]}] [expr {1000 * [dict get $entry vbn_step]}]
    }
    line "  the VCAS and VBN steps are charge estimates, and the settle bench prints the simulated ones; the VBN"
    line "  estimate takes the reference's full low-frequency transfer, while VCAS recovers before VBN follows, so"
    line "  it reads high and sizes the VCAS capacitor on the safe side"
    line ""
    line "9 settling, VLOW at its quiet level"
    line "  t = t_gate + RL (CL + C_DAC) ln((IFS RL + V_kick) / (0.5 LSB RL)), V_kick = N C_gd,sw (VDD - VLOW) / (CL + C_DAC)"
    line "  C_DAC = N (C_dd,sw + C_X / A_sw), C_X = C_dd,c + C_gs,sw + 2 C_dd,sw at VX, A_sw = (gm + gmb) / gds of the on switch"
    line "  t_gate = C_gate (VDD - VLOW) / 2 / I_driver, the off-going gate to mid-swing; down waits for DB"
    line "  %-8s %6s %7s %7s %7s %8s %7s %7s %7s %7s %8s %8s" corner VLOW C_DAC tau V_kick I_drv t_gate up down "1/8 up" "1/8 down" ""
    dict for {name settle} [dict get $result settles] {
        line "  %-8s %6.3f %4.0f fF %7.3f %4.0f mV %5.2f uA %7.3f %7.3f %7.3f %7.3f %8.3f" $name \
            [dict get $settle vlow] [dict get $settle cdac] [dict get $settle tau] [expr {1000 * [dict get $settle kick]}] \
            [dict get $settle sink] [dict get $settle fall] [dict get $settle up] [dict get $settle down] \
            [dict get $settle fault_up] [dict get $settle fault_down]
    }
    lassign [slowest [dict get $result settles]] where time
    line "  slowest: %s, %.3f ns (times in ns; 1/8: one element's drivers at one finger of 0.15 um)" $where $time
    line ""
    set area [dict get $result area]
    line "10 area"
    line "  array of %d x %d sites with a ring of dummies, %d sites of %.1f um2" [dict get $area columns] [dict get $area rows] \
        [dict get $area sites] [dict get $area site]
    line "  switch row %.0f um2, bias cell %.0f um2, guard ring %.0f um2" [dict get $area row] [dict get $area bias] [dict get $area ring]
    line "  block %.0f um2 (limit %.0f um2)" [dict get $area total] [dict get $spec area]
    line "  capacitors %.0f um2 of gate" [dict get $area capacitors]
    line "  quiescent current %.1f uA: full scale %g uA, reference %g uA and four bias branches of %g uA" \
        [expr {[dict get $spec full_scale_current] + 5 * $current}] [dict get $spec full_scale_current] $current $current
    line ""
    set linearity [dict get $result linearity]
    line "predictions"
    line "  sigma/I of element 31 against the reference at %s: %.3f %% (limit %g %%)" [dict get $matching corner] \
        [expr {100 * [dict get $matching sigma]}] [dict get $spec sigma_unit]
    line "  full-scale current %.2f uA (N Iu, reference and element drains equal)" [full_scale $result]
    line "  INL: random sigma = sigma_d sqrt(N) / 2 = %.4f LSB, worst near %.3f LSB; single-ended N^2 RL / (4 Zu) = %.4f LSB" \
        [dict get $linearity random] [dict get $linearity inl] [dict get $linearity systematic]
    line "  DNL: worst near 3.5 sigma_d = %.3f LSB" [dict get $linearity dnl]
    return [join $lines \n]\n
}

proc ::lavik::size::full_scale {result} {
    set spec [dict get $result spec]
    return [expr {(2 ** [dict get $spec resolution] - 1) * [unit_current $spec]}]
}

# record

proc ::lavik::size::record {result origin} {
    variable fixed
    set spec [dict get $result spec]
    set design [dict get $result design]
    set text "# generated by lavik size from $origin\n\n"
    append text "cell [dict get $spec cell]\nbits [dict get $spec resolution]\n"
    append text "unit_current [format %g [unit_current $spec]]\n\n"
    foreach kind $::lavik::record::devices {
        set shape [dict get $design $kind]
        set model [expr {$kind in {driver_p inverter_p mirror_p vlow_cap} ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        lassign [composition $shape] parallel series
        set line [format "device %-14s %s w %-5g l %-5g ng %d" $kind $model [dict get $shape w] \
            [expr {[dict get $shape l] / $series}] [dict get $shape ng]]
        if {$series > 1} {
            append line " series $series"
        }
        append text [string trimright $line]\n
    }
    return $text
}

proc ::lavik::size::run {path {record_path {}} {report_path {}}} {
    variable nmos
    set spec [::lavik::spec::load $path]
    dict for {name corner} [dict get $spec corners] {
        dict set spec corners $name name $name
    }
    dict for {name corner} [dict get $spec corners] {
        ::lavik::tables::check_corner [dict get $corner process] [dict get $corner temp]
    }
    set current [unit_current $spec]
    if {abs([dict get $spec reference_current] / $current - 1) > 1e-6} {
        fail "the reference current [dict get $spec reference_current] uA is not the unit current [format %.4g $current] uA, which the bias cell mirrors 1:1"
    }
    set result [design $spec [::lavik::pelgrom::coefficients $nmos]]
    set origin [::lavik::generate::relative [file normalize $path]]
    if {$record_path eq ""} {
        set record_path [::lavik::record::path [dict get $spec cell]]
    }
    if {$report_path eq ""} {
        set report_path [file join $::lavik::root build size [dict get $spec cell].txt]
    }
    set text [report $result]
    ::lavik::write_file $record_path [record $result $origin]
    ::lavik::write_file $report_path $text
    puts -nonewline $text
    return $result
}
