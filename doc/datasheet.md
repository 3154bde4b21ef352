# Gralux datasheet

Gralux turns the photocurrent of an on-chip photodiode into a differential swing for a sampler at
1 Gb/s. It is DC-coupled and powers down between bursts. On enable it presets its offset loop, acquires
the average photocurrent in a wide loop gear, then holds it in a narrow gear for the burst. A
SystemVerilog sequencer, clocked at 50 MHz, times the preset and the gears.

Unless another run is named, every figure comes from `signoff run signoff/gralux.toml` at the five
locked corners. In that run `gralux_core` is simulated from its extracted layout (capacitance only) and
every other block from its schematic with estimated wire loads, and the sequencer runs as RTL in
co-simulation. That run is the one of the CI run recorded in the README. The power bench also runs the
sequencer's routed gates alone, as kit cells extracted from their layouts with the routed wire
capacitance, and adds their current, so its power figures include the sequencer. Crossed corners come
from `make crossed`, which runs the short benches once at twelve more corners without mismatch, the
offset and wake benches over mismatch at four of them and the supervisor over mismatch at seven. Figures
marked as the model's come from `gralux/model.py` (see Link model).

## Block diagram

```
            vdd
             |
         photodiode
             | pd
  +----------+------------+        +-------------------------------+
  | gralux_core           |  tia   |                               |
  |   main TIA, replica   +------->| gralux_ctle -> gralux_pa x 2  +--> outp, outn
  |   TIA, sinks          +------->|  (replica input low-passed)   |  |
  +----------^------------+  ref   +-------------------------------+  |
             | vsink                                                  |
  gralux_offset: narrow OTA + switched wide OTA on C_I, V-to-I  <-----+
             ^ wide, pull, diode
  gralux_wake (sequencer)            gralux_bias: constant-gm reference, start-up
             ^ bias_ok               gralux_supervisor: supply release, hysteresis
```

| Block | Contents |
|---|---|
| `gralux_core` | main and replica inverter TIAs, their power switches, the main and replica sinks (drawn) |
| `gralux_ctle` | source-degenerated CML equaliser, replica low-pass filter |
| `gralux_pa` | one CML post-amplifier stage, used twice |
| `gralux_offset` | narrow and wide OTAs, gear switch, integrator, V-to-I, sink mirror, preset switches |
| `gralux_bias` | constant-gm reference, start-up, power-down |
| `gralux_supervisor` | supply supervisor: holds the sequencer in reset until the reference runs and the supply is above its release |
| `gralux_wake` | wake sequencer (RTL, placed and routed on sky130_fd_sc_hd) |

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `pd` | input | photodiode anode, average photocurrent 0 to 100 uA |
| `en` | input | 1.8 V CMOS, high enables every block |
| `clk` | input | 50 MHz clock for the sequencer |
| `rst_n` | input | chip reset, active low, asynchronous |
| `restart` | input | burst start, a pulse of 1 ns or more re-enters the wide gear with its preset |
| `outp`, `outn` | output | differential data, outp above outn for light, 50 fF load each |
| `ready` | output | high once the narrow gear holds, low at once on `restart` |

## Operating conditions

- Supply 1.62 to 1.98 V, -40 to 85 C, average photocurrent 0 to 100 uA.
- Signal: the rows are judged at 20 uA pk-pk. The link model puts the photocurrent for a bit-error rate
  of 1e-12 at 2.5 to 3.1 uA pk-pk (see Link model). At full scale, PRBS7 from 0 to 100 uA with the light
  on from enable, the eye is 1360 mV at tt, 1020 mV at ss_cold and 1476 mV at ff_hot with no bit error
  in 254 bits (`make overload`, schematic with the extracted core, no mismatch).
- Start-up: the supply and `en` may come in either order. The reference starts from a supply ramp with
  `en` high (0 to vdd in 10 us, every corner) and from an `en` edge.
- Power-on: a part powered up with `en` and `rst_n` tied high and light already on acquires by itself.
  The supervisor holds the sequencer in reset until the supply passes its release (see Bias and supply
  supervisor), which comes 0.04 to 0.67 V before the end of the ramp over the corners and seeds run. The
  first wide window after such a hold lasts 512 cycles (10.24 us at 50 MHz), so a ramp from 0 V of up to
  30 us ends inside the wide gear, and `ready` rises 10.28 us after the release. Ramps of 10 and 30 us are
  characterised at every corner.
- Brown-out: a supply that falls below the supervisor's falling threshold (57 to 75 mV under the release)
  resets the sequencer at once, and the receiver acquires again from a fresh preset once the supply is
  back above the release. A dip that lasts 24 clock cycles or more is taken as a power-on, so its window
  is 512 cycles long and `ready` rises 10.28 us after the release. A 5 ns dip of 50 mV at 1.62 V leaves the
  supervisor released. `make brownout` takes a receiver in its narrow gear with 50 uA of light to 1.1 V
  for 2 us, with 1 us edges: the output is back within 10 mV 0 us (tt, ff_hot) and 0.17 us (ss_cold) after
  the supply returns, and `ready` rises 9.7 to 10.0 us after it.
- Light during the wide gear: the loop acquires whatever average it sees during the wide gear, so the
  light from enable or from a `restart` pulse until `ready` rises must have the payload's average
  current (a balanced preamble or the payload itself). The narrow gear alone cannot acquire a burst, so a
  burst that starts after `ready` needs a `restart` pulse. `ready` stays high without one, because the
  sequencer does not sense the light.
- Supply ripple: the supply-to-output gain is 0.40 to 0.65 V/V at 10 MHz but reaches 0.98 to 3.90 V/V near
  1 GHz. Ripple above a few MHz must be kept off `vdd` (see Limits not met).
- `clk` may stop at either level at any time. The sequencer then holds its outputs and its count, and
  resumes the count when the clock returns, so a stop only lengthens the phase it falls in. `en`,
  `bias_ok` and `rst_n` still reset it at once. `restart` still pulls `ready` low at once, but `wide`
  rises only on the third clock edge after the clock returns. `clk` may also keep running in
  power-down, because the sequencer gates its own clock while `en` or `rst_n` is low.

`make late-light` wakes the receiver in the dark, turns on 50 uA of DC light 0.65 us after `ready` rises,
and runs it without and with a 20 ns `restart` pulse 1 us after the light. Without the pulse the output
stays at its limit while the narrow OTA slews `vc`, and `ready` stays high.

| Light after `ready` (50 uA DC) | tt | ss_hot |
|---|---|---|
| Output offset 1 us after the light (mV) | 695 | 744 |
| No `restart`: offset 50 us after the light (mV) | 292 | 698 |
| No `restart`: light to offset within 10 mV (us) | 61.5 | 96.3 |
| `restart`: pulse to offset within 10 mV (us) | 0.46 | 0.59 |
| `restart`: offset 10 us after the light (mV) | 1.3 | 1.6 |

## Circuit description

### Signal path

The main TIA is a self-biased inverter (nfet_01v8_lvt 24/0.15 um, pfet_01v8_lvt 48/0.35 um) with a
5.5 kOhm res_high_po feedback resistor. The replica TIA is an exact copy with no photodiode, and a 40 uA
replica sink lifts both TIA outputs by about 220 mV, which keeps the equaliser tails in saturation at
ss_cold. The replica output reaches the equaliser through a 40 kOhm, 2 pF low-pass filter, so its noise
stays out of the band. The filter capacitor is split between vdd (0.84 pF) and vss (1.2 pF), because the
main TIA output follows vdd by about 0.41 V/V above the offset loop's cut-off.

The equaliser is an nfet_01v8_lvt pair at 1 mA a side with 250 Ohm and 1.15 pF between the sources and
280 Ohm loads. Its gain is near 1 at DC and rises above its zero near 550 MHz. Each post-amplifier stage
is a 2 mA CML stage with 350 Ohm loads and a gain of about 2.4. Every tail is a multiple of the bias unit
(nfet_01v8 4/0.5 um, 25 uA at tt) from a constant-gm reference, which holds g_m R_L across corners.

### Offset loop

The narrow OTA (nfet_01v8 pair 4/8 um, pfet_01v8_lvt mirror 8/8 um, 75 nA tail) senses the
post-amplifier outputs and integrates on a 75 pF MIM capacitor (`vc`) through 50 Ohm of res_high_po, whose
zero near 40 MHz serves the wide gear. The wide OTA (nfet_01v8 pair 24/4 um with 5 kOhm source degeneration,
pfet_01v8_lvt mirror 66/1.5 um, 19 uA tail) joins it while `wide` is high. Its gear switch is an lvt NMOS
beside an lvt PMOS T-switch, whose middle node is pulled to vss in the narrow gear, and the side on `vc` is
0.5 um long so that it leaks nothing onto `vc` at hot corners. The integrator drives a pfet_01v8_lvt V-to-I
of 800/2 um, at the length and about the current density of the wide mirror, so `vc` settles near that
mirror's gate and the wide OTA stays balanced at every corner and light level. The V-to-I's drain switch is
also a cascode (160/0.25 um), whose gate sits below vdd by the drop of one bias unit through a 96/0.25 um
diode and about 12 kOhm of res_xhigh_po, and is tied to vdd by 1.6 pF. The V-to-I's drain therefore
follows vdd, and its drain junction and gate overlap no longer carry the supply into the sink mirror. The
diode sits at a quarter of the cascode's density, so its drop falls with temperature, and the resistor's
drop rises only 1.35 times from -40 C to 85 C, so both the V-to-I and the cascode stay in saturation at 0
and 100 uA of DC light, with at least 40 mV to spare at 1.62 V (fs 85 C for the cascode, ss -40 C for the
V-to-I, without mismatch, in the `sink_headroom` bench and `make crossed`). Over mismatch one seed of 30
falls below saturation (see Limits not met). An NMOS mirror copies the V-to-I current 1:1 into the main sink
through a 5 kOhm, 200 fF gate filter. The replica sink
gate has the same filter. The loop forces the narrow OTA's input to its own offset, so every offset ahead
of it is removed.

The light range sets the loop's window. `vc` sits lowest at 100 uA of light at sf 1.62 V -40 C, where the
narrow pair's drain on the `vc` side must stay saturated, and highest in the dark at fs 1.62 V 85 C, where
the narrow mirror's output must stay saturated and every switch on `vc` must leak far less than the narrow
OTA's 1 uS can correct. The 800 um V-to-I lifts `vc` by about 50 mV at the bottom of the window against the
first 400 um device, and the long PMOS switches on `vc` cut their leakage there to well under 1 nA.

| Gear | Crossover at 100 uA of light | Phase margin |
|---|---|---|
| narrow | 51 (ss_hot) to 120 kHz (ff_cold) | 79.8 deg or more |
| wide | 5.5 (ss_hot) to 8.9 MHz (ff_cold) | 75.5 deg worst, ss_hot |

Each entry to the wide gear starts with a preset. For 5 clock cycles (`pull`) two stacked nfet_01v8
pull `vc` to vss. For the next 8 cycles (`diode`) a transmission gate joins `vc` to the V-to-I's drain
and two bias units load it. The wide OTA, on through the preset, sinks its own tail from the same node,
so the diode-connected V-to-I pulls `vc` up toward its 70 uA point (at tt), between the dark and the
full-light currents, with a time constant of about 80 ns. The sink mirror is unfed and the narrow OTA parked (mirror gate low, source and
drain switches open) until both phases end. The loop therefore starts within about 0.1 V of its
operating point at every corner, wherever power-down, a supply ramp or the last burst left `vc`, and the
wide gear only has to correct the light level.

### Bias and supply supervisor

The constant-gm reference is a beta multiplier with a 3.6 kOhm res_high_po resistor and a start-up node
(`kick`) that a copy of the reference current pulls low once the loop runs. Every tail in the chain is a
multiple of its bias unit (25 uA at tt).

The supply supervisor (`gralux_supervisor`) holds `bias_on`, the sequencer's `bias_ok`, low until the
reference runs and the supply is above its release. It compares a res_high_po divider of vdd (a ratio of
about 1/1.85, 5 uA) with the bias units' own gate voltage (`vbn`) in an lvt pair of 8/4 um devices with an
8/4 um mirror, whose tail is half a bias unit, so the comparator has no current until the reference runs.
A guard node held up by 500 kOhm and pulled down by a copy of the reference keeps the output low while the
reference is off. A 50 fF capacitor and a 500 kOhm resistor hold `bias_on` low below about 0.5 V of
supply, where the output NOR's PMOS leaks more than its NMOS at fast PMOS hot corners. Once the supply is
good the top 30 um of the divider is shorted, which gives 58 to 73 mV of hysteresis. `bias_on` is high
only when `kick` is low and the comparator is high. The divider is switched off with `en`, so the
supervisor draws nothing in power-down.

The release follows the gate voltage of an NMOS, so it moves with the corner. It is highest at fs 1.62 V
-40 C with low passives, where vbn is highest, and lowest at sf 85 C. Over 30 mismatch seeds its sigma is
7 to 8 mV at every corner, set mostly by the reference and the bias units' diode.

| Corner | Release, mean (V) | Sigma (mV) | Release, mean + 3 sigma (V) | Falling threshold, mean (V) | Hysteresis (mV) | Lowest `bias_on` in the dip (V) |
|---|---|---|---|---|---|---|
| tt | 1.442 | 7.7 | 1.465 | 1.376 | 66 to 68 | 1.54 |
| ss_cold | 1.489 | 7.7 | 1.512 | 1.419 | 69 to 71 | 1.53 |
| ss_hot | 1.430 | 7.9 | 1.454 | 1.364 | 66 to 68 | 1.54 |
| ff_cold | 1.467 | 7.3 | 1.489 | 1.401 | 66 to 68 | 1.54 |
| ff_hot | 1.425 | 7.7 | 1.449 | 1.362 | 63 to 65 | 1.54 |

The release is read at the last rise of `bias_on` on a 20 us ramp with `en` high, the falling threshold on
a 10 us fall from the corner's supply, and the dip is 5 ns from 1.62 to 1.57 V, all over 30 seeds
(supervisor bench). Every rise of `bias_on` above 0.2 V of supply is counted over the whole record, and
each sample must show exactly the one release (`supervisor_rises`). The crossed corners,
where the release is highest and lowest, are in Crossed corners.

## Characteristics

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Eye opening, 20 uA pk-pk, PRBS7 (mV) | 540 | 665 | 647 | 417 | 349 | at least 150 |
| Bit errors in 254 bits | 0 | 0 | 0 | 0 | 0 | 0 |
| Transimpedance (dBOhm) | 88.9 | 91.2 | 90.7 | 87.0 | 85.7 | at least 80 |
| Bandwidth (MHz) | 1003 | 1080 | 934 | 969 | 697 | at least 600 |
| Input-referred noise to 2 GHz (uA) | 0.178 | 0.171 | 0.189 | 0.163 | 0.178 | at most 0.6 |
| Wake time, 50 uA DC (us) | 0.55 | 0.58 | 0.68 | 0.48 | 0.54 | at most 2 |
| Wake after a supply ramp with `en` high and a `restart` (us) | 0.51 | 0.45 | 0.51 | 0.49 | 0.54 | at most 2 |
| Wake after power-on with `en` high and 50 uA, 10 us ramp, from the supply at its final value (us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | at most 2 |
| Wake after power-on with `en` high and 50 uA, 30 us ramp, from the supply at its final value (us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | at most 2 |
| Supply at the sequencer's first `pull` after power-on, 10 us ramp (V) | 1.47 | 1.51 | 1.45 | 1.49 | 1.45 | under 1.62 |
| Narrow-gear low cut-off (kHz) | 67 | 81 | 46 | 104 | 57 | at most 200 |
| Power enabled (mW) | 15.75 | | | | | at most 25 at tt |
| Current powered down, `clk` running (uA) | 1.01 | 0.91 | 1.44 | 0.97 | 2.90 | at most 10 |
| Sequencer's own current, counting its wide window (uA) | 59.2 | 52.3 | 53.8 | 64.8 | 69.1 |  |
| Sequencer's own current, powered down, `clk` running (uA) | 0.74 | 0.68 | 1.06 | 0.80 | 0.85 |  |
| Receiver's current powered down, without the sequencer (uA) | 0.27 | 0.23 | 0.37 | 0.17 | 2.05 |  |
| TIA phase margin (deg) | 83.4 | 67.7 | 77.5 | 87.4 | 91.2 | at least 45 |
| Offset loop phase margin (deg) | 76.4 | 77.1 | 76.3 | 75.8 | 78.4 | at least 60 |
| Bias start-up from `en` (ns) | 63 | 67 | 61 | 59 | 58 | at most 300 |
| Bias start-up after a supply ramp with `en` high (us) | 0 | 0 | 0 | 0 | 0 | at most 0.3 |
| Equaliser tail V_DS - V_DSAT (mV) | 153 | 73 | 80 | 230 | 220 |  |
| Peaking of the transimpedance (dB) | 0.01 | 1.23 | 0.42 | 0.00 | 0.00 |  |
| Supply to differential output at 10 MHz (V/V) | 0.59 | 0.65 | 0.61 | 0.52 | 0.40 |  |
| V-to-I and cascode above saturation, dark and 100 uA (mV) | 97 | 43 | 73 | 104 | 150 | at least 0 |
| Supply to differential output, 10 kHz to 1 GHz (V/V) | 1.12 | 3.90 | 1.78 | 1.37 | 0.98 | at most 0.5, not met |

The noise figure is an estimate from `.noise`, integrated from 10 kHz to 2 GHz at the differential
output and divided by the transimpedance at 30 MHz.

The plots are drawn by `make plots` from the run folders that `signoff run` or `signoff sim` leaves, and
each names its run, bench, corners and netlists. Those shown here come from the `signoff run
signoff/gralux.toml` of the CI run recorded in the README. The noise density is the output noise density divided
by the transimpedance at each frequency, so it rises below the offset loop's cut-off and above the
bandwidth, while the integrated figure above is divided by the midband transimpedance.

![Eye at tt and at the corner with the smallest eye](gralux_eye.png)

![Transimpedance at the five corners](gralux_zt.png)

![Input-referred noise density at the five corners](gralux_noise.png)

The residual output offset over 30 mismatch seeds in the narrow gear is within 5.4 mV (|mean| + 3 sigma)
at every corner and light level, against 10 mV.

| Light | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dark (mV) | -2.0 to 4.2 | -2.1 to 4.1 | -2.1 to 4.5 | -2.1 to 4.0 | -2.0 to 4.4 |
| 50 uA (mV) | -1.6 to 4.7 | -1.5 to 4.6 | -1.6 to 5.1 | -1.7 to 4.4 | -1.5 to 4.8 |
| 100 uA (mV) | -1.3 to 5.0 | -1.2 to 4.9 | -1.2 to 5.4 | -1.4 to 4.6 | -1.2 to 5.1 |

Over 10 mismatch seeds at each corner and at 0, 50 and 100 uA of light (150 runs), the wake time is at
most 0.96 us, at ss_hot in the dark.

`make sinkrange` sweeps the main sink against the V-to-I gate with 100 uA of light, on the schematic.
With the 800 um V-to-I the sink reaches 150 uA with the gate 0.39 (ff_hot) to 0.78 V (ss_cold) below
vdd, and carries 250 nA at ff_hot with the gate at vdd.

## Crossed corners

`make crossed` runs the short benches once, without mismatch, at twelve more corners and keeps the output
in `build/crossed/crossed.txt`. The powered-down column counts the sequencer's routed gates. Every row is
met there except the supply rejection (see Limits not met). The figures below come from one run of
`make crossed` on the design of the CI run recorded in the README (with the core extracted). The release is
the supervisor bench's, on a 20 us ramp, and the power-on wake is counted from the end of a 10 us or a
30 us ramp. The headroom is the least of the V-to-I's and the cascode's margin above saturation, dark and
at 100 uA. The target gained fs 1.62 V 85 C with low passives after this run, where the cascode keeps 17 mV
on average and -31.5 mV at the lowest of 30 seeds (`signoff sim` of the sink headroom bench).

| Corner | Bandwidth (MHz) | Transimpedance (dBOhm) | Noise (uA) | Wake (us) | Wake after ramp and `restart` (us) | Power-on wake, 10 us ramp (us) | Power-on wake, 30 us ramp (us) | Release (V) | Loop phase margin (deg) | Low cut-off (kHz) | Powered down (uA) | Headroom (mV) | Supply gain (V/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf 1.62 V -40 C | 1114 | 88.6 | 0.175 | 0.50 | 0.48 | 0.00 | 0.00 | 1.42 | 77.5 | 89 | 0.85 | 47 | 2.19 |
| sf 1.62 V 85 C | 947 | 88.1 | 0.196 | 0.57 | 0.45 | 0.00 | 0.00 | 1.36 | 78.9 | 52 | 0.99 | 89 | 1.08 |
| fs 1.62 V -40 C | 1034 | 89.3 | 0.163 | 0.54 | 0.50 | 0.00 | 0.00 | 1.53 | 75.3 | 77 | 0.88 | 45 | 1.11 |
| fs 1.62 V 85 C | 629 | 88.3 | 0.163 | 0.61 | 0.48 | 0.00 | 0.00 | 1.48 | 77.8 | 44 | 2.02 | 40 | 0.70 |
| ff 1.62 V 85 C | 656 | 85.2 | 0.179 | 0.55 | 0.53 | 0.00 | 0.00 | 1.42 | 78.9 | 49 | 2.02 | 79 | 0.46 |
| ss 1.98 V -40 C | 1142 | 92.1 | 0.162 | 0.57 | 0.47 | 0.00 | 0.00 | 1.49 | 74.8 | 100 | 1.54 | 92 | 3.08 |
| tt, passives low | 1053 | 85.9 | 0.197 | 0.50 | 0.50 | 0.00 | 0.00 | 1.48 | 77.3 | 66 | 0.96 | 113 | 0.78 |
| tt, passives high | 959 | 91.3 | 0.164 | 0.65 | 0.45 | 0.00 | 0.00 | 1.41 | 75.9 | 67 | 1.07 | 87 | 1.47 |
| sf 1.62 V -40 C, passives low | 1181 | 85.9 | 0.193 | 0.46 | 0.47 | 0.00 | 0.00 | 1.45 | 78.2 | 89 | 0.82 | 59 | 1.63 |
| fs 1.62 V -40 C, passives low | 1089 | 86.5 | 0.180 | 0.51 | 0.50 | 0.10 | 0.00 | 1.56 | 76.0 | 76 | 0.85 | 57 | 0.85 |
| sf 1.98 V 85 C, passives high | 912 | 91.0 | 0.172 | 0.67 | 0.47 | 0.00 | 0.00 | 1.33 | 77.3 | 61 | 1.26 | 130 | 1.86 |

The thinnest margins are the bandwidth at fs 1.62 V 85 C (629 MHz), the sink headroom there (40 mV) and, at sf 1.98 V 85 C with high
passives, the long window after a 30 us ramp, which ends 0.45 us after the ramp. The supervisor releases
lowest there (1.33 V), so the most of the ramp is left when the window starts.

The same run holds the offset loop's window with mismatch at the four corners that skew it. The offset is
given as mean - 3 sigma to mean + 3 sigma over 30 seeds, narrow gear, and the wake as the worst of 10
seeds, with DC light.

| Corner | Offset, dark (mV) | Offset, 50 uA (mV) | Offset, 100 uA (mV) | Wake, dark (us) | Wake, 50 uA (us) | Wake, 100 uA (us) |
|---|---|---|---|---|---|---|
| sf 1.62 V -40 C | -2.1 to 4.1 | -1.5 to 4.9 | -1.3 to 6.5 | 0.70 | 0.55 | 0.67 |
| sf 1.62 V 85 C | -2.1 to 4.5 | -1.7 to 4.9 | -1.3 to 5.2 | 0.79 | 0.64 | 0.63 |
| fs 1.62 V -40 C | -2.1 to 4.0 | -1.6 to 4.4 | -1.4 to 4.7 | 0.75 | 0.59 | 0.71 |
| fs 1.62 V 85 C | -2.6 to 3.8 | -1.3 to 5.2 | -0.9 to 6.0 | 0.90 | 0.68 | 0.68 |

With 100 uA of light at sf 1.62 V -40 C, `vc` sits at 0.80 V, about 0.1 V above the narrow pair's common
source, and in the dark at fs 1.62 V 85 C it sits 0.24 V below vdd, where the switches on `vc` leak under
1 nA.

The same run holds the supervisor over 30 seeds at those four corners, at sf and fs 1.62 V -40 C with low
passives, where its release is highest, and at sf 1.98 V 85 C with high passives, where it is lowest, and
every sample shows one rise of `bias_on`. The release is read on a 20 us ramp with `en` high, the falling threshold on a 10 us
fall, and the dip is 5 ns from 1.62 to 1.57 V.

| Corner | Release, mean (V) | Sigma (mV) | Release, mean + 3 sigma (V) | Falling threshold, mean (V) | Hysteresis (mV) | Lowest `bias_on` in the dip (V) |
|---|---|---|---|---|---|---|
| sf 1.62 V -40 C | 1.421 | 7.7 | 1.444 | 1.362 | 58 to 60 | 1.53 |
| sf 1.62 V 85 C | 1.365 | 8.1 | 1.390 | 1.306 | 58 to 60 | 1.53 |
| fs 1.62 V -40 C | 1.532 | 7.1 | 1.553 | 1.458 | 73 to 75 | 1.54 |
| fs 1.62 V 85 C | 1.480 | 7.4 | 1.502 | 1.414 | 66 to 68 | 1.54 |
| sf 1.62 V -40 C, passives low | 1.451 | 7.9 | 1.474 | 1.393 | 57 to 60 | 1.52 |
| fs 1.62 V -40 C, passives low | 1.562 | 7.2 | 1.583 | 1.489 | 72 to 74 | 1.53 |
| sf 1.98 V 85 C, passives high | 1.334 | 7.9 | 1.358 | 1.273 | 60 to 63 | 1.54 |

The highest release at mean + 3 sigma, 1.583 V at fs 1.62 V -40 C with low passives, lies 37 mV under the
lowest supply.

## Link model

`gralux/model.py` treats the chain as linear. Its transimpedance Z_T(f) comes from an AC run of the
whole analog chain (photodiode model, both TIAs, equaliser, both post-amplifier stages and the closed
offset loop in the narrow gear) at 15 uA of average light. The `model` bench runs, at the corner it is
given and with the netlists that signoff supplies, that AC run at 15, 50 and 100 uA, a `.noise` run to
20 GHz and a PRBS7 transient of the same chain in the narrow gear, started from its operating point at the
pattern's 15 uA average so that the loop starts settled, and then evaluates the model:

- Eye: the periodic PRBS7 pattern, 20 uA pk-pk with 50 ps edges, is weighted at each of its harmonics by
  Z_T (127 bits, 32 samples a bit), and the result is measured as the transistor eye is (the best of 50
  sampling phases, lowest one less highest zero, over 254 bits).
- Pulse response: one bit through Z_T, with Z_T held flat from its first PRBS7 harmonic down to DC so
  that the low cut-off is left to the wander term. ISI is the sum of the magnitudes of every cursor but
  the main one.
- Noise: the `.noise` output density integrated from 10 kHz to 20 GHz gives sigma for the bit-error
  rate, and to 2 GHz over Z_T(30 MHz) the input-referred figure. Both are estimates from `.noise`.
- Bit-error rate: BER = erfc(Q / sqrt(2)) / 2 with Q = (eye / 2) / sigma. The sensitivity is the
  photocurrent, pk-pk, at which Q reaches 7.03 (1e-12), with the eye scaled linearly from 20 uA.
- Baseline wander: a run of m equal bits loses -20 log10(exp(-m Tb / tau1)) dB, with
  tau1 = 1 / (2 pi fL), m = 31 (the longest run of PRBS31) and fL the highest low cut-off of the three
  light levels.

| Corner | Model eye (mV) | Transistor eye (mV) | Model error (%) | ISI (mV) | Sensitivity (uA pk-pk) | fL (kHz) | Wander (dB) |
|---|---|---|---|---|---|---|---|
| tt | 554 | 541 | 2.4 | 29 | 2.75 | 67 | 0.11 |
| ss_cold | 720 | 666 | 8.2 | 144 | 2.54 | 81 | 0.14 |
| ss_hot | 671 | 650 | 3.3 | 80 | 2.83 | 46 | 0.08 |
| ff_cold | 435 | 430 | 1.1 | 8 | 2.68 | 104 | 0.18 |
| ff_hot | 361 | 360 | 0.5 | 14 | 3.03 | 57 | 0.10 |

The agreement row (at most 15%) compares the two eyes at every corner. The sensitivity (at most 10 uA)
and wander (at most 0.2 dB) rows are stretch rows and gate nothing. The model holds while the post
amplifier stays linear, and `tests/faults/pa_pair_width_typo.patch` shows where it stops: with both
post-amplifier pairs drawn ten times too wide, the chain compresses at 20 uA and the model overstates
the eye by 65% at tt and 186% at ss_cold, and is within 15% only at ff_hot (a `signoff sim` of the
patched copy at the five corners), which the agreement row catches.

## Wake sequence

`gralux_wake` holds itself in reset while `rst_n`, `en` or `bias_ok` is low, and releases through two
synchroniser flops. From the release, or from a `restart` request, it raises `pull` for 5 cycles, then
`diode` for 8 cycles, and keeps `wide` high for 64 cycles in all. `ready` rises when `wide` falls.
`bias_ok` is the supervisor's `bias_on`, which rises once the reference runs and the supply is above
the release, so no window starts before both are within their operating range.

The supervisor releases while a supply ramp is still rising, so the sequencer also measures how long it
was held. Its clock runs while `bias_ok` alone holds the reset (`rst_n` and `en` high), and it counts
those edges through a synchroniser of `bias_ok` in a counter that stops at 24. A hold of 24 edges or more
(480 ns at 50 MHz) is a power-on or a brown-out, and the window that follows it keeps `wide` high for 512 cycles (10.24 us), long
enough for the rest of a 30 us ramp. An `en` wake holds the sequencer for under 100 ns and gets the
64-cycle window. A `restart` always starts a 64-cycle window and ends a long one, and `en` or `rst_n` low
clears the measurement. Nothing clears the counter at power-up with `rst_n` and `en` tied high, so it
starts where the ramp leaves it, and a start value at or above 24 gives the long window after a shorter
hold, which a power-up can afford. The counts are the parameters `PULL_CYCLES`, `DIODE_CYCLES`, `WIDE_CYCLES`,
`FIRST_CYCLES` and `HOLD_EDGES`.

| Output | After the last rise of `rst_n`, `en` and `bias_ok` | After a `bias_ok` hold of 24 edges or more | After a `restart` pulse |
|---|---|---|---|
| `ready` | low at once | low at once | low at once |
| `pull` | high on clock edges 3 to 7 | high on edges 3 to 7 | high on edges 6 to 10 |
| `diode` | high on edges 8 to 15 | high on edges 8 to 15 | high on edges 11 to 18 |
| `wide` | high at once, low on edge 66 (1.32 us at 50 MHz) | high at once, low on edge 514 (10.28 us) | high on edge 3, low on edge 69 (1.38 us) |
| `ready` | high on edge 66 | high on edge 514 | high on edge 69 |

Edge 1 is the first rising clock edge after the event. The `restart` column holds for a pulse that
covers at most two rising edges. After a longer pulse `wide` falls on the 67th edge after the pulse ends.
A low pulse on `en`, `bias_ok` or `rst_n` resets the sequencer at once, and the full count follows the
last rise. Pulses on `restart`, `en`, `bias_ok` and `rst_n` must last 1 ns or more, because the flops'
asynchronous set and clear need up to 0.37 ns at the slow corner, and a shorter pulse can act on some
flops and not others. The testbench runs the RTL, which has no such limit, down to 0.2 ns. A `restart` that is still
high on the clock edge that releases the reset is taken when it ends, and one that ends earlier is
ignored. `ready` comes from a flop of its own, so it does not glitch on the edge that takes a restart
request. The self-checking testbench (`tb/gralux_wake_tb.sv`) holds the sequencer to this table and
also stops the clock at either level in every phase, pulses `en`, `bias_ok` and `rst_n` for 0.2 to 8 ns
around clock edges, and holds `restart` across the release. The reset test fails on any unknown output.

The sequencer gates its own clock while `rst_n` or `en` is low, so `clk` may keep running in power-down.
While the supervisor alone holds it, its clock runs, and the sequencer draws its counting current.
The flow maps the gate to the kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`), which `clk`
drives alone, and builds the clock tree after it.

The sequencer is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`), timed at
the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries with a 5% derate, 20 ns clock
period and 4 ns of each period left to the ports. The kit has no library at 1.98 V, so the fast corner
is 30 mV short of the supply limit, and the flow keeps 0.1 ns of hold margin for it. The `flow` bench of
`signoff run` runs its own copy of the flow.

| Figure | Value |
|---|---|
| Cells, without taps and fill | 117: 27 flops, one integrated clock gate, 3 clock buffers |
| Synthesised cell area | 1186 um2 |
| Die | 60 x 60 um |
| Worst setup slack | 12.92 ns |
| Worst hold slack | 0.101 ns |
| Routing DRC and antenna violations | 0 |

| Corner | Wake time, 50 uA (us) | Offset before `wide` falls (mV) | Step at the gear change (mV) |
|---|---|---|---|
| tt | 0.55 | 0.51 | -0.16 |
| ss_cold | 0.58 | 0.84 | -1.37 |
| ss_hot | 0.68 | 0.73 | 0.00 |
| ff_cold | 0.48 | 0.37 | -0.40 |
| ff_hot | 0.53 | 0.10 | 0.66 |

The wake time is read where the output last enters the 10 mV band, so the gear change costs nothing
while its step stays small.

![Wake transient at tt and at the corner with the longest wake](gralux_wake.png)

## Layout

`gralux_core` is drawn by `layout/gralux_core.tcl` with the kit's Magic device generators, 1495 um2.
Each TIA's devices are split into six units and placed ABBA ABBA ABBA with a dummy at each end of the
PMOS and NMOS rows. The two feedback resistors and the two degeneration resistors each sit in one array
with a dummy at both ends. The sinks are common-centroid units, every unit in the same orientation. The
PMOS rows and the power switches share an n-well ringed by n-taps, and the NMOS rows and the sinks sit in
p-tap rings. `signoff run signoff/gralux_core.toml` finds no DRC error in KLayout or Magic and an LVS
match, with 239 fF of wiring capacitance, and holds the main-to-replica output difference in the dark
to 11.0 mV (|mean| + 3 sigma over 30 mismatch seeds at tt) against 20 mV. The extraction puts 25.6 fF on `pd`, of which 2.5 fF couples to `tia`.

![gralux_core layout, made by layout/plot_layout.py](gralux_core_layout.png)

## Limits not met

The sink headroom row (a project row: the V-to-I and its cascode above saturation, dark and at 100 uA, on
every one of 30 seeds) is not met: one seed of 30 at ss_cold leaves the V-to-I 26 mV below saturation, and
at fs 1.62 V 85 C with low passives (a crossed corner) six seeds of 30 leave the cascode up to 31.5 mV
below it, where the supply's share at the sink diode at 100 MHz rises from about 0.05 to 0.27. The supply
less the sink diode's voltage leaves about 0.12 V for both margins at full light, and the cascode gate's
drop follows the reference current, whose mismatch moves both margins by about 20 mV (one sigma). Three
sizings were tried (Design failures, Sink headroom under mismatch), and a cascode gate taken from the sink
diode's voltage is the direction left. The V-to-I's margin reaches the offset loop only through `vc`, and
the residual offset rows, run over the same kind of mismatch at 100 uA, are met.

The supply rejection row (at most 0.5 V/V from 10 kHz to 1 GHz, a project row) is not met: 3.90 V/V at
ss_cold near 1 GHz in the CI run recorded in the README. At 10 MHz the gain is 0.40 to 0.65 V/V at the five
corners. Above a few MHz the main TIA
output follows vdd through its PMOS source and n-well, by about 0.30 up to 100 MHz and by 0.57 (tt) to
0.86 (ss_cold) near 1 GHz, while the photodiode holds its input, and the replica path, behind the
equaliser's 2 MHz low-pass and without the photodiode's capacitance on its input, does not follow. These
attempts were run with `signoff sim` at a few corners and recorded. The first five were run before the
V-to-I's cascode, the first three of them with the first offset loop.

| Attempt | Result |
|---|---|
| filter capacitor split 0.41 to vdd (kept) | 0.77 to 3.6 V/V peak, 0.33 to 0.52 V/V at 10 MHz |
| split at 0.32, the ratio at 10 MHz once the V-to-I was at L = 2 um | 1.6 (tt) and 4.5 V/V (ss_cold) peak, 0.17 to 0.27 V/V at 10 MHz |
| a 1 pF, 0.7 kOhm branch from the filter node to vdd | 1.5 and 4.3 V/V peak, 0.9 to 1.3 V/V at 10 MHz |
| a 250 fF MIM dummy on the replica input with the main sink's gate filter on the replica sink, no equaliser filter | 0.53 (ideal dummy) to 2.36 V/V (MIM dummy at ss_cold), the MIM moving with corner |
| TIA PMOS wells on their sources and 10 pF from each switched TIA supply to vss | 0.77 (tt) to 1.41 V/V (ss_cold) peak |
| the V-to-I's drain switch as a cascode whose gate follows vdd (kept), which removes the V-to-I's coupling into the sink mirror | 1.24 V/V (tt), 0.51 to 3.36 V/V at the other corners and 4.13 V/V at ss_cold peak, 0.35 to 0.72 V/V at 10 MHz |
| with the cascode: the equaliser's replica filter split 0.30 or 0.49, a corner near 8 or 20 MHz, a feed-forward capacitor, or no filter | 0.91 to 7.8 V/V peak at tt, ss_cold, ff_hot, sf_cold and fs_cold, 13.3 V/V at tt without the filter |
| with the cascode, in scratch netlists only: an ideal 250 fF from the replica TIA input to vss and no equaliser filter | 0.15 to 0.37 V/V at nine corners, noise 0.23 to 0.27 uA, but 0.79 to 1.75 V/V with 30 fF between it and the photodiode |

After these attempts the cascode was widened to 160/0.25 um so that it stays in saturation at 100 uA and
85 C, which was a repair and not an attempt at the row. It moved the peak to 1.12 V/V at tt and 0.98 to
3.90 V/V at the other corners, and the gain at 100 MHz with 100 uA of light from 0.62 to 1.67 to 0.16 to
0.48 V/V at six corners (`signoff sim` of a probe deck).

The last attempt shows the direction left: a dummy photodiode junction inside the drawn core, matched to
the real photodiode within a few percent, and the equaliser's replica low-pass removed.
