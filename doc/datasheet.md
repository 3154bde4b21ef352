# Gralux datasheet

Gralux turns the photocurrent of an on-chip photodiode into a differential swing for a sampler at
1 Gb/s. It is DC-coupled and powers down between bursts. On enable it acquires the average photocurrent
in a wide loop gear, then holds it in a narrow gear for the burst.

Every figure in this datasheet comes from `signoff run signoff/gralux.toml` on the schematic, with
estimated wire loads and no extracted layout, unless another run is named. The core is drawn, and
`make layout-png` plots it to `doc/gralux_core_layout.png` with `layout/plot_layout.py`, but these runs
still simulate its schematic.

## Signal path

The main TIA is a self-biased inverter (nfet_01v8_lvt 24/0.15 um, pfet_01v8_lvt 48/0.35 um) with a
5.5 kOhm res_high_po feedback resistor. The replica TIA is an exact copy with no photodiode, and a 40 uA
replica sink lifts both TIA outputs by about 220 mV, which keeps the equaliser tails in saturation at
ss_cold. The replica output reaches the equaliser through a 40 kOhm, 2 pF low-pass filter, so its noise
stays out of the band. The filter capacitor is split between vdd (0.84 pF) and vss (1.2 pF), because the
main TIA output follows vdd by about 0.41 V/V above the offset loop's cut-off. A supply change then reaches
both equaliser inputs alike up to about 100 MHz.

The equaliser is an nfet_01v8_lvt pair at 1 mA a side with 250 Ohm and 1 pF between the sources and
280 Ohm loads. Its gain is near 1 at DC and rises toward 3 above its zero. Each post-amplifier stage is a
2 mA CML stage with 350 Ohm loads and a gain of about 2.4. Every tail is a multiple of the bias unit
(nfet_01v8 4/0.5 um, 25 uA at tt) from a constant-gm reference, which holds g_m R_L across corners.

## Offset loop

The narrow OTA (nfet_01v8 pair 4/8 um, pfet_01v8_lvt mirror 6/6 um, 150 nA tail) senses the
post-amplifier outputs and integrates on a 60 pF MIM capacitor. The wide OTA (degenerated pair, 75 uA
tail) joins it through a transmission gate while `wide` is high. The integrator voltage drives a
pfet_01v8_lvt V-to-I, whose current a 1:1 mirror copies into the main sink at the TIA input. The loop
forces the narrow OTA's input to its own offset, so every offset ahead of it is removed.

| Gear | Crossover, worst corner | Phase margin, worst corner |
|---|---|---|
| narrow (at 100 uA of light) | 136 kHz, ff_cold | 86 deg, ff_cold |
| wide (at 100 uA of light) | 7.5 MHz, ff_cold | 69 deg, ss_cold |

The wide crossover at ff_cold is above the 4.5 MHz the plan aimed at, because the V-to-I is steeper than
planned at high current. The phase margin still meets the 60 degree limit at every corner.

The V-to-I reaches 150 uA of sink current with its gate 0.84 V below vdd at ss_cold and 0.38 V below vdd
at ff_hot (`make sinkrange`, every corner). At ss_cold this is further than the 0.75 V swing that the
plan gave the integrator, where the sink carries 91 uA. A separate operating point at ss_cold with 100 uA
of light (ngspice, the offset deck with the light raised, run once) settled with the integrator at
0.82 V and 1.3 mV of output offset, so the loop holds the full photocurrent range there with no margin.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `pd` | input | photodiode anode, average photocurrent 0 to 100 uA |
| `en` | input | 1.8 V CMOS, high enables every block |
| `clk` | input | 50 MHz clock for the sequencer |
| `rst_n` | input | chip reset, active low, asynchronous |
| `restart` | input | burst start, a pulse of any width re-enters the wide gear |
| `outp`, `outn` | output | differential data, outp above outn for light, 50 fF load each |
| `ready` | output | high once the narrow gear holds, low at once on `restart` |

## Operating conditions

The loop acquires whatever average it sees during the wide gear. The light on `pd` from enable (or from a
`restart` pulse) until `ready` rises must therefore have the payload's average current: a balanced
preamble or the payload itself. A level held at the laser's one current leaves the narrow gear off
centre for microseconds. The narrow gear alone cannot acquire a burst, so a burst that starts after
`ready` needs a `restart` pulse.

`en` must rise after the supply is up. The bias start-up is armed only while `en` is low, and with `en`
tied high during a supply ramp the reference was seen to stay off at ss_cold (bias block run on its own).

## Characteristics

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Eye opening, 20 uA pk-pk, PRBS7 (mV) | 536 | 665 | 647 | 417 | 351 | at least 150 |
| Bit errors in 254 bits | 0 | 0 | 0 | 0 | 0 | 0 |
| Transimpedance (dBOhm) | 88.9 | 91.2 | 90.6 | 86.9 | 85.7 | at least 80 |
| Bandwidth (MHz) | 1021 | 1156 | 971 | 972 | 690 | at least 600 |
| Input-referred noise to 2 GHz (uA) | 0.177 | 0.176 | 0.190 | 0.160 | 0.173 | at most 0.6 |
| Wake time, 50 uA DC (us) | 0.56 | 1.14 | 0.73 | 0.46 | 0.38 | at most 2 |
| Narrow-gear low cut-off (kHz) | 80 | 88 | 48 | 127 | 72 | at most 200 |
| Power enabled (mW) | 15.6 | 8.0 | 11.2 | 21.8 | 26.3 | at most 25 at tt |
| Current powered down (uA) | 0.16 | 0.25 | 0.21 | 0.11 | 2.14 | at most 10 |
| TIA phase margin (deg) | 82.9 | 69.0 | 77.5 | 87.5 | 91.7 | at least 45 |
| Offset loop phase margin (deg) | 72.1 | 69.2 | 74.4 | 70.8 | 75.6 | at least 60 |
| Bias start-up (ns) | 52 | 70 | 51 | 56 | 38 | at most 300 |
| Equaliser tail V_DS - V_DSAT (mV) | 153 | 73 | 80 | 231 | 220 | |
| Supply to differential output gain at 10 MHz (V/V) | 0.17 | 0.26 | 0.20 | 0.14 | 0.11 | |
| Supply to differential output gain, 10 kHz to 1 GHz (V/V) | 1.51 | 4.46 | 1.85 | 1.81 | 1.31 | at most 0.5, not met |

The residual output offset over 30 mismatch seeds at tt is 5.4 mV (mean and 3 sigma), against 10 mV.
The wake time over 10 mismatch seeds is at most 0.61 us at tt and 1.39 us at ff_hot, where one seed
left the wide gear 10.8 mV off and the narrow gear brought it into the band after the change. Mismatch
was run at tt and ff_hot only.

The supply rejection row is not met. Its peak lies between 300 MHz and 1 GHz, where the main TIA output
follows vdd through its PMOS source and n-well by 0.6 to 1.0 V/V while the replica side is filtered. Between
100 kHz and 3 MHz the main sink adds about 0.1 V/V that the replica sink does not, because the V-to-I's
drain follows vdd. The supply bench drives only `vdd`, and the photodiode cathode stays on its own quiet
supply.

The noise figure is an estimate from `.noise`, integrated from 10 kHz to 2 GHz at the differential output
and divided by the transimpedance at 30 MHz.

## Wake sequence

`wide` is high in reset and for 64 clock cycles after the synchronised enable or a `restart` request,
then falls, and `ready` rises with it. At 50 MHz `wide` falls 1.32 us after enable.

| Corner | Output offset before `wide` falls (mV) | Step at the gear change (mV) |
|---|---|---|
| tt | -2.4 | -0.9 |
| ss_cold | -1.2 | -4.2 |
| ss_hot | -1.4 | -1.3 |
| ff_cold | -2.9 | -0.8 |
| ff_hot | -7.3 | 1.0 |

The offset before the change is the wide OTA's own offset, which the narrow gear then removes with its
own time constant. At ff_hot its systematic part uses most of the 10 mV band. Over 10 mismatch seeds it
spans -5.8 to 4.2 mV at tt and -10.8 to -0.1 mV at ff_hot.
