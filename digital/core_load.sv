// ----------------------------------------------------------------------------
// core_load.sv
// Switching load standing for the tag's digital core
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module core_load (
    input  logic CLK,
    input  logic POR_N,
    output logic ACT,
    input  wire  VPWR,
    input  wire  VGND
);

    localparam int CHAINS = 4;
    localparam int DEPTH  = 8;

    // reset synchroniser
    logic [1:0] sync;

    always_ff @(posedge CLK or negedge POR_N) begin
        if (!POR_N) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // clock gate
    logic gated_clock;

    (* keep *)
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (sync[1]),
        .GCLK (gated_clock)
    );

    // inverter chains
    // Kit inverters are instantiated and kept, so that synthesis cannot fold
    // an even chain into a wire.
    logic [DEPTH:0] chain [CHAINS];

    for (genvar c = 0; c < CHAINS; c++) begin : g_chain
        assign chain[c][0] = gated_clock;
        for (genvar s = 0; s < DEPTH; s++) begin : g_stage
            (* keep *)
            sky130_fd_sc_hd__inv_1 inverter (
                .A (chain[c][s]),
                .Y (chain[c][s+1])
            );
        end
    end

    assign ACT = chain[CHAINS-1][DEPTH];

endmodule
