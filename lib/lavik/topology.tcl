# terminals in the order d g s b; device kinds name rows of the sizing record
namespace eval ::lavik::topology {
    variable cells {
        dac6_unit {
            ports {VDD VSS VBN VCAS VLOW D IOUTP IOUTN}
            devices {
                MS  source     {NS VBN VSS VSS}
                MC  cascode    {VX VCAS NS VSS}
                MSP switch     {IOUTP GP VX VSS}
                MSN switch     {IOUTN GN VX VSS}
                MNI inverter_n {DB D VSS VSS}
                MPI inverter_p {DB D VDD VDD}
                MNP driver_n   {GP DB VLOW VSS}
                MPP driver_p   {GP DB VDD VDD}
                MNN driver_n   {GN D VLOW VSS}
                MPN driver_p   {GN D VDD VDD}
            }
        }
        dac6_bias {
            ports {VDD VSS IREF VCAS VLOW}
            devices {
                MR1A source     {R1 IREF VSS VSS}
                MR1B source     {NREF IREF R1 VSS}
                MR2A source     {R2 IREF VSS VSS}
                MR2B source     {NREF IREF R2 VSS}
                MRC  cascode    {IREF VCAS NREF VSS}
                MM   mirror     {NP IREF VSS VSS}
                MP1  mirror_p   {NP NP VDD VDD}
                MP2  mirror_p   {VCAS NP VDD VDD}
                MP3  mirror_p   {VLA NP VDD VDD}
                MP4  mirror_p   {VLG NP VDD VDD}
                MD   vcas_diode {VCAS VCAS VSS VSS}
                MLG  vlow_reference {VLG VLG VSS VSS}
                MLF  vlow_follower  {VLA VLG VLOW VSS}
                MLS  vlow_sink      {VLOW VLA VSS VSS}
                MCL  vlow_cap   {VDD VLOW VDD VDD}
                MCC  vcas_cap   {VSS VCAS VSS VSS}
                MCB  vbn_cap    {VSS IREF VSS VSS}
            }
        }
    }
}

# the block: the bias cell and one element a thermometer bit, element k on D[k]
proc ::lavik::topology::elements {record} {
    return [expr {2 ** [dict get $record bits] - 1}]
}

proc ::lavik::topology::block_ports {record} {
    set ports {VDD VSS IREF}
    for {set index 0} {$index < [elements $record]} {incr index} {
        lappend ports D\[$index\]
    }
    return [list {*}$ports IOUTP IOUTN]
}

proc ::lavik::topology::block_instances {record} {
    set found [list [list xbias dac6_bias {VDD VDD VSS VSS IREF IREF VCAS VCAS VLOW VLOW}]]
    for {set index 0} {$index < [elements $record]} {incr index} {
        lappend found [list x$index dac6_unit [list VDD VDD VSS VSS VBN IREF VCAS VCAS VLOW VLOW \
            D D\[$index\] IOUTP IOUTP IOUTN IOUTN]]
    }
    return $found
}

proc ::lavik::topology::cells {} {
    variable cells
    return [dict keys $cells]
}

proc ::lavik::topology::ports {cell} {
    variable cells
    return [dict get $cells $cell ports]
}

# name kind model w l ng d g s b, one list a device; a series device becomes NAME_1 to NAME_n
# from its source up, joined by the nets NAME_1 to NAME_n-1
proc ::lavik::topology::devices {record cell} {
    variable cells
    set found {}
    foreach {name kind terminals} [dict get $cells $cell devices] {
        set sizes [dict get $record device $kind]
        set series [expr {[dict exists $sizes series] ? [dict get $sizes series] : 1}]
        set size [list [dict get $sizes model] [dict get $sizes w] [dict get $sizes l] [dict get $sizes ng]]
        if {$series == 1} {
            lappend found [list $name $kind {*}$size {*}$terminals]
            continue
        }
        lassign $terminals drain gate source body
        for {set index 1} {$index <= $series} {incr index} {
            set top [expr {$index == $series ? $drain : "${name}_$index"}]
            set bottom [expr {$index == 1 ? $source : "${name}_[expr {$index - 1}]"}]
            lappend found [list ${name}_$index $kind {*}$size $top $gate $bottom $body]
        }
    }
    return $found
}

proc ::lavik::topology::json {record} {
    package require json::write
    set parts {}
    foreach cell [cells] {
        set devices {}
        foreach device [devices $record $cell] {
            lassign $device name kind model w l ng d g s b
            set terminals [lmap net [list $d $g $s $b] {json::write string $net}]
            lappend devices [json::write object name [json::write string $name] \
                kind [json::write string $kind] model [json::write string $model] \
                w $w l $l ng $ng terminals [json::write array {*}$terminals]]
        }
        lappend parts $cell [json::write object \
            ports [json::write array {*}[lmap port [ports $cell] {json::write string $port}]] \
            devices [json::write array {*}$devices]]
    }
    return [json::write object {*}$parts]
}
