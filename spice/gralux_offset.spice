.subckt gralux_offset vdd vss en enb wide pull diode sensep sensen vc vci vsink vbn

* narrow ota
* two long devices in series off vbn give about 1/330 of the bias unit (75 nA at tt), so no local mirror is needed
xmnt1 ntail vbn nstack vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, 75 nA, narrow cut-off set by this current with c_i
xmnt2 nstack vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmnt1
xmn1 ndrn1 sensen ntail vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 for pair offset
xmn2 ndrn2 sensep ntail vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn1, sensep high pulls vc down
xmn3 nmir nmir nsrc3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, mirror offset against mirror pole
xmn4 vc nmir nsrc4 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmn3
* the mirror gate is held low in power-down and during the preset so that it settles from below, because
* from vdd it slews at the half-tail current for microseconds. matched source and drain switches
* stop the current that the held gate would otherwise draw through the mirror and through the pair.
xmnpre nmir narrow_off vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
xmns3 nsrc3 narrow_off vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 0.1 mV at 90 nA
xmns4 nsrc4 narrow_off vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmns3
xmnd1 nmir narrow_off ndrn1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so it still conducts with vc near 0.8 V at ss_cold
xmnd2 vc narrow_off ndrn2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmnd1

* wide ota
* the pair is degenerated so that 75 pF gives a crossover near 6 mhz at tt with the real v-to-i slope
xmwt wtail vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three quarters of a bias unit, 19 uA at tt, so the wide gear slews the larger integrator and v-to-i gate as fast as 12.5 uA slewed 60 pF
xmws wcom wided wtail vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, 5 mV drop
xrw1 wcom ws1 vss sky130_fd_pr__res_high_po w=1.41 l=21 $ 5 kohm source degeneration
xrw2 wcom ws2 vss sky130_fd_pr__res_high_po w=1.41 l=21 $ matches xrw1
xmw1 wmir sensen ws1 vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 96 um2 for pair offset
xmw2 wout sensep ws2 vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ matches xmw1
xmw3 wmir wmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=66 L=1.5 nf=6 ad=19.14 as=19.14 pd=139.8 ps=139.8 $ 66 um for the 800 um xmvi and the 19 uA tail, about the current density of xmvi, so vc sits near this gate and the wide gear settles within 2 mV of zero at every corner and light level
xmw4 wout wmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=66 L=1.5 nf=6 ad=19.14 as=19.14 pd=139.8 ps=139.8 $ matches xmw3

* gear switch
* the gate is larger than minimum because it carries the wide slew current. its pmos side is a t-switch, because
* an lvt pmos is needed to conduct at slow pmos corners and a single one would leak onto vc at fast hot ones
xmgn wout wide vc vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ lvt so the full slew current passes near mid-rail at ss_cold, half the old width so its charge at turn-off moves the output under 4 mV at sf -40 C with the steeper v-to-i
xmgp1 wout wideb gmid vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts with vc 0.5 V below vdd at fs -40 C, small for its charge at turn-off
xmgp2 gmid wideb vc vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the side on vc: 0.5 um leaks a fifteenth of 0.35 um onto vc at fs 85 C with vc 0.24 V below vdd, and 1 um keeps the gear step there near 1 mV
xmgm gmid widebd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ middle node to vss in the narrow gear, late and weak so it never pulls on vc through xmgp2
xmi1n wideb wide vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi1p wideb wide vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges
* the tail switch follows a second inverter so that the gate is open before the wide tail stops
xmi2n wided wideb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi2p wided wideb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges
xmi3n widebd wided vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi3p widebd wided vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges

* integrator
* the series resistor puts a zero near 40 mhz into the wide gear, which keeps 74 deg of phase margin or more with
* the steeper 800 um v-to-i. the narrow gear crosses over below 130 khz and does not see it.
xrz vc vcz vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=2 $ two in parallel, 50 ohm at tt, 43 to 58 ohm over the corners by the kit model
xci vcz vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=15 $ 75 pF, large so the narrow ota can run fast mirrors at 100 kHz and, with the 800 um v-to-i gate, keeps the narrow cut-off at or under 106 kHz; bottom plate on the quiet supply

* preset
* the sequencer enters every wide window with pull for 5 clock cycles, then diode for 8. pull takes vc
* to vss, then the v-to-i is diode-connected onto vc and loaded with two bias units and the wide ota's
* tail, which pulls vc up within the 160 ns phase (time constant about 80 ns) to near the v-to-i's
* 70 uA point at every corner, wherever power-down, a supply ramp or the last burst left it. the sink
* mirror stays unfed and the narrow ota parked until both end.
xmpr1p presetb pull pr_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of pull and diode, stacked pair at twice the width
xmpr2p pr_mid diode vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor
xmpr1n presetb pull vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xmpr2n presetb diode vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xmdip diodeb diode vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=4.0 ps=4.0 $ four times minimum, drives the 64 um gate of xmsp in a few ns
xmdin diodeb diode vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the pmos width for balanced edges
xmsip sinkoffb presetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, high while the sink mirror is unfed
xmsin sinkoffb presetb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmno1p narrow_off en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of en and presetb, high while the narrow ota is parked
xmno2p narrow_off presetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand
xmno1n narrow_off en no_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, stacked pair at twice the width
xmno2n no_mid presetb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand

* pull-down
xmpull1 vc pull pullmid vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ two in series, about 1.2 mA, 75 pF and the v-to-i gate toward vss in 0.1 us
xmpull2 pullmid pull vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ the stack leaks a tenth of one device onto vc

* diode connection and load
* out of the preset vidrn and vc both sit 0.8 to 1.6 V above vss, between the rails, so the nmos is reverse
* biased and leaks nothing onto vc. the pmos gate is at vdd with vc as little as 0.24 V below it at fs 85 C, so it
* is 1 um long: an lvt pmos of 0.35 um there leaks about 9 nA per 4 um of width onto vc, one of 1 um 0.04 nA.
xmsn vc diode vidrn vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ carries the low-vc corners, 1.5 times the old width for the larger integrator
xmsp vc diodeb vidrn vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=73.2 ps=82.4 $ conducts with vc near vdd, about 0.5 kohm with vc 0.5 V below vdd at ss 85 C so the preset settles in the diode phase; 0.2 nA of leak at fs 85 C
xmpl vidrn diode plsrc vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load switch
xmplb plsrc vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ two bias units, 50 uA at tt, with the wide tail about 70 uA, between the dark and the full-light currents

* v-to-i and sink mirror
* xmvi has the length and about the current density of the wide mirror, so vc settles near the mirror's
* own gate voltage at every corner and the wide ota keeps its output device in saturation. its density sets
* where vc sits: at 400 um, vc fell to 0.75 V at sf 1.62 V -40 C with 100 uA of light, 55 mV above the
* narrow pair's tail, and the narrow ota lost its gain. at 800 um and with wide drain switches vc sits 50 mV
* higher there, and still 0.24 V below vdd in the dark at fs 1.62 V 85 C.
xmvi vidrn vci vdd vdd sky130_fd_pr__pfet_01v8_lvt W=800 L=2 nf=40 ad=116 as=116 pd=808 ps=808 $ 0.08 to 0.4 uA a square over the corners, dark to full light, half the density of 400 um
xmvs vdio cascode_gate visw vdd sky130_fd_pr__pfet_01v8 W=160 L=0.25 nf=20 ad=23.2 as=25.52 pd=85.8 ps=94.38 $ cascode and power switch, 0.12 V saturation voltage at 100 uA at fs 85 C, and any wider couples more of vdd into vdio through its gate overlap
xmvp visw sinkoffb vidrn vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9 $ opens the sink mirror during the preset, four times the old width so the v-to-i keeps its drain-source at 100 uA at sf -40 C
xmd vdio vdio dsrc vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ copy of the core sink, 1:1
xrd dsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ copy of the sink degeneration
xrf vdio vsink vss sky130_fd_pr__res_high_po w=1.41 l=21 $ 5 kOhm filter, pole near 60 MHz with xcf and both sink gates
xcf vsink vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xmoff vsink enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink gate at vss in power-down

* cascode gate
* the gate sits a diode drop and a resistor drop below vdd, and xccg ties it to vdd at high frequency, so
* visw and the v-to-i drain follow vdd and the v-to-i's drain junction and overlap carry no supply current
* into vdio. the diode is wide so that its drop falls with temperature faster than xmvs's, and the resistor
* is xhigh_po, whose drop rises least with the bias unit, so without mismatch the v-to-i keeps 43 to 150 mV
* above its own saturation voltage at full light and the rest of vdd - vdio goes to xmvs. over mismatch
* the reference current moves both margins by about 20 mV (one sigma), and one seed of 30 leaves saturation.
xrcg vdd cascode_top vss sky130_fd_pr__res_xhigh_po w=0.69 l=4.15 $ about 12 kohm, 0.24 to 0.39 V with one bias unit
xmcd cascode_top cascode_gate cascode_gate vdd sky130_fd_pr__pfet_01v8 W=96 L=0.25 nf=12 ad=13.92 as=16.24 pd=51.48 ps=60.06 $ one bias unit at a quarter of the density of xmvs at 100 uA, well on vdd as for xmvs
xmcb cascode_gate vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, off with vbn in power-down
xmcu cascode_gate en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pull-up, holds xmvs off in power-down
xccg cascode_gate vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pf, twice the old value for the wider xmvs gate

* wire loads
cw1 vc vss 20f $ wire estimate, integrator to the v-to-i gate and both otas
cw2 sensep vss 10f $ wire estimate, post-amplifier output to both pairs
cw3 sensen vss 10f $ wire estimate
cw4 vdio vss 5f $ wire estimate
cw5 wout vss 5f $ wire estimate

.ends gralux_offset
