# Gralux

Gralux is a 1 Gb/s burst-mode optical receiver front end for SKY130, built from 1.8 V devices on one
1.62 to 1.98 V supply. A photodiode on the chip drives an inverter TIA with a res_high_po feedback
resistor. A matched replica TIA sets the differential reference, so the inverter trip point cancels at
every corner. A source-degenerated CML equaliser and a two-stage CML post amplifier bring 20 uA
peak-to-peak of photocurrent to a differential swing that a sampler can slice. An offset loop removes
the average photocurrent and every offset in the chain by sinking current at the TIA input. It acquires
in a wide gear after enable and holds in a narrow gear for the burst, under a SystemVerilog wake
sequencer.

```
            vdd
             |
         photodiode (bench model)
             | pd
  +----------+------------+        +-------------------------------+
  | gralux_core           |  tia   |                               |
  |   main TIA, replica   +------->| gralux_ctle -> gralux_pa x 2  +--> outp, outn
  |   TIA, sinks          +------->|  (replica input low-passed)   |  |
  +----------^------------+  ref   +-------------------------------+  |
             | vsink                                                  |
  gralux_offset: narrow OTA + switched wide OTA on C_I, V-to-I  <-----+
             ^ wide
  gralux_wake (SystemVerilog, d_cosim in ngspice)   gralux_bias: constant-gm reference, start-up
```

## Results

Every figure below comes from `signoff run signoff/gralux.toml` on the schematic, with estimated wire
loads and no layout. The worst value over the five corners is given unless a corner is named.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Bit errors, PRBS7, 254 bits after wake | 0 | 0 | every corner |
| Vertical eye, 20 uA pk-pk | at least 150 mV | 351 mV | ff_hot |
| Transimpedance | at least 80 dBOhm | 85.7 dBOhm | ff_hot |
| Bandwidth | at least 600 MHz | 690 MHz | ff_hot |
| Input-referred noise to 2 GHz | at most 0.6 uA | 0.19 uA | ss_hot |
| Wake time, 50 uA DC | at most 2 us | 1.14 us | ss_cold |
| Residual offset, mean and 3 sigma, 30 seeds | at most 10 mV | 5.4 mV | tt |
| Narrow-gear low cut-off | at most 200 kHz | 127 kHz | ff_cold |
| Power enabled | at most 25 mW | 15.6 mW | tt |
| Current powered down | at most 10 uA | 2.1 uA | ff_hot |
| TIA phase margin | at least 45 deg | 69 deg | ss_cold |
| Offset loop phase margin, both gears | at least 60 deg | 69 deg | ss_cold |
| Bias start-up | at most 300 ns | 70 ns | ss_cold |
| Wake time over 10 mismatch seeds | at most 2 us | 1.39 us | ff_hot |

The model rows, the wake sequencer's OpenROAD flow and the drawn core are not built yet. They stand in
`signoff/pending`, which CI prints, with every other open item.

## Tools

The project needs these on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: it runs every bench at every corner and holds each figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the wake sequencer, in its own benches and inside ngspice |
| SKY130 PDK (`sky130A`) under `$PDK_ROOT` | device models and the sky130_fd_sc_hd buffer |
| Python 3.11 with NumPy and pytest | gm/ID tables, stimulus, eye and wake measurement, tests |

## Running

The main job runs the whole receiver at the typical corner from power-down, with PRBS7 light from
enable, and prints the eye and the bit errors:

    make link

The tests build everything, run pytest, run `signoff run` on each configuration in `signoff/`, and print
the pending list:

    make check

`.ci/run` installs what it needs and runs `make check`. One run in a clean clone took 203 s of wall time
and 18 minutes of CPU time on an 8-core machine, of which `signoff run` took 181 s.

Device sizes come from gm/ID tables that `make tables` builds in `build/gmid` from DC sweeps of the kit's
nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at several lengths. `python3 -m gralux.gmid size
nfet_01v8_lvt 0.15 8 1e-3` reads them back as a width, g_m, g_m/g_ds and f_T.

`make sinkrange` sweeps the main sink against the V-to-I gate at every corner and keeps the result in
`build/sweeps/sinkrange.txt`. No row judges it.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one leaf block a file, the top levels `gralux_afe` (analog) and `gralux_rx` (with the sequencer) |
| `rtl/` | `gralux_wake`, the wake sequencer |
| `tb/` | the sequencer's self-checking bench and reset test, and their runner |
| `benches/` | one ngspice deck a bench, and the photodiode model |
| `layout/` | the Magic script that draws `gralux_core` (`make layout`), and the plot script behind `doc/gralux_core_layout.png` (`make layout-png`) |
| `gralux/` | gm/ID tables, stimulus, eye and wake measurement |
| `signoff/` | the sign-off configurations (the whole circuit, and the drawn core alone), the locked limits and the pending list |
| `tests/` | pytest tests, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures |
