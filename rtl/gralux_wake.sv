`timescale 1ns / 1ps

module gralux_wake #(
    parameter int WIDE_CYCLES  = 64,
    parameter int FIRST_CYCLES = 512,
    parameter int HOLD_EDGES   = 24,
    parameter int PULL_CYCLES  = 5,
    parameter int DIODE_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic restart,
    input  logic bias_ok,
    output logic wide,
    output logic ready,
    output logic pull,
    output logic diode
);

    localparam int COUNT_BITS = $clog2(FIRST_CYCLES + 1);
    localparam int HOLD_BITS  = $clog2(HOLD_EDGES + 1);

    logic                  run_async_n;
    logic                  reset_async_n;
    logic                  gated_clk;
    logic [1:0]            enable_sync;
    logic                  reset_sync_n;
    logic [1:0]            bias_sync;
    logic [HOLD_BITS-1:0]  hold_count;
    logic                  hold_done;
    logic                  long_window;
    logic                  ready_clear;
    logic                  restart_held;
    logic [1:0]            restart_sync;
    logic                  request;
    logic [COUNT_BITS-1:0] count;
    logic                  count_done;
    logic                  pull_phase;
    logic                  diode_phase;

    // The preset must end before the gear change, or diode would outlast wide.
    if (PULL_CYCLES < 1 || DIODE_CYCLES < 1 || PULL_CYCLES + DIODE_CYCLES >= WIDE_CYCLES
        || FIRST_CYCLES < WIDE_CYCLES || FIRST_CYCLES > 1024 || HOLD_EDGES < 1)
        $error("gralux_wake: PULL_CYCLES + DIODE_CYCLES must be below WIDE_CYCLES, FIRST_CYCLES from WIDE_CYCLES to 1024, HOLD_EDGES at least 1");

    // reset and enable synchroniser
    // Dropping en or bias_ok resets the block at once, and the last of rst_n, en
    // and bias_ok to rise releases the reset through the same two flops, so no
    // wide window starts before the bias runs.
    assign run_async_n   = rst_n & en;
    assign reset_async_n = run_async_n & bias_ok;

    // clock gate
    // The clock stops with rst_n or en low, because its tree alone draws about 35 uA at
    // 50 MHz, more than the power-down budget. It keeps running while bias_ok alone holds
    // the reset, so that the length of the hold can be counted. The flow takes the kit's
    // integrated clock gate, so that the clock tree is built after it.
`ifdef SYNTHESIS
    OPENROAD_CLKGATE clock_gate (.CK(clk), .E(run_async_n), .GCK(gated_clk));
`else
    logic clock_enable;

    always_latch begin
        if (!clk) clock_enable <= run_async_n;
    end

    assign gated_clk = clk & clock_enable;
`endif

    always_ff @(posedge gated_clk or negedge reset_async_n) begin
        if (!reset_async_n) enable_sync <= 2'b00;
        else                enable_sync <= {enable_sync[0], 1'b1};
    end

    assign reset_sync_n = enable_sync[1];

    // supply hold length
    // A bias_ok hold of HOLD_EDGES edges or more is a power-up or a brown-out, not an en
    // wake, and the supply may still be ramping when it ends. The flag it sets survives
    // the release and lengthens the next window to FIRST_CYCLES. It is cleared when that
    // window ends, when a restart is taken, and with rst_n or en low.
    always_ff @(posedge gated_clk or negedge run_async_n) begin
        if (!run_async_n) bias_sync <= 2'b00;
        else              bias_sync <= {bias_sync[0], bias_ok};
    end

    // at or above, because with rst_n and en tied high the count starts where the supply ramp
    // left it, and an equal compare would wrap from there through zero
    assign hold_done = (hold_count >= HOLD_BITS'(HOLD_EDGES));

    always_ff @(posedge gated_clk or negedge run_async_n) begin
        if (!run_async_n) hold_count <= '0;
        else              hold_count <= bias_sync[1] ? '0 : hold_count + HOLD_BITS'(!hold_done);
    end

    always_ff @(posedge gated_clk or negedge run_async_n) begin
        if (!run_async_n) long_window <= 1'b0;
        else              long_window <= hold_done | (long_window & ~request & ~(wide & count_done));
    end

    // restart capture
    // A pulse shorter than a clock period sets this flop asynchronously. It is
    // cleared by the clock once the counter has taken the synchronised request,
    // and by every edge while reset_sync_n is low. The clock has no edge with rst_n
    // or en low, so a pulse there stays captured until the first edge after they
    // rise, which still falls inside the release. A restart therefore counts only
    // if it is still high on the edge that releases the reset.
    always_ff @(posedge gated_clk or posedge restart) begin
        if (restart) restart_held <= 1'b1;
        else         restart_held <= restart_held & ~request & reset_sync_n;
    end

    // restart synchroniser
    always_ff @(posedge gated_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) restart_sync <= 2'b00;
        else               restart_sync <= {restart_sync[0], restart_held};
    end

    assign request = restart_sync[1];

    // gear counter
    // Next-state terms are written as logic rather than nested ifs, so that an
    // unknown request reaches the outputs in simulation instead of being dropped.
    assign count_done = long_window ? (count == COUNT_BITS'(FIRST_CYCLES - 1))
                                    : (count == COUNT_BITS'(WIDE_CYCLES - 1));

    always_ff @(posedge gated_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            count <= '0;
            wide  <= 1'b1;
        end else begin
            count <= request ? '0 : (wide ? count + 1'b1 : count);
            wide  <= request | (wide & ~count_done);
        end
    end

    // preset phases
    // Each phase is decoded from the count before the edge, so pull rises one
    // edge after the counter starts from zero. Both stay low while a restart
    // request holds the counter at zero. A request cuts a preset short, but the
    // preset that follows it is always whole.
    assign pull_phase  = wide & ~request & (count < COUNT_BITS'(PULL_CYCLES));
    assign diode_phase = wide & ~request & (count >= COUNT_BITS'(PULL_CYCLES))
                         & (count < COUNT_BITS'(PULL_CYCLES + DIODE_CYCLES));

    always_ff @(posedge gated_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            pull  <= 1'b0;
            diode <= 1'b0;
        end else begin
            pull  <= pull_phase;
            diode <= diode_phase;
        end
    end

    // ready
    // Ready comes from its own flop rather than from wide and restart_held,
    // because those two flops change in opposite directions on the edge that
    // takes a restart request, and their gate would glitch high there. Restart
    // and the reset clear it at once, and it rises on the edge where wide falls.
    assign ready_clear = restart | ~reset_sync_n;

    always_ff @(posedge gated_clk or posedge ready_clear) begin
        if (ready_clear) ready <= 1'b0;
        else             ready <= ~request & ~restart_held & ~(wide & ~count_done);
    end

endmodule
