namespace eval ::lavik::generate {
    variable kit ihp-sg13g2
    variable benches {unit_tb startup_tb settle_tb ramp_tb busy_tb dynamic_tb static_tb}

    variable directions {
        dac6_unit {VDD inout VSS inout VBN in VCAS in VLOW in D in IOUTP out IOUTN out}
        dac6_bias {VDD inout VSS inout IREF in VCAS out VLOW out}
        dac6 {VDD inout VSS inout IREF in IOUTP out IOUTN out}
    }

    # source at the bottom, cascode and switches above it, drivers to the right
    variable places {
        dac6_unit {
            MS {0 0} MC {0 -160} MSP {0 -320} MSN {280 -320}
            MPI {640 -320} MNI {640 -160} MPP {920 -320} MNP {920 -160}
            MPN {1200 -320} MNN {1200 -160}
        }
        dac6_bias {
            MR1A {0 0} MR1B {0 -160} MRC {0 -320} MR2A {280 0} MR2B {280 -160}
            MM {640 0} MP1 {640 -320} MP2 {920 -320} MD {920 -160}
            MP3 {1200 -320} ML {1200 -160}
        }
    }

    # testbench connections of the cells, port then net; a bit of D is a port D[k]
    variable wiring {
        unit_tb {
            xbias dac6_bias {VDD VDD VSS 0 IREF IREF VCAS VCAS VLOW VLOW}
            xunit dac6_unit {VDD VDD VSS 0 VBN IREF VCAS VCAS VLOW VLOW D VDD IOUTP IOUTP IOUTN IOUTN}
        }
        settle_tb {
            xdac dac6 {VDD VDD VSS 0 IREF IREF D DIN IOUTP IOUTP IOUTN IOUTN}
        }
        ramp_tb {
            xdac dac6 {VDD VDD VSS 0 IREF IREF D VDD IOUTP IOUTP IOUTN IOUTN}
        }
        busy_tb {
            xdac dac6 {VDD VDD VSS 0 IREF IREF D DIN IOUTP IOUTP IOUTN IOUTN}
        }
        dynamic_tb {
            xdac dac6 {VDD VDD VSS 0 IREF IREF D B IOUTP IOUTP IOUTN IOUTN}
        }
        static_tb {
            xdac dac6 {VDD VDD VSS 0 IREF IREF D B IOUTP IOUTP IOUTN IOUTN}
        }
    }

    # the block's elements in a grid, the bias cell to their left
    variable columns 8
    variable pitch {440 260}

    # settle bench step, chosen by its accuracy run (test settle_step_accuracy)
    variable settle_step 50p

    # busy bench: every element toggling on each clock of 10 ns for 2 us, then the two steps
    variable busy_step 0.2n

    # dynamic bench: a coherent record of a sine code at the 10 ns clock, then a step from 31 to 32
    variable clock 10e-9
    variable samples 64
    variable cycles 5
    variable amplitude 0.9
    variable sample_delay 9e-9

    # static bench: a nested dc sweep, each code first with the elements' logic nodes, VX and the bias
    # nodes held and then released, so that Newton starts every code next to its answer (doc/dac6.rst)
    # logic nodes of dac6_unit with their levels at bit 1 and bit 0
    variable logic {DB {0 {{vdd}}} GP {{{vdd}} v(xdac.vlow)} GN {v(xdac.vlow) {{vdd}}}}
    # output shift of the two points past code 63 that give rout_mohm
    variable rout_shift 5m
    # the hold weight of the force level f, flat at f = 0 and f = 1 so that no step
    # of f enters Newton's first iteration as a current
    variable hold {(3 - 2 * v(force)) * v(force) * v(force)}

    variable script {}
    variable symbols {}
    variable count 0
}

proc ::lavik::generate::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::lavik::generate::relative {path} {
    set root $::lavik::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# xschem runner

proc ::lavik::generate::rcfile {task} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "lavik $task: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech xschem xschemrc]
    if {![file readable $path]} {
        error "lavik $task: no xschemrc of $kit at $path"
    }
    return $path
}

# -r keeps stdout and stderr open, without it xschem sends both to /dev/null when not on a terminal
proc ::lavik::generate::run_xschem {task library setup arguments log} {
    variable kit
    set program [auto_execok xschem]
    if {$program eq ""} {
        error "lavik $task: xschem is not on PATH"
    }
    set rcfile [rcfile $task]

    # the kit's xschemrc follows PDK, and xschem writes nothing without ~/.xschem
    set ::env(PDK) $kit
    file mkdir [file join $::env(HOME) .xschem]

    set setup "set undo_type memory; append XSCHEM_LIBRARY_PATH :$library; $setup"
    file mkdir [file dirname $log]
    set failed [catch {
        exec {*}$program -r -s -q -x --rcfile $rcfile --tcl $setup {*}$arguments >& $log
    } message options]
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set last [lindex [lsearch -all -inline -not [split [read_text $log] \n] {}] end]
            error "lavik $task: xschem exited with status [lindex $code 2] ($last), see [relative $log]"
        }
        error "lavik $task: xschem did not run: $message"
    }
}

# script text

proc ::lavik::generate::emit {args} {
    variable script
    variable symbols
    if {[lindex $args 0] eq "instance"} {
        dict set symbols [lindex $args 1] {}
    }
    append script "    [list xschem {*}$args]\n"
}

proc ::lavik::generate::next_name {prefix} {
    variable count
    return $prefix[incr count]
}

proc ::lavik::generate::label {x y net {flip 0}} {
    emit instance lab_pin.sym $x $y 0 $flip "name=[next_name l] lab=$net"
}

proc ::lavik::generate::stub {x1 y1 x2 y2 net {flip 1}} {
    emit wire $x1 $y1 $x2 $y2 -1 {}
    label $x2 $y2 $net $flip
}

proc ::lavik::generate::caption {x y words {size 0.2} {flip 0} {properties {}}} {
    emit text $x $y 0 $flip $words $properties $size $size
}

proc ::lavik::generate::start {seed} {
    variable count 0
    emit load -nodraw $seed
}

# cell schematics

proc ::lavik::generate::direction {cell port} {
    variable directions
    if {[dict exists $directions $cell $port]} {
        return [dict get $directions $cell $port]
    }
    if {[regexp {^D\[\d+\]$} $port]} {
        return in
    }
    return inout
}

proc ::lavik::generate::ports {record cell} {
    if {$cell in [::lavik::topology::cells]} {
        return [::lavik::topology::ports $cell]
    }
    return [::lavik::topology::block_ports $record]
}

proc ::lavik::generate::device {device x y} {
    lassign $device name kind model w l ng drain gate source body
    set properties [join [list name=$name l=${l}u w=${w}u ng=$ng m=1 model=$model spiceprefix=X] \n]
    emit instance sg13g2_pr/$model.sym $x $y 0 0 $properties

    if {[string match *pmos $model]} {
        lassign [list $source $drain] top bottom
    } else {
        lassign [list $drain $source] top bottom
    }
    stub [expr {$x - 20}] $y [expr {$x - 40}] $y $gate 0
    stub [expr {$x + 20}] [expr {$y - 30}] [expr {$x + 20}] [expr {$y - 50}] $top
    stub [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 50}] $bottom
    # body label past the size texts of the symbol
    stub [expr {$x + 20}] $y [expr {$x + 100}] $y $body
}

proc ::lavik::generate::schematic {record cell seed target} {
    variable places
    start $seed

    set spare 0
    foreach device [::lavik::topology::devices $record $cell] {
        set name [lindex $device 0]
        if {[dict exists $places $cell $name]} {
            lassign [dict get $places $cell $name] x y
        } else {
            lassign [list [expr {280 * [incr spare]}] 200] x y
        }
        device $device $x $y
    }

    port_pins $cell [::lavik::topology::ports $cell] -320 -560
    emit saveas $target schematic
}

proc ::lavik::generate::port_pins {cell ports x y} {
    foreach port $ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} [direction $cell $port]]
        emit instance $symbol $x [incr y 40] 0 0 "name=[next_name p] lab=$port"
    }
}

# one instance of a cell symbol with a label on each pin
proc ::lavik::generate::placed {record instance cell x y connections} {
    emit instance $cell.sym $x $y 0 0 "name=$instance"
    lassign [pins $cell [ports $record $cell]] floor places
    dict for {port net} $connections {
        lassign [dict get $places $port] side px py
        label [expr {$x + $px}] [expr {$y + $py}] $net [expr {$side ne "left"}]
    }
}

proc ::lavik::generate::block_schematic {record cell seed target} {
    variable columns
    variable pitch
    start $seed
    lassign $pitch dx dy
    set index 0
    foreach entry [::lavik::topology::block_instances $record] {
        lassign $entry instance symbol connections
        if {$symbol eq "dac6_bias"} {
            placed $record $instance $symbol -600 0 $connections
            continue
        }
        placed $record $instance $symbol [expr {$dx * ($index % $columns)}] [expr {$dy * ($index / $columns)}] $connections
        incr index
    }
    port_pins $cell [::lavik::topology::block_ports $record] -1000 -560
    emit saveas $target schematic
}

# cell symbols

# port to side and pin place, inputs left, outputs right, VSS below and other supplies above
proc ::lavik::generate::pins {cell ports} {
    set sides {left {} right {} top {} bottom {}}
    foreach port $ports {
        switch -- [direction $cell $port] {
            in {set side left}
            out {set side right}
            default {set side [expr {$port eq "VSS" ? "bottom" : "top"}]}
        }
        dict lappend sides $side $port
    }
    set rows [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]], 1)}]
    set floor [expr {20 * ($rows - 1) + 40}]

    set found {}
    foreach side {left right top bottom} {
        set ports [dict get $sides $side]
        set middle [expr {([llength $ports] - 1) / 2.0}]
        set index -1
        foreach port $ports {
            incr index
            switch -- $side {
                left {set place [list -150 [expr {20 * $index}]]}
                right {set place [list 150 [expr {20 * $index}]]}
                top {set place [list [expr {round(40 * ($index - $middle))}] -60]}
                bottom {set place [list [expr {round(40 * ($index - $middle))}] [expr {$floor + 20}]]}
            }
            dict set found $port [list $side {*}$place]
        }
    }
    return [list $floor $found]
}

proc ::lavik::generate::symbol {cell ports seed target} {
    start $seed
    emit set schsymbolprop "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\""
    lassign [pins $cell $ports] floor places

    # pin boxes first and in port order, since their order is the subcircuit's
    emit set rectcolor 5
    foreach port $ports {
        lassign [dict get $places $port] side x y
        emit rect [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] -1 \
            "name=$port dir=[direction $cell $port]"
    }

    emit set rectcolor 4
    foreach {x1 y1 x2 y2} [list -130 -40 130 -40 130 -40 130 $floor 130 $floor -130 $floor -130 $floor -130 -40] {
        emit line $x1 $y1 $x2 $y2 -1 {}
    }
    foreach port $ports {
        lassign [dict get $places $port] side x y
        switch -- $side {
            left {
                emit line $x $y -130 $y -1 {}
                caption -125 [expr {$y - 6}] $port
            }
            right {
                emit line 130 $y $x $y -1 {}
                caption 125 [expr {$y - 6}] $port 0.2 1
            }
            top {
                emit line $x $y $x -40 -1 {}
                caption $x -35 $port 0.2 0 hcenter=true
            }
            bottom {
                emit line $x $floor $x $y -1 {}
                caption $x [expr {$floor - 17}] $port 0.2 0 hcenter=true
            }
        }
    }
    caption 0 [expr {($floor - 40) / 2.0 - 3}] @symname 0.3 0 hcenter=true
    caption 130 -58 @name 0.2 1
    emit saveas $target symbol
}

# testbenches

proc ::lavik::generate::two_pin {symbol name x y plus minus properties} {
    emit instance $symbol $x $y 0 0 "name=$name $properties"
    label $x [expr {$y - 30}] $plus 1
    label $x [expr {$y + 30}] $minus 1
}

proc ::lavik::generate::code {name x y lines} {
    emit instance code_shown.sym $x $y 0 0 "name=$name only_toplevel=true value=\"[join $lines \n]\""
}

proc ::lavik::generate::bench {record name seed target} {
    variable wiring
    start $seed
    set current [format %gu [dict get $record unit_current]]
    set params {}

    set cells [expr {[dict exists $wiring $name] ? [dict get $wiring $name] : [dict get $wiring unit_tb]}]
    set x 0
    foreach {instance cell connections} $cells {
        set expanded {}
        dict for {port net} $connections {
            if {$cell eq "dac6" && $port eq "D"} {
                # one net for every bit, or with net B one net Bk for bit k
                foreach bit [lsearch -all -inline -glob [ports $record $cell] {D\[*}] {
                    regexp {\d+} $bit index
                    dict set expanded $bit [expr {$net eq "B" ? "B$index" : $net}]
                }
            } else {
                dict set expanded $port $net
            }
        }
        placed $record $instance $cell $x 0 $expanded
        incr x 600
    }

    switch -- $name {
        unit_tb {
            two_pin vsource.sym vvdd 0 300 VDD 0 "value={vdd}"
            two_pin isource.sym iref 160 300 VDD IREF "value=$current"
            two_pin vsource.sym vout 320 300 IOUTP VDD value=-0.277
            two_pin res.sym rloadn 480 300 IOUTN VDD "value=1k m=1"
            two_pin capa.sym cloadn 640 300 IOUTN VDD "value=300f m=1"
            set control {
                {dc vout -0.277 -0.227 0.05}
                {let iout = -i(vout)}
                {let iunit_ua = iout[0] * 1e6}
                {let rout_mohm = 0.05 / (iout[1] - iout[0]) / 1e6}
                {let ref_vds_mv = (v(xbias.nref)[0] - v(xunit.ns)[0]) * 1000}
                {print iunit_ua rout_mohm ref_vds_mv}
            }
        }
        startup_tb {
            two_pin vsource.sym vvdd 0 300 VDD 0 "value=\"pwl(0 0 10u {vdd})\""
            two_pin bsource.sym bref 160 300 VDD IREF \
                "VAR=i FUNC=\"$current * tanh(max(v(VDD) - v(IREF), 0) / 50m)\" m=1"
            loads 480
            set control {
                {tran 20n 20u}
                {let iunit = (v(VDD) - v(IOUTP)) / 1k * 1e6}
                {meas tran iunit_ua find iunit at=19u}
                {meas tran vcas_v find v(vcas) at=19u}
            }
        }
        settle_tb {
            # the 63-to-0 edge at tdown; the hold runs move it past their end
            two_pin vsource.sym vvdd 0 300 VDD 0 "value={vdd}"
            two_pin isource.sym iref 160 300 VDD IREF "value=$current"
            two_pin vsource.sym vdin 320 300 DIN 0 \
                "value=\"pwl(0 0 4.95n 0 5.05n {vdd} \{tdown - 5e-11\} {vdd} \{tdown + 5e-11\} 0)\""
            loads 480
            set save {
                {let vlow = v(xdac.vlow)}
                {let vcas = v(xdac.vcas)}
                {let vbn = v(iref)}
            }
            set waves "din ioutp ioutn vlow vcas vbn"
            set params {{.param tdown=25n}}
            set control [list {set num_threads=1} {set wr_singlescale} {set wr_vecnames} \
                {option reltol=1e-4} "tran $::lavik::generate::settle_step 45n 0 $::lavik::generate::settle_step" {*}$save \
                "wrdata settle_fine.txt $waves" \
                {alterparam tdown=1u} reset {tran 0.1n 210n 0 1n} {*}$save "wrdata settle_hold_up.txt $waves" \
                {alterparam tdown=25n} reset {tran 0.1n 230n 0 1n} {*}$save "wrdata settle_hold_down.txt $waves"]
        }
        busy_tb {
            # the burst and the steps are two sources in series
            two_pin vsource.sym vvdd 0 300 VDD 0 "value={vdd}"
            two_pin isource.sym iref 160 300 VDD IREF "value=$current"
            two_pin vsource.sym vburst 320 300 DIN DSTEP "value=\"pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n 100)\""
            two_pin vsource.sym vstep 320 420 DSTEP 0 \
                "value=\"pwl(0 0 2024.95n 0 2025.05n {vdd} 2044.95n {vdd} 2045.05n 0)\""
            loads 480
            set control [list {set num_threads=1} {set wr_singlescale} {set wr_vecnames} {option reltol=1e-4} \
                "tran $::lavik::generate::busy_step 2065n 0 $::lavik::generate::busy_step" {let vlow = v(xdac.vlow)} \
                "wrdata busy.txt din ioutp ioutn vlow"]
        }
        dynamic_tb {
            two_pin vsource.sym vvdd 0 300 VDD 0 "value={vdd}"
            two_pin isource.sym iref 160 300 VDD IREF "value=$current"
            loads 320
            lassign [dynamic_waves $record] waves setup end
            set index 0
            foreach wave $waves {
                two_pin vsource.sym vb$index [expr {160 * ($index % 16)}] [expr {480 + 120 * ($index / 16)}] B$index 0 \
                    "value=\"pwl($wave)\""
                incr index
            }
            set control [list {set num_threads=1} {set wr_singlescale} {set wr_vecnames} {option reltol=1e-4} \
                "tran $::lavik::generate::busy_step [format %.4gn [expr {$end * 1e9}]] 0 $::lavik::generate::busy_step" \
                "wrdata dynamic.txt ioutp ioutn" "wrdata glitch.txt ioutp ioutn"]
            set redirect >
            foreach {key value} $setup {
                lappend control "echo $key $value $redirect dynamic_setup.txt"
                set redirect >>
            }
        }
        static_tb {
            two_pin vsource.sym vvdd 0 300 VDD 0 "value={vdd}"
            two_pin isource.sym iref 160 300 VDD IREF "value=$current"
            two_pin vsource.sym vcode 320 300 CODE 0 value=0
            two_pin vsource.sym vforce 480 300 FORCE 0 value=0
            static_loads 640
            set elements [::lavik::topology::elements $record]
            for {set index 0} {$index < $elements} {incr index} {
                two_pin bsource.sym bb$index [expr {160 * ($index % 16)}] [expr {600 + 120 * ($index / 16)}] B$index 0 \
                    "VAR=v FUNC=\"v(code) > $index.5 ? {vdd} : 0\" m=1"
            }
            lassign [static_lines $record] params control
        }
        ramp_tb {
            two_pin vsource.sym vvdd 0 300 VDD 0 "value=\"pwl(0 0 10u {vdd})\""
            two_pin bsource.sym bref 160 300 VDD IREF \
                "VAR=i FUNC=\"$current * tanh(max(v(VDD) - v(IREF), 0) / 50m)\" m=1"
            loads 480
            set control {
                {tran 20n 20u}
                {let ifs = (v(VDD) - v(IOUTP)) / 1k * 1e6}
                {meas tran ifs_ua find ifs at=19u}
            }
        }
        default {
            error "lavik generate: no testbench $name"
        }
    }

    code models -700 -300 [list {.lib cornerMOSlv.lib mos_tt} {.param vdd=1.2} {*}$params]
    code control -700 -180 [list .control {*}$control .endc]
    emit saveas $target schematic
}

# element states of a code sequence, each code taken from the element after the last one used
proc ::lavik::generate::dwa_states {codes elements} {
    set pointer 0
    set states {}
    foreach code $codes {
        if {$code < 0 || $code > $elements} {
            error "lavik generate: code $code is outside 0 to $elements"
        }
        set state [lrepeat $elements 0]
        for {set count 0} {$count < $code} {incr count} {
            lset state [expr {($pointer + $count) % $elements}] 1
        }
        lappend states $state
        set pointer [expr {($pointer + $code) % $elements}]
    }
    return $states
}

# bit waveforms of the dynamic bench: a sine code of the record, each code taken by data-weighted
# averaging from the element after the last one used, then code 31 and, at the glitch edge, 32
proc ::lavik::generate::dynamic_waves {record} {
    variable clock
    variable samples
    variable cycles
    variable amplitude
    variable sample_delay
    set elements [::lavik::topology::elements $record]
    set half [expr {$elements / 2.0}]
    set codes {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend codes [expr {int(round($half + $half * $amplitude * sin(2 * acos(-1) * $cycles * $sample / $samples)))}]
    }
    set states [dwa_states $codes $elements]
    set settle_code [expr {$elements / 2}]
    set glitch_state [lrepeat $elements 0]
    for {set count 0} {$count < $settle_code} {incr count} {
        lset glitch_state $count 1
    }
    set step_state $glitch_state
    lset step_state $settle_code 1

    # code k from clock edge k at 5 ns + k T, code 31 at edge N, 32 at edge N + 4
    set edges {}
    foreach state [list {*}$states $glitch_state $step_state] {
        lappend edges $state
    }
    set times {}
    for {set edge 0} {$edge < $samples + 1} {incr edge} {
        lappend times [expr {5e-9 + $edge * $clock}]
    }
    lappend times [expr {5e-9 + ($samples + 4) * $clock}]
    set glitch_edge [lindex $times end]
    set end [expr {$glitch_edge + 12e-9}]

    set waves {}
    for {set element 0} {$element < $elements} {incr element} {
        set level [lindex $edges 0 $element]
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]
        foreach state [lrange $edges 1 end] time [lrange $times 1 end] {
            set next [lindex $state $element]
            if {$next != $level} {
                lappend points [format %.5gn [expr {$time * 1e9 - 0.05}]] [expr {$level ? "{vdd}" : 0}]
                lappend points [format %.5gn [expr {$time * 1e9 + 0.05}]] [expr {$next ? "{vdd}" : 0}]
                set level $next
            }
        }
        lappend waves [join $points]
    }
    set setup [list period $clock samples $samples cycles $cycles start [expr {5e-9 + $sample_delay}] \
        glitch_edge $glitch_edge]
    return [list $waves $setup $end]
}

# static bench: the loads with an ammeter each, and on IOUTP the shift of the two points past code 63
proc ::lavik::generate::static_loads {x} {
    variable rout_shift
    foreach output {IOUTP IOUTN} {
        set name [string tolower [string range $output 4 end]]
        set load L[string toupper $name]
        two_pin res.sym rload$name $x 300 VDD $load "value=1k m=1"
        two_pin capa.sym cload$name [expr {$x + 160}] 300 $output VDD "value=300f m=1"
        if {$output eq "IOUTP"} {
            two_pin vsource.sym vm$name [expr {$x + 320}] 300 $load SP value=0
            two_pin bsource.sym bshift [expr {$x + 320}] 420 SP $output \
                "VAR=v FUNC=\"v(code) > 64.5 ? -$rout_shift : (v(code) > 63.5 ? $rout_shift : 0)\" m=1"
        } else {
            two_pin vsource.sym vm$name [expr {$x + 320}] 300 $load $output value=0
        }
        incr x 480
    }
}

# static bench nets of the block's bias cell and of every element's VX, in the bench's names
proc ::lavik::generate::static_nodes {record} {
    set bias {}
    foreach device [::lavik::topology::devices $record dac6_bias] {
        foreach net [lrange $device 6 end] {
            if {$net ni {VDD VSS} && ![string match *_* $net] && $net ni $bias} {
                lappend bias $net
            }
        }
    }
    set nodes {}
    foreach net $bias {
        if {$net eq "IREF"} {
            lappend nodes iref
        } elseif {$net in [::lavik::topology::ports dac6_bias]} {
            lappend nodes xdac.[string tolower $net]
        } else {
            lappend nodes xdac.xbias.[string tolower $net]
        }
    }
    for {set index 0} {$index < [::lavik::topology::elements $record]} {incr index} {
        lappend nodes xdac.x$index.vx
    }
    return $nodes
}

# static bench: the hold sources, the write-back of their targets and the control lines
proc ::lavik::generate::static_lines {record} {
    variable logic
    variable hold
    set elements [::lavik::topology::elements $record]
    set params {}
    set writeback {}
    foreach node [static_nodes $record] {
        set name [string map {xdac. {} . {}} $node]
        lappend params "vt$name t$name 0 0" "bh$name 0 $node i = $hold * (v(t$name) - v($node))"
        lappend writeback "let wb = v($node)" "alter vt$name dc = \$&wb"
    }
    for {set index 0} {$index < $elements} {incr index} {
        foreach {net levels} $logic {
            lassign $levels high low
            set node xdac.x$index.[string tolower $net]
            lappend params "bh$index[string tolower $net] 0 $node i = $hold * ((v(code) > $index.5 ? $high : $low) - v($node))"
        }
    }
    lappend params {.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14}

    # codes 0 to 63, then 64 and 65 with the output shifted down and up; each code held, then released
    set last [expr {$elements + 2}]
    set control [list {set num_threads=1} op {*}$writeback "dc vforce 1 0 -1 vcode 0 $last 1" \
        "let ipos = vector([expr {$last + 1}])" "let ineg = vector([expr {$last + 1}])" "let vpos = vector([expr {$last + 1}])" \
        {let k = 0} "dowhile k < [expr {$last + 1}]" {  let ipos[k] = i(vmp)[2 * k + 1]} {  let ineg[k] = i(vmn)[2 * k + 1]} \
        {  let vpos[k] = v(ioutp)[2 * k + 1]} {  let k = k + 1} end \
        "let codes = vector([expr {$elements + 1}])" \
        "let id = ipos\[0,$elements\] - ineg\[0,$elements\]" \
        "let lsb = (id\[$elements\] - id\[0\]) / $elements" \
        {let inl = (id - id[0]) / lsb - codes} \
        "let dnl = (id\[1,$elements\] - id\[0,[expr {$elements - 1}]\]) / lsb - 1" \
        "let lsb_se = (ipos\[$elements\] - ipos\[0\]) / $elements" \
        "let inl_se = (ipos\[0,$elements\] - ipos\[0\]) / lsb_se - codes" \
        {let inl_lsb = vecmax(abs(inl))} {let dnl_lsb = vecmax(abs(dnl))} {let inl_se_lsb = vecmax(abs(inl_se))} \
        "let ifs_ua = ipos\[$elements\] * 1e6" \
        "let iunit_ua = (ipos\[[expr {$elements / 2 + 1}]\] - ipos\[[expr {$elements / 2}]\]) * 1e6" \
        "let rout_mohm = (vpos\[[expr {$elements + 2}]\] - vpos\[[expr {$elements + 1}]\]) / (ipos\[[expr {$elements + 2}]\] - ipos\[[expr {$elements + 1}]\]) / 1e6" \
        {print inl_lsb dnl_lsb ifs_ua iunit_ua inl_se_lsb rout_mohm}]
    set names {}
    for {set index 0} {$index < $elements} {incr index} {
        lappend control "let ielem_$index = (ipos\[[expr {$index + 1}]\] - ipos\[$index\]) * 1e6"
        lappend names ielem_$index
    }
    lappend control "print [join $names]"
    return [list $params $control]
}

# 1 kohm in parallel with 300 fF from each output to VDD
proc ::lavik::generate::loads {x} {
    foreach output {IOUTP IOUTN} {
        set name [string tolower [string range $output 4 end]]
        two_pin res.sym rload$name $x 300 $output VDD "value=1k m=1"
        two_pin capa.sym cload$name [expr {$x + 160}] 300 $output VDD "value=300f m=1"
        incr x 320
    }
}

# generate

proc ::lavik::generate::run {record} {
    variable script
    variable symbols
    variable benches
    set root $::lavik::root
    set folder [file join $root xschem]
    set work [file join $root build xschem]
    set stage [file join $work stage]
    file delete -force $stage
    file mkdir $stage $folder

    # xschem keeps the text of the version block on save, so every file starts from this one
    set seed [file join $work seed.sch]
    set origin [relative [file normalize [dict get $record path]]]
    ::lavik::write_file $seed "v {xschem version=3.4.7 file_version=1.2\n* generated by lavik generate from $origin\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

    set script {}
    set symbols {}
    set files {}
    foreach cell [::lavik::topology::cells] {
        schematic $record $cell $seed [file join $stage $cell.sch]
        symbol $cell [::lavik::topology::ports $cell] $seed [file join $stage $cell.sym]
        lappend files $cell.sch $cell.sym
    }
    set block [dict get $record cell]
    block_schematic $record $block $seed [file join $stage $block.sch]
    symbol $block [::lavik::topology::block_ports $record] $seed [file join $stage $block.sym]
    lappend files $block.sch $block.sym
    foreach name $benches {
        bench $record $name $seed [file join $stage $name.sch]
        lappend files $name.sch
    }

    # xschem places a missing symbol as an empty box and carries on, so look them up first
    set lookups {}
    foreach symbol [dict keys $symbols] {
        if {[file rootname $symbol] ni [list {*}[::lavik::topology::cells] $block]} {
            append lookups "    if {!\[file exists \[abs_sym_path [list $symbol]\]\]} {\n"
            append lookups "        error [list "symbol $symbol is not on XSCHEM_LIBRARY_PATH"]\n    }\n"
        }
    }

    # a failing command must end xschem with a non-zero status, which it does not do by itself
    set driver [file join $work generate.tcl]
    ::lavik::write_file $driver "if {\[catch {\n$lookups$script} message\]} {\n    puts stderr \$message\n    exit 1\n}\n"
    run_xschem generate $stage {} [list --script $driver] [file join $work generate.log]

    foreach file $files {
        set written [file join $stage $file]
        if {![file exists $written]} {
            error "lavik generate: xschem did not write $file, see [relative [file join $work generate.log]]"
        }
        set text [read_text $written]
        if {[string first "v \{xschem version=" $text] != 0} {
            error "lavik generate: $file from xschem has no version block"
        }
        set path [file join $folder $file]
        if {[file exists $path] && [read_text $path] eq $text} {
            continue
        }
        file copy -force $written $path
        ::lavik::say "wrote [relative $path]"
    }
}

# netlist

proc ::lavik::generate::netlist_one {schematic name {ports {}}} {
    set root $::lavik::root
    set target [file join $root build netlist]
    set output [file join $target $name]
    if {![file exists $schematic]} {
        error "lavik netlist: [relative $schematic] is missing, run lavik generate first"
    }
    file mkdir $target
    file delete $output

    set log [file join $root build xschem [file rootname $name].log]
    run_xschem netlist [file dirname $schematic] "set top_is_subckt [expr {$ports ne {}}]" \
        [list -n -o $target -N $name $schematic] $log
    if {![file exists $output]} {
        error "lavik netlist: xschem did not write [relative $output], see [relative $log]"
    }

    # xschem exits 0 with a symbol missing, and then comments the instance out
    set text [read_text $output]
    if {[regexp -line {^\*\s+(\S+) - +(\S+) +IS MISSING} $text -> instance symbol]} {
        error "lavik netlist: no symbol $symbol for $instance in [relative $schematic], see [relative $log]"
    }
    set header ".subckt [file rootname $name] [join $ports]"
    set joined [string map [list "\n+ " " "] $text]
    if {$ports ne {} && $header ni [split $joined \n]} {
        error "lavik netlist: [relative $output] lacks the line '$header'"
    }
    ::lavik::say "wrote [relative $output]"
}

proc ::lavik::generate::netlist {record} {
    variable benches
    set folder [file join $::lavik::root xschem]

    # cells alone as subcircuits for LVS, testbenches as plain decks
    foreach cell [::lavik::topology::cells] {
        netlist_one [file join $folder $cell.sch] $cell.spice [::lavik::topology::ports $cell]
    }
    set block [dict get $record cell]
    netlist_one [file join $folder $block.sch] $block.spice [::lavik::topology::block_ports $record]
    foreach name $benches {
        netlist_one [file join $folder $name.sch] $name.spice
    }
}
