.subckt gralux_ctle vdd vss inp inn outp outn vbn

* replica low-pass
* the capacitor is split between the rails in the ratio that the main tia output follows vdd
* above the offset loop's cut-off (0.41), so that a supply change reaches both pair gates alike
xrlp inn innf vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm
xclp1 innf vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=21 $ 0.84 pf, 0.41 of the filter capacitance
xclp2 innf vss sky130_fd_pr__cap_mim_m3_1 w=24 l=25 $ 1.2 pf, 2 pf in all puts the pole near 2 mhz to keep replica noise out

* input pair
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=82 ps=82 $ gm/id 12 at 1 mA, low v_gs for tail headroom at ss_cold
xm2 outp innf sn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=82 ps=82 $ matches xm1

* source degeneration
xrs sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ 250 ohm, dc gain gm r_l / (1 + gm r_s / 2) near 1
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pf, zero near 550 mhz keeps 600 mhz at fs 1.62 V 85 C with the extracted core

* tails
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=40 ad=46 as=46 pd=330 ps=330 $ 40 bias units, 1 mA
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=40 ad=46 as=46 pd=330 ps=330 $ 40 bias units, 1 mA

* loads
xrl1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=3.65 $ 280 ohm, high-frequency gain 2
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=3.65 $ matches xrl1

* wire estimates
cwp outp vss 10f
cwn outn vss 10f
cwsp sp vss 5f
cwsn sn vss 5f
.ends gralux_ctle
