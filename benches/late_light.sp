gralux late_light: wake in the dark, then 50 uA of DC light after ready, with or without a restart pulse
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/spice/gralux_wake_io.spice
.include $ROOT/spice/gralux_rx.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/clock.inc

.param restart_pulse = 0
.param light = 50
.csparam restart_pulse = {restart_pulse}

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 pwl(0 0 2u 0 2.01u {light})

* controls through 50 ohm, restart 1 us after the light
ven en_s 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ren en_s en 50
xclk clk_s 0 bench_clock first=5.05n amplitude={vdd}
rclk clk_s clk 50
vrst rst_s 0 {vdd}
rrst rst_s rst_n 50
vrestart restart_s 0 pwl(0 0 3u 0 3.0001u {restart_pulse * vdd} 3.02u {restart_pulse * vdd} 3.0201u 0)
rrestart restart_s restart 50

xpd pd vpd light photodiode
xrx vdd 0 pd en clk rst_n restart outp outn ready gralux_rx
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xrx.wide) v(ready) v(restart)

* the narrow gear alone needs tens of microseconds at the slow corner, so that record
* is written on a coarser grid to keep it small
if restart_pulse > 0.5
  set stop = 20u
  set grid = 1n
else
  set stop = 250u
  set grid = 10n
end
tran $grid $stop 0 5n
linearize v(outp) v(outn) v(xrx.wide) v(ready) v(restart)
let outp = v(outp)
let outn = v(outn)
let wide = v(xrx.wide)
let ready = v(ready)
let restart = v(restart)
wrdata late_light.dat outp outn wide ready restart
.endc
.end
