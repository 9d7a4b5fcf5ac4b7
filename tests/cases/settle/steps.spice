* ideal settle waveforms, 0 to 63 at 5 ns and back at 25 ns
.param vdd=1.2 low=0.948 fall=25n
.param up_p=3n up_n=3n down_p=3n down_n=3n bump=0
.param up_gap=0 down_gap=0 hold_up=0 hold_down=0
.param vlow_first=0 vlow_second=0
.param up_level={low + hold_up * up_gap}
.param down_level={low + hold_down * down_gap}

* din crosses its middle at 5.05 ns and fall + 0.05 ns
vdin din 0 pwl(0 0 5n 0 5.1n {vdd} {fall} {vdd} {fall + 0.1n} 0)
vioutp ioutp 0 pwl(0 {vdd} 5.05n {vdd} {5.05n + up_p} {up_level} 12n {up_level} 13n {up_level + bump} 14n {up_level}
+ {fall + 0.05n} {up_level} {fall + 0.05n + down_p} {vdd})
vioutn ioutn 0 pwl(0 {low} 5.05n {low} {5.05n + up_n} {vdd} {fall + 0.05n} {vdd} {fall + 0.05n + down_n} {down_level})

* vlow and vbn move after the rise, vcas after the fall
vvlow vlow 0 pwl(0 0.5 8n 0.5 9n {0.5 + vlow_first} 10n 0.5 11n {0.5 + vlow_second} 12n 0.5)
vvbn vbn 0 pwl(0 0.45 6n 0.45 7n 0.4508 8n 0.45)
vvcas vcas 0 pwl(0 0.7 30n 0.7 31n 0.6985 32n 0.7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 45n
wrdata settle_fine.txt din ioutp ioutn vlow vcas vbn

* the holds run 5 ns past the bench's 205 and 225 ns, as the edges cross at 5.05 and 25.05 ns
alterparam fall=1u
alterparam hold_up=1
reset
tran 0.1n 210n
wrdata settle_hold_up.txt din ioutp ioutn vlow vcas vbn

alterparam fall=25n
alterparam hold_up=0
alterparam hold_down=1
reset
tran 0.1n 230n
wrdata settle_hold_down.txt din ioutp ioutn vlow vcas vbn
.endc
.end
