`timescale 1ns / 1ps

module gralux_wake_tb #(
    parameter int FIRST_CYCLES = 512,
    parameter int HOLD_EDGES   = 24
);

    localparam int  WIDE_CYCLES  = 64;
    localparam int  PULL_CYCLES  = 5;
    localparam int  DIODE_CYCLES = 8;
    localparam real CLOCK_PERIOD = 20.0;
    localparam int  EDGE_LIMIT   = FIRST_CYCLES + 100;

    // rising clock edges from an event to the fall of wide
    // The first edge after the event is edge 1. A restart costs three edges more
    // than en, because the synchronised request holds the counter at zero for
    // three cycles while the capture flop clears.
    localparam int ENABLE_EDGES       = WIDE_CYCLES + 2;
    localparam int RESTART_RISE_EDGES = 3;
    localparam int RESTART_EDGES      = WIDE_CYCLES + 5;
    localparam int HELD_EDGES         = WIDE_CYCLES + 3;
    localparam int FIRST_EDGES        = FIRST_CYCLES + 2;

    // rising clock edge on which pull rises, counted as above
    // Pull rises on the first edge that counts, WIDE_CYCLES - 1 edges before wide
    // falls, and stays low while a restart request holds the counter at zero.
    // Pull is high for PULL_CYCLES edges from this one and diode for the next
    // DIODE_CYCLES, so after en pull is high on edges 3 to 7 and diode on 8 to 15.
    localparam int ENABLE_PULL_EDGE  = ENABLE_EDGES - WIDE_CYCLES + 1;
    localparam int RESTART_PULL_EDGE = RESTART_EDGES - WIDE_CYCLES + 1;
    localparam int HELD_PULL_EDGE    = HELD_EDGES - WIDE_CYCLES + 1;

    // offset loop settling at the slow corner, times in ns
    localparam real PI           = 3.14159265358979;
    localparam real SLEW_TIME    = 650.0;
    localparam real TAU_WIDE     = 1.0e9 / (2.0 * PI * 2.0e6);
    localparam real OFFSET_START = 0.5;
    localparam real OFFSET_BAND  = 3.0e-3;
    localparam real WAKE_LIMIT   = 2000.0;

    // time the clock is held still in each stop
    localparam real STOP_TIME = 500.0;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic restart;
    logic bias_ok;
    logic wide;
    logic ready;
    logic pull;
    logic diode;

    int  failures      = 0;
    int  edge_count    = 0;
    int  restart_edge  = -1000;
    bit  monitor_on    = 1'b0;
    real wide_fall_time;
    real ready_rise_time;
    bit  clock_on      = 1'b1;
    bit  counting_gated = 1'b0;
    int  gated_edges    = 0;
    int  output_events = 0;

    // last entry to the wide gear and the last preset runs
    // An entry is a release of the reset or either edge of restart.
    logic released;
    int   entry_edge       = 0;
    int   wide_rise_edge   = 0;
    int   pull_run         = 0;
    int   pull_start       = -1;
    int   diode_run        = 0;
    int   diode_start      = -1;
    int   last_pull_start  = -1;
    int   last_pull_run    = 0;
    int   last_diode_start = -1;
    int   last_diode_run   = 0;

    // preset record, edges counted from record_start
    bit  recording    = 1'b0;
    int  record_start = 0;
    int  record_from  = 1;
    int  pull_first;
    int  pull_last;
    int  pull_high;
    int  diode_first;
    int  diode_last;
    int  diode_high;

    // six phases from 0.5 ns to 19.5 ns after a rising edge
    localparam int PHASES = 6;

    function automatic real phase_at(input int index);
        return 0.5 + index * (CLOCK_PERIOD - 1.0) / (PHASES - 1);
    endfunction

    function automatic real restart_width(input int index);
        if (index == 0) return CLOCK_PERIOD;
        if (index == 1) return 8.0;
        return 3.0;
    endfunction

    gralux_wake #(
        .WIDE_CYCLES (WIDE_CYCLES),
        .FIRST_CYCLES(FIRST_CYCLES),
        .HOLD_EDGES  (HOLD_EDGES),
        .PULL_CYCLES (PULL_CYCLES),
        .DIODE_CYCLES(DIODE_CYCLES)
    ) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .restart(restart),
        .bias_ok(bias_ok),
        .wide   (wide),
        .ready  (ready),
        .pull   (pull),
        .diode  (diode)
    );

    // the clock stops at whichever level it has and restarts on its own grid
    always begin
        #(CLOCK_PERIOD / 2.0);
        if (clock_on) clk = ~clk;
    end

    always @(posedge dut.gated_clk) if (counting_gated) gated_edges++;

    assign released = rst_n & en & bias_ok;

    always @(posedge clk) edge_count++;
    always @(posedge released) entry_edge = edge_count;
    always @(restart) entry_edge = edge_count;
    always @(posedge wide) wide_rise_edge = edge_count;
    always @(wide, ready, pull, diode) output_events++;
    always @(posedge restart) restart_edge = edge_count;
    always @(negedge wide) wide_fall_time = $realtime;
    always @(posedge ready) ready_rise_time = $realtime;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.2f ns: %s", $realtime, message);
    endtask

    // gear outputs between edges
    always @(negedge clk) begin
        if (monitor_on) begin
            if ((wide ^ ready ^ pull ^ diode) === 1'bx)
                fail($sformatf("unknown output (wide %b, ready %b, pull %b, diode %b)",
                               wide, ready, pull, diode));
            else if (wide && ready)
                fail("wide and ready both high");
            else if (!wide && !ready && edge_count - restart_edge >= RESTART_RISE_EDGES)
                fail("wide and ready both low outside a restart");
        end
    end

    // preset outputs at every change
    always @(wide, ready, pull, diode) begin
        #0.001;
        if (monitor_on) begin
            if ((wide ^ ready ^ pull ^ diode) === 1'bx)
                fail($sformatf("unknown output at a change (wide %b, ready %b, pull %b, diode %b)",
                               wide, ready, pull, diode));
            if (pull === 1'b1 && diode === 1'b1)
                fail("pull and diode both high");
            if ((pull === 1'b1 || diode === 1'b1) && wide !== 1'b1)
                fail($sformatf("pull %b, diode %b with wide %b", pull, diode, wide));
        end
    end

    // reset inputs and restart act without the clock
    always @(rst_n, en, bias_ok, restart, wide, ready, pull, diode) begin
        #0.01;
        if (monitor_on) begin
            if (ready === 1'b1 && (released !== 1'b1 || restart !== 1'b0))
                fail($sformatf("ready high with rst_n %b, en %b, bias_ok %b, restart %b",
                               rst_n, en, bias_ok, restart));
            if (released === 1'b0 && (wide !== 1'b1 || pull !== 1'b0 || diode !== 1'b0))
                fail($sformatf("wide %b, pull %b, diode %b with rst_n %b, en %b, bias_ok %b",
                               wide, pull, diode, rst_n, en, bias_ok));
        end
    end

    // preset runs on every edge
    // A diode phase must start on the edge after a whole pull phase, and
    // neither phase may outlast its count.
    always @(posedge clk) begin
        #0.05;
        if (monitor_on) begin
            if (pull === 1'b1) begin
                if (pull_run == 0) pull_start = edge_count;
                pull_run++;
                if (pull_run == PULL_CYCLES + 1) fail("pull high for more than PULL_CYCLES edges");
            end else if (pull_run > 0) begin
                last_pull_start = pull_start;
                last_pull_run   = pull_run;
                pull_run        = 0;
            end
            if (diode === 1'b1) begin
                if (diode_run == 0) begin
                    diode_start = edge_count;
                    if (last_pull_run != PULL_CYCLES || last_pull_start + PULL_CYCLES != edge_count)
                        fail($sformatf("diode rose after a pull phase of %0d edges ending on edge %0d",
                                       last_pull_run, last_pull_start + last_pull_run - 1));
                end
                diode_run++;
                if (diode_run == DIODE_CYCLES + 1) fail("diode high for more than DIODE_CYCLES edges");
            end else if (diode_run > 0) begin
                last_diode_start = diode_start;
                last_diode_run   = diode_run;
                diode_run        = 0;
            end
        end
    end

    // every rise of ready
    // Ready may rise only after a whole preset and at least WIDE_CYCLES + 1
    // edges from the last entry, whatever came before it.
    always @(posedge ready) begin
        #0.01;
        if (monitor_on) begin
            if (wide !== 1'b0)
                fail("ready rose with wide high");
            if (edge_count - entry_edge < WIDE_CYCLES + 1)
                fail($sformatf("ready rose %0d edges after the last release or restart",
                               edge_count - entry_edge));
            if (edge_count - wide_rise_edge < WIDE_CYCLES + 1)
                fail($sformatf("ready rose %0d edges after wide rose", edge_count - wide_rise_edge));
            if (last_pull_start <= entry_edge || last_diode_run != DIODE_CYCLES
                || last_diode_start != last_pull_start + PULL_CYCLES)
                fail($sformatf("ready rose without a whole preset since edge %0d (pull from %0d, diode %0d edges from %0d)",
                               entry_edge, last_pull_start, last_diode_run, last_diode_start));
        end
    end

    // preset recorder, sampled before the tasks look at the same edge
    always @(posedge clk) begin
        #0.05;
        if (recording && edge_count - record_start >= record_from) begin
            if (pull === 1'b1) begin
                if (pull_high == 0) pull_first = edge_count - record_start;
                pull_last = edge_count - record_start;
                pull_high++;
            end
            if (diode === 1'b1) begin
                if (diode_high == 0) diode_first = edge_count - record_start;
                diode_last = edge_count - record_start;
                diode_high++;
            end
        end
    end

    task automatic start_record(input int start_edge, input int from_edge);
        record_start = start_edge;
        record_from  = from_edge;
        pull_first   = -1;
        pull_last    = -1;
        pull_high    = 0;
        diode_first  = -1;
        diode_last   = -1;
        diode_high   = 0;
        recording    = 1'b1;
    endtask

    // Pull and diode must each be high on one unbroken run of edges, so the
    // first edge, the last edge and the count are all compared.
    task automatic check_preset(input string label, input int pull_edge);
        int diode_edge;
        recording  = 1'b0;
        diode_edge = pull_edge + PULL_CYCLES;
        if (pull_first != pull_edge || pull_last != diode_edge - 1 || pull_high != PULL_CYCLES)
            fail($sformatf("%s: pull high on %0d edges from %0d to %0d, expected %0d to %0d",
                           label, pull_high, pull_first, pull_last, pull_edge, diode_edge - 1));
        if (diode_first != diode_edge || diode_last != diode_edge + DIODE_CYCLES - 1
            || diode_high != DIODE_CYCLES)
            fail($sformatf("%s: diode high on %0d edges from %0d to %0d, expected %0d to %0d",
                           label, diode_high, diode_first, diode_last, diode_edge,
                           diode_edge + DIODE_CYCLES - 1));
    endtask

    function automatic real model_offset(input real elapsed);
        if (elapsed <= SLEW_TIME) return OFFSET_START;
        return OFFSET_START * $exp(-(elapsed - SLEW_TIME) / TAU_WIDE);
    endfunction

    task automatic clear_times();
        wide_fall_time  = -1.0;
        ready_rise_time = -1.0;
    endtask

    task automatic wait_wide_fall(input int start_edge, output int edges);
        bit fell;
        fell  = 1'b0;
        edges = 0;
        while (!fell && edges < EDGE_LIMIT) begin
            @(posedge clk);
            #0.1;
            edges = edge_count - start_edge;
            if (wide === 1'b0) fell = 1'b1;
            else if (ready !== 1'b0) fail("ready high in the wide gear");
        end
        if (!fell) edges = -1;
    endtask

    task automatic check_fall(input string label, input int edges, input int expected);
        if (edges < 0)
            fail($sformatf("%s: wide never fell", label));
        else if (edges != expected)
            fail($sformatf("%s: wide fell on edge %0d, expected %0d", label, edges, expected));
        if (ready !== 1'b1)
            fail($sformatf("%s: ready low after wide fell", label));
        else if (ready_rise_time != wide_fall_time)
            fail($sformatf("%s: ready rose at %0.2f ns, wide fell at %0.2f ns", label,
                           ready_rise_time, wide_fall_time));
    endtask

    task automatic check_settling(input string label, input real start_time);
        real wide_time;
        real ready_time;
        wide_time  = wide_fall_time - start_time;
        ready_time = ready_rise_time - start_time;
        if (wide_fall_time < 0.0 || ready_rise_time < 0.0) begin
            fail($sformatf("%s: no gear change to check against the settling model", label));
        end else begin
            if (model_offset(wide_time) > OFFSET_BAND)
                fail($sformatf("%s: wide fell after %0.1f ns with %0.2f mV modelled offset", label,
                               wide_time, 1.0e3 * model_offset(wide_time)));
            if (wide_time < SLEW_TIME + 6.0 * TAU_WIDE)
                fail($sformatf("%s: wide interval %0.1f ns is shorter than slew and six tau (%0.1f ns)",
                               label, wide_time, SLEW_TIME + 6.0 * TAU_WIDE));
            if (ready_time >= WAKE_LIMIT)
                fail($sformatf("%s: ready rose %0.1f ns after the start", label, ready_time));
        end
    endtask

    task automatic check_reset_state(input string label);
        if (wide !== 1'b1) fail($sformatf("%s: wide is %b in reset", label, wide));
        if (ready !== 1'b0) fail($sformatf("%s: ready is %b in reset", label, ready));
        if (pull !== 1'b0) fail($sformatf("%s: pull is %b in reset", label, pull));
        if (diode !== 1'b0) fail($sformatf("%s: diode is %b in reset", label, diode));
    endtask

    // one release of the reset, by en or by bias_ok
    task automatic wake_from_release(input bit by_bias, input real phase, input bit report);
        int    edges;
        int    start_edge;
        real   start_time;
        string label;
        label = by_bias ? "bias_ok" : "en";
        if (by_bias) bias_ok = 1'b0;
        else         en = 1'b0;
        #0.01;
        check_reset_state($sformatf("%s low", label));
        repeat (4) @(posedge clk);
        check_reset_state($sformatf("%s low", label));
        #(phase);
        clear_times();
        if (by_bias) bias_ok = 1'b1;
        else         en = 1'b1;
        start_time = $realtime;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        label = $sformatf("%s rise at phase %0.1f ns", label, phase);
        check_fall(label, edges, ENABLE_EDGES);
        check_preset(label, ENABLE_PULL_EDGE);
        check_settling(label, start_time);
        if (report)
            $display("%s: pull on edges %0d to %0d, diode %0d to %0d, wide fell on edge %0d, %0.1f ns later, modelled offset %0.3f mV",
                     label, pull_first, pull_last, diode_first, diode_last, edges,
                     wide_fall_time - start_time, 1.0e3 * model_offset(wide_fall_time - start_time));
    endtask

    // wide rises on exactly the edge that takes the synchronised request, never from the
    // capture flop or the first synchroniser stage
    task automatic check_wide_rise(input string label, input int start_edge);
        if (edge_count - start_edge < RESTART_RISE_EDGES && wide !== 1'b0)
            fail($sformatf("%s: wide high on edge %0d", label, edge_count - start_edge));
        while (edge_count - start_edge < RESTART_RISE_EDGES) begin
            @(posedge clk);
            #0.1;
            if (edge_count - start_edge < RESTART_RISE_EDGES && wide !== 1'b0)
                fail($sformatf("%s: wide rose on edge %0d, before edge %0d", label,
                               edge_count - start_edge, RESTART_RISE_EDGES));
        end
        if (wide !== 1'b1)
            fail($sformatf("%s: wide not raised on edge %0d", label, RESTART_RISE_EDGES));
    endtask

    task automatic restart_pulse(input real phase, input real width, input bit report);
        int    edges;
        int    start_edge;
        real   start_time;
        string label;
        label = $sformatf("%0.1f ns restart at phase %0.1f ns", width, phase);
        if (ready !== 1'b1) fail($sformatf("%s: not in the narrow gear before the pulse", label));
        @(posedge clk);
        #(phase);
        clear_times();
        restart = 1'b1;
        start_time = $realtime;
        start_edge = edge_count;
        start_record(start_edge, 1);
        #0.01;
        if (ready !== 1'b0) fail($sformatf("%s: ready did not fall at once", label));
        #(width - 0.01);
        restart = 1'b0;
        #0.01;
        if (ready !== 1'b0) fail($sformatf("%s: ready rose when the pulse ended", label));

        check_wide_rise(label, start_edge);

        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, RESTART_EDGES);
        check_preset(label, RESTART_PULL_EDGE);
        check_settling(label, start_time);
        if (report)
            $display("%s: pull on edges %0d to %0d, diode %0d to %0d, wide fell on edge %0d, %0.1f ns after the pulse",
                     label, pull_first, pull_last, diode_first, diode_last, edges,
                     wide_fall_time - start_time);
    endtask

    // restart while the preset of an en wake runs
    // Recording starts on the edge where the request is taken, because the
    // preset of the first wake still runs on the edges before it.
    task automatic restart_in_preset(input string phase_name, input int pulse_edge, input real width);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("%0.1f ns restart after edge %0d of the %s phase", width, pulse_edge,
                          phase_name);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #4.0;
        en = 1'b1;
        repeat (pulse_edge) @(posedge clk);
        #7.0;
        if (phase_name == "pull" && (pull !== 1'b1 || diode !== 1'b0))
            fail($sformatf("%s: not in the pull phase at the pulse", label));
        if (phase_name == "diode" && (pull !== 1'b0 || diode !== 1'b1))
            fail($sformatf("%s: not in the diode phase at the pulse", label));
        clear_times();
        restart = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, RESTART_RISE_EDGES);
        #(width);
        restart = 1'b0;
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, RESTART_EDGES);
        check_preset(label, RESTART_PULL_EDGE);
        $display("%s: pull on edges %0d to %0d, diode %0d to %0d, wide fell on edge %0d",
                 label, pull_first, pull_last, diode_first, diode_last, edges);
    endtask

    // bias_ok falls in the wide gear, then rises three edges later
    task automatic bias_drop(input string label, input int drop_edge, input bit with_restart);
        int  edges;
        int  start_edge;
        real start_time;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #4.0;
        en = 1'b1;
        repeat (drop_edge) @(posedge clk);
        #5.0;
        if (with_restart) begin
            restart = 1'b1;
            #3.0;
            restart = 1'b0;
            #5.0;
        end
        bias_ok = 1'b0;
        #0.01;
        check_reset_state(label);
        repeat (3) begin
            @(posedge clk);
            #0.1;
            check_reset_state(label);
        end
        #6.0;
        clear_times();
        bias_ok = 1'b1;
        start_time = $realtime;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall($sformatf("%s, bias_ok rise", label), edges, ENABLE_EDGES);
        check_preset($sformatf("%s, bias_ok rise", label), ENABLE_PULL_EDGE);
    endtask

    // rising clock edges from a bias_ok rise to the fall of wide
    function automatic int bias_release_edges(input int low_edges);
        if (low_edges >= HOLD_EDGES) return FIRST_EDGES;
        return ENABLE_EDGES;
    endfunction

    // bias_ok low for `low_edges` rising edges with rst_n and en high, with the clock running
    task automatic hold_bias(input string label, input int low_edges, output int start_edge);
        @(posedge clk);
        #5.0;
        bias_ok = 1'b0;
        #0.01;
        check_reset_state(label);
        gated_edges    = 0;
        counting_gated = 1'b1;
        repeat (low_edges) begin
            @(posedge clk);
            #0.1;
            check_reset_state(label);
        end
        counting_gated = 1'b0;
        if (gated_edges != low_edges)
            fail($sformatf("%s: %0d gated clock edges in %0d cycles", label, gated_edges, low_edges));
        #7.0;
        clear_times();
        bias_ok = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
    endtask

    task automatic supply_hold(input int low_edges);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("bias_ok low for %0d edges", low_edges);
        hold_bias(label, low_edges, start_edge);
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, bias_release_edges(low_edges));
        check_preset(label, ENABLE_PULL_EDGE);
        $display("%s: pull on edges %0d to %0d, diode %0d to %0d, wide fell on edge %0d", label,
                 pull_first, pull_last, diode_first, diode_last, edges);
    endtask

    // hold counter left high by a supply ramp
    // Nothing resets the counter at power-up with rst_n and en tied high, so it starts where the
    // ramp leaves it. The value is written once the synchronised bias_ok has stopped clearing it.
    task automatic supply_hold_from(input int count_start, input int low_edges);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("bias_ok low for %0d edges from a hold count of %0d", low_edges, count_start);
        fork
            hold_bias(label, low_edges, start_edge);
            begin
                repeat (3) @(posedge clk);
                #1.0;
                dut.hold_count = count_start;
            end
        join
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, count_start >= HOLD_EDGES ? FIRST_EDGES : bias_release_edges(low_edges));
        check_preset(label, ENABLE_PULL_EDGE);
        $display("%s: wide fell on edge %0d", label, edges);
    endtask

    // restart pulse inside the first window after a long hold
    // Recording starts on the edge where the request is taken, as in restart_in_preset.
    task automatic restart_in_first_window(input int pulse_edge);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("restart after edge %0d of the first window", pulse_edge);
        hold_bias(label, 2 * HOLD_EDGES, start_edge);
        repeat (pulse_edge) @(posedge clk);
        #7.0;
        if (wide !== 1'b1) fail($sformatf("%s: wide low at the pulse", label));
        clear_times();
        restart = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, RESTART_RISE_EDGES);
        #8.0;
        restart = 1'b0;
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, RESTART_EDGES);
        check_preset(label, RESTART_PULL_EDGE);
        $display("%s: pull on edges %0d to %0d, diode %0d to %0d, wide fell on edge %0d",
                 label, pull_first, pull_last, diode_first, diode_last, edges);
    endtask

    // short bias_ok drop inside the first window, which starts it again as a first window
    task automatic drop_in_first_window(input int drop_edge);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("bias_ok low for 3 edges after edge %0d of the first window", drop_edge);
        hold_bias(label, 2 * HOLD_EDGES, start_edge);
        repeat (drop_edge) @(posedge clk);
        #5.0;
        bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        #6.0;
        clear_times();
        bias_ok = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, FIRST_EDGES);
        check_preset(label, ENABLE_PULL_EDGE);
    endtask

    // en or rst_n dropped during a long hold or in the first window after it
    task automatic run_dropped(input int which, input bit in_window);
        int    edges;
        int    start_edge;
        string label;
        if (in_window) label = $sformatf("%s low in the first window", input_name(which));
        else           label = $sformatf("%s low in a long bias_ok hold", input_name(which));
        if (in_window) begin
            hold_bias(label, 2 * HOLD_EDGES, start_edge);
            repeat (30) @(posedge clk);
        end else begin
            @(posedge clk);
            #5.0;
            bias_ok = 1'b0;
            repeat (2 * HOLD_EDGES) @(posedge clk);
        end
        #3.0;
        drive_input(which, 1'b0);
        #0.01;
        check_reset_state(label);
        gated_edges    = 0;
        counting_gated = 1'b1;
        repeat (5) @(posedge clk);
        counting_gated = 1'b0;
        if (gated_edges != 0)
            fail($sformatf("%s: %0d gated clock edges in 5 cycles", label, gated_edges));
        #4.0;
        clear_times();
        drive_input(which, 1'b1);
        if (!in_window) begin
            repeat (3) @(posedge clk);
            #6.0;
            bias_ok = 1'b1;
        end
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, ENABLE_EDGES);
        check_preset(label, ENABLE_PULL_EDGE);
    endtask

    // rst_n rises with en high and bias_ok still low, as at power-up with both tied high
    // The bias_ok synchroniser is already low at the rise, so the hold counts two edges
    // more than after a drop of bias_ok.
    task automatic power_up(input int low_edges);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("rst_n rise with bias_ok low for %0d edges", low_edges);
        @(posedge clk);
        #5.0;
        rst_n   = 1'b0;
        bias_ok = 1'b0;
        #0.01;
        check_reset_state(label);
        gated_edges    = 0;
        counting_gated = 1'b1;
        repeat (5) @(posedge clk);
        counting_gated = 1'b0;
        if (gated_edges != 0)
            fail($sformatf("%s: %0d gated clock edges with rst_n low", label, gated_edges));
        #4.0;
        rst_n = 1'b1;
        repeat (low_edges) begin
            @(posedge clk);
            #0.1;
            check_reset_state(label);
        end
        #7.0;
        clear_times();
        bias_ok = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, bias_release_edges(low_edges + 2));
        check_preset(label, ENABLE_PULL_EDGE);
        $display("%s: wide fell on edge %0d", label, edges);
    endtask

    // the reset inputs by number: 0 en, 1 bias_ok, 2 rst_n
    function automatic string input_name(input int which);
        if (which == 0) return "en";
        if (which == 1) return "bias_ok";
        return "rst_n";
    endfunction

    task automatic drive_input(input int which, input logic value);
        if (which == 0)      en      = value;
        else if (which == 1) bias_ok = value;
        else                 rst_n   = value;
    endtask

    task automatic start_wake();
        en = 1'b0;
        repeat (3) @(posedge clk);
        #4.0;
        clear_times();
        en = 1'b1;
    endtask

    function automatic string level_name(input bit level);
        if (level) return "high";
        return "low";
    endfunction

    // stop the clock just after a rising edge, held high or after the next fall
    task automatic stop_clock(input bit level);
        if (!level) @(negedge clk);
        #1.0;
        clock_on = 1'b0;
    endtask

    task automatic check_hold(input string label, input real duration);
        int         events;
        logic [3:0] outputs;
        outputs = {wide, ready, pull, diode};
        events  = output_events;
        #(duration);
        if (output_events != events || {wide, ready, pull, diode} !== outputs)
            fail($sformatf("%s: wide, ready, pull, diode moved from %b to %b in %0d events with the clock stopped",
                           label, outputs, {wide, ready, pull, diode}, output_events - events));
    endtask

    task automatic check_phase(input string label, input string phase_name);
        logic [3:0] expected;
        if (phase_name == "pull")        expected = 4'b1010;
        else if (phase_name == "diode")  expected = 4'b1001;
        else if (phase_name == "narrow") expected = 4'b0100;
        else                             expected = 4'b1000;
        if ({wide, ready, pull, diode} !== expected)
            fail($sformatf("%s: not in the %s phase (wide %b, ready %b, pull %b, diode %b)", label,
                           phase_name, wide, ready, pull, diode));
    endtask

    function automatic string phase_after(input int edges);
        if (edges < ENABLE_PULL_EDGE) return "synchroniser";
        if (edges < ENABLE_PULL_EDGE + PULL_CYCLES) return "pull";
        if (edges < ENABLE_PULL_EDGE + PULL_CYCLES + DIODE_CYCLES) return "diode";
        if (edges < ENABLE_EDGES) return "wide";
        return "narrow";
    endfunction

    // clock stopped during a wake from en
    task automatic stop_in_wake(input int stop_edge, input bit level);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("clock held %s after edge %0d of a wake", level_name(level), stop_edge);
        start_wake();
        start_edge = edge_count;
        start_record(start_edge, 1);
        repeat (stop_edge) @(posedge clk);
        stop_clock(level);
        check_phase(label, phase_after(stop_edge));
        check_hold(label, STOP_TIME);
        clock_on = 1'b1;
        if (stop_edge < ENABLE_EDGES) begin
            wait_wide_fall(start_edge, edges);
            check_fall(label, edges, ENABLE_EDGES);
            check_preset(label, ENABLE_PULL_EDGE);
        end else begin
            recording = 1'b0;
            repeat (20) begin
                @(posedge clk);
                #0.1;
                check_phase(label, "narrow");
            end
        end
    endtask

    // reset input dropped and raised again while the clock is stopped
    task automatic reset_while_stopped(input int which, input int stop_edge, input bit level);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("%s cycled with the clock held %s after edge %0d of a wake",
                          input_name(which), level_name(level), stop_edge);
        start_wake();
        repeat (stop_edge) @(posedge clk);
        stop_clock(level);
        check_phase(label, phase_after(stop_edge));
        #5.0;
        drive_input(which, 1'b0);
        #0.01;
        check_reset_state(label);
        check_hold(label, 200.0);
        clear_times();
        drive_input(which, 1'b1);
        start_edge = edge_count;
        start_record(start_edge, 1);
        check_hold(label, 200.0);
        check_reset_state(label);
        clock_on = 1'b1;
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, ENABLE_EDGES);
        check_preset(label, ENABLE_PULL_EDGE);
    endtask

    // restart pulse while the clock is stopped in the narrow gear
    // Ready falls at once, but wide needs the clock, so both stay low until it returns.
    task automatic restart_while_stopped(input bit level, input real width);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("%0.1f ns restart with the clock held %s", width, level_name(level));
        check_phase(label, "narrow");
        @(posedge clk);
        stop_clock(level);
        #4.0;
        clear_times();
        restart = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
        #0.01;
        if (ready !== 1'b0) fail($sformatf("%s: ready did not fall at once", label));
        #(width - 0.01);
        restart = 1'b0;
        #0.01;
        if (wide !== 1'b0 || ready !== 1'b0 || pull !== 1'b0 || diode !== 1'b0)
            fail($sformatf("%s: wide %b, ready %b, pull %b, diode %b after the pulse", label, wide,
                           ready, pull, diode));
        check_hold(label, STOP_TIME);
        clock_on = 1'b1;
        check_wide_rise(label, start_edge);
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, RESTART_EDGES);
        check_preset(label, RESTART_PULL_EDGE);
    endtask

    // low pulses on a reset input, in ns from the rising edge after `gap_edge`
    localparam int GAPS = 7;

    function automatic real gap_fall(input int index);
        case (index)
            0: return 8.0;
            1: return 16.0;
            2: return 17.5;
            3: return 20.5;
            4: return 15.0;
            5: return 20.0;
            default: return 19.9;
        endcase
    endfunction

    function automatic real gap_rise(input int index);
        case (index)
            0: return 11.0;
            1: return 24.0;
            2: return 19.5;
            3: return 22.5;
            4: return 20.0;
            5: return 25.0;
            default: return 20.1;
        endcase
    endfunction

    // A gap that ends on a rising edge may be seen by that edge or the next one.
    task automatic release_gap(input int which, input int gap_edge, input int index);
        int    edges;
        int    base;
        int    start_edge;
        int    expected;
        bit    on_edge;
        real   fall_at;
        real   rise_at;
        string label;
        fall_at = gap_fall(index);
        rise_at = gap_rise(index);
        label = $sformatf("%s low from %0.1f to %0.1f ns after edge %0d of a wake", input_name(which),
                          fall_at, rise_at, gap_edge);
        start_wake();
        repeat (gap_edge) @(posedge clk);
        #0.5;
        base = edge_count;
        #(fall_at - 0.5);
        drive_input(which, 1'b0);
        #0.01;
        check_reset_state(label);
        #(rise_at - fall_at - 0.01);
        clear_times();
        drive_input(which, 1'b1);
        start_edge = base + int'($floor((rise_at - 0.001) / CLOCK_PERIOD));
        on_edge    = rise_at == CLOCK_PERIOD * $floor(rise_at / CLOCK_PERIOD);
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        expected = (on_edge && edges == ENABLE_EDGES + 1) ? ENABLE_EDGES + 1 : ENABLE_EDGES;
        check_fall(label, edges, expected);
        check_preset(label, expected - WIDE_CYCLES + 1);
    endtask

    // high pulse on a reset input held low, which must never release the reset
    task automatic release_pulse(input int which, input real rise_at, input real fall_at);
        string label;
        label = $sformatf("%s high from %0.1f to %0.1f ns after an edge", input_name(which), rise_at,
                          fall_at);
        @(posedge clk);
        #(rise_at);
        drive_input(which, 1'b1);
        #(fall_at - rise_at);
        drive_input(which, 1'b0);
        repeat (10) begin
            @(posedge clk);
            #0.1;
            check_reset_state(label);
        end
    endtask

    // a reset input toggling faster than the clock, starting in the narrow gear
    task automatic chatter(input int which, input int toggles, input bit end_high);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("%s toggled %0d times, left %s", input_name(which), toggles,
                          level_name(end_high));
        check_phase(label, "narrow");
        @(posedge clk);
        #2.5;
        clear_times();
        repeat (toggles) begin
            drive_input(which, 1'b0);
            #4.0;
            drive_input(which, 1'b1);
            start_edge = edge_count;
            #3.0;
        end
        if (end_high) begin
            start_record(start_edge, 1);
            wait_wide_fall(start_edge, edges);
            check_fall(label, edges, ENABLE_EDGES);
            check_preset(label, ENABLE_PULL_EDGE);
        end else begin
            drive_input(which, 1'b0);
            repeat (WIDE_CYCLES + 10) begin
                @(posedge clk);
                #0.1;
                check_reset_state(label);
            end
            #6.0;
            clear_times();
            drive_input(which, 1'b1);
            start_edge = edge_count;
            start_record(start_edge, 1);
            wait_wide_fall(start_edge, edges);
            check_fall($sformatf("%s, then a clean rise", label), edges,
                       which == 1 ? bias_release_edges(WIDE_CYCLES + 10) : ENABLE_EDGES);
            check_preset($sformatf("%s, then a clean rise", label), ENABLE_PULL_EDGE);
        end
    endtask

    // restart high when en or bias_ok rises, falling `fall_at` ns after the rise
    // A restart still high on the releasing edge is taken once it ends, and a window it
    // starts is a normal one. One that ends before that edge is cleared in reset and the
    // wake runs as from the input alone.
    task automatic restart_over_release(input int which, input int low_edges, input real fall_at);
        int    edges;
        int    start_edge;
        int    fall_edge;
        bit    taken;
        string label;
        label = $sformatf("restart high over the %s rise after %0d edges low, falling %0.1f ns later",
                          input_name(which), low_edges + 2, fall_at);
        drive_input(which, 1'b0);
        repeat (low_edges) @(posedge clk);
        #4.0;
        restart = 1'b1;
        repeat (2) @(posedge clk);
        #5.0;
        clear_times();
        drive_input(which, 1'b1);
        start_edge = edge_count;
        #(fall_at);
        restart = 1'b0;
        fall_edge = edge_count;
        taken = fall_edge - start_edge >= 2;
        if (taken) begin
            start_record(fall_edge, RESTART_RISE_EDGES);
            wait_wide_fall(fall_edge, edges);
            if (fall_edge - start_edge == 2) begin
                check_fall(label, edges, RESTART_EDGES);
                check_preset(label, RESTART_PULL_EDGE);
            end else if (fall_edge - start_edge >= 4) begin
                check_fall(label, edges, HELD_EDGES);
                check_preset(label, HELD_PULL_EDGE);
            end else begin
                if (edges < HELD_EDGES || edges > RESTART_EDGES)
                    fail($sformatf("%s: wide fell on edge %0d, expected %0d to %0d", label, edges,
                                   HELD_EDGES, RESTART_EDGES));
                check_preset(label, edges - WIDE_CYCLES + 1);
            end
        end else begin
            start_record(start_edge, 1);
            wait_wide_fall(start_edge, edges);
            check_fall(label, edges, which == 1 ? bias_release_edges(low_edges + 2) : ENABLE_EDGES);
            check_preset(label, ENABLE_PULL_EDGE);
        end
        if (taken) $display("%s: restart taken, wide fell on edge %0d after the restart fell", label, edges);
        else       $display("%s: restart ignored, wide fell on edge %0d after the rise", label, edges);
    endtask

    // restart fall times after the rise of en or bias_ok, in ns
    localparam int RELEASE_FALLS = 5;

    function automatic real release_fall(input int index);
        case (index)
            0: return 10.0;
            1: return 25.0;
            2: return 38.0;
            3: return 57.0;
            default: return 200.0;
        endcase
    endfunction

    // restart and en both moved while the clock is stopped, restart first
    task automatic restart_in_stopped_reset(input bit level);
        int    edges;
        int    start_edge;
        string label;
        label = $sformatf("restart with en low and the clock held %s", level_name(level));
        en = 1'b0;
        repeat (3) @(posedge clk);
        stop_clock(level);
        #3.0;
        restart = 1'b1;
        #8.0;
        restart = 1'b0;
        #0.01;
        check_reset_state(label);
        #40.0;
        clear_times();
        en = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
        check_hold(label, 200.0);
        clock_on = 1'b1;
        wait_wide_fall(start_edge, edges);
        check_fall(label, edges, ENABLE_EDGES);
        check_preset(label, ENABLE_PULL_EDGE);
    endtask

    // high pulses on a reset input held low, in ns from a rising edge
    localparam int PULSES = 6;

    function automatic real pulse_rise(input int index);
        case (index)
            0: return 8.0;
            1: return 16.0;
            2: return 19.5;
            3: return 15.0;
            4: return 20.0;
            default: return 10.5;
        endcase
    endfunction

    function automatic real pulse_fall(input int index);
        case (index)
            0: return 11.0;
            1: return 24.0;
            2: return 20.5;
            3: return 20.0;
            4: return 25.0;
            default: return 29.5;
        endcase
    endfunction

    initial begin
        int  edges;
        int  start_edge;
        real start_time;

        // reset asserted after time zero so that every flop sees the edge
        #1;
        rst_n   = 1'b0;
        en      = 1'b0;
        restart = 1'b0;
        bias_ok = 1'b0;
        monitor_on = 1'b1;
        #0.01;
        check_reset_state("rst_n low");

        // reset holds with en high
        repeat (3) @(posedge clk);
        #3.0;
        en = 1'b1;
        repeat (WIDE_CYCLES + 20) begin
            @(posedge clk);
            #0.1;
            check_reset_state("rst_n low, en high, bias_ok low");
        end
        #7.0;
        bias_ok = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #0.1;
            check_reset_state("rst_n low, en high, bias_ok high");
        end

        // release from rst_n
        #5.0;
        clear_times();
        rst_n = 1'b1;
        start_time = $realtime;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall("rst_n release", edges, ENABLE_EDGES);
        check_preset("rst_n release", ENABLE_PULL_EDGE);
        check_settling("rst_n release", start_time);

        // steady narrow gear
        repeat (50) begin
            @(posedge clk);
            #0.1;
            if (wide !== 1'b0 || ready !== 1'b1) fail("narrow gear not held");
            if (pull !== 1'b0 || diode !== 1'b0) fail("preset high in the narrow gear");
        end

        // wake from en at several phases
        for (int index = 0; index < PHASES; index++)
            wake_from_release(1'b0, phase_at(index), 1'b1);

        // bias_ok low holds the block in reset with rst_n and en high
        repeat (10) @(posedge clk);
        supply_hold(WIDE_CYCLES + 20);

        // wake from bias_ok at several phases
        for (int index = 0; index < PHASES; index++)
            wake_from_release(1'b1, phase_at(index), 1'b1);

        // bias_ok falls in the preset, later in the wide gear and before a restart is taken
        bias_drop("bias_ok fell in the pull phase", ENABLE_PULL_EDGE + 1, 1'b0);
        bias_drop("bias_ok fell in the diode phase", ENABLE_PULL_EDGE + PULL_CYCLES + 2, 1'b0);
        bias_drop("bias_ok fell in the wide gear", 40, 1'b0);
        bias_drop("bias_ok fell after a restart pulse", 40, 1'b1);

        // bias_ok holds either side of HOLD_EDGES, a short hold after a first window and a
        // brown-out in the narrow gear
        supply_hold(HOLD_EDGES - 1);
        supply_hold(HOLD_EDGES);
        supply_hold(4);
        supply_hold(4 * HOLD_EDGES);
        supply_hold_from((1 << $bits(dut.hold_count)) - 1, 4);

        // restart in and after a first window
        restart_in_first_window(ENABLE_PULL_EDGE + 1);
        restart_in_first_window(ENABLE_EDGES - RESTART_RISE_EDGES);
        restart_in_first_window(FIRST_EDGES - RESTART_RISE_EDGES);
        supply_hold(2 * HOLD_EDGES);
        restart_pulse(phase_at(2), 8.0, 1'b1);
        supply_hold(4);
        drop_in_first_window(40);

        // en and rst_n clear a long hold
        for (int which = 0; which < 3; which += 2) begin
            run_dropped(which, 1'b0);
            run_dropped(which, 1'b1);
        end

        // rst_n released into a bias_ok hold
        power_up(HOLD_EDGES - 3);
        power_up(HOLD_EDGES - 2);
        power_up(4 * HOLD_EDGES);

        // en falls in the wide gear
        en = 1'b0;
        repeat (2) @(posedge clk);
        #4.0;
        en = 1'b1;
        repeat (30) @(posedge clk);
        #2.0;
        en = 1'b0;
        #0.01;
        check_reset_state("en fell in the wide gear");
        wake_from_release(1'b0, 6.0, 1'b0);

        // rst_n falls in the narrow gear
        repeat (10) @(posedge clk);
        #12.0;
        rst_n = 1'b0;
        #0.01;
        check_reset_state("rst_n fell in the narrow gear");
        gated_edges = 0;
        counting_gated = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #0.1;
            check_reset_state("rst_n low");
        end
        counting_gated = 1'b0;
        if (gated_edges != 0)
            fail($sformatf("%0d gated clock edges in 5 cycles with rst_n low", gated_edges));
        #8.0;
        clear_times();
        rst_n = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall("second rst_n release", edges, ENABLE_EDGES);
        check_preset("second rst_n release", ENABLE_PULL_EDGE);

        // restart pulses of one period and shorter
        for (int width_index = 0; width_index < 3; width_index++)
            for (int index = 0; index < PHASES; index++) begin
                repeat (10) @(posedge clk);
                restart_pulse(phase_at(index), restart_width(width_index), 1'b1);
            end

        // restart during the preset of a wake
        for (int width_index = 0; width_index < 3; width_index++) begin
            restart_in_preset("pull", ENABLE_PULL_EDGE, restart_width(width_index));
            restart_in_preset("pull", ENABLE_PULL_EDGE + PULL_CYCLES - 1, restart_width(width_index));
            restart_in_preset("diode", ENABLE_PULL_EDGE + PULL_CYCLES, restart_width(width_index));
            restart_in_preset("diode", ENABLE_PULL_EDGE + PULL_CYCLES + DIODE_CYCLES - 1,
                              restart_width(width_index));
        end

        // restart during the wake
        en = 1'b0;
        repeat (3) @(posedge clk);
        #5.0;
        en = 1'b1;
        repeat (30) @(posedge clk);
        #11.0;
        clear_times();
        restart = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
        #8.0;
        restart = 1'b0;
        wait_wide_fall(start_edge, edges);
        check_fall("restart during the wake", edges, RESTART_EDGES);
        check_preset("restart during the wake", RESTART_PULL_EDGE);

        // two pulses three cycles apart
        repeat (10) @(posedge clk);
        #6.0;
        restart = 1'b1;
        #3.0;
        restart = 1'b0;
        repeat (3) @(posedge clk);
        #9.0;
        clear_times();
        restart = 1'b1;
        start_time = $realtime;
        start_edge = edge_count;
        start_record(start_edge, 1);
        #3.0;
        restart = 1'b0;
        wait_wide_fall(start_edge, edges);
        if (edges < HELD_EDGES || edges > RESTART_EDGES)
            fail($sformatf("second of two pulses: wide fell on edge %0d, expected %0d to %0d",
                           edges, HELD_EDGES, RESTART_EDGES));
        check_preset("second of two pulses", edges - WIDE_CYCLES + 1);
        check_settling("second of two pulses", start_time);

        // restart held for many cycles
        repeat (10) @(posedge clk);
        #7.0;
        restart = 1'b1;
        #0.01;
        if (ready !== 1'b0) fail("held restart: ready did not fall at once");
        repeat (40) begin
            @(posedge clk);
            #0.1;
            if (ready !== 1'b0) fail("held restart: ready high while restart is high");
            if (edge_count - restart_edge >= RESTART_RISE_EDGES && wide !== 1'b1)
                fail("held restart: wide low while restart is high");
            if (edge_count - restart_edge >= RESTART_RISE_EDGES && (pull !== 1'b0 || diode !== 1'b0))
                fail("held restart: preset high while the counter is held");
        end
        #9.0;
        clear_times();
        restart = 1'b0;
        start_time = $realtime;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall("held restart", edges, HELD_EDGES);
        check_preset("held restart", HELD_PULL_EDGE);
        check_settling("held restart", start_time);
        $display("held restart: pull on edges %0d to %0d, diode %0d to %0d after the fall, wide fell on edge %0d",
                 pull_first, pull_last, diode_first, diode_last, edges);

        // restart ignored with en low
        en = 1'b0;
        repeat (2) @(posedge clk);
        #5.0;
        restart = 1'b1;
        #8.0;
        restart = 1'b0;
        check_reset_state("restart with en low");

        // clock held off in power-down
        gated_edges = 0;
        counting_gated = 1'b1;
        repeat (20) @(posedge clk);
        counting_gated = 1'b0;
        if (gated_edges != 0)
            fail($sformatf("%0d gated clock edges in 20 cycles with en low", gated_edges));

        repeat (3) @(posedge clk);
        wake_from_release(1'b0, 15.0, 1'b0);

        // restart ignored with bias_ok low
        repeat (10) @(posedge clk);
        #3.0;
        bias_ok = 1'b0;
        repeat (2) @(posedge clk);
        #5.0;
        restart = 1'b1;
        #8.0;
        restart = 1'b0;
        check_reset_state("restart with bias_ok low");
        repeat (3) @(posedge clk);
        #4.0;
        clear_times();
        bias_ok = 1'b1;
        start_edge = edge_count;
        start_record(start_edge, 1);
        wait_wide_fall(start_edge, edges);
        check_fall("bias_ok rise after a restart in reset", edges, ENABLE_EDGES);
        check_preset("bias_ok rise after a restart in reset", ENABLE_PULL_EDGE);

        // clock stopped in each phase of a wake and in the narrow gear
        // The sequencer counts edges, so a stopped clock freezes it in its phase and
        // the count resumes where it stopped. A longer phase only gives the loop more
        // time, so nothing restarts. The reset inputs and restart act without the clock.
        for (int level = 0; level < 2; level++) begin
            stop_in_wake(1, level);
            stop_in_wake(ENABLE_PULL_EDGE + 1, level);
            stop_in_wake(ENABLE_PULL_EDGE + PULL_CYCLES + 2, level);
            stop_in_wake(40, level);
            stop_in_wake(ENABLE_EDGES + 10, level);
        end

        // reset inputs and restart with the clock stopped
        for (int level = 0; level < 2; level++) begin
            reset_while_stopped(0, ENABLE_EDGES + 10, level);
            reset_while_stopped(0, ENABLE_PULL_EDGE + 2, level);
            reset_while_stopped(1, ENABLE_EDGES + 10, level);
            reset_while_stopped(1, ENABLE_PULL_EDGE + PULL_CYCLES + 2, level);
            reset_while_stopped(2, 40, level);
            restart_while_stopped(level, 3.0);
            restart_while_stopped(level, 40.0);
            restart_in_stopped_reset(level);
        end

        // short low pulses on en, bias_ok and rst_n against a clock edge
        for (int which = 0; which < 3; which++)
            for (int index = 0; index < GAPS; index++) begin
                release_gap(which, 1, index);
                release_gap(which, ENABLE_PULL_EDGE, index);
                release_gap(which, ENABLE_PULL_EDGE + PULL_CYCLES + 1, index);
                release_gap(which, 40, index);
                release_gap(which, ENABLE_EDGES + 14, index);
            end

        // short high pulses on en and bias_ok held low
        // The last pulse spans a clock edge, so the bias_ok hold counts again from it and
        // the final rise opens a normal window.
        for (int which = 0; which < 2; which++) begin
            repeat (5) @(posedge clk);
            #3.0;
            drive_input(which, 1'b0);
            for (int index = 0; index < PULSES; index++)
                release_pulse(which, pulse_rise(index), pulse_fall(index));
            #6.0;
            clear_times();
            drive_input(which, 1'b1);
            start_edge = edge_count;
            start_record(start_edge, 1);
            wait_wide_fall(start_edge, edges);
            check_fall($sformatf("%s rise after short pulses", input_name(which)), edges, ENABLE_EDGES);
            check_preset($sformatf("%s rise after short pulses", input_name(which)), ENABLE_PULL_EDGE);
        end

        // en and bias_ok toggling faster than the clock
        for (int which = 0; which < 2; which++) begin
            chatter(which, 9, 1'b1);
            chatter(which, 9, 1'b0);
            chatter(which, 2, 1'b1);
        end

        // restart high while en or bias_ok rises
        for (int which = 0; which < 2; which++)
            for (int index = 0; index < RELEASE_FALLS; index++)
                restart_over_release(which, 3, release_fall(index));
        for (int index = 0; index < RELEASE_FALLS; index++)
            restart_over_release(1, 2 * HOLD_EDGES, release_fall(index));

        repeat (10) @(posedge clk);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #5ms;
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
