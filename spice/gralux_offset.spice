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
* the pair is degenerated so that 60 pF gives a crossover near 6 mhz at tt with the real v-to-i slope
xmwt wtail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a bias unit, 12.5 uA at tt, small for a small wide mirror
xmws wcom wided wtail vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, 5 mV drop
xrw1 wcom ws1 vss sky130_fd_pr__res_high_po w=1.41 l=21 $ 5 kohm source degeneration
xrw2 wcom ws2 vss sky130_fd_pr__res_high_po w=1.41 l=21 $ matches xrw1
xmw1 wmir sensen ws1 vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 96 um2 for pair offset
xmw2 wout sensep ws2 vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ matches xmw1
xmw3 wmir wmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22 L=1.5 nf=2 ad=6.38 as=6.38 pd=46.6 ps=46.6 $ about the current density of xmvi, so vc sits near this gate
xmw4 wout wmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22 L=1.5 nf=2 ad=6.38 as=6.38 pd=46.6 ps=46.6 $ matches xmw3

* gear switch
* the gate is larger than minimum because it carries the wide slew current. its pmos side is a t-switch, because
* an lvt pmos is needed to conduct at slow pmos corners and a single one would leak onto vc at fast hot ones
xmgn wout wide vc vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ lvt so the full slew current passes near mid-rail at ss_cold
xmgp1 wout wideb gmid vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts with vc 0.5 V below vdd at fs -40 C, small for its charge at turn-off
xmgp2 gmid wideb vc vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmgp1
xmgm gmid widebd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ middle node to vss in the narrow gear, late and weak so it never pulls on vc through xmgp2
xmi1n wideb wide vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi1p wideb wide vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges
* the tail switch follows a second inverter so that the gate is open before the wide tail stops
xmi2n wided wideb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi2p wided wideb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges
xmi3n widebd wided vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi3p widebd wided vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges

* integrator
xci vc vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=12 $ 60 pF, large so the narrow ota can run fast mirrors at 100 kHz, bottom plate on the quiet supply

* preset
* the sequencer enters every wide window with pull for 5 clock cycles, then diode for 8. pull takes vc
* to vss, then the v-to-i is diode-connected onto vc and loaded with three bias units, which pulls vc up in
* tens of nanoseconds to near the v-to-i's 75 uA point at every corner, wherever power-down, a supply
* ramp or the last burst left it. the sink mirror stays unfed and the narrow ota parked until both end.
xmpr1p presetb pull pr_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of pull and diode, stacked pair at twice the width
xmpr2p pr_mid diode vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor
xmpr1n presetb pull vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xmpr2n presetb diode vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xmdip diodeb diode vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmdin diodeb diode vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmsip sinkoffb presetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, high while the sink mirror is unfed
xmsin sinkoffb presetb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmno1p narrow_off en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand of en and presetb, high while the narrow ota is parked
xmno2p narrow_off presetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand
xmno1n narrow_off en no_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, stacked pair at twice the width
xmno2n no_mid presetb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand

* pull-down
xmpull1 vc pull pullmid vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ two in series, about 1 mA, 60 pF to vss in 0.1 us
xmpull2 pullmid pull vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ the stack leaks a tenth of one device onto vc

* diode connection and load
* out of the preset vidrn and vc both sit 0.8 to 1.6 V above vss, between the rails, so both switch
* devices are reverse biased and leak nothing onto vc
xmsn vc diode vidrn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm with the pmos
xmsp vc diodeb vidrn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ conducts with vc near vdd
xmpl vidrn diode plsrc vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load switch
xmplb plsrc vbn vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ three bias units, 75 uA at tt, between the dark and the full-light currents

* v-to-i and sink mirror
* xmvi has the length and about the current density of the wide mirror, so vc settles near the mirror's
* own gate voltage at every corner and the wide ota keeps its output device in saturation
xmvi vidrn vci vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=20 ad=58 as=58 pd=404 ps=404 $ 0.15 to 0.8 uA a square over the corners, dark to full light
xmvs vdio enb visw vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ power switch
xmvp visw sinkoffb vidrn vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ opens the sink mirror during the preset
xmd vdio vdio dsrc vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ copy of the core sink, 1:1
xrd dsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ copy of the sink degeneration
xrf vdio vsink vss sky130_fd_pr__res_high_po w=1.41 l=21 $ 5 kOhm filter, pole near 60 MHz with xcf and both sink gates
xcf vsink vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xmoff vsink enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink gate at vss in power-down

* wire loads
cw1 vc vss 20f $ wire estimate, integrator to the v-to-i gate and both otas
cw2 sensep vss 10f $ wire estimate, post-amplifier output to both pairs
cw3 sensen vss 10f $ wire estimate
cw4 vdio vss 5f $ wire estimate
cw5 wout vss 5f $ wire estimate

.ends gralux_offset
