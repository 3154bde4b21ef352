gralux startup_ramp: supply ramp with en already high, to bias current within 10% of its final value
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc

* supply ramps 0 to vdd in 10 us, en and wide follow it through 50 ohm
vdd vdd 0 pwl(0 0 10u {vdd})
vpd vpd 0 pwl(0 0 10u {vdd})
vlight light 0 15
ren vdd en 50
rwide vdd wide_in 50
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2

xpd pd vpd light photodiode
xafe vdd 0 pd en wide 0 0 bias_on outp outn tia tia ref ref vc vc gralux_afe
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save v(vdd) @m.xafe.xpa2.xt.msky130_fd_pr__nfet_01v8[id]
tran 1n 12u 0 10n
let itail = @m.xafe.xpa2.xt.msky130_fd_pr__nfet_01v8[id]
let final = itail[length(itail) - 1]
let supply = v(vdd) / v(vdd)[length(v(vdd)) - 1]
let error = abs(itail / final - 1)

* a dead bias leaves no live time, and the figure below fails with it
meas tran live when itail=0.5m rise=1
meas tran t90 when supply=0.9 rise=1
meas tran settled when error=0.1 fall=last
let ramp_start_us = (settled - t90) * 1e6 + 0 * live
if ramp_start_us < 0
  let ramp_start_us = 0
end
echo "ramp_start_us = $&ramp_start_us"
.endc
.end
