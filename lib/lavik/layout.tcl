namespace eval ::lavik::layout {}

proc ::lavik::layout::run {record} {
    set root $::lavik::root
    set cell [dict get $record cell]
    set description [file join $root build layout $cell.json]
    ::lavik::write_file $description [::lavik::topology::json $record]\n

    set klayout [auto_execok klayout]
    if {$klayout eq ""} {
        error "lavik layout: klayout is not on PATH"
    }
    set env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set ::env(KLAYOUT_PATH) $env(KLAYOUT_PATH)
    exec {*}$klayout -zz -r [file join $root layout dac6_cells.py] \
        -rd cells=$description -rd out=[file join $root build gds] >@ stdout 2>@ stderr
}
