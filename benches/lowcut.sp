gralux lowcut: low cut-off of the offset loop, narrow gear, 15, 50 and 100 uA average light
.include $ROOT/spice/gralux_afe.spice
.include $ROOT/benches/photodiode.inc

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vlight light 0 dc 15 ac 1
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
set worst = 0
foreach light 15 50 100
  alter vlight dc = $light
  ac dec 40 100 100e6
  let zt = abs(v(outp) - v(outn))
  meas ac zmid find zt at=30e6
  let z3 = zmid / sqrt(2)
  meas ac fl when zt=z3 rise=1
  let fl_here = fl / 1e3
  echo "fl_khz_at_$light = $&fl_here"
  if fl_here > $worst
    set worst = "$&fl_here"
  end
end
echo "fl_khz = $worst"
.endc
.end
