gralux supply: supply to differential output gain, narrow gear, 15 uA average light
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc

* the photodiode cathode has its own quiet supply, so only the receiver's vdd carries the ripple
vdd vdd 0 dc {vdd} ac 1
vpd vpd 0 {vdd}
vlight light 0 dc 15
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
ac dec 40 1e4 1e9
let gain = abs(v(outp) - v(outn))
* meas max drops the last point of the sweep, where the gain is highest
let supply_gain = vecmax(gain)
meas ac supply_gain_10mhz find gain at=10e6
echo "supply_gain = $&supply_gain"
echo "supply_gain_10mhz = $&supply_gain_10mhz"
.endc
.end
