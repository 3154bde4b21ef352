gralux poweron: supply ramp with en and rst_n tied high and 50 uA of DC light from the start, no restart
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/spice/gralux_wake_io.spice
.include $ROOT/spice/gralux_rx.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/clock.inc

.param ramp = 10u
.csparam ramp = {ramp}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpd vpd 0 pwl(0 0 {ramp} {vdd})
vlight light 0 50

* controls through 50 ohm, en and rst_n follow the supply
ren vdd en 50
rrst vdd rst_n 50
* The clock starts at half the ramp, 1.6 us or more ahead of the lowest release at 1.98 V, enough for the
* sequencer to count its 24-edge hold, because its edges would cost time steps over the first half of the
* ramp for nothing.
xclk clk_s 0 bench_clock first={0.5 * ramp + 5.05n} amplitude={vdd}
rclk clk_s clk 50
rrestart restart 0 50

xpd pd vpd light photodiode
xrx vdd 0 pd en clk rst_n restart outp outn ready gralux_rx
cloadp outp 0 50f
cloadn outn 0 50f

* supply at the release
* The record starts near the end of the ramp, so the supply is held on a capacitor at the first rise of
* pull rather than read back from the waveform.
bseen 0 seen i = 1u * (1 + tanh(min(v(xrx.pull) - v(vdd) / 2, v(xrx.pull) - 0.4) / 20m))
+ * (1 - tanh((v(seen) - 1) / 50m)) / 4
cseen seen 0 0.1p
shold vdd held 0 seen track
.model track sw(vt=-0.5 vh=0.05 ron=100 roff=1e15)
chold held 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the record runs past the end of the first window, up to 10.24 us after a release at the end of the ramp
save v(outp) v(outn) v(held) v(seen) v(xrx.wide)
let start = ramp - 0.5u
let stop = ramp + 10.5u
tran 1n $&stop $&start 5n
let outp = v(outp)
let outn = v(outn)
let wide = v(xrx.wide)
wrdata poweron.dat outp outn wide
let release_v = v(held)[length(v(held)) - 1]
if v(seen)[length(v(seen)) - 1] < 0.5
  let release_v = 0
end
echo "release_v = $&release_v"
.endc
.end
