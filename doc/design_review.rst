Design review
=============

The plan was read by three reviewers who had no part in it, each looking for one kind of fault: ordinary
operation, limits and mode changes, and the budgets. They worked by hand calculation with the kit's model
files and ran no simulation. A second reading of the plan added four cases (R1 to R4). The plan was then
fixed, and no limit of the specification was eased. The table keeps each failing case, its severity, the
fix, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A single OTA whose tail switches from 40 uA to 0.15 uA at the gear change. Its mirror gate falls by
       about 0.2 V and the gate charge leaves C_I, which moves the output by 60 to 340 mV, recovered only
       with the narrow time constant. Wake ends near 6 to 8 us.
     - serious
     - The narrow OTA keeps a fixed bias and stays on C_I. The wide gear is a second OTA at a fixed bias,
       reaching C_I through a minimum transmission gate. No bias changes at the gear change.
     - wake bench at every corner prints ``gear_step_mv`` and ``wake_us``
   * - 2
     - A divider from the post-amplifier outputs to a PMOS-input OTA. Its ratio mismatch multiplies the
       output common mode, and the residual offset reaches 11 to 19 mV against 10 mV.
     - serious
     - No divider. NMOS-input OTAs sense the outputs directly, and the systematic offset of the narrow OTA
       is in the budget.
     - offset bench, 30 seeds (``residual_offset``)
   * - 3
     - Light that arrives after ``wide`` falls. The narrow OTA slews ``vc`` at 15 mV/us and the first half
       of the burst is lost.
     - serious
     - Light must be on ``pd`` at enable. A ``restart`` input re-enters the wide gear when a late burst
       arrives.
     - link bench applies PRBS7 from enable, the logic bench checks ``restart``, ``make late-light``
       records light after ``ready`` with and without ``restart``
   * - 4
     - Post-amplifier stages with 1 mA tails and a gain of 2.4. The devices needed load the previous stage
       with about 0.3 pF, and the chain falls under 600 MHz at ss_hot.
     - serious
     - Stages at 2 mA, about 2 of gain each, rebudgeted with each stage's real load.
     - ac bench at every corner (``transimpedance``, ``bandwidth``)
   * - 5
     - The main sink driven straight from the OTA with 4 kOhm of degeneration tops out near 98 uA at
       ss_cold against 150 uA needed.
     - serious
     - The sink is a degenerated mirror output fed from a pfet_01v8_lvt V-to-I referred to vdd, sized with
       ss_cold thresholds.
     - a DC sweep of ``vc`` at every corner, recorded in the datasheet
   * - 6
     - The filter at the OTA inputs counted without gate capacitance. Its pole near 10 MHz costs 21 to 25
       degrees at the wide crossover.
     - serious
     - Wide crossover at most 4.5 MHz at ff_cold, and every other loop pole at least five times above it.
     - stability bench, both gears, every corner (``loop_stability``)
   * - 7
     - The wake table used typical figures for its slow corner. At ss_cold the wide gear settles after
       ``wide`` has fallen.
     - serious
     - Wake budget redone at ss_cold, ``WIDE_CYCLES`` = 64 (1.32 us), no step at the gear change.
     - wake bench at every corner (``wake_time``)
   * - 8
     - Equaliser input at ss_cold and 1.62 V. The threshold shift of the lvt pair takes all of the tail
       headroom.
     - serious
     - The replica sink carries 40 uA, which lifts both TIA outputs, and the equaliser pair is sized for a
       small gate overdrive.
     - ac bench prints ``ctle_tail_headroom_mv`` at every corner
   * - 9
     - Replica TIA noise reaching the equaliser unfiltered.
     - minor
     - A low-pass filter near 2 MHz on the replica input of the equaliser.
     - noise bench at every corner (``input_noise``)
   * - 10
     - The residual offset read from a transient costs about 18 CPU-minutes for 30 seeds.
     - minor
     - The offset comes from an operating point in the narrow gear, one short run a seed.
     - CI time recorded in the README
   * - 11
     - A constant-gm bias holds g_m R_L, so the swing limit of the post amplifier falls at ss_cold.
     - minor
     - The last stage is sized for a large swing at tt.
     - link bench eye at ss_cold
   * - R1
     - The wide OTA's own offset is left on the output when ``wide`` falls, and the narrow gear removes it
       only with its long time constant. The wake bench runs without mismatch and the offset bench solves
       only the final operating point, so both rows pass while real parts miss the wake limit.
     - serious
     - The wide OTA's pair is 24/4 um with source degeneration and its mirror 192/2 um, and the wake bench
       prints the offset just before ``wide`` falls. The wake time is also held over mismatch.
     - ``wake_time_mismatch`` row, 10 seeds at tt and ff_hot
   * - R2
     - The light during the wide gear is not defined. A laser held at its one level until ``ready`` leaves
       the loop acquired at 25 uA while the data average is 15 uA, 150 mV off centre for microseconds.
     - serious
     - The datasheet requires light with the payload's average current from enable or ``restart`` until
       ``ready``. PRBS7 has that average, and the link bench sends it from enable.
     - link bench (PRBS7 from enable)
   * - R3
     - The loop budget used a V-to-I gain of 100 uS, which cannot give the 150 uA range within the
       ``vc`` swing.
     - serious
     - The loop is recomputed from the V-to-I's real slope, and lowcut runs at 15, 50 and 100 uA.
     - lowcut bench at three currents, stability bench in both gears
   * - R4
     - A ``restart`` pulse shorter than a clock period can be missed, and ``ready`` stays high after it.
     - serious
     - ``restart`` sets a flop asynchronously, which pulls ``ready`` low at once and is cleared once the
       synchronised request has been taken.
     - logic bench: pulses of 20, 8 and 3 ns at six clock phases

Faults not found by reading: power-down leakage, bias start-up and the phase margin of the TIA. Each has its
bench (power, startup and stability).

Review of the first whole circuit
---------------------------------

The first whole receiver was run as it stood at eight more corners (sf and fs at 1.62 V and both
temperatures, ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, tt with low and with high passives), with
mismatch on the offset and wake benches at every corner, and with a supply ramp, supply ripple and a dark
enable. Five serious cases failed. The offset loop was then changed (its preset, V-to-I and wide OTA)
and the changed loop was read again, as below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - Residual offset over 30 seeds at fast hot corners: 10.5 mV at ff_hot, 12.7 mV at fs 1.62 V 85 C.
     - serious
     - The cause was about 10 nA of switch leakage onto ``vc``. The gear switch's PMOS side is a T-switch
       whose middle node is pulled to vss in the narrow gear, and nothing switches ``vc`` to vdd. The
       narrow mirror grew to 8/8 um.
     - ``residual_offset`` at every corner, 30 seeds
   * - 13
     - sf 1.62 V -40 C: the wide gear slews ``vc`` down from vdd for about 1 us, and one mismatch seed
       never acquires.
     - serious
     - ``vc`` is preset at every entry to the wide gear: pulled to vss for 5 clock cycles, then set for 8
       cycles by the diode-connected V-to-I with three bias units as its load.
     - ``wake_time_mismatch`` (10 seeds, every corner, 0, 50 and 100 uA), ``make crossed``
   * - 14
     - Enable in the dark at ff_hot: the wide gear leaves -22.5 mV, the wake takes 3.25 us.
     - serious
     - The V-to-I has the length and current density of the wide mirror, so ``vc`` sits near the mirror
       gate and the mirror output stays in saturation.
     - ``wake_time_mismatch`` at 0 uA
   * - 15
     - Supply ramp with ``en`` high: the bias stays off at ss_cold.
     - serious
     - The start-up node is held high by a weak load and discharged by a copy of the reference current, so
       it fires whenever the reference is off.
     - ``ramp_startup`` at every corner
   * - 16
     - Supply to differential output: about 2 V/V at 10 MHz and up to 7.8 V/V near 1 GHz, because the
       replica filter returned to vss.
     - serious
     - The filter capacitor is split between vdd and vss, and the replica sink gate is filtered like the
       main sink gate. 0.3 to 0.5 V/V remains at 10 MHz and 0.9 to 3.8 V/V near 1 GHz, where the main
       TIA follows vdd through its PMOS while the photodiode holds its input. Not met.
     - ``supply_rejection`` at every corner, pending with its figure

Review of the changed offset loop
---------------------------------

The changed loop (V-to-I at the wide mirror's density, a preset held in power-down from a small copy of
the V-to-I, low-leakage switches, smaller OTAs) was read by one reviewer who had no part in it and was
given only the specification and the changed plan, with the figures measured on it. The review worked
by hand calculation with the kit's model files and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The hvt preset switch is 0.3 to 0.5 V below threshold at sf -40 C, and its 1 uA source needs tens
       of microseconds to pull 60 pF down after a supply ramp. Benches that start from an operating point
       with ``en`` low hide this.
     - serious
     - Confirmed by a supply-ramp bench. The power-down preset was replaced by a preset at every entry to
       the wide gear, which pulls ``vc`` down with about 1 mA and then sets it through the diode-connected
       V-to-I.
     - ``ramp_wake`` at every corner
   * - L2
     - Over mismatch the wide OTA's offset (about 3.5 mV sigma estimated) is not removed by 2 us at the
       slowest narrow corner.
     - serious
     - Confirmed: 5.4 mV sigma and three wakes of 2.3 to 2.6 us in 150. The wide OTA now runs at
       12.5 uA with a 22/1.5 um mirror, 2.6 to 3.0 mV sigma, and the worst wake over 150 seeds is
       1.25 us.
     - ``wake_time_mismatch``
   * - L3
     - With high resistors at slow cold corners the narrow pair may have 10 to 35 mV of drain-source
       voltage at 100 uA.
     - serious
     - Not confirmed at the locked corners with high passives: ss_cold at 100 uA settles with 1.9 mV of
       systematic offset. At sf 1.62 V -40 C (nominal passives) and 100 uA the pair has about 60 mV and the
       systematic offset is 5.4 mV, recorded as a thin margin.
     - ``make crossed``, the offset operating point at 100 uA run once
   * - L4
     - A supply ramp with ``en`` high leaves ``vc`` at vdd, and the wide window cannot slew it back.
     - serious
     - The preset now runs whenever the wide gear is entered with the reference running, including a
       ``restart`` after the ramp.
     - ``ramp_wake``
   * - L5
     - A short ``en`` low pulse releases the narrow mirror's held gate onto ``vc``, and a pulse shorter
       than a clock might be missed by the sequencer.
     - minor
     - ``en`` low resets the sequencer asynchronously, so a wide window always follows, and the preset
       parks the narrow OTA and sets ``vc`` again.
     - logic bench (asynchronous reset), ``wake``
   * - L6
     - The leakage budget used 2 uS of narrow gm; at 85 C it is about 0.85 uS, so 1 nA is 1.2 mV. The fs
       corner has the fastest PMOS.
     - minor
     - The budget uses 1.2 mV per nA. The remaining leakage onto ``vc`` is under 0.5 nA at ff_hot, and fs
       1.62 V 85 C is among the crossed corners.
     - ``residual_offset``, ``make crossed``

Review of the preset as built
-----------------------------

The preset as first built (two RC delays in the offset block, triggered by ``bias_on`` and ``wide``) was
read by another reviewer who had no part in it, given only the specification and the plan as built with
its figures, again by hand calculation and with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L7
     - An RC node only partly discharged by a short gap (``restart`` 200 ns after ``wide`` falls, ``en``
       low for 100 ns to 0.6 us) gives a pull-down with no diode phase. ``vc`` is left near vss and the
       narrow gear needs about 0.5 ms.
     - serious
     - The phases come from the sequencer's counter (``pull`` 5 cycles, ``diode`` 8 cycles), restarted at
       every entry to the wide gear.
     - logic bench (phase timing after ``en``, ``bias_ok`` and ``restart``, and a ``restart`` inside each
       phase), ``wake_time_mismatch``
   * - L8
     - After a slow supply ramp with ``en`` and ``rst_n`` high the wide window can end before the
       reference starts, so no preset runs.
     - serious
     - The sequencer is held in reset until ``bias_ok`` (the bias block's ``bias_on``) is high.
     - logic bench (``bias_ok`` low holds reset), ``ramp_wake``
   * - L9
     - A ``restart`` pulse shorter than a clock period may be missed by a two-flop synchroniser.
     - minor
     - None needed: ``restart`` sets a capture flop asynchronously (case R4).
     - logic bench, pulses of 20, 8 and 3 ns at six clock phases
   * - L10
     - With the clock running in power-down, the sequencer's flops and clock buffer may draw 9 to 15 uA
       at 1.98 V, above the 10 uA limit, and no figure includes them.
     - minor
     - The routed gates now run in the power bench, where the clock tree drew 30 to 39 uA powered down,
       so the sequencer gates its clock while it is held in reset (cases N1 to N6).
     - ``current_disabled`` and ``power_enabled`` with the routed gates, logic bench

Review of the model, the flow and the sequencer as changed
----------------------------------------------------------

The sequencer with its ``ready`` flop and clocked restart clear, its testbenches, the link model with
its bench and tests, and the flow's figure reader were read by another reviewer who had no part in them.
The reviewer ran the logic benches on a copy with 24 single-line changes to the RTL, swept a
``restart`` over every edge of a wake at four phases and four widths, checked ``periodic_response``
against a time-domain response, and timed the routed database again in OpenROAD. No project bench was
run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The testbench checked only that ``wide`` was high by edge 3 after a ``restart``. An RTL that
       raised ``wide`` from the capture flop (edge 1) or the first synchroniser stage (edge 2) passed,
       which would feed an unsynchronised signal to the gear switch.
     - serious
     - The testbench requires ``wide`` low before edge 3 and high on it.
     - logic bench (both changes now fail it)
   * - M2
     - Nothing shows that ``ready`` cannot glitch. The old gate from ``wide`` and the capture flop passes
       both testbenches, because a zero-delay simulation cannot show the glitch.
     - minor
     - None in a test. ``ready`` is a flop output in the RTL, read here.
     - reading only
   * - M3
     - The datasheet allowed pulses of any width on ``restart``, ``en``, ``bias_ok`` and ``rst_n``. The
       slow library needs up to 0.37 ns on an asynchronous set or clear, and a runt can clear ``ready``
       without setting the capture flop.
     - minor
     - The datasheet asks for 1 ns or more.
     - datasheet
   * - M4
     - The restart timing in the datasheet holds only for pulses that cover at most two clock edges.
     - minor
     - The datasheet gives the timing after a longer pulse.
     - logic bench (held ``restart``)
   * - M5
     - A comment said that ``pull`` always lasts ``PULL_CYCLES``. A request cuts a running preset short.
     - minor
     - The comment says that the preset after a request is always whole.
     - logic bench
   * - M6
     - ``WIDE_CYCLES`` above 128 wraps the seven-bit count with no error.
     - minor
     - The parameter check rejects it.
     - elaboration
   * - M7
     - No ``restart`` on the gear-change edges or a short pulse on the first edges after the release was
       in the testbench. The reviewer's sweep showed the RTL right in both.
     - minor
     - None.
     - the reviewer's sweep, not kept
   * - M8
     - The model takes the whole chain's AC run, not the per-block fits with a tanh limit of the plan,
       so it cannot follow compression.
     - minor
     - Listed as a departure below. The agreement row catches compression.
     - ``model_agreement``, planted PA width slip
   * - M9
     - Every known-answer test of the model used zero-time edges.
     - minor
     - A test compares a 50 ps edge through a single pole with its time-domain answer.
     - pytest
   * - M10
     - The flow reader's guard that the DRC check ran proved nothing, because routing leaves its own DRC
       category in the database.
     - minor
     - That category is removed before the check.
     - ``flow`` bench
   * - M11
     - The flow and logic figure readers had no tests for missing, garbled or unconstrained figures.
     - minor
     - Tests added.
     - pytest
   * - M12
     - A constraint comment still named the old asynchronous load.
     - minor
     - Reworded.
     - reading

Review of the clock gate
------------------------

The first clock gate (a latch on the reset condition or a waiting ``restart``, and an AND gate) was read
by another reviewer who had no part in it. The reviewer compared it with the ungated RTL over random
stimulus, ran three changes to it through both testbenches, and simulated the routed netlist in Icarus
with the kit's functional models. No project bench was run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - Clock tree synthesis took the latch and the AND as two sinks of ``clk`` and put seven clock
       buffers ahead of the gate, which keep switching in power-down (about 19 uA at tt by reading).
     - serious
     - The flow maps the gate to the kit's integrated clock gate, which ``clk`` drives alone.
     - ``current_disabled`` with the routed gates
   * - N2
     - With a waiting ``restart`` in the enable, ``restart_held`` stayed unknown at power-up in the
       routed netlist, and the outputs with it.
     - minor
     - The enable is the reset condition alone. A ``restart`` set in reset is cleared on the first edge
       after the release.
     - logic bench
   * - N3
     - The ``restart`` term kept the clock running in power-down while ``restart`` was high.
     - minor
     - As N2.
     - logic bench
   * - N4
     - The comments overstated the gate's freedom from runt pulses and missed the gate's enable among the
       asynchronous inputs.
     - minor
     - Reworded.
     - reading
   * - N5
     - The documents still gave the figures from before the gate.
     - minor
     - Updated from the next whole run.
     - datasheet, README
   * - N6
     - No test showed that the clock stops. A sequencer with no gate passed both testbenches.
     - minor
     - The testbench counts gated clock edges with ``en`` low and fails on any.
     - logic bench

Review of the completed receiver
--------------------------------

The receiver with every row met at the five corners was run again at the crossed corners with mismatch at
the ends of the light range, with a power-on that a user will give it, and with the sign-off timed on an
8-core 2.0 GHz machine. Three serious cases failed in the circuit and one in the sign-off's cost.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - sf 1.62 V -40 C with 100 uA of DC light: residual offset over 30 seeds from 3.2 to 36.0 mV, and the
       narrow gear drifts after ``wide`` falls in 2 of 10 wake seeds.
     - serious
     - ``vc`` sat so low that the narrow pair on its side left saturation, because the V-to-I had only
       about 0.21 V of drain-source voltage above the sink mirror's diode and needed more gate drive. The
       V-to-I is now 800/2 um with wide drain switches, which lifts ``vc`` to 0.80 V there, the wide mirror
       grew with it, and the integrator is 75 pF behind 50 Ohm, whose zero keeps the wide gear above
       73 degrees. Over 30 seeds the offset is within 6.7 mV at sf and fs.
     - ``residual_offset_full`` (30 seeds, every corner), ``make crossed`` (offset over 30 seeds and wake
       over 10 seeds at 0, 50 and 100 uA at sf and fs, 1.62 V, both temperatures)
   * - 18
     - fs 1.62 V 85 C in the dark: residual offset over 30 seeds from -13.3 to -1.9 mV.
     - serious
     - The lvt PMOS switches on ``vc`` (diode phase and the gear switch's T side, L = 0.35 um) leaked a few
       nanoamperes onto ``vc`` with it 0.28 V below vdd. They are now 1 and 0.5 um long and leak under
       1 nA there.
     - ``residual_offset_dark`` (30 seeds, every corner), ``make crossed``
   * - 19
     - A supply ramp of 10 us with ``en`` and ``rst_n`` tied high and 50 uA of light from the start, no
       ``restart``: the sequencer left reset once the reference drew current, ran its wide window while
       the supply was still rising, and the output sat at +490 mV (ss_cold) and -870 mV (ff_hot) 4 us
       after the ramp. ``bias_on`` could also read high below about 0.7 V of supply.
     - serious
     - A supply qualifier in the bias block holds ``bias_on`` low until the reference runs and the supply,
       divided by a res_high_po string, exceeds the bias units' gate voltage, with 55 to 70 mV of
       hysteresis. The sequencer's window then starts at 1.42 to 1.59 V over nine corners, late enough
       that the wide gear acquires near the end of the ramp.
     - ``poweron_wake`` (every corner), ``poweron_gates_*`` on the routed gates over the ramp (ss_cold and
       ff_hot)
   * - G5
     - Sign-off cost: the power bench ran the routed sequencer gates beside the receiver over its whole
       3.2 us record, about 21 minutes a corner, and did not finish in 45 minutes on a 2.0 GHz machine.
       CI took 2081 s on 8 cores and about 414 CPU-minutes on the slower machine.
     - serious
     - The power bench is a command that runs the receiver with the sequencer as RTL, then the routed
       gates alone from their reset state over a powered-down window and a counting window, and adds
       their current. The link bench's step is capped at 100 ps instead of 20 ps, which moves the eye by
       under 1%, and the wake benches take up to 5 ns between clock edges. Each bench's CPU time is
       recorded in the README.
     - CI wall time and CPU time in the README

Review of the widened offset loop
---------------------------------

The loop as changed for cases 17 and 18 was read by one reviewer who had no part in the change, by hand
calculation with the kit's model files and the runs already written, with no simulation of its own. It found
no fault in the loop itself. Saturation of both OTAs across 0 to 100 uA, leakage onto ``vc`` at fs 85 C,
the gear-change step, both gears' phase margin with the new zero, the narrow cut-off, the 50 Ohm
resistor's geometry and noise, and the powered-down current were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - Power-on with ``en`` tied high at ss 1.98 V -40 C and at tt with high passives: wake 2.61 and
       2.54 us, because the qualifier releases 0.33 to 0.43 V below the final supply and the narrow gear
       carries the rest of the ramp. The reading also predicted a miss at ff_hot, which the five-corner run
       does not show (1.16 us).
     - serious
     - Not fixed. A detector of the supply's slope that holds the release until the ramp ends, or a second
       wide window after a power-on release, is the direction left. Listed as open.
     - ``poweron_wake`` at the five corners, ``make crossed``
   * - W2
     - The preset's landing point was stated as the V-to-I's 50 uA point within tens of nanoseconds. The
       wide OTA is on through the preset and sinks its tail from the same node, so it lands near 70 uA at
       tt, with a time constant of about 80 ns.
     - minor
     - Text corrected. The landing point still lies between the dark and full-light currents.
     - wake and ``wake_time_mismatch`` at 0, 50 and 100 uA
   * - W3
     - Stale figures in the datasheet's gear table and crossed-corner paragraph, and the 50 Ohm resistor's
       spread over corners (43 to 58 Ohm by the kit's model) stated as 44 to 56 Ohm.
     - minor
     - Updated from the runs.
     - reading

Review of the repaired receiver
-------------------------------

The landing that mended cases 17 to 19 was run again as it stood, on a clean clone timed with
``/usr/bin/time -v``, at the crossed corners with low passives over seeds, with 30 us supply ramps, a
brown-out and the bias block alone over ramps and dips. Cases 17 to 19 held. One serious case failed, and
the supply path had become worse than before.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 20
     - fs 1.62 V -40 C with low passives, a 20 us supply ramp with ``en`` tied high, 30 seeds: the
       qualifier released at 1.575 to 1.618 V with a sigma of 11 mV, so a part at 3 sigma never released
       the sequencer at the lowest supply. The power-on wake with ``en`` tied high and 50 uA of light was
       2.60 us at ss 1.98 V -40 C and 2.54 us at tt with high passives for a 10 us ramp, because the
       release came 0.3 to 0.45 V before the end of the ramp and the narrow gear carried the rest, and a
       lower threshold would make that worse.
     - serious
     - The qualifier is now a supervisor leaf of its own. Its comparator pair and mirror are 8/4 um instead
       of 4/1 um and its divider ratio is 1.85 instead of 1.9, so the release at mean + 3 sigma lies 37 mV
       under 1.62 V at fs -40 C with low passives. The sequencer keeps its clock running while the
       supervisor alone holds it in reset, counts the edges, and after a hold of 24 edges or more makes its
       next wide window 512 cycles long, which outlasts the rest of a 30 us ramp. An ``en`` wake holds it
       for under 100 ns and keeps the 64-cycle window, as does ``restart``.
     - ``supervisor_release`` and ``supervisor_dip`` (30 seeds, five corners), ``poweron_wake`` (10 and
       30 us ramps, five corners), ``poweron_gates_long`` on the routed gates, the logic bench, and
       ``make crossed`` (supervisor over 30 seeds at sf and fs with low passives, power-on at the crossed
       corners)
   * - 21
     - Supply to differential output gain 1.94 V/V near 100 MHz at tt (0.77 before the V-to-I grew to
       800 um) and 3.66 V/V at ss_cold. At tt the eye fell from 516 to 477 mV with 20 mV of 300 MHz ripple
       and from 495 to 419 mV with a 50 mV supply step during a burst.
     - serious (a row not met, made worse)
     - The V-to-I's drain junction and gate overlap carried the supply into the sink mirror's diode. Its
       drain switch is now a cascode whose gate sits a diode and a resistor drop below vdd and is tied to
       vdd by 0.8 pF, so the V-to-I's drain follows vdd. The diode's share of the supply at 100 MHz fell
       from 0.33 to 0.45 to 0.01 to 0.03. The row is still not met, because the replica path does not
       follow the main TIA above a few MHz. The peak fell at most corners (tt 1.24 V/V) but rose at
       ss_cold (4.13 V/V), where the old coupling had partly cancelled the replica's error.
     - ``supply_rejection`` (pending), ``loop_stability``, ``residual_offset_*``

Review of the supervisor and the long first window
--------------------------------------------------

The supervisor leaf and the sequencer's hold count and long window were read by one reviewer who had no
part in them, who also ran the supervisor bench over 30 seeds at 14 corners (among them ss, tt and ff at
1.62 V -40 C with low passives and sf and ff at 85 C with high passives), the routed gates over a ramp at
two tolerances, the receiver over 10 and 30 us ramps, an ``en`` wake of the bias block with 1 pF on
``vbn`` over 30 seeds, and the RTL through a sweep of holds, brown-outs and ``restart`` pulses in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The routed gates over a 10 us ramp at ff_hot, clocked for 80 cycles past their first ``pull``: the
       hold counter jumped (2 to 42, 13 to 6), a synchroniser flop took a 1 with its input at 0 V,
       ``pull`` rose three times and ``wide`` fell 20 edges after the release. With reltol 1e-4 the same
       deck counted by one each edge.
     - serious
     - The bench's reltol of 1e-3 let the flops mis-sample. A 2 ns step mended ff_hot but not ss_cold.
       The bench now runs at the project's reltol of 1e-4, which counts correctly at both corners, and
       the clock stops at the first ``pull``, where the gates' long-window flag is read.
     - ``poweron_gates_*`` and ``poweron_gates_long`` (ss_cold and ff_hot)
   * - P2
     - The bench's ring clock ran at about 43 MHz, not 50 MHz, and swung to the final supply while the
       gates' own supply was still ramping.
     - minor
     - The ring swings to the ramping supply, and its frequency is stated. The row that counted edges
       after the first ``pull`` was replaced by the flag.
     - ``wake_gates``
   * - P3
     - The datasheet still gave ``ready`` on edge 66 after every release, the qualifier's old ratio, and a
       power-on paragraph built on the 64-cycle window. An RTL sweep gives edge 514 (10.28 us) once
       ``bias_ok`` rises 30 or more edges after ``en`` (32 edges counted, less the two synchroniser
       edges), and at tt a 10 us ramp gives ``ready`` 8.31 us after the supply reaches 1.8 V.
     - minor
     - The wake sequence, the supervisor and the operating conditions were rewritten.
     - reading

Found sound in the same runs: the release at mean + 3 sigma 1.583 V at fs 1.62 V -40 C with low passives
and at most 1.562 V (highest seed) at the other cold corners with low passives; the lowest release 1.319 V
(sf 85 C, high passives); hysteresis 58 to 73 mV; ``bias_on`` at least 1.519 V through the 5 ns dip over
14 corners and 30 seeds; ``bias_on`` at most 6.1 mV below 1.2 V of supply at five fast-PMOS and hot
corners; 44 to 143 nA for the bias block and supervisor powered down; an ``en`` wake releasing 38 to
51 ns after ``en`` (at most 3 edges against the 30 that set the flag); a 30 us ramp to 1.98 V at ff 85 C
with high passives waking in 0 us, with the window ending about 0.56 us after the ramp at the lowest seed
by hand; a gear step of -0.60 mV (tt) and -0.45 mV (fs -40 C, low passives) when the long window ends; and
in the RTL, a ``restart`` inside a hold ignored, a 40-edge brown-out giving the long window and a 20-edge
one the short, and no sequence that leaves the sequencer stuck. A recovery violation on the first gated
edge can cost at most one count, because only ``hold_count[0]`` and ``bias_sync[0]`` can change there.

Review of the cascode, the hold count and the bench clock
---------------------------------------------------------

The supervisor, the V-to-I's cascode, the sequencer's hold count with its 24-edge threshold and long
window, the power-on benches and the B-source bench clock were read by one reviewer who had no part in
them. The reviewer ran operating points at 0 and 100 uA at 14 corners, the supply's share at the sink
diode at 15 and 100 uA at four corners, the wide gear's phase margin with the light as a parameter, the
supervisor over 30 seeds at fs 85 C, power-on with the clock started late at four corners, the RTL through
holds, chatter, brown-outs and ``restart`` in Icarus, and the bench clock at steps of 5, 9 and 12 ns. The
routed gates were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - At 1.62 V, 85 C and 100 uA of DC light the cascode ``xmvs`` is in triode at every corner run,
       0.05 to 0.15 V short of saturation, because its gate's resistor drop grows to about 0.48 V hot
       while ``vdio`` sits at 1.2 V. The supply's share at ``vdio`` at 100 MHz is then 0.31 to 0.34
       against 0.01 at 15 uA, and the output follows the supply by 1.67 V/V at 100 MHz. The supply bench
       runs at 15 uA only.
     - serious
     - The cascode is 160/0.25 um instead of 64/0.25, so its saturation voltage at 100 uA and fs 85 C
       falls from about 0.22 to 0.12 V, and its gate sits below vdd by a 96 um diode at a quarter of the
       cascode's density and about 12 kOhm of res_xhigh_po, whose drop rises 1.35 times from -40 C to
       85 C instead of 1.9 times. Both devices are now in saturation at 0 and 100 uA at the five corners
       and at eleven crossed ones, the least margin 40 mV (cascode, fs 1.62 V 85 C) and 43 mV (V-to-I,
       ss_cold), because vdd less ``vdio`` leaves about 0.42 V there for both devices and the preset
       switch. The output's supply gain at 100 MHz at 100 uA fell from 0.62 to 1.67 V/V to 0.16 to
       0.48 V/V at six corners; the wider cascode lifts the supply's share at ``vdio`` at 15 uA from 0.010
       to 0.027 to 0.029 to 0.049.
     - ``sink_headroom`` (five corners, and ``make crossed``)
   * - S2
     - With ``rst_n`` and ``en`` tied high nothing clears the hold counter at power-up, so it starts where
       the ramp leaves it (the flag rose on the 13th edge at ss_cold), and the equal compare wraps a start
       value of 25 to 31 through zero, which then needs up to 32 edges.
     - minor
     - The counter saturates with an at-or-above compare, and the self-checking bench starts a short hold
       from the counter's highest value. The clocked row holds the bench's edges in reset to the 24 that a
       count from zero needs (32 at ff_hot, 40 at ss_cold).
     - ``logic_bench``, ``poweron_gates_clocked``, ``poweron_gates_long``
   * - S3
     - The supervisor bench read the release at the first rise of ``bias_on``, so an early rise at low
       supply (the fault that the 500 kOhm pull-down was added for) would pass for the release.
     - minor
     - The release is read at the last rise, and every rise above 0.2 V of supply is counted over the
       ramp, the dip and the slow fall. No early rise was seen over 30 seeds at fs 85 C.
     - ``supervisor_release``, ``supervisor_rises``

Found sound in the same runs: the wide gear's phase margin 75.5 to 84.3 degrees at 0, 15 and 100 uA; the
V-to-I at least 0.119 V above saturation at both ends of the light range at the 14 corners; holds of 24
edges or more giving the 512-cycle window in the RTL and 21 to 23 the 64-cycle one, with chatter,
``restart`` and ``en`` pulses handled as the datasheet gives; the bench clock losing no edge and making no
runt pulse at the benches' largest step of 5 ns, and losing edges only at 12 ns; and a power-on with the
clock started late (a hold under 24 edges) waking in 0 to 0.10 us at tt, tt with high passives, ss 1.98 V
-40 C and sf 1.98 V 85 C with high passives.

Review of the widened cascode, the hold compare and the rise count
-------------------------------------------------------------------

The fixes for S1 to S3 and the model's steady-state record were read by another reviewer who had no part
in them. The reviewer ran the sink headroom at 21 corners and over 30 seeds at three, hand operating-point
and AC decks on the failing seeds, the power-down current, the cascode gate's settling in the preset at
two corners, the wide gear's phase margin and the narrow cut-off at eleven corners, the RTL from every
hold count start value in Icarus, six behavioural decks through the supervisor bench's measures, and the
model bench at two corners. The routed gates were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Over 30 seeds at 100 uA the V-to-I's and the cascode's margins each spread by 17 to 22 mV (one
       sigma), and one seed falls below saturation at ss_cold (V-to-I, -26 mV) and at fs 1.62 V 85 C
       (cascode, -1.1 mV). With low passives at fs 1.62 V 85 C the cascode keeps 12.6 mV without
       mismatch and six seeds of 30 fall below (-31.5 mV), where ``vdio`` carries 0.27 of vdd at 100 MHz.
     - serious
     - Not mended. The row is now judged on 30 samples at the five corners, where it fails, and stands in
       the pending list, and the corner joined ``make crossed``. Most of the spread follows the reference
       current through the gate's drop. A larger gate-bias device (four bias units, the diode and
       resistor scaled) cut the sigma only to 15 to 19 mV, and a long one changed the drop's temperature
       coefficient. A gate taken from ``vdio`` rather than from a drop below vdd is the direction left.
     - ``sink_headroom`` (30 samples, five corners), pending
   * - T2
     - The supervisor bench's rise count cannot see a ``bias_on`` that is already high when the supply
       passes 0.2 V and stays high past it, so both supervisor rows pass a part that released the
       sequencer from 0.2 to 0.8 V (a behavioural deck).
     - minor
     - A ``bias_on`` already above half the supply where the supply passes 0.2 V counts as a rise. The
       reviewer's behavioural decks now read 2 for a high state from the start and for chatter, and 1
       for a normal release.
     - ``supervisor_rises``

Found sound in the same runs: the power-down current with the wider cascode within 0.1 nA of the old one
(1.919 uA at ff_hot); the cascode gate within 0.3 mV of its final value when ``diode`` falls at ss_cold
and fs 1.62 V 85 C; the wide gear's phase margin at least 75.8 degrees and the narrow cut-off at most
104.3 kHz at eleven corners; every hold count start value from 0 to 31 giving the long window exactly when
the start value and the held edges reach 24, and every ``restart`` the short one; the sign of the margins
in ``sink_headroom``; and the model's steady-state eye within 1.5 mV for windows from 0.26 to 0.55 us.

Departures from the plan
------------------------

The built design differs from the reviewed plan in these points, which have not been reviewed again:

- The integrator is 75 pF behind 50 Ohm, not 10 pF, so that the narrow OTA runs at 75 nA with a fast
  mirror and the wide gear keeps its phase margin with the 800 um V-to-I that cases 17 and 18 needed.
- A supply supervisor beside the bias block holds ``bias_on`` low until a res_high_po divider of the
  supply exceeds the bias units' gate voltage, which case 19 needed. Its release and the sequencer's long
  first window after a hold were read once (cases P1 to P3), with a hold of 32 edges, and the changes
  after that reading (the hold cut to 24 edges, the bench's tolerance, the flag row and the clock that
  starts at half the ramp in the power-on benches) were read again (S2 and S3), and the at-or-above
  compare and the rise count that came of that reading were read once more (T1 and T2). The rise count's
  change for T2 has not been read again.
- The V-to-I's drain switch is a cascode with its gate tied to vdd (case 21). It was read twice (S1 and
  T1), and its margin over mismatch is not met.
- The V-to-I is undegenerated and its slope follows its current, and the wide crossover reaches about
  7.7 MHz at ff_cold against the 4.5 MHz planned. The sink mirror-gate filter sits near 60 MHz instead,
  and the phase margin is 67 degrees or more in the wide gear at the five corners.
- The wide OTA is degenerated and switched on through a transmission gate of 12 um devices.
- The preset's phases moved from RC delays to the sequencer after the last review (cases L7 and L8), and
  the gear switch's PMOS side became an lvt T-switch after the crossed corners. Neither change has been
  read again.
- The TIA inverter uses lvt devices, because standard devices drew 26 times less current at ss_cold.
- ``ready`` comes from a flop of its own, cleared at once by ``restart`` or the reset, because the gate
  that made it from ``wide`` and the restart capture flop could glitch when both changed on one clock
  edge. The capture flop is set by ``restart`` and cleared by the clock, so a ``restart`` still high on
  the edge that releases the reset is taken when it ends, and one that ends earlier is ignored. Both came
  after the last reading and have not been read again.
- The model reads the whole chain's transimpedance from one AC run rather than fitting each block, and
  has no limiter. It holds while the chain is linear, and the agreement row fails where it is not.
- The sequencer gates its own clock while it is held in reset, through the kit's integrated clock gate
  in the flow and a latch and an AND gate in the RTL. The gate as changed after the reading of cases N1
  to N6 has not been read again.
