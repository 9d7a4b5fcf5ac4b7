# a record whose cascode length carries a unit suffix

cell dac6
bits 6
unit_current 4.0

device source      sg13_lv_nmos w 2.5  l 10   ng 1
device cascode     sg13_lv_nmos w 10   l 2u   ng 2
device switch      sg13_lv_nmos w 4    l 0.13 ng 2
device driver_n    sg13_lv_nmos w 1.2  l 0.13 ng 8
device driver_p    sg13_lv_pmos w 1.2  l 0.13 ng 8
device inverter_n  sg13_lv_nmos w 0.6  l 0.13 ng 4
device inverter_p  sg13_lv_pmos w 0.6  l 0.13 ng 4
device mirror      sg13_lv_nmos w 2.5  l 10   ng 1
device mirror_p    sg13_lv_pmos w 2    l 2    ng 1
device vcas_diode  sg13_lv_nmos w 2    l 10   ng 1
device vlow_reference sg13_lv_nmos w 1.2 l 10   ng 1
device vlow_follower sg13_lv_nmos w 4    l 0.5  ng 1
device vlow_sink    sg13_lv_nmos w 1    l 0.13 ng 1
device vlow_cap     sg13_lv_pmos w 150  l 10   ng 15
device vcas_cap     sg13_lv_nmos w 40   l 10   ng 4
device vbn_cap      sg13_lv_nmos w 10   l 10   ng 1
