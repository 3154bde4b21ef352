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
             ^ bias_ok                               gralux_supervisor: supply release, hysteresis
```

## Results

Every figure below comes from `signoff run signoff/gralux.toml` in the CI run recorded under Sign-off
cost, at the five locked corners, with `gralux_core` simulated from its extracted layout and every other
block from its schematic with estimated wire loads. The worst value over the corners is given unless a
corner is named. The datasheet gives each corner, the crossed corners and the layout. The power rows count
the wake sequencer, whose routed gates run in a deck of their own within the power bench.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Bit errors, PRBS7, 254 bits after wake | 0 | 0 | every corner |
| Vertical eye, 20 uA pk-pk | at least 150 mV | 349 mV | ff_hot |
| Transimpedance | at least 80 dBOhm | 85.7 dBOhm | ff_hot |
| Bandwidth | at least 600 MHz | 697 MHz | ff_hot |
| Input-referred noise to 2 GHz | at most 0.6 uA | 0.19 uA | ss_hot |
| Wake time, 50 uA DC | at most 2 us | 0.68 us | ss_hot |
| Residual offset, mean and 3 sigma, 30 seeds, 50 uA | at most 10 mV | 5.1 mV | ss_hot |
| Residual offset, mean and 3 sigma, 30 seeds, dark | at most 10 mV | 4.6 mV | ss_hot |
| Residual offset, mean and 3 sigma, 30 seeds, 100 uA | at most 10 mV | 5.4 mV | ss_hot |
| Narrow-gear low cut-off | at most 200 kHz | 104 kHz | ff_cold |
| Power enabled | at most 25 mW | 15.75 mW | tt |
| Current powered down, sequencer included, `clk` running | at most 10 uA | 2.9 uA | ff_hot |
| TIA phase margin | at least 45 deg | 68 deg | ss_cold |
| Offset loop phase margin, both gears | at least 60 deg | 75.8 deg | ff_cold |
| Bias start-up from `en` | at most 300 ns | 67 ns | ss_cold |
| Bias start-up after a supply ramp with `en` high | at most 0.3 us | 0 us | every corner |
| Wake after a supply ramp with `en` high and a `restart` | at most 2 us | 0.54 us | ff_hot |
| Wake after power-on with `en` high and 50 uA, no `restart`, 10 and 30 us ramps | at most 2 us | 0 us | every corner |
| Supervisor release on a 20 us ramp, mean + 3 sigma over 30 seeds | at most 1.60 V | 1.512 V | ss_cold |
| Supervisor output through a 5 ns, 50 mV dip at 1.62 V, 30 seeds | at least 1.2 V | 1.53 V | ss_cold |
| Supervisor `bias_on` rises over the ramp, the dip and the fall, 30 seeds | at most 1 | 1 | every corner |
| Routed sequencer gates over a power-on ramp: `pull` before release, clock edges in reset, release supply, `bias_on` rises, long-window flag at the first `pull` | 0, at least 24, under 1.62 V, at most 1, set | 0, 32, 1.50 V, 1, set | ss_cold and ff_hot |
| Wake time over 10 mismatch seeds at 0, 50 and 100 uA | at most 2 us | 0.96 us | ss_hot, dark |
| V-to-I and cascode above saturation, dark and 100 uA, 30 seeds | at least 0 mV | -26 mV, not met (one seed of 30) | ss_cold |
| Supply to differential output, 10 kHz to 1 GHz | at most 0.5 V/V | 3.90 V/V, not met | ss_cold |
| Main against replica TIA output, 30 seeds, drawn core alone | within 20 mV | 11.0 mV | tt |
| Model eye against the steady-state transistor eye | within 15% | 8.2% | ss_cold |
| Sensitivity for a bit-error rate of 1e-12, model (stretch) | at most 10 uA pk-pk | 3.03 uA | ff_hot |
| Baseline wander, PRBS31, model (stretch) | at most 0.2 dB | 0.18 dB | ff_cold |
| Sequencer self-checking bench and reset test | no failure, no unknown | 0 and 0 | |
| Sequencer setup and hold slack, slow and fast, 5% derate | at least 0 ns | 13.03 and 0.110 ns | |
| Sequencer routing and antenna violations | 0 | 0 | |

The drawn core passes DRC in KLayout and Magic and matches in netgen (`signoff run
signoff/gralux_core.toml`). The supply rejection row is open after six recorded attempts and the sink
headroom row over mismatch after three, and both stand in `signoff/pending`, which CI prints, with every
other open item. `make crossed` met every other row at the eleven crossed corners that it ran before
fs 1.62 V 85 C with low passives joined them, the power-on wake among them.

## Tools

The project needs these on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: it runs every bench at every corner and holds each figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the wake sequencer, in its own benches and inside ngspice |
| SKY130 PDK (`sky130A`) under `$PDK_ROOT` | device models, Magic's device generators and the sky130_fd_sc_hd buffer |
| Magic, netgen and KLayout | drawing the core (`make layout`), and the DRC, LVS and extraction that `signoff` runs |
| OpenROAD flow scripts under `$FLOW_HOME`, with their own Yosys and OpenROAD | placing and routing the wake sequencer on sky130hd |
| Python 3.11 with pip, NumPy, Matplotlib, Pillow and pytest | gm/ID tables, stimulus, eye and wake measurement, datasheet plots, tests |

## Running

The main job runs the whole receiver at the typical corner from power-down, with PRBS7 light from
enable, and prints the eye and the bit errors:

    make link

The tests build everything, run pytest, run `signoff run` on each configuration in `signoff/`, draw the
datasheet plots from that run, and print the pending list:

    make check

The first `make` installs the Python packages in `requirements.txt` (NumPy, pytest, Matplotlib and
Pillow) with pip.
`.ci/run` checks for the tools that come with the machine and runs `make check`. See Sign-off cost for
its time.

`make flow` takes the wake sequencer through the stock OpenROAD flow into `build/flow` and prints its
worst slack and violations. The `flow` bench runs its own copy of the flow in signoff's run folder, which
takes about 2 minutes. `make` runs the flow too, and `make gates` then converts the routed netlist and its wire
capacitance (`flow/netlist.py`) into `build/spice/gralux_wake_gates.spice`, a subcircuit of kit cells. The
converter stops on a cell that `signoff/gralux.toml` does not list with `parasitics = "c"`, so a cell that
the flow starts to use must be added there and to the `power` bench's cells.

The `power` bench (`benches/power/run.py`) runs two decks at each corner. The receiver runs with its
sequencer as RTL through an enabled window in the narrow gear and a powered-down window. The routed gates
then run alone from their reset state, first held powered down with `clk` running and then counting the
first cycles of their wide window, and their current is added to the receiver's. The counting window is
read in place of the narrow gear because the counter toggles there, so it bounds the narrow gear's
current, and because the gates cost about 20 ms of CPU a time step. The `wake_gates` bench runs the
gates with the bias block and the supervisor over a supply ramp, with the clock running only from a
little below the supervisor's release to the first `pull`, for the same reason, and at the project's
tolerance, because at a looser one the gates' flops mis-sample.

The `model` bench (`benches/model/run.py`) simulates the chain's AC and noise and a PRBS7 record of the
chain in the narrow gear from its operating point at the pattern's average light, at the corner it is run
at, and evaluates the link model in `gralux/model.py` against that steady-state transistor eye.

`make layout` draws the core into `build/gds/gralux_core.gds`, and `make layout-png` redraws
`doc/gralux_core_layout.png` from it with KLayout's Python module (`$PYTHON_EXE`).

`make plots` draws the datasheet's eye, transimpedance, noise and wake plots into `build/plots` from the
run folders that `signoff run signoff/gralux.toml` leaves in `build/signoff/gralux`. `RUNS=` names
another run folder, such as `build/signoff/gralux.sim.ac+noise+link+wake` from `signoff sim
signoff/gralux.toml ac noise link wake`, whose four benches must have run at the same corners, tt among
them. `make plots PLOTS=doc` refreshes the copies in `doc/`. A missing or unreadable run fails the
target, and no plot is written.

Device sizes come from gm/ID tables that `make tables` builds in `build/gmid` from DC sweeps of the kit's
nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at several lengths. `python3 -m gralux.gmid size
nfet_01v8_lvt 0.15 8 1e-3` reads them back as a width, g_m, g_m/g_ds and f_T.

`make sinkrange` sweeps the main sink against the V-to-I gate at every corner, on the schematic, and keeps
the result in `build/sweeps/sinkrange.txt`. `make crossed` runs the short benches once at twelve crossed
corners (sf and fs at 1.62 V and both temperatures, ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, tt
with low and with high passives, sf and fs at 1.62 V and -40 C with low passives, fs at 1.62 V and 85 C
with low passives, sf at 1.98 V and 85 C with high passives) and keeps the output in `build/crossed/crossed.txt`. It then runs the offset bench over 30 seeds and the wake bench over 10 seeds
at 0, 50 and 100 uA at the four sf and fs corners, where the offset loop's window is skewed, and the
supervisor bench over 30 seeds at those, at the two corners with low passives, where its release is
highest, and at sf 1.98 V 85 C with high passives, where it is lowest, into `build/crossed/mismatch.txt`. `make brownout` takes the supply of a receiver in its narrow
gear with 50 uA of light down to 1.1 V for 2 us at tt, ss_cold and ff_hot, and keeps the output in
`build/brownout/brownout.txt`. `make late-light`
wakes the receiver in the dark, turns on 50 uA of light after `ready` and runs it without and with a
`restart` pulse at tt and ss_hot. Its configuration, `signoff/recorded/late_light.toml`, stays out of CI
because the run without a pulse lasts 250 us. It keeps the output in `build/late_light/late_light.txt`
and the waveforms beside it. `make overload` runs PRBS7 from 0 to 100 uA at tt, ss_cold and ff_hot and keeps the output in
`build/overload/overload.txt`. `make cpu-times` runs each bench alone at its rows' corners and samples
under `/usr/bin/time` and keeps the times in `build/cpu/times.txt`. No row judges any of these six, and
the datasheet or the README records them.

## Sign-off cost

CI must finish within 30 minutes of wall time on 8 cores and 180 CPU-minutes, so that a 2-core machine
still finishes in about 90 minutes. One run of `.ci/run` in a clean clone of 425eb7c with an empty HOME,
timed with `/usr/bin/time -v`, took 1186 s (19 min 46 s) of wall time and 6206 s (103 CPU-minutes, 6003 s
user and 203 s system) on an 8-core 2.0 GHz machine with no other simulation running. In that run the rows
of `signoff run signoff/gralux.toml` took 879 s and its planted faults 115 s. Two runs before it, on the
same circuits, took 1095 s and 97 CPU-minutes (5cd345d, with up to two other simulations on the machine
for about its first ten minutes) and 1260 s and 114 CPU-minutes (d8a4811, with the sink headroom row at
one sample and the supervisor's rise count without its first-point case).

The run before those took 2681 s and 197 CPU-minutes. Three changes brought it down. The benches that run the
sequencer's RTL inside ngspice take their clock from a B-source (`benches/clock.inc`) instead of a pulse
source, whose four breakpoints a period had taken about half of their CPU time (the tt wake deck run alone
in ngspice took 8.7 against 21.6 s, and `signoff sim` at tt gave a wake time of 0.5511 against 0.5509 us
and a link eye of 540.56 against 540.53 mV).
The model bench takes its transistor eye from a 0.6 us steady-state record of the chain in the narrow gear
instead of repeating the link bench's 2.3 us record, which the planted post-amplifier fault also reran at
five corners on two cores after every row. And the routed gates' rows come first among the project's rows,
so their two runs over a ramp (about 12 CPU-minutes each at the project's tolerance) start at about
4 minutes instead of after every other row. The run before the last, with them first, had stopped on a run folder
that had gone while its run was still going; this run, with them first again, did not.

The table gives each bench's share of the run of 5cd345d: the sum over its runs of the time from each run's command
to the last write of its log, in the run folders that signoff left, so it counts a run's CPU time and
signoff's own start-up for it.

| Bench | Runs | Time (s) |
|---|---|---|
| wake (`wake_time` and 150 runs of `wake_time_mismatch`) | 155 | 1295 |
| wake_gates | 2 | 1029 |
| link | 5 | 808 |
| power (receiver, then the routed gates) | 5 | 470 |
| poweron (10 and 30 us ramps) | 10 | 309 |
| offset (three lights a run) | 150 | 263 |
| sink_headroom | 150 | 197 |
| supervisor | 150 | 197 |
| model | 5 | 124 |
| startup | 5 | 122 |
| flow | 1 | 115 |
| wake_ramp | 5 | 100 |
| startup_ramp, stability, noise, ac, lowcut, supply, logic | 31 | 83 |
| all rows | | 5114 |
| planted faults: residual offset (150 runs), model (5), bandwidth (5), logic bench | 161 | 407 |

The link bench takes steps of up to 100 ps, which moves the eye at tt from 535.1 (10 ps) and 533.6 mV
(20 ps) to 538.1 mV, and the wake, wake_ramp and poweron benches up to 5 ns, at which every clock edge is
still seen. The poweron and wake_ramp benches start their clock at half the ramp, well ahead of the
supervisor's release. `make cpu-times` times each bench alone, and was last run before these changes.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one leaf block a file (the supply supervisor in `gralux_supervisor`), the top levels `gralux_afe` (analog) and `gralux_rx` (with the sequencer) |
| `rtl/` | `gralux_wake`, the wake sequencer |
| `tb/` | the sequencer's self-checking bench and reset test, and their runner |
| `benches/` | one ngspice deck a bench, the photodiode model, the bench clock, and the model and power command benches with their decks (`benches/model/`, `benches/power/`) |
| `flow/` | the sequencer's flow configuration, constraints, run script, figure reader, netlist converter and the writer of the sequencer's cell lists in `signoff/gralux.toml` (`make cells`, after the RTL or the flow changes) |
| `layout/` | the Magic script that draws `gralux_core` (`make layout`), and the plot script behind `doc/gralux_core_layout.png` (`make layout-png`) |
| `gralux/` | gm/ID tables, stimulus, eye, wake and power-on measurement, the deck runner of the command benches, the link model, datasheet plots |
| `signoff/` | the sign-off configurations (the whole circuit, and the drawn core alone), the locked limits and the pending list |
| `tests/` | pytest tests, planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review, design failures |
