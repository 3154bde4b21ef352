gralux stability: Tian loop gain of both TIAs and of the offset loop in both gears, 100 uA of DC light where the V-to-I slope is steepest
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
xafe vdd 0 pd en wide 0 0 bias_on outp outn tia fb ref fb_ref vc vci gralux_afe
cloadp outp 0 50f
cloadn outn 0 50f

* tian probes, driving side first
vp_tia tia fb dc 0 ac 0
ip_tia 0 fb dc 0 ac 0
vp_rep ref fb_ref dc 0 ac 0
ip_rep 0 fb_ref dc 0 ac 0
vp_loop vc vci dc 0 ac 0
ip_loop 0 vci dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set tia_pm = 360
set loop_pm = 360

foreach case 1 2 3 4
  let case = $case
  if case = 1
    set name = tia
    set probe = tia
    set drive = tia
    set sense = fb
  end
  if case = 2
    set name = rep
    set probe = rep
    set drive = ref
    set sense = fb_ref
  end
  if case = 3
    set name = narrow
    set probe = loop
    set drive = vc
    set sense = vci
  end
  if case = 4
    set name = wide
    alter vwide dc = $supply
  end

  alter vp_$probe acmag = 1
  ac dec 20 10 100e9
  let tv = -v($drive) / v($sense)
  set voltage_run = $curplot
  alter vp_$probe acmag = 0
  alter ip_$probe acmag = 1
  ac dec 20 10 100e9
  alter ip_$probe acmag = 0

  * tian: t = (tv ti - 1) / (tv + ti + 2)
  let ti = -i(vp_$probe) / (1 + i(vp_$probe))
  let tv = {$voltage_run}.tv
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let magnitude = abs(loop_gain)
  let phase = 180 / pi * cph(loop_gain)
  meas ac crossover when magnitude=1 fall=1
  meas ac phase_at find phase at=crossover
  let margin = 180 + phase_at
  let crossover_mhz = crossover / 1e6
  echo "pm_$name = $&margin"
  echo "crossover_mhz_$name = $&crossover_mhz"
  let case = $case
  if case < 3
    if margin < $tia_pm
      set tia_pm = "$&margin"
    end
  else
    if margin < $loop_pm
      set loop_pm = "$&margin"
    end
  end
end

echo "tia_pm_deg = $tia_pm"
echo "loop_pm_deg = $loop_pm"
.endc
.end
