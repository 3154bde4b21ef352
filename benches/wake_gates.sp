gralux wake_gates: routed sequencer gates and the bias over a supply ramp with en and rst_n tied high
.include $ROOT/build/spice/gralux_wake_gates.spice

* The gates run at the project's reltol of 1e-4. At 1e-3 their flops mis-sampled over the ramp at ss_cold,
* even with the step held to 2 ns.

vdd vdd 0 pwl(0 0 10u {vdd})

* controls through 50 ohm, en and rst_n follow the supply
ren vdd en 50
rrst vdd rst_n 50
rrestart restart 0 50

xbias vdd 0 en enb vbn vrep kick gralux_bias
xsupervisor vdd 0 enb vbn kick bias_on gralux_supervisor
xwake vdd 0 clk rst_n en restart bias_on wide ready pull diode gralux_wake_gates

* the buffers that the sequencer drives in the receiver
xloadwide wide 0 0 vdd vdd wide_out sky130_fd_sc_hd__buf_2
xloadready ready 0 0 vdd vdd ready_out sky130_fd_sc_hd__buf_2
xloadpull pull 0 0 vdd vdd pull_out sky130_fd_sc_hd__buf_2
xloaddiode diode 0 0 vdd vdd diode_out sky130_fd_sc_hd__buf_2

* clock window
* The gates cost tens of milliseconds of CPU for each time step, so the clock runs only from 10% of supply
* below the supervisor's threshold (tap within 10% of vbn, with the reference running, 30 or more cycles in
* reset, more than the 24 that mark a power-on) until pull first rises. Both flags are latched on small
* capacitors. The clock is a three-stage ring of behavioural inverters at about 43 MHz, swinging to the
* ramping supply, because a pulse source sets a breakpoint at every edge even while it is gated off.
.func sig(x) {(1 + tanh((x - 0.5) / 0.05)) / 2}
bopen 0 open i = 10u * (1 + tanh((v(xsupervisor.tap) - 0.90 * v(vbn)) / 2m)) * (1 + tanh((v(vbn) - 0.5) / 10m))
+ * (1 - tanh((v(open) - 1) / 50m)) / 8
copen open 0 0.1p
bshut 0 shut i = 10u * (1 + tanh(min(v(pull) - v(vdd) / 2, v(pull) - 0.4) / 20m))
+ * (1 - tanh((v(shut) - 1) / 50m)) / 4
cshut shut 0 0.1p
bring1 ring1_in 0 v = 1 - sig(v(ring3)) * sig(v(open)) * (1 - sig(v(shut)))
rring1 ring1_in ring1 1k
cring1 ring1 0 7.6p
bring2 ring2_in 0 v = 1 - sig(v(ring1))
rring2 ring2_in ring2 1k
cring2 ring2 0 7.6p
bring3 ring3_in 0 v = 1 - sig(v(ring2))
rring3 ring3_in ring3 1k
cring3 ring3 0 7.6p
bclk clk_s 0 v = v(vdd) * (1 + tanh((0.5 - v(ring3)) / 0.02)) / 2
rclk clk_s clk 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(bias_on) v(pull) v(clk) v(xwake.long_window)
tran 1n 10.2u 0 50n
let supply = v(vdd)
let qualifier = v(bias_on)
let pull = v(pull)
let clock = v(clk)
let long = v(xwake.long_window)
wrdata wake_gates.dat supply qualifier pull clock long
.endc
.end
