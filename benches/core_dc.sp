gralux core_dc: main and replica tia outputs in the dark, both sinks on one bench mirror
vdd vdd 0 {vdd}
venb enb_s 0 0
renb enb_s enb 50
xcore vdd 0 pd tia tia ref ref enb vsink vrep gralux_core

* bench mirror for both sinks
ibias vdd vbias 40u
rbias vdd vbias 10meg
xmb vbias vbias sb 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2 $ copy of the core's sinks
xrb sb 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.2 $ copy of the sink degeneration
rsink vbias vsink 10k
rrep vbias vrep 10k
iphoto 0 pd 0

.control
set num_threads=1
dc iphoto 0 20u 20u
let tia_v = v(tia)[0]
let ref_v = v(ref)[0]
let tia_offset_mv = 1000 * (v(tia)[0] - v(ref)[0])
let transimpedance_kohm = (v(tia)[0] - v(tia)[1]) / 20u / 1000
echo "tia_v = $&tia_v"
echo "ref_v = $&ref_v"
echo "tia_offset_mv = $&tia_offset_mv"
echo "transimpedance_kohm = $&transimpedance_kohm"
.endc
.end
