gralux power receiver: supply power enabled in the narrow gear, then current powered down with the photodiode dark
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/spice/gralux_wake_io.spice
.include $ROOT/spice/gralux_rx.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/clock.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 pwl(0 15 2.6u 15 2.61u 0)

* controls through 50 ohm
ven en_s 0 pwl(0 0 20n 0 20.1n {vdd} 2.6u {vdd} 2.6001u 0)
ren en_s en 50
xclk clk_s 0 bench_clock first=5.05n amplitude={vdd}
rclk clk_s clk 50
vrst rst_s 0 {vdd}
rrst rst_s rst_n 50
vrestart restart_s 0 0
rrestart restart_s restart 50

xpd pd vpd light photodiode
xrx vdd 0 pd en clk rst_n restart outp outn ready gralux_rx
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save i(vdd) v(vdd)
tran 1n 3.2u 0 1n
let supply_power = -i(vdd) * v(vdd)
meas tran power_on avg supply_power from=2.2u to=2.5u
meas tran idd_off avg i(vdd) from=3.0u to=3.2u
let receiver_mw = power_on * 1e3
let receiver_down_ua = -idd_off * 1e6
echo "receiver_mw = $&receiver_mw"
echo "receiver_down_ua = $&receiver_down_ua"
.endc
.end
