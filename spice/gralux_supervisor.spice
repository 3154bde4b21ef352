.subckt gralux_supervisor vdd vss enb vbn kick bias_on

* bias_on rises only once the reference runs and the supply is above 1.85 times vbn, the bias units' own
* gate voltage. The sequencer is held in reset until then, because a window that starts early in a
* supply ramp leaves the offset loop off its operating point. The ratio leaves the release at fs 1.62 V
* -40 C with low resistors, where vbn is highest, 37 mV under 1.62 V at mean + 3 sigma.

* divider
xmdiv divider_top enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider switch, open in power-down so the tap rests at vss, long for low leakage
xrhyst divider_top divider_upper vss sky130_fd_pr__res_high_po w=0.69 l=30 $ shorted once the supply is good, 58 to 73 mV of hysteresis
xrupper divider_upper tap vss sky130_fd_pr__res_high_po w=0.69 l=240 $ with xrhyst and xrlower, tap is vdd / 1.85 while the supply is low, about 5 ua
xrlower tap vss vss sky130_fd_pr__res_high_po w=0.69 l=320 $ same width as xrupper so the ratio holds over corners
xmhyst divider_upper supply_low divider_top vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hysteresis switch across xrhyst

* comparator
xmcn1 compare_diode tap compare_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for offset, lvt so the tail keeps some drain voltage
xmcn2 supply_good vbn compare_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmcn1
xmct compare_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a bias unit, so the pair has no tail while the reference is off
xmcp1 compare_diode compare_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, 32 um2 for offset, lvt for headroom at sf_cold near 1.45 V
xmcp2 supply_good compare_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmcp1

* reference guard
xmguard reference_off vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a bias unit, pulls reference_off low once the reference runs
xrguard vdd reference_off vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kohm, still pulls up at a few tenths of a volt of supply where a long pmos does not
xmhold supply_good reference_off vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds supply_good low while the reference is off, when the pair has no tail

* output
xmip supply_low supply_good vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmin supply_low supply_good vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than minimum for a lower threshold at low supply
xmnorp1 nor_mid supply_low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of kick and supply_low, stacked pair at twice the width
xmnorp2 bias_on kick nor_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor
xmnorn1 bias_on kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than minimum for a lower threshold at low supply
xmnorn2 bias_on supply_low vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmnorn1
xcout bias_on vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds bias_on low against its coupling to vdd below about 0.5 V on a slow ramp
* At fs 85 C the nor's fast pmos leaked more than its slow nmos below about 0.5 V of supply, and in one
* seed of 30 bias_on rose at 0.40 V of a slow ramp. The resistor holds it low there.
xrout bias_on vss vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kohm, 3.6 ua with bias_on high

* wire-load estimates
cw1 tap vss 5f $ divider to the pair
cw2 supply_good vss 2f $ short local net
cw3 reference_off vss 2f $ short local net
cw4 bias_on vss 10f $ to block edge

.ends gralux_supervisor
