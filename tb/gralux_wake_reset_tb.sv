`timescale 1ns / 1ps

module gralux_wake_reset_tb;

    localparam real CLOCK_PERIOD = 20.0;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic restart;
    logic bias_ok;
    logic wide;
    logic ready;
    logic pull;
    logic diode;

    bit sampling = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    gralux_wake dut (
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

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    task automatic check_known(input string where, input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.2f ns (%s): %s is %b", $realtime, where, name, value);
        end
    endtask

    task automatic sample(input string where);
        samples++;
        check_known(where, "wide", wide);
        check_known(where, "ready", ready);
        check_known(where, "pull", pull);
        check_known(where, "diode", diode);
    endtask

    // both clock phases, after the flops have settled
    always @(posedge clk) if (sampling) #0.1 sample("rising edge");
    always @(negedge clk) if (sampling) sample("falling edge");

    task automatic pulse_restart(input real width);
        restart = 1'b1;
        #(width) restart = 1'b0;
        #0.01 sample("after restart");
    endtask

    initial begin
        // inputs stay unknown until reset is asserted after time zero
        #1;
        rst_n = 1'b0;
        #0.01;
        sampling = 1'b1;
        sample("reset asserted");
        en      = 1'b0;
        restart = 1'b0;
        bias_ok = 1'b0;
        #0.01 sample("inputs driven");

        // quiet reset and release
        // No restart comes before the first release, because a pulse in reset
        // would set a flop that lacks a reset and hide it from this test.
        repeat (5) @(posedge clk);
        #4.0 en = 1'b1;
        repeat (10) @(posedge clk);
        #8.0 bias_ok = 1'b1;
        repeat (10) @(posedge clk);
        #6.0 rst_n = 1'b1;
        repeat (100) @(posedge clk);
        #9.0 pulse_restart(8.0);
        repeat (90) @(posedge clk);

        // en cycled
        #3.0 en = 1'b0;
        #0.01 sample("en fell");
        repeat (4) @(posedge clk);
        #12.0 en = 1'b1;
        repeat (40) @(posedge clk);
        #15.0 pulse_restart(20.0);
        repeat (80) @(posedge clk);

        // reset again with a restart inside it
        #5.0 rst_n = 1'b0;
        #0.01 sample("rst_n fell");
        repeat (3) @(posedge clk);
        #7.0 pulse_restart(3.0);
        repeat (10) @(posedge clk);
        #5.0 rst_n = 1'b1;
        repeat (100) @(posedge clk);

        // bias lost in the preset and in the wide gear, with a restart while it is low
        #4.0 pulse_restart(8.0);
        repeat (6) @(posedge clk);
        #11.0 bias_ok = 1'b0;
        #0.01 sample("bias_ok fell");
        repeat (3) @(posedge clk);
        #2.0 pulse_restart(3.0);
        repeat (5) @(posedge clk);
        #13.0 bias_ok = 1'b1;
        repeat (30) @(posedge clk);
        #17.0 bias_ok = 1'b0;
        #0.01 sample("bias_ok fell");
        repeat (4) @(posedge clk);
        #9.0 bias_ok = 1'b1;
        repeat (100) @(posedge clk);

        // bias lost long enough for a first window, with a restart inside it
        #6.0 bias_ok = 1'b0;
        #0.01 sample("bias_ok fell");
        repeat (50) @(posedge clk);
        #7.0 bias_ok = 1'b1;
        repeat (100) @(posedge clk);
        #3.0 pulse_restart(8.0);
        repeat (100) @(posedge clk);

        sampling = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
