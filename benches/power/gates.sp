gralux power gates: the routed wake sequencer from its reset state, held powered down, then counting its wide window
.include $ROOT/build/spice/gralux_wake_gates.spice

vdd vdd 0 {vdd}

* controls through 50 ohm
* The sequencer starts in reset with en low. en rises on a low clock phase, and two edges later the
* counter runs. Its wide window is read rather than the narrow gear that the receiver's figure reads,
* because the counter toggles there and so bounds the narrow gear's current, and because reaching the
* narrow gear takes 64 more cycles of the slowest netlist in the project.
ven en_s 0 pwl(0 0 120n 0 120.1n {vdd})
ren en_s en 50
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 50
vrst rst_s 0 {vdd}
rrst rst_s rst_n 50
vrestart restart_s 0 0
rrestart restart_s restart 50

xwake vdd 0 clk rst_n en restart en wide ready pull diode gralux_wake_gates

* the four kit buffers that the outputs drive in the receiver, on a supply that is not measured
vbuffers vdd_buffers 0 {vdd}
xloadwide wide 0 0 vdd_buffers vdd_buffers wide_out sky130_fd_sc_hd__buf_2
xloadready ready 0 0 vdd_buffers vdd_buffers ready_out sky130_fd_sc_hd__buf_2
xloadpull pull 0 0 vdd_buffers vdd_buffers pull_out sky130_fd_sc_hd__buf_2
xloaddiode diode 0 0 vdd_buffers vdd_buffers diode_out sky130_fd_sc_hd__buf_2

* The gates are digital, so ngspice's default tolerance serves, and it halves their run time.
.option reltol=1e-3

.control
set num_threads=1
save i(vdd) v(wide) v(pull)
tran 1n 0.3u 0 1n
meas tran idd_off avg i(vdd) from=40n to=100n
meas tran idd_on avg i(vdd) from=200n to=300n
meas tran pull_rise when v(pull)=0.9 rise=1
let gates_down_ua = -idd_off * 1e6
let gates_on_ua = -idd_on * 1e6
let pull_rise_ns = pull_rise * 1e9
echo "gates_down_ua = $&gates_down_ua"
echo "gates_on_ua = $&gates_on_ua"
echo "pull_rise_ns = $&pull_rise_ns"
.endc
.end
