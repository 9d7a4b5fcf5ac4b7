* ideal settle waveforms, 63 to 0 at 5 ns and back at 25 ns
.param vdd=1.2 low=0.948 down_p=2n up_p=3.5n
.param first=1.2 second=1.2 rise=25n

vdin din 0 pwl(0 {first} 1n {first} 1.1n {second} 5n {second} 5.1n 0 {rise} 0 {rise + 0.1n} {vdd})
vioutp ioutp 0 pwl(0 {low} 5.05n {low} {5.05n + down_p} {vdd} {rise + 0.05n} {vdd} {rise + 0.05n + up_p} {low})
vioutn ioutn 0 pwl(0 {vdd} 5.05n {vdd} {5.05n + down_p} {low} {rise + 0.05n} {low} {rise + 0.05n + up_p} {vdd})
vvlow vlow 0 dc 0.5
vvcas vcas 0 dc 0.7
vvbn vbn 0 dc 0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 45n
wrdata settle_fine.txt din ioutp ioutn vlow vcas vbn

alterparam first=0
alterparam second=0
reset
tran 0.1n 230n
wrdata settle_hold_up.txt din ioutp ioutn vlow vcas vbn

* the hold of the fall rises at 1 ns, so that no rise follows the fall
alterparam second=1.2
alterparam rise=1u
reset
tran 0.1n 210n
wrdata settle_hold_down.txt din ioutp ioutn vlow vcas vbn
.endc
.end
