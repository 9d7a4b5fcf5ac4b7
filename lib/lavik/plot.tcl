namespace eval ::lavik::plot {
    variable lengths {0.13 0.5 2 8}
    variable bulk 0
    variable drain 0.6
}

proc ::lavik::plot::folder {} {
    return [file join $::lavik::root build plots]
}

# one block a length, blocks two blank lines apart for gnuplot's index
proc ::lavik::plot::data {device corner temp} {
    variable lengths
    variable bulk
    variable drain
    set key [list [format %g $bulk] [format %g $drain]]
    set blocks {}
    foreach length $lengths {
        set table [::lavik::tables::load $device $corner $temp $length]
        if {![dict exists $table curves $key]} {
            error "table [dict get $table path] has no curve at vsb $bulk, vds $drain"
        }
        set curve [dict get $table curves $key]
        set lines [list "# l $length um" "# idw\[uA/um\] gmid\[1/V\]"]
        foreach density [dict get $curve idw] ratio [dict get $curve gmid] {
            lappend lines "$density $ratio"
        }
        lappend blocks [join $lines \n]
    }
    return "# $device, $corner, $temp C, vsb $bulk V, vds $drain V\n[join $blocks \n\n\n]\n"
}

proc ::lavik::plot::script {device corner temp data image} {
    variable lengths
    variable bulk
    variable drain
    set curves {}
    foreach length $lengths index [::lavik::tables::range [llength $lengths]] {
        lappend curves "'$data' index $index using 1:2 with lines linewidth 2 title 'L = $length um'"
    }
    set lines [list \
        "if (strstrt(GPVAL_TERMINALS, 'pngcairo') > 0) {" \
        "    set terminal pngcairo noenhanced size 900,600" \
        "} else {" \
        "    set terminal png noenhanced size 900,600" \
        "}" \
        "set output '$image'" \
        "set title '$device, $corner, $temp C, vds $drain V, vsb $bulk V'" \
        "set xlabel 'ID/W \[uA/um\]'" \
        "set ylabel 'gm/ID \[1/V\]'" \
        "set logscale x 10" \
        "set format x '%g'" \
        "set yrange \[0:*\]" \
        "set grid" \
        "set key top right" \
        "plot [join $curves ", \\\n    "]"]
    return [join $lines \n]\n
}

proc ::lavik::plot::run {{corner tt} {temp 27}} {
    ::lavik::tables::check_corner $corner $temp
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        error "lavik plot: gnuplot is not on PATH; run scripts/setup.sh"
    }

    # every table is read before anything is drawn
    set texts [dict create]
    foreach device $::lavik::tables::devices {
        dict set texts $device [data $device $corner $temp]
    }

    foreach device $::lavik::tables::devices {
        set name gmid_${device}_$corner
        if {$temp != 27} {
            append name _${temp}C
        }
        set data [file join [folder] $name.txt]
        set image [file join [folder] $name.png]
        set path [file join [folder] $name.gp]
        ::lavik::write_file $data [dict get $texts $device]
        ::lavik::write_file $path [script $device $corner $temp $data $image]
        file delete $image

        if {[catch {exec {*}$gnuplot $path 2>@1} output]} {
            file delete $image
            error "lavik plot: gnuplot failed on $path: [string trim $output]"
        }
        if {![file exists $image] || [file size $image] == 0} {
            error "lavik plot: gnuplot wrote no $image"
        }
        puts "plot: [file join build plots $name.png]"
    }
}
