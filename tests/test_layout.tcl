proc draw {description} {
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set out [file join $::harness::root build tests layout]
    file mkdir $out
    exec klayout -zz -r [file join $::harness::root layout dac6_cells.py] \
        -rd cells=$description -rd out=$out 2>@1
}

set layout_cases [file join $::harness::root tests cases]

test layout_refuses_wide_finger {
    refuses {*device MC: w/ng = 10.005 um is outside the model range 0.15 to 10 um*} {
        draw [file join $layout_cases layout_wide_finger.json]
    }
}

test layout_refuses_short_length {
    refuses {*device ML: l = 0.125 um is outside the model range 0.13 to 10 um*} {
        draw [file join $layout_cases layout_short_length.json]
    }
}

test layout_refuses_long_length {
    refuses {*device MS: l = 10.005 um is outside the model range 0.13 to 10 um*} {
        draw [file join $layout_cases layout_long_length.json]
    }
}

test layout_refuses_narrow_finger {
    refuses {*device MSP: w/ng = 0.14 um is outside the model range 0.15 to 10 um*} {
        draw [file join $layout_cases layout_narrow_finger.json]
    }
}

test layout_refuses_finger_off_step {
    refuses {*device MNI: w/ng = 0.155 um is under 0.3 um and no multiple of 10 nm*} {
        draw [file join $layout_cases layout_finger_step.json]
    }
}

test layout_refuses_missing_key {
    refuses {*device MS lacks the key "l"*} {
        draw [file join $layout_cases layout_missing_key.json]
    }
}

test layout_refuses_missing_description {
    refuses {*description * does not exist*} {
        draw [file join $layout_cases no_such_description.json]
    }
}
