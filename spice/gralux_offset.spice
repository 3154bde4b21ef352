.subckt gralux_offset vdd vss en enb wide sensep sensen vc vci vsink vbn

* narrow ota
* one long device off vbn gives about 1/170 of the bias unit (150 nA at tt), so no local mirror is needed
xmnt1 ntail vbn nstack vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, 75 nA, narrow cut-off set by this current with c_i
xmnt2 nstack vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmnt1
xmn1 ndrn1 sensen ntail vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 for pair offset
xmn2 ndrn2 sensep ntail vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn1, sensep high pulls vc down
xmn3 nmir nmir nsrc3 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 36 um2, mirror offset against mirror pole
xmn4 vc nmir nsrc4 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matches xmn3
* the mirror gate is held low in power-down so that it settles from below after enable, because
* from vdd it slews at the half-tail current for microseconds. matched source and drain switches
* stop the current that the held gate would otherwise draw through the mirror and through the pair.
xmnpre nmir enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
xmns3 nsrc3 enb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 0.1 mV at 90 nA
xmns4 nsrc4 enb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmns3
xmnd1 nmir enb ndrn1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so it still conducts with vc near 0.8 V at ss_cold
xmnd2 vc enb ndrn2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmnd1

* wide ota
* the pair is degenerated so that 60 pF gives a crossover near 5 mhz at tt with the real v-to-i slope, and stays linear over the full 0.5 V input swing
xmwt wtail vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.25 bias units, 31 uA at tt, slews 60 pF at 0.5 V/us
xmws wcom wided wtail vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail switch, 5 mV drop
xrw1 wcom ws1 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ 15 kohm source degeneration, 0.23 V at 15 uA
xrw2 wcom ws2 vss sky130_fd_pr__res_high_po w=1.41 l=64 $ matches xrw1
xmw1 wmir sensen ws1 vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 96 um2 for pair offset
xmw2 wout sensep ws2 vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ matches xmw1
xmw3 wmir wmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=4 ad=23.2 as=23.2 pd=162 ps=162 $ length and current density of xmvi, so vc sits near this gate
xmw4 wout wmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=4 ad=23.2 as=23.2 pd=162 ps=162 $ matches xmw3

* gear switch
* the gate is larger than minimum because it carries the wide slew current. its charge, estimated under 25 fC, is under 0.4 mV on 60 pF
xmgn wout wide vc vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ lvt so the full slew current passes near mid-rail at ss_cold
xmgp wout wideb vc vdd sky130_fd_pr__pfet_01v8_hvt W=12 L=0.5 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ hvt and long, off leakage onto vc under 0.1 nA at ff_hot
xmi1n wideb wide vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi1p wideb wide vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges
* the tail switch follows a second inverter so that the gate is open before the wide tail stops
xmi2n wided wideb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xmi2p wided wideb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges

* integrator
xci vc vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=12 $ 60 pF, large so the narrow ota can run fast mirrors at 100 kHz, bottom plate on the quiet supply

* dark-point preset
* in power-down vc is held at the gate voltage of a small copy of the v-to-i, run at the v-to-i's own
* current density in the dark. the loop then starts within about 0.1 V of its dark operating point
* instead of slewing from vdd.
xmpd vdark vdark vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1/40 of xmvi, density of 40 uA dark
xmpl1 vdark enb plstack vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, about 1 uA in power-down only
xmpl2 plstack enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmpl1
xmpre vc en vdark vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt and long, leaks under 0.1 nA onto vc when enabled

* v-to-i and sink mirror
* xmvi has the length and about the current density of the wide mirror, so vc settles near the mirror's
* own gate voltage at every corner and the wide ota keeps its output device in saturation
xmvi vidrn vci vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=20 ad=58 as=58 pd=404 ps=404 $ 0.2 to 0.4 uA a square over the dark to full-light range
xmvs vdio enb vidrn vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ power switch
xmd vdio vdio dsrc vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ copy of the core sink, 1:1
xrd dsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ copy of the sink degeneration
xrf vdio vsink vss sky130_fd_pr__res_high_po w=1.41 l=60 $ 14 kOhm filter, pole estimated near 35 MHz with xcf and the sink gate
xcf vsink vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xmoff vsink enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink gate at vss in power-down

* wire loads
cw1 vc vss 20f $ wire estimate, integrator to the v-to-i gate and both otas
cw2 sensep vss 10f $ wire estimate, post-amplifier output to both pairs
cw3 sensen vss 10f $ wire estimate
cw4 vdio vss 5f $ wire estimate
cw5 wout vss 5f $ wire estimate

.ends gralux_offset
