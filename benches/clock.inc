* A pulse source puts four breakpoints a period into the whole receiver's time steps, which took about
* half of the wake bench's CPU time. The clock net reaches only the sequencer's input bridge, a threshold
* at mid-supply, so a smoothed square from a B-source serves, each crossing seen at the next time step.
.subckt bench_clock out gnd params: first=5n amplitude=1.8
* gated on in the low half period ahead of the first rising edge
bclk out gnd v = {amplitude} * (1 + tanh((time - first + 5n) / 100p)) / 2
+ * (1 + tanh(50 * sin(2 * pi * 50e6 * (time - first)))) / 2
.ends bench_clock
