set cases [file join $::harness::root tests cases]

test record_loads {
    set record [lavik::record::load [lavik::record::path dac6]]
    expect {[dict get $record bits] == 6} "bits is [dict get $record bits]"
    expect {[dict get $record device source model] eq "sg13_lv_nmos"} "the source is not an nmos"
    expect {[dict size [dict get $record device]] == 16} "the record holds [dict size [dict get $record device]] devices"
}

test record_missing_file {
    refuses {*sizing record*no such file*} {
        lavik::record::load [file join $cases no_such_sizing.tcl]
    }
}

test record_missing_key {
    refuses {*missing key unit_current*} {
        lavik::record::load [file join $cases sizing_missing_unit_current.tcl]
    }
}

test record_missing_device {
    refuses {*missing device vlow_sink*} {
        lavik::record::load [file join $cases sizing_missing_device.tcl]
    }
}

test record_garbled_value {
    refuses {*l of cascode is '2u', not a positive number*} {
        lavik::record::load [file join $cases sizing_garbled_length.tcl]
    }
}

test record_fractional_fingers {
    refuses {*ng of switch is '1.5', not a whole number*} {
        lavik::record::load [file join $cases sizing_fractional_fingers.tcl]
    }
}

test record_unknown_model {
    refuses {*mirror_p has model 'nokit_pmos'*} {
        lavik::record::load [file join $cases sizing_unknown_model.tcl]
    }
}

test record_runs_no_command {
    refuses {*invalid command name "exec"*} {
        lavik::record::load [file join $cases sizing_command.tcl]
    }
}

test record_command_line {
    refuses {*missing key unit_current*} {
        exec [file join $::harness::root bin lavik] record [file join $cases sizing_missing_unit_current.tcl]
    }
}

test record_zero_width {
    refuses {*w of switch is '0', not a positive number*} {
        lavik::record::load [file join $cases sizing_zero_width.tcl]
    }
}
