gralux brownout: a receiver in its narrow gear with 50 uA of DC light, the supply down to 1.1 V for 2 us and back
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/spice/gralux_wake_io.spice
.include $ROOT/spice/gralux_rx.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/clock.inc

* the fall and the rise take 1 us each, because a fall of 200 ns made the co-simulation step back in time
vdd vdd 0 pwl(0 {vdd} 3u {vdd} 4u 1.1 6u 1.1 7u {vdd})
vpd vpd 0 {vdd}
vlight light 0 50

* en and rst_n follow the supply through 50 ohm
ren vdd en 50
rrst vdd rst_n 50
xclk clk_s 0 bench_clock first=5.05n amplitude={vdd}
rclk clk_s clk 50
rrestart restart 0 50

xpd pd vpd light photodiode
xrx vdd 0 pd en clk rst_n restart outp outn ready gralux_rx
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xrx.wide) v(ready) v(vdd)
tran 1n 19u 0 5n
let outp = v(outp)
let outn = v(outn)
let wide = v(xrx.wide)
wrdata brownout.dat outp outn wide
let offset = v(outp) - v(outn)
meas tran offset_before find offset at=2.9u
meas tran ready_back when v(ready)=0.9 rise=last
let offset_before_mv = offset_before * 1000
let ready_after_us = (ready_back - 7u) * 1e6
echo "offset_before_mv = $&offset_before_mv"
echo "ready_after_us = $&ready_after_us"
.endc
.end
