.subckt gralux_wake_io vdd vss clk rst_n en restart bias_ok wide ready pull diode

* input bridges
* One threshold at mid-supply leaves no unknown band, because an X on clk
* would count as an extra edge in the RTL.
.model wake_adc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(restart vss) %vd(bias_ok vss)]
+ [clk_d rst_n_d en_d restart_d bias_ok_d] wake_adc

* sequencer rtl in icarus
.model wake_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/gralux_wake"] delay=50p)
artl [clk_d rst_n_d en_d restart_d bias_ok_d] [wide_d ready_d pull_d diode_d] wake_rtl

* output bridges
.model wake_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)
aout [wide_d ready_d pull_d diode_d] [%vd(wide_a vss) %vd(ready_a vss) %vd(pull_a vss) %vd(diode_a vss)] wake_dac

* output buffers
Xbufwide wide_a vss vss vdd vdd wide sky130_fd_sc_hd__buf_2 $ drives the gear switch gates from the supply rails
Xbufready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2 $ same cell as wide, so both edges match
Xbufpull pull_a vss vss vdd vdd pull sky130_fd_sc_hd__buf_2 $ same cell as wide
Xbufdiode diode_a vss vss vdd vdd diode sky130_fd_sc_hd__buf_2 $ same cell as wide
Cwa wide_a vss 1f $ wire estimate
Cra ready_a vss 1f $ wire estimate
Cpa pull_a vss 1f $ wire estimate
Cda diode_a vss 1f $ wire estimate

.ends
