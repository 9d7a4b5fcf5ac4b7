* ideal busy waveforms: a burst of four clocks, then 0 to 63 at 55 ns and back at 75 ns
.param vdd=1.2 low=0.948 up_p=3n up_n=3n down_p=3n down_n=3n drift=8.5m burst=1

* din crosses its middle at 5.05, 15.05, 25.05 and 35.05 ns, then 55.05 and 75.05 ns
vdin din 0 pwl(0 0 5n 0 5.1n {burst * vdd} 15n {burst * vdd} 15.1n 0 25n 0 25.1n {burst * vdd} 35n {burst * vdd}
+ 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0)
vioutp ioutp 0 pwl(0 {vdd} 55.05n {vdd} {55.05n + up_p} {low} {75.05n} {low} {75.05n + down_p} {vdd})
vioutn ioutn 0 pwl(0 {low} 55.05n {low} {55.05n + up_n} {vdd} {75.05n} {vdd} {75.05n + down_n} {low})

* VLOW steps up at the burst's first edge and holds; over the last two clocks it is a triangle
vvlow vlow 0 pwl(0 0.3 5.05n 0.3 6n {0.3 + drift} 15.05n {0.3 + drift} 25.05n {0.3 + drift} 30.05n {0.3 + 2 * drift}
+ 35.05n {0.3 + drift} 45n 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 95n
wrdata busy.txt din ioutp ioutn vlow
.endc
.end
