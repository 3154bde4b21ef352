gralux startup: enable to bias current within 10% of its final value, from power-down
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 15
ven en_s 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
ren en_s en 50
vwide wide_s 0 {vdd}
rwide wide_s wide_in 50
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2

xpd pd vpd light photodiode
xafe vdd 0 pd en wide 0 0 bias_on outp outn tia tia ref ref vc vc gralux_afe
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save v(en) @m.xafe.xpa2.xt.msky130_fd_pr__nfet_01v8[id]
tran 100p 1.5u 0 100p
let itail = @m.xafe.xpa2.xt.msky130_fd_pr__nfet_01v8[id]
let final = itail[length(itail) - 1]
let error = abs(itail / final - 1)
meas tran ten when v(en)=0.8 rise=1
meas tran settled when error=0.1 fall=last
let start_ns = (settled - ten) * 1e9
echo "start_ns = $&start_ns"
.endc
.end
