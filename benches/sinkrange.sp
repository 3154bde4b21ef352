gralux sinkrange: main sink current against the V-to-I gate, offset loop opened at vc, 100 uA of DC light
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 100
ven en_s 0 {vdd}
ren en_s en 50
vwide wide_s 0 0
rwide wide_s wide_in 50
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2

xpd pd vpd light photodiode
xafe vdd 0 pd en wide 0 0 bias_on outp outn tia tia ref ref vc vci gralux_afe
vgate vci 0 {vdd}
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save v(vdd) @m.xafe.xcore.xmsm.msky130_fd_pr__nfet_01v8[id]
op
let low = v(vdd) - 0.9
set low = "$&low"
let high = v(vdd)
set high = "$&high"
dc vgate $low $high 0.005
let sink_ua = 1e6 * @m.xafe.xcore.xmsm.msky130_fd_pr__nfet_01v8[id]
let off_na = 1e3 * sink_ua[length(sink_ua) - 1]
let full_ua = sink_ua[30]
meas dc gate_at_150 when sink_ua=150 fall=1
let headroom_v = v(vdd)[0] - gate_at_150
echo "sink_ua = $&full_ua"
echo "gate_below_vdd_at_150ua_v = $&headroom_v"
echo "sink_off_na = $&off_na"
.endc
.end
