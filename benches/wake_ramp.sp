gralux wake_ramp: supply ramp with en and rst_n tied high in the dark, then a burst of 50 uA DC with a restart pulse
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/spice/gralux_wake_io.spice
.include $ROOT/spice/gralux_rx.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/clock.inc

vdd vdd 0 pwl(0 0 10u {vdd})
vpd vpd 0 pwl(0 0 10u {vdd})
vlight light 0 pwl(0 0 12u 0 12.01u 50)

* controls through 50 ohm, en and rst_n follow the supply
ren vdd en 50
rrst vdd rst_n 50
* the clock starts at half the ramp, as in the poweron bench, well ahead of the supervisor's release
xclk clk_s 0 bench_clock first=5.00505u amplitude={vdd}
rclk clk_s clk 50
vrestart restart_s 0 pulse(0 {vdd} 12u 100p 100p 20n 100u)
rrestart restart_s restart 50

xpd pd vpd light photodiode
xrx vdd 0 pd en clk rst_n restart outp outn ready gralux_rx
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xrx.wide)
tran 1n 16u 11u 5n
let outp = v(outp)
let outn = v(outn)
let wide = v(xrx.wide)
wrdata wake_ramp.dat outp outn wide
.endc
.end
