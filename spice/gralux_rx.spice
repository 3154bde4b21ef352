.subckt gralux_rx vdd vss pd en clk rst_n restart outp outn ready
xafe vdd vss pd en wide pull diode bias_on outp outn tia tia ref ref vc vc gralux_afe
xwake vdd vss clk rst_n en restart bias_on wide ready pull diode gralux_wake_io
.ends gralux_rx
