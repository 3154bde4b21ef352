gralux offset: output offset at the operating point, narrow gear, at 50 uA, in the dark and at 100 uA of DC light
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 50
ven en_s 0 {vdd}
ren en_s en 50
vwide wide_s 0 0
rwide wide_s wide_in 50
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2

xpd pd vpd light photodiode
xafe vdd 0 pd en wide 0 0 bias_on outp outn tia tia ref ref vc vc gralux_afe
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
op
let offset_mv = 1000 * (v(outp) - v(outn))
echo "offset_mv = $&offset_mv"
echo "vc_v = $&v(vc)"

* light range ends, same sample
alter vlight dc = 0
op
let offset_dark_mv = 1000 * (v(outp) - v(outn))
echo "offset_dark_mv = $&offset_dark_mv"
echo "vc_dark_v = $&v(vc)"
alter vlight dc = 100
op
let offset_full_mv = 1000 * (v(outp) - v(outn))
echo "offset_full_mv = $&offset_full_mv"
echo "vc_full_v = $&v(vc)"
.endc
.end
