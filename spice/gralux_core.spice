.subckt gralux_core vdd vss pd tia fb ref fb_ref enb vsink vrep

* main tia
xswm vsm enb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=12 ad=17.4 as=17.4 pd=122.4 ps=122.4 $ 75 mV drop at 1.3 mA
xmpm tia pd vsm vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=12 ad=13.9 as=13.9 pd=98.4 ps=98.4 $ lvt keeps 0.4 mA at ss_cold, 1.62 V
xmnm tia pd vss vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=6 ad=7.0 as=7.0 pd=48.6 ps=48.6 $ trip point near 0.82 V at tt
xrfm pd fb vss sky130_fd_pr__res_high_po w=1.41 l=23 $ r_f 5.5 kohm, trades spare bandwidth for gain

* main sink
xmsm pd vsink ssm vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2 $ long l for matching, 150 uA at 0.6 V gate drive
xrsm ssm vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 1 kohm degeneration, sink noise and matching

* replica tia
xswr vsr enb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=12 ad=17.4 as=17.4 pd=122.4 ps=122.4 $ matches xswm
xmpr ref rin vsr vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=12 ad=13.9 as=13.9 pd=98.4 ps=98.4 $ matches xmpm
xmnr ref rin vss vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=6 ad=7.0 as=7.0 pd=48.6 ps=48.6 $ matches xmnm
xrfr rin fb_ref vss sky130_fd_pr__res_high_po w=1.41 l=23 $ matches xrfm

* replica sink
xmsr rin vrep ssr vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2 $ matches xmsm, 40 uA lifts both outputs 180 mV
xrsr ssr vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ matches xrsm

* the wire estimates sit in gralux_core_wires, because LVS refuses ideal elements in a drawn cell
.ends gralux_core
