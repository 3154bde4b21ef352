gralux overload: PRBS7 at 1 Gb/s, 0 to 100 uA, from power-down with the light on at enable
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/spice/gralux_wake_io.spice
.include $ROOT/spice/gralux_rx.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/build/stim/overload_prbs7.inc
.include $ROOT/benches/clock.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* controls through 50 ohm
ven en_s 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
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
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20p 2.3u 1.95u
let outp = v(outp)
let outn = v(outn)
wrdata overload.dat outp outn
.endc
.end
