.subckt gralux_bias vdd vss en enb vbn vrep bias_on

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

* supply qualifier
* bias_on rises only once the reference runs and the supply is above 1.9 times vbn, the bias units' own
* gate voltage (1.40 to 1.57 V over the corners). The sequencer is held in reset until then, because a
* window that starts early in a supply ramp leaves the offset loop off its operating point.
XMP13 divider_top enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider switch, open in power-down so the tap rests at vss, long for low leakage
XR5 divider_top divider_upper vss sky130_fd_pr__res_high_po w=0.69 l=30 $ shorted once the supply is good, 55 to 70 mV of hysteresis
XR3 divider_upper tap vss sky130_fd_pr__res_high_po w=0.69 l=259 $ with xr5 and xr4, tap is vdd / 1.9 while the supply is low, about 5 ua
XR4 tap vss vss sky130_fd_pr__res_high_po w=0.69 l=320 $ lower leg, same width as xr3 so the ratio holds over corners
XMP14 divider_upper supply_low divider_top vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hysteresis switch across xr5
XMN13 compare_diode tap compare_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ compares tap with vbn, lvt so the tail keeps some drain voltage
XMN14 supply_good vbn compare_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn13
XMN15 compare_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a bias unit, so the pair has no tail while the reference is off
XMP15 compare_diode compare_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, lvt for headroom at sf_cold near 1.45 V
XMP16 supply_good compare_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmp15
XMN16 reference_off vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a bias unit, pulls reference_off low once the reference runs
XR6 vdd reference_off vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kohm, still pulls up at a few tenths of a volt of supply where a long pmos does not
XMN17 supply_good reference_off vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds supply_good low while the reference is off, when the pair has no tail
XMP17 supply_low supply_good vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMN18 supply_low supply_good vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, wider than minimum for a lower threshold at low supply
XMP19 nor_mid supply_low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of kick and supply_low, stacked pair at twice the width
XMP12 bias_on kick nor_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor
XMN12 bias_on kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, wider than minimum for a lower threshold at low supply
XMN19 bias_on supply_low vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, matches xmn12
XCB bias_on vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds bias_on low against its coupling to vdd below about 0.5 V on a slow ramp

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
Cw6 kick vss 2f $ short local net
Cw7 tap vss 5f $ divider to the pair
Cw8 supply_good vss 2f $ short local net
Cw9 reference_off vss 2f $ short local net
Cw10 bias_on vss 10f $ to block edge

.ends
