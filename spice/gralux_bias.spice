.subckt gralux_bias vdd vss en enb vbn vrep kick

* enable inverter
XMP7 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 0.5 pf of switch gates in about 1 ns
XMN11 enb en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width for a centred trip point

* beta multiplier
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 ua, lvt for headroom at ss_cold, long for supply rejection
XMP2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmp1
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua, same w/l as the unit, longer for lower vds sensitivity
XMN2 pgate ngate resistor_top vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four copies of xmn1, so gm of xmn1 is 1/r
XR1 resistor_top vss vss sky130_fd_pr__res_high_po w=1.41 l=14.6 $ about 3.6 kohm, sets 25 ua a unit at tt

* start-up
* kick is held high by a weak load and pulled down by a copy of the reference current, so it lifts
* the loop out of its zero state whenever ngate is low, at any order of supply and enable.
XMP6 kick vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 to 1.3 ua load, carries no current in power-down
XMN8 kick ngate vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of xmn1, 5 ua, at least 3x the load
XMN9 pgate kick kick_foot vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 30 to 90 ua kick, keeps the overshoot under 2x
XMN10 kick_foot en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the kick path while en is low

* unit mirror
XMP3 vbn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 m=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5x xmp1, 100 ua
XMN3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units at 25 ua each

* replica sink mirror
XMP4 vrep_diode pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x xmp1, 40 ua
XMN4 vrep_diode vrep_diode replica_source vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the core replica sink
* the replica sink gate gets the same low-pass as the main sink gate, so that a supply step moves both sinks alike
XRF vrep_diode vrep vss sky130_fd_pr__res_high_po w=1.41 l=21 $ matches the 5 kohm main sink-gate filter
XCF vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches the 200 fF main sink-gate filter
XR2 replica_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ copy of the sink degeneration, about 1 kohm

* power-down
XMP5 pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every pmos mirror off
XMN5 ngate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ also keeps xmn8 off so kick stays charged
XMN6 vbn enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges 1 pf of tail gates in a few ns
XMN7 vrep enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica sink off

* wire-load estimates
Cw1 pgate vss 6f $ mirror gate line across nine pmos
Cw2 ngate vss 2f $ short local net
Cw3 vbn vss 10f $ diode to block edge
Cw4 vrep vss 5f $ diode to block edge
Cw5 enb vss 8f $ to block edge
Cw6 kick vss 4f $ to block edge, for the supervisor

.ends
