gralux sink headroom: V-to-I and cascode above saturation in the narrow gear, dark and 100 uA of DC light
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 0
ven en_s 0 {vdd}
ren en_s en 50
vwide wide_s 0 0
rwide wide_s wide_in 50
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2

xpd pd vpd light photodiode
xafe vdd 0 pd en wide 0 0 bias_on outp outn tia tia ref ref vc vc gralux_afe
cloadp outp 0 50f
cloadn outn 0 50f

* source-drain less saturation voltage, in mV
* The device parameters name the offset block's own devices, so the bench needs that block as a
* schematic.
.control
set num_threads=1
let least = 1e3
foreach light 0 100
  alter vlight dc = $light
  op
  let vtoi = (v(vdd) - v(xafe.xoffset.vidrn) - @m.xafe.xoffset.xmvi.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
  let cascode = (v(xafe.xoffset.visw) - v(xafe.xoffset.vdio) - @m.xafe.xoffset.xmvs.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  echo "vtoi_margin_{$light}ua_mv = $&vtoi"
  echo "cascode_margin_{$light}ua_mv = $&cascode"
  if vtoi < least
    let least = vtoi
  end
  if cascode < least
    let least = cascode
  end
end
echo "least_margin_mv = $&least"
.endc
.end
