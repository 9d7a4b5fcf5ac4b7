# name process vdd temp; the output sits at 0.80 V at every one
set headroom_corners {
    ss_hot  {ss 1.08 85}
    ss_cold {ss 1.08 -20}
    ff_hot  {ff 1.32 85}
}

# a source of n series devices is saturated when its top device is, above the net MS_n-1
proc source_top {} {
    set series [dict get [lavik::record::load [lavik::record::path dac6]] device source series]
    if {$series == 1} {
        return [list xms 0]
    }
    return [list xms_$series v(xunit.ms_[expr {$series - 1}])]
}

lassign [source_top] headroom_source headroom_below
set headroom_control [string map [list @source $headroom_source @below $headroom_below] {
op
print v(xunit.vx) v(xunit.ns) v(iref) v(xbias.nref) @below
print @n.xunit.@source.nsg13_lv_nmos[vdss] @n.xunit.xmc.nsg13_lv_nmos[vdss] @n.xbias.xmrc.nsg13_lv_nmos[vdss]
}]

proc at_corner {deck process vdd temp} {
    if {![regsub {(?i)(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_tt} $deck "\\1mos_$process" deck]} {
        error "the deck loads no mos_tt section"
    }
    if {![regsub {(?ni)^(vout\s+\S+\s+\S+\s+)\S+$} $deck "\\1{0.8 - vdd}" deck]} {
        error "the deck has no source vout"
    }
    return "$deck\n.temp $temp\n.param vdd=$vdd"
}

proc headroom {corner} {
    lassign [dict get $::headroom_corners $corner] process vdd temp
    set deck [at_corner [with_control [bench_deck unit_tb] $::headroom_control] $process $vdd $temp]
    return [headroom_margins [values [ngspice [run_folder headroom_$corner] $deck]] $::headroom_source $::headroom_below]
}

# margins in mV: source VDS over vdsat, cascode and reference cascode VDS over vdsat plus 50 mV
proc headroom_margins {values {top xms} {below 0}} {
    foreach {name vector} [list vx v(xunit.vx) ns v(xunit.ns) iref v(iref) nref v(xbias.nref) \
                           source @n.xunit.$top.nsg13_lv_nmos\[vdss\] cascode @n.xunit.xmc.nsg13_lv_nmos\[vdss\] \
                           reference @n.xbias.xmrc.nsg13_lv_nmos\[vdss\]] {
        set $name [value $values $vector]
    }
    set floor [expr {$below eq "0" ? 0.0 : [value $values $below]}]
    return [dict create \
        source [expr {1000 * ($ns - $floor - $source)}] \
        cascode [expr {1000 * ($vx - $ns - $cascode - 0.05)}] \
        reference [expr {1000 * ($iref - $nref - $reference - 0.05)}]]
}

proc headroom_sample {vx} {
    return [dict create v(xunit.vx) $vx v(xunit.ns) 0.30 v(iref) 0.50 v(xbias.nref) 0.29 \
        @n.xunit.xms.nsg13_lv_nmos\[vdss\] 0.31 @n.xunit.xmc.nsg13_lv_nmos\[vdss\] 0.10 \
        @n.xbias.xmrc.nsg13_lv_nmos\[vdss\] 0.12]
}

test headroom_margins_at_limits {
    set inside [headroom_margins [headroom_sample 0.4501]]
    set outside [headroom_margins [headroom_sample 0.4499]]
    expect {[dict get $inside cascode] > 0 && [dict get $outside cascode] < 0} \
        "cascode margins [dict get $inside cascode] and [dict get $outside cascode] around the limit"
    near [dict get $inside source] -10 1e-6 "source margin"
    near [dict get $inside reference] 40 1e-6 "reference margin"
}

test headroom_margins_missing_value {
    refuses {*no line 'v(xbias.nref) = number'*} {
        headroom_margins [dict remove [headroom_sample 0.5] v(xbias.nref)]
    }
}

proc margin {corner part} {
    if {![info exists ::headroom_found($corner)]} {
        set ::headroom_found($corner) [headroom $corner]
    }
    return [dict get $::headroom_found($corner) $part]
}

foreach corner [dict keys $headroom_corners] {
    foreach part {source cascode reference} {
        test headroom_${part}_$corner [string map [list @corner $corner @part $part] {
            set margin [margin @corner @part]
            puts [format "     @part margin at @corner: %.1f mV" $margin]
            expect {$margin >= 0} [format "@part at @corner is %.1f mV short" [expr {-$margin}]]
        }]
    }
}
