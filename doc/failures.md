# Design failures

Each entry gives what failed, its cause and the fix. Figures come from plain ngspice runs of the blocks at the
corner named, before the sign-off benches existed, unless a bench is named.

## TIA current collapses at ss_cold
The first TIA used nfet_01v8 and pfet_01v8 at L = 0.15 um. Self-biased at its trip point, the inverter drew
0.55 mA at tt but 21 uA at ss_cold, because at 1.62 V and -40 C both devices sit near threshold. Its gain and
bandwidth would have gone with it. The inverter now uses nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt
(L = 0.35 um), which draw 0.41 mA at ss_cold and 2.3 mA at ff_cold.

## Equaliser tails in triode at ss_cold
With a 20 um input pair and a 4.5 kOhm feedback resistor, the equaliser's tail drains sat at 0.12 V at
ss_cold, below the saturation voltage of the tail devices. The pair was widened to 40 um, which lowers its
gate overdrive, and the feedback resistor was raised to 5.5 kOhm, which lifts both TIA outputs by 220 mV with
the 40 uA replica sink. The tail drains now sit at 0.2 V or more. The spare bandwidth of the TIA paid for
the larger resistor.

## Stimulus edges lost past 1 us
The first PRBS7 stimulus printed its PWL times with five significant digits. Past 1 us that rounds to
100 ps, so the 50 ps edges vanished or reversed. Times are now printed with eight digits.

## Transient stops at a light edge
A chain transient stopped at 132 ns with "timestep too small" at a light edge, whatever the stimulus. With
ngspice's default absolute current tolerance of 1 pA the step control could not pass that edge. The benches
run with abstol = 1e-10 A, which is 0.1% of the smallest designed branch current.

## Narrow gear drifts after the gear change
In the first full wake run at tt the output settled to -5.7 mV in the wide gear, then drifted to -40 mV after
`wide` fell and took microseconds to return. The narrow OTA's mirror gate, at 35 nA a side on 8 x 8 um
devices, was still slewing down from vdd after power-down, and it drifted up again whenever acquisition
steered the pair hard. The integrator grew from 20 to 60 pF so that the narrow OTA runs at three times the
current for the same cut-off, the mirror shrank to 6 x 6 um, and the mirror gate is held low in power-down
so that it settles from below. Two other fixes were tried and dropped because they tripled the residual
offset: degenerating the narrow pair with 1 MOhm (sigma 12.7 mV over 30 seeds at tt) and a permanent bleed
on the mirror (sigma 8 mV).

## Narrow tail stack collapses at ff_hot
The narrow tail was first a stack of five nfet_01v8 at W = 3 um, L = 20 um. In the whole circuit at ff_hot
the inner stack nodes charged above vdd during wake and the tail current fell to picoamperes, which left the
narrow gear dead and the wake at 2.2 us. A lone stack biased from a fixed drain voltage behaved, so the
failure needs the whole loop around it. The tail is now one W = 0.6 um, L = 20 um device, and the wake at
ff_hot is 0.37 us.

## Power-down current through the narrow OTA
Holding the narrow mirror gate low in power-down raised the powered-down current from 0.08 uA to 70 uA at
tt, through the mirror diode and, with `vc` preset to vdd, through the narrow pair, whose gates sit at vdd
when the post amplifier is off. Matched pfet_01v8_lvt switches now open the mirror sources and the pair
drains in power-down. The first switches were pfet_01v8, which stopped conducting at ss_cold with `vc`
near 0.8 V and left the loop open there (38 mV at the end of the wake run), so they are lvt devices. The
powered-down current is now 2.1 uA at ff_hot.

## Wide gear offset at ff_hot
At ff_hot the loop needs `vc` only 0.23 V below vdd, where the wide OTA's mirror output has far less
source-drain voltage than its diode. With a 96/1 um mirror and 1 kOhm degeneration the wide gear settled
14 mV off, and the narrow gear took until 2.7 us to bring the output into the band. The mirror is now
192/2 um with no degeneration, and the wide gear settles 7.3 mV off at ff_hot.

## Sink range at ss_cold
With the V-to-I gate 0.75 V below vdd at ss_cold, the swing that the plan allows, the main sink carries
91 uA against the 150 uA planned. A wider V-to-I (300 um, 0.2 kOhm) reached 164 uA there, but it steepened
the loop, so the narrow cut-off reached 203 kHz at ff_cold and the wide gear at ff_hot settled 29 mV off.
It was reverted. The narrow OTA drives `vc` down to 0.82 V at ss_cold, which holds 100 uA of light with
1.3 mV of offset, so the full light range holds with no margin left.

## Residual offset at fast hot corners
Held at every corner, the residual offset reached 10.5 mV at ff_hot and 12.7 mV at fs 1.62 V 85 C. The
narrow OTA's mirror was not the cause: its two halves carried the same current to 0.2%. About 10 nA of
off-state leakage reached `vc`, 1.6 nA from the pfet_01v8 preset switch to vdd and 8.4 nA from the
PMOS of the gear switch, whose far side floats to vdd once the wide tail is off. At 37 to 45 nA a side the
narrow OTA turns 1 nA into about 1.2 mV. The gear switch PMOS was first made a pfet_01v8_hvt of
12/0.5 um (later an lvt T-switch, below) and the preset switch to vdd is gone, which leaves under 0.5 nA
and 1.3 mV of systematic offset at ff_hot.

## Wide gear offset in the dark at fast hot corners
With the photodiode dark at ff_hot the wide gear settled 22.5 mV off and the wake took 3.25 us. The
V-to-I (pfet_01v8_lvt 150/0.45 um, 0.45 kOhm) needed `vc` only 0.22 V below vdd while the wide mirror's
diode sat 0.43 V below, so the mirror output lost 5% of its current. The V-to-I is now 400/2 um with no
degeneration, at the length and about the current density of the wide mirror, so `vc` sits near the
mirror's gate at every corner. The wide gear then settles within 4.4 mV of zero over 13 corners and 0 to
100 uA of light. Two other sizes were tried first and dropped: a 400/1 um V-to-I with a 75/1 um mirror
(channel-length modulation left -8 to -10 mV at hot corners in the dark) and an 800/2 um V-to-I (`vc`
0.1 V above the mirror gate, -7 to -10 mV).

## Acquisition from vdd at sf_cold
`vc` was preset to vdd in power-down, and the wide gear spent about 1 us slewing it to where the V-to-I
conducts. At sf 1.62 V -40 C this took the wake to 1.94 us, and in one mismatch seed the loop never
acquired in 4 us. The first fix held `vc` in power-down at the gate of a 1/40 copy of the V-to-I fed
with about 1 uA. It passed every bench that starts from an operating point with `en` low, but a reading of
the changed plan showed its hvt switch barely conducting at cold corners and its 1 uA taking 30 to 50 us
to pull 60 pF down after a supply ramp. A supply-ramp bench confirmed it: with `en` high through the ramp
the loop started from vdd and a later `restart` left the output saturated. The loop is now preset at
each entry to the wide gear (see the datasheet). The wake is 0.44 to 0.69 us at 13 corners, and 0.45 to
0.59 us after a supply ramp with `en` high and a `restart`.

## Preset phases overlapping at sf_cold
The first two-phase preset took both phase ends from one RC node through inverters with different trip
points. At sf -40 C the slow NMOS and fast PMOS raised the low trip point to the high one, the diode phase
lasted 20 ns, and the wake failed with -515 mV left on the output. Each phase now has its own RC (0.15 and
0.4 us) into an inverter of the same size, so their order does not depend on the corner.

## Preset timed by RC delays
The first preset took its two phases from RC delays on `bias_on` and `wide` in the offset block. A reading
of that plan by a reviewer who had no part in it showed that an RC node only partly discharged by a short
gap (a `restart` 200 ns after `wide` fell, or `en` low for 100 ns to 0.6 us) gives a pull-down phase with
no diode phase, which leaves `vc` near vss and the output saturated for about 0.5 ms. It also showed that
a window counted from `en` could end before the reference started after a slow supply ramp, so no preset
ran at all. The phases now come from the sequencer's counter (`pull` for 5 cycles, `diode` for 8), which
restart from zero at every entry, and the sequencer is held in reset until the bias block's `bias_on`
is high.

## Charge of the gear switch
Once the gear switch's PMOS side became an lvt T-switch of 12/0.35 um devices, the step at the gear
change grew from under 1 mV to 7.7 mV at tt and 15.5 mV at ff_hot, and the wake at ff_hot reached 3.4 us.
The channel charge of the PMOS next to `vc`, about 20 fC, moves `vc` by 0.3 mV, which the V-to-I and the
TIA turn into 10 to 15 mV at the output. The middle node's pull-down also conducted while the PMOS was
still on. The PMOS devices are now 4/0.35 um and the pull-down is a weak device driven from a delayed copy
of `wide`, which brings the step back to 2.2 mV at ff_hot with the phase margin unchanged.

## Wide gear phase margin at fs -40 C
The crossed corners showed 48.5 degrees in the wide gear at fs 1.62 V -40 C against the 60 degree limit.
There the NMOS of the gear switch and its hvt PMOS both conduct weakly with `vc` 0.6 V below vdd, and the
switch resistance with the capacitance of `wout` made a pole near 10 MHz. A shorter wide mirror
(22/1.5 um) gave 53 degrees. The PMOS side is now an lvt T-switch whose middle node is pulled to vss in
the narrow gear, so it conducts at slow PMOS corners and leaks nothing onto `vc` at fast hot ones. The
margin is 71.8 degrees there and 65 degrees or more at every corner.

## Bandwidth at fs 1.62 V 85 C with the core extracted
With the extracted core the bandwidth at fs 1.62 V 85 C was 595 MHz against 600 MHz. The equaliser's
source capacitor grew from 1 to 1.15 pF, which moves its zero from about 640 to 550 MHz. The bandwidth
there is 626 MHz and at ff_hot 695 MHz, and the peaking at ss_cold rises to 1.2 dB. A 1.25 pF capacitor
gave 655 MHz but 1.5 dB of peaking at ss_cold, so it was not kept.

## Time reversal in the co-simulation
The link bench at sf 1.62 V -40 C stopped with "time reversal in Icarus Shim VPI": ngspice rejected a
time step 1.2 ps after the co-simulated sequencer had already advanced to it. A 20 ps maximum time step
did not help. The sequencer's d_cosim model now has a 50 ps output delay instead of 10 ps, and the run
completes with 0 bit errors.

## Preset point too far from the dark operating point at ss_hot
With four bias units as the preset load, `vc` started about 0.18 V below its dark operating point at
ss_hot, and the wide gear at 12.5 uA needed most of its window to slew back. Over mismatch in the dark one
seed left -16.6 mV when `wide` fell and woke at 2.26 us. The load is now three bias units, between the
dark and the full-light currents, and the worst wake over 150 mismatch runs is 1.25 us.

## Narrow gear drift after a restart
After a supply ramp with `en` high and a `restart`, the output drifted 26 mV out of the band within 2 us
of the gear change at ss_cold. The narrow OTA had run saturated since power-up, and its mirror gate was
far from its operating point when `wide` fell. The narrow OTA is now parked during the preset as it is in
power-down (mirror gate low, source and drain switches open), so it always settles from below.

## Power-down current through the wide mirror
Holding `vc` at vss in power-down, so that the preset would always pull up, raised the powered-down
current to 87 to 177 uA. `wide` is high in power-down, so the gear switch joined `vc` to the wide mirror's
output, whose floating gate left it conducting. The hold was removed, because the preset's own pull-down
phase does the same job. The powered-down current is 2.0 uA at ff_hot.

## No valid model for a narrow long nfet at ss -40 C
An nfet_01v8 of W = 0.42 um and L = 20 um made every node NaN at ss_cold, so no operating point was found
for the whole receiver. W = 0.5 um at the same length works at every corner.

## Loop gain after the V-to-I change
The undegenerated V-to-I has about three times the slope at 100 uA. With the old OTAs the wide gear fell
to 42 to 53 degrees of phase margin and the narrow crossover reached 245 kHz at ss 1.98 V -40 C, against a
200 kHz low cut-off limit. The narrow tail was halved to 75 nA (two 0.5/20 um devices in series), and
the wide OTA was first run at 31 uA with 15 kOhm degeneration. That gave 66 degrees or more, but over
mismatch the wide OTA's offset had a sigma of 5.4 mV, mostly from its 80/2 um mirror referred through the
low transconductance, and 3 of 150 mismatch wakes took 2.3 to 2.6 us. The wide OTA now runs at 12.5 uA
with a 22/1.5 um mirror and 5 kOhm degeneration, and the sink mirror-gate filter moved from 14 to 5 kOhm,
which puts its pole near 60 MHz. Its offset sigma is 2.6 to 3.0 mV over mismatch and the phase margin
69.8 degrees or more at the five corners. A lvt narrow pair was also tried to widen the loop's range at slow cold
corners. It moves the tail node up, not down, and raised the offset sigma to 2.8 mV, so it was dropped.

## Bias stays off when the supply ramps with en high
With the supply ramped 0 to 1.62 V in 10 us and `en` tied high, the reference stayed off at ss_cold and
fs_cold, and at sf_cold and ss 1.98 V -40 C it started only from leakage, 0.95 and 1.04 us after the
supply reached 90%. The start-up node was charged only while `en` was low. It now has an always-on weak
load and is discharged by a quarter copy of the reference current, so the start-up fires whenever the
reference is off, in any order of supply and enable. A pfet_01v8 of W = 0.42 um and L = 20 um, tried as
the weak load, stops ngspice at the ss corners with a BSIM4 parameter check, so the load is L = 15 um.

## Supply reaches the signal path unequally
A 2 MHz low-pass on the replica input of the equaliser returned its 2 pF to vss. Above about 1 MHz the
main TIA output followed vdd while the reference stayed still, and the supply-to-output gain reached
2.2 V/V at 10 MHz and 4.4 V/V at 1 GHz at tt, 7.9 V/V at ss_cold. The capacitor is now split, 0.84 pF to
vdd and 1.2 pF to vss, and the replica sink gate has the same RC as the main sink gate. The gain at
10 MHz is 0.3 to 0.5 V/V, but the peak near 1 GHz stays at 0.9 to 3.8 V/V, where the main TIA follows vdd
through its PMOS source and n-well while the photodiode holds its input. Four other attempts are
recorded with the supply row in the datasheet. The row stays on the pending list with its figure.

## Layout of the core
LVS refuses ideal elements in a drawn cell, so the core's wire-estimate capacitors first moved to a
subcircuit of their own and were then deleted once the extraction was simulated. The kit's device
generator drew garbled cells when `units microns` was set before it was called, so the script keeps
internal units. Lone gate pads were under the metal 1 minimum area, so each is joined to its neighbour.
The first floorplan ran six short vertical connections for each net, which put 48 fF on `pd`, 9.6 fF of
it to `tia`, and cost 23% of the bandwidth at tt once extracted. The main gate buses now face each other
across the sink band with one vertical connection a net, which leaves 25.6 fF on `pd` and 2.5 fF to
`tia`. `make layout` did nothing at first, because the target shares its name with the `layout/`
folder, so it is declared phony.

## Model bench saw no sequencer
The first run of the `model` bench gave a transistor eye of 3.9 mV at tt. Its link deck read the
sequencer's wrapper directly, and the `$ROOT` in the wrapper's co-simulation path stayed unexpanded, so
the d_cosim instance loaded nothing and ngspice only warned of mismatched port counts. The bench now
inlines every project file that a deck includes, expands `$ROOT` in it, and fails on that warning as on
an error. A stale `build/gralux_wake` from an older RTL gave the same warning in the link bench until
`make` rebuilt it.

## Model fault that the model followed
The first slip planted for the model row doubled the post-amplifier load resistors. The transistor eye
(1243 mV at tt) stayed within 4.3% of the model's, because two 2 mA stages with 700 Ohm loads still swing
linearly, and a degeneration resistor cut to a tenth gave 7.0%. Both pairs drawn ten times too wide
compress at 20 uA and miss by 74%, so that slip is the planted one.

## Flow stopped at an unmapped flop
The stock flow stopped at Yosys's `check -assert`, because `dfflibmap` left the restart capture flop
with one asynchronous load (`$_ALDFF_PP_`) unmapped on sky130_fd_sc_hd, though `dfbbp` fits a set and
reset pair. A canonicalisation hook that split the load into set and reset mapped it to `dfbbp_1`. The
flop was later rewritten with an asynchronous set alone and a clocked clear, and `ready` was given a flop
of its own because the gate that made it from `wide` and the capture flop could glitch when both changed
on one edge, so the hook was removed. The flow runs OpenROAD and Yosys from its own install tree, so CI
checks that tree rather than `PATH`, and a clean route leaves its DRC and antenna reports empty, so the
flow bench counts both in a fresh session on the final database.

## Sequencer clock in power-down
Once the routed sequencer ran as kit cells in the power bench, the powered-down current was 30.5 to
41.6 uA against 10 uA, nearly all of it the clock tree and the flops' clock inputs, which kept switching
at 50 MHz while `en` was low and every flop was held in reset. The review of the plan had estimated 9 to
15 uA and left it to the flow. With a clock gate placed by hand in the routed netlist the sequencer alone
drew 0.73 uA at tt and 0.84 uA at ff_hot powered down. The first gate in the RTL was a latch and an AND
gate. The flow's clock tree synthesis took the latch and the AND as two sinks of `clk` and put seven
clock buffers ahead of them, which a reading of the routed netlist put near 19 uA. The flow now maps
the gate to the kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`, through the platform's
`OPENROAD_CLKGATE`), which `clk` drives alone, and the tree is built after it. The kit cells' own SPICE
has no junction areas and gave about half the current, so the bench simulates them from the kit's
layouts. The power bench takes about 21 minutes a corner with the gates.

## Sequencer released early in a supply ramp
With `en` and `rst_n` tied to a supply that ramps 0 to 1.8 V in 10 us, 50 uA of light from the start and
no `restart`, the `poweron` bench ended with the output at -700 mV at tt, 4.2 us after the ramp (`signoff
sim`, the wake measurement stopped on the offset). `bias_on` was an inverter on the start-up node `kick`,
which falls as soon as the reference draws a little current, so the sequencer left reset early in the ramp
and ran its preset and wide window while the supply was still rising. Plain ngspice runs with an ideal
release on the supply set the lowest usable threshold. Released at 1.3 V at tt, the output was still 13 mV
off 2 us after the ramp. At 1.4 V the wake took 1.68 us and at 1.45 V 1.27 us, because the narrow gear
carries what is left of the ramp once `wide` falls. `bias_on` is now also held low by a supply qualifier in
the bias block (`spice/gralux_bias.spice`), which releases at 1.40 to 1.57 V over nine corners.

## Qualifier high at low supply
The first qualifier compared the divided supply against ngate with a single nfet_01v8 and a half copy of
the reference's PMOS, and a pfet_01v8 of L = 15 um held the comparator high below the reference's start.
In a slow ramp of the bias block alone at fs_cold, `bias_on` followed the supply from 0.50 to 1.0 V,
because at -40 C every device on those nodes is below threshold there and their coupling to vdd set
them. A differential pair with its tail from the reference then kept the comparator low at fs_cold, but at
sf_cold the reference itself had not started at 1.0 V (ngate at 0.12 V, `kick` too weak to rise), and
`bias_on` rose from 1.01 to 1.12 V. A `reference_off` node, pulled down by half a bias unit and up by a
long PMOS, now holds the comparator low while the reference is off. At ff_hot that PMOS lost to the
leakage of the half bias unit below 0.7 V, so its load is a 500 kOhm res_high_po. Below about 0.5 V at
ff_hot and fs_hot the NOR that makes `bias_on` still followed the supply, because a minimum-width
nfet_01v8 has a threshold of 0.84 V at fs_hot. Its NMOS devices are now 1 um wide and a 50 fF MIM
capacitor holds `bias_on` low. Over the ramp `bias_on` now stays under a quarter of the supply below 1.3 V
at nine corners.

## Qualifier mirror starved at sf_cold
To cut the leakage of the comparator's pfet_01v8_lvt mirror at hot corners, the mirror was first made of
pfet_01v8. At sf_cold its diode dropped 1.25 V, so the pair's drain sat 0.15 V above vss near the threshold.
The release moved about 50 mV above the ratio of the divider, and the hysteresis fell to 28 mV. The
mirror is lvt again, and the resistor load on `reference_off` keeps its leakage off the comparator's output.

## Start-up slowed by the qualifier
With the comparator's pair input, tail and `reference_off` device on ngate, the `startup` bench took
64.2 ns at tt and 68.9 ns at ss_cold against 61.9 and 66.2 ns before (plain ngspice runs with the
extracted core), because their 12 um2 of gate added about 30% to ngate. A half copy of the reference's
second branch, fed from pgate, still cost 1.9 ns at tt through its PMOS gate. The comparator now takes
vbn, the bias units' own gate voltage, whose diode carries 100 uA and 1 pF of tail gates already, and the
start-up is 62.2 ns at tt and 66.5 ns at ss_cold.

## Divider leakage in power-down
The divider's switch, first a pfet_01v8 of 2/0.15 um, leaked 90 nA into the divider at ff_hot with `en`
low, which doubled the bias block's own powered-down current. At 4/0.5 um it leaks 6 nA more than the
bias block did before the qualifier (51 against 45 nA at ff_hot).

## Cost of the routed gates over a supply ramp
The first `wake_gates` bench gated a 50 MHz pulse source with a window around the qualifier's release and
took 333 CPU-seconds at ff_hot, because the source set a breakpoint at every edge while gated off and the
time step stayed near 0.7 ns over the whole 10 us ramp (14,000 points at about 20 ms each). A clock
written as a smooth function of time had no breakpoints, but ngspice stepped over its edges (16 points in
0.5 us), so `pull` rose 210 ns after the release. The clock is now a ring of three behavioural inverters
with RC delays, which is still while the window is shut and which the time step follows once it opens.
The bench takes 50 to 60 CPU-seconds a corner.

## Offset loop out of its window at the light extremes
At sf 1.62 V -40 C with 100 uA of light, `vc` fell to 0.75 V and the residual offset over 30 seeds reached
36 mV. The V-to-I (400/2 um) sat on the sink mirror's diode stack, and with 10/0.15 um drain switches it had
about 0.21 V of drain-source voltage, so it needed more gate drive, and the narrow pair on the `vc` side was
left with about 60 mV across it. At the other end, fs 1.62 V 85 C in the dark, `vc` sat 0.28 V below vdd and
the lvt PMOS switches on `vc` (the diode-phase switch and the gear switch's T side, L = 0.35 um) leaked a few
nanoamperes onto it, which the narrow OTA's 1 uS turns into millivolts (-13.3 mV worst over 30 seeds). The
V-to-I is now 800/2 um with 64/0.25 and 40/0.15 um drain switches, which lifts `vc` to 0.80 V there, the wide
mirror grew with it to keep the wide gear balanced, and the switches on `vc` are 1 um (diode phase) and
0.5 um (gear switch) long. The steeper V-to-I cost phase margin in the wide gear, so the integrator is
75 pF behind 50 Ohm of res_high_po, whose zero near 40 MHz brings it back above 73 deg. Over 30 seeds the
offset is now within 6.7 mV at 0, 50 and 100 uA at sf and fs (1.62 V, both temperatures), and the wake over
10 seeds at 0, 50 and 100 uA within 0.91 us there (`make crossed`).

## Power-on wake at 1.98 V and with high passives
With the supply qualifier, the power-on wake with `en` tied high is at most 1.2 us at the five corners, but
`make crossed` gives 2.61 us at ss 1.98 V -40 C and 2.54 us at tt with high passives. The qualifier releases
at 1.55 and 1.47 V there, 0.43 and 0.33 V below the final supply, so the wide window ends while the supply
is still rising and the narrow gear carries the rest of the ramp: the output reaches -38 mV at the end of the
ramp and decays with the narrow time constant (about 1.7 us). No fix is built. A detector of the supply's
slope that holds the release until the ramp ends is the direction left, because the threshold itself cannot
sit closer to 1.98 V without passing 1.62 V at fs -40 C, where it is already 1.59 V.

The sequencer now measures how long the supervisor held it in reset. It keeps its clock running while
`bias_ok` alone holds it, and a hold of 24 clock edges or more (an `en` wake takes under 5) makes its next
wide window 512 cycles long instead of 64. That window outlasts the rest of a 30 us ramp to 1.98 V from a
release as low as 1.34 V, so the ramp ends inside the wide gear. `signoff sim` of the poweron bench gives
0 us for 10 and 30 us ramps at the five corners, with a gear-change step of at most 1.7 mV when the long
window ends. The record first ended 4.2 us after the ramp, before the long window's gear change, so the
step was not seen; it now ends 10.5 us after the ramp and the bench prints the step.

## Supervisor release above the lowest supply
At fs 1.62 V -40 C with low passives the qualifier released at 1.60 V on average over 30 seeds with a
sigma of 10 mV, and one seed never released on a ramp to 1.62 V (`signoff sim` of the supervisor bench).
The release is 1.9 times vbn, which is highest with a slow NMOS, cold and with low resistors. Doubling the
comparator pair to 8/4 um brought the sigma to 8.7 mV, and the mirror at 8/4 um as well to 6.7 mV, so
the reference and the bias units' own diode are left as the larger part. The divider's upper leg went
from 259 to 240 um (a ratio of 1.85), which puts the release at 1.561 V mean and 1.583 V at mean + 3
sigma there. The release is now 1.39 to 1.58 V at mean + 3 sigma over ten corners (`supervisor_release`
and `make crossed`).

## Supervisor output high at 0.4 V of supply
With the 8/4 um mirror, one seed of 30 at fs 1.62 V 85 C raised `bias_on` above half the supply at 0.40 V
of a slow ramp. Below about 0.5 V the start-up node `kick` reads low, because its long PMOS load cannot
pull it up, and `supply_low` is too weak to hold the NOR's output down, so the fast PMOS's leakage wins. A
500 kOhm res_high_po from `bias_on` to vss now holds it low there (3.6 uA while `bias_on` is high), and the
30 seeds at fs 85 C release at 1.47 to 1.50 V.

## Routed gates mis-sampling over a ramp
To show the long window at gate level, the `wake_gates` bench first clocked the gates for 80 cycles past
their first `pull`. At ss_cold `wide` fell one edge after the first `pull`, rose again and `pull` rose nine
times, and at ff_hot the hold counter jumped and a synchroniser flop took a 1 with its input at 0 V. The
same netlist on a fixed 1.5 V supply with a pulse clock and steps of at most 1 ns (a probe deck at ss_cold,
not kept) set its flag, kept `wide` high past the 64th count and gave one `pull`. The cause was the bench's
looser tolerance (reltol 1e-3): the flops mis-sampled, and the bench's figures up to the first `pull` were
not to be trusted either. With the step held to 2 ns the gates counted correctly at ff_hot but not at
ss_cold, where a synchroniser flop still took a 1 with its input low. At the project's reltol of 1e-4 (and
steps of up to 50 ns away from the clock) the hold counter steps by one a cycle at both corners, the
synchroniser never leaves 0.31 V before the release, and the flag is set 0.34 us before it at ss_cold
(probe runs of the bench with inner nets saved). That costs about 13 CPU-minutes a corner against about 1
before, so the bench stops the clock at the first `pull`, as it did before, and reads the gates'
long-window flag there. The ring clock also swung to the final supply while the gates' own supply was
still ramping, and now swings to the ramping supply. The power bench's gates deck keeps reltol 1e-3, on a steady supply with steps
of at most 1 ns, as in the probe deck that counted correctly.

## Supply rejection worse near 100 MHz with the 800 um V-to-I
The widened offset loop raised the supply-to-output gain at tt from 0.77 V/V (near 1 GHz) to 1.94 V/V, now
peaking near 100 MHz, and the worst corner from 3.60 to 3.66 V/V at ss_cold (`signoff run`, supply bench).
Plain reruns of the tt deck with single changes put the cause in the V-to-I's drain capacitance, which
couples vdd into the sink mirror's diode and through the gate filter into the main sink: with the 400 um
device the peak is 1.06 V/V, and with the 800 um device but no drain junction 1.39 V/V. The supply row was
already not met.

With every junction of the V-to-I and its switches set to zero, the mirror's diode still carried 0.28 of
the supply at 100 MHz at tt, so the V-to-I's gate overlap to `vc`, which follows vdd, is part of the path.
An NMOS cascode between the V-to-I and the diode, with its gate from an ideal 1.5 V source, brought the tt
peak to 1.11 V/V but left no headroom at ss 1.62 V (`vc` fell to 0.61 V and the loop opened). A dummy
800/2 um V-to-I and drain switch on the replica sink's diode moved `vrep` alike but left the peak as it was
(1.94 V/V at tt, 3.69 at ss_cold), because the equaliser's 2 MHz replica low-pass hides it. An lvt cascode
raised the powered-down current at ff_hot to 12.0 uA. The drain switch is now a standard-Vt cascode whose
gate follows vdd through 0.8 pF, a diode and a resistor drop below it, and the diode's share of the supply
at 100 MHz fell from 0.33 to 0.45 to 0.01 to 0.03 (`signoff sim` of the supply bench with probes, five and
nine corners). The peak now lies near 1 GHz at every corner: 1.24 V/V at tt and 0.68 to 1.87 V/V at most
corners, but 4.13 V/V at ss_cold, where the old coupling had partly cancelled the replica path's error. At
100 uA the cascode leaves saturation at the hot corners, so part of the coupling returns there, and the
V-to-I keeps 0.22 V of drain-source voltage at sf 1.62 V -40 C against 0.32 V before.

The row itself was tried once more along the replica path, on top of the cascode (peaks at tt, ss_cold,
ff_hot, sf_cold and fs_cold): the equaliser's replica filter split 0.30 instead of 0.41 to vdd gave 2.02,
4.98, 1.72, 3.14 and 1.26 V/V; a corner near 8 MHz gave 1.28 to 4.14; a split of 0.49 gave 0.91 to 3.57
with 0.73 to 1.17 V/V at 10 MHz; a 0.57 pF feed-forward from the replica output to the filter node gave 3.6
to 7.8; and no filter gave 13.3 V/V at tt. A fixed split cannot follow the main TIA output, which follows
vdd by about 0.30 up to 100 MHz and by 0.57 (tt) to 0.86 (ss_cold) at 1 GHz. In scratch netlists only, an
ideal 250 fF from the replica TIA input to vss with the filter removed met the row at nine corners (0.15
to 0.37 V/V on the extracted core, noise 0.23 to 0.27 uA, bandwidth 784 to 1188 MHz on the schematic
core), but a mismatch of 30 fF between it and the photodiode gave 0.79 to 1.75 V/V. That needs a dummy
photodiode junction inside the drawn core matched to the real one within a few percent, which is not
built.

## Cascode out of saturation at full light
With 100 uA of DC light at 1.62 V and 85 C the V-to-I's cascode `xmvs` sat 0.05 to 0.15 V below
saturation at ss, sf, fs and ff (an operating-point deck at 14 corners), so the supply reached the sink
mirror's diode again: its share of vdd at 100 MHz was 0.31 to 0.34 against 0.01 at 15 uA. The sink diode
sits at 1.2 V there, which leaves about 0.42 V for the V-to-I, the preset switch and the cascode, and the
cascode gate's drop (one bias unit through 15.6 kOhm of res_high_po) grew 1.9 times from -40 C to 85 C,
so the hot corners gave the V-to-I more than it needed and the cascode nothing. The supply bench runs at
15 uA only and could not show it. The cascode is now 160/0.25 um (a saturation voltage of about 0.12 V
there), and its gate sits a 96 um diode and about 12 kOhm of res_xhigh_po below vdd, whose drop rises 1.35
times over temperature. Both devices keep at least 40 mV above saturation at 0 and 100 uA at 14 corners
(`sink_headroom`), and the output's supply gain at 100 MHz and 100 uA fell to 0.16 to 0.48 V/V. The wider
cascode carries more of vdd into the diode at 15 uA (0.029 to 0.049 against 0.010 to 0.027), because of
its gate overlap and drain junction. Folding the preset switch into the cascode gate would give back about
20 mV and has not been tried.

## Hold count starting above its threshold
With `rst_n` and `en` tied high nothing clears the sequencer's hold counter at power-up, so it starts
where the supply ramp leaves it: at ss_cold the routed gates' flag rose on the 13th clock edge in reset. The
threshold was an equal compare, so a start value from 25 to 31 wrapped through zero and needed up to 32
edges, more than the 32 that the bench gives at ff_hot. The compare is now at or above, so any start value
saturates, and the self-checking bench starts a 4-edge hold from the counter's highest value (it failed
with the equal compare and passes now). The clocked row now asks for the 24 edges that a count from zero
needs, so the flag row does not rest on the start value.

## Supervisor release read at its first rise
The supervisor bench read the release at the first rise of `bias_on` through half the supply, so an early
rise at low supply, the fault that the 500 kOhm pull-down mends, would have been read as the release and
passed the row (a plain deck with a rise at 0.40 V of supply and a release at 1.61 V read 0.401 V). The
release is now the last rise, and every rise above 0.2 V of supply is counted and held to one on every
sample.

## Sign-off over its budget
A clean-clone CI run took 2681 s and 197 CPU-minutes against 30 minutes and 180. The RTL co-simulation
benches took their clock from a pulse source, whose four breakpoints a period held the whole receiver's
time step down (the tt wake deck took 21.6 s in ngspice with it and 8.7 s without it); the model bench
repeated the link bench's 2.3 us record at every corner (about 220 s a run), and the planted post-amplifier
fault reran it at five corners on two cores after every row; and the routed gates' two 12-minute runs over
a ramp started after every other row. A smooth clock was tried once before in the routed gates' bench,
where ngspice stepped over its edges at steps of up to 50 ns; the co-simulation benches step at 5 ns or
less, at which a review found every edge seen (edges are lost from about 12 ns). The benches now share a
B-source clock, the model's transistor eye comes from a 0.6 us steady-state record in the narrow gear (the
planted fault still fails four corners of five), and the gates' rows come first among the project's rows.
The next clean-clone run took 1260 s and 114 CPU-minutes (README, Sign-off cost). Keeping the link bench's
record and moving its eye window to 1.5 us was measured (3.6 mV less eye at tt, ff_hot and 2.5 mV at
ss_cold) and not taken.

## Sink headroom under mismatch
Over 30 seeds at 100 uA of light the V-to-I's and the cascode's margins above saturation each spread by 17
to 22 mV (one sigma), so one seed falls below saturation at ss_cold (the V-to-I, -26.0 mV) and six of 30
at fs 1.62 V 85 C with low passives (the cascode, -31.5 mV), where the supply again reaches the sink
diode (0.27 of vdd at 100 MHz on the worst seed). The budget vdd - vdio leaves about 0.12 V for both
margins there, and the cascode gate's drop is the reference current through a resistor, so the
reference's own mismatch moves both margins. Three sizings were tried (`signoff sim` of the bench over 30
seeds at fs 1.62 V 85 C, with and without low passives, ss_cold and sf -40 C): the landed one (-26.0 and
-31.5 mV); the gate's current device at 16/2 um, whose current runs 1.45 times higher and rises faster
with temperature, so that with the resistor cut to 2.5 to 3.1 um the cascode still sat 55 to 129 mV below
saturation at fs 1.62 V 85 C without mismatch; and four bias units with the diode and resistor scaled to
match, which cut the sigma only to 15 to 19 mV (-24.4 mV at sf -40 C, -15.7 mV at fs 85 C with low
passives). The row is judged on 30 samples and stands in `signoff/pending`. A cascode gate taken from
`vdio`, which would set the cascode's margin whatever the reference current, has not been tried.

## Supervisor rise count blind below 0.2 V
The rise count added for the supervisor counted only crossings above 0.2 V of supply, so a `bias_on` that
was already high where the supply passed 0.2 V and stayed high to 0.8 V counted no rise there, and a part
that released the sequencer at 0.2 V would have passed (a behavioural deck through the bench's own
measures). A `bias_on` already high where the supply passes 0.2 V now counts as a rise.
