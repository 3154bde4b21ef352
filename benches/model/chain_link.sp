gralux model link: PRBS7 at 1 Gb/s, 5 to 25 uA, narrow gear from its operating point at the pattern's average
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc
.include $ROOT/build/stim/link_prbs7.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
vwide wide_s 0 0
rwide wide_s wide_in 50
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2

* The operating point is taken at the pattern's 15 uA average, as the chain's AC is, so the narrow
* gear starts settled and the record holds the steady-state eye that the model predicts.
bdrive drive 0 v = time > 20n ? v(light) : 15

xpd pd vpd drive photodiode
xafe vdd 0 pd en wide 0 0 bias_on outp outn tia tia ref ref vc vc gralux_afe
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20p 0.6u 0.25u 100p
let outp = v(outp)
let outn = v(outn)
wrdata link.dat outp outn
.endc
.end
