// ----------------------------------------------------------------------------
// core_load_reset_tb.sv
// Unknown outputs of core_load during and after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module core_load_reset_tb;

    localparam realtime PERIOD = 1000.0;
    localparam realtime HALF   = PERIOD / 2;
    localparam realtime STEP   = 10.0;
    localparam int      SHOWN  = 10;

    // Every register and POR_N start unknown. POR_N is asserted at 300 ns,
    // before the second rising CLK edge, so that a register without a reset
    // still holds x when ACT is first sampled.
    localparam realtime ASSERT_AT = 300.0;

    logic CLK = 1'b0;
    logic POR_N;
    wire  ACT;

    int samples         = 0;
    int running_samples = 0;
    int unknown_outputs = 0;

    core_load dut (
        .CLK   (CLK),
        .POR_N (POR_N),
        .ACT   (ACT),
        .VPWR  (1'b1),
        .VGND  (1'b0)
    );

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------

    always #(HALF) CLK = ~CLK;

    initial begin
        #(ASSERT_AT) POR_N = 1'b0;

        // release in a low phase, then run
        #(4.5 * PERIOD) POR_N = 1'b1;
        #(15.0 * PERIOD);

        // assertion in a high phase, release in a high phase
        #(0.9 * PERIOD) POR_N = 1'b0;
        #(3.1 * PERIOD) POR_N = 1'b1;
        #(8.0 * PERIOD);

        // glitch of 2 ns
        #(0.35 * PERIOD) POR_N = 1'b0;
        #2.0 POR_N = 1'b1;
        #(10.0 * PERIOD);

        $display("core_load_reset_tb samples %0d", samples);
        $display("core_load_reset_tb running_samples %0d", running_samples);
        $display("core_load_reset_tb unknown_outputs %0d", unknown_outputs);
        $display("core_load_reset_tb end");
        $finish;
    end

    // ------------------------------------------------------------------------
    // Samples of ACT
    // ------------------------------------------------------------------------

    // ACT is defined from the assertion on, since CLK is low there. Samples
    // fall 5 ns off the 10 ns grid, never on a clock edge.
    initial begin
        #(ASSERT_AT + STEP / 2);
        forever begin
            samples = samples + 1;
            if (ACT === 1'b1) running_samples = running_samples + 1;
            if ($isunknown(ACT)) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= SHOWN)
                    $display("core_load_reset_tb unknown ACT (%b) at %0.1f ns", ACT, $realtime);
            end
            #(STEP);
        end
    end

endmodule
