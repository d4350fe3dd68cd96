// ----------------------------------------------------------------------------
// core_load_model.sv
// Reference model of ACT for the core_load testbenches
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ACT is low while POR_N is low and through the first two rising CLK edges
// after POR_N rises. From the third rising edge on, ACT is high whenever CLK
// is high. An assertion while CLK is high lets that high phase of ACT finish,
// because the clock gate latches its enable while CLK is low, and ACT stays
// low from then on until the next release.
module core_load_model (
    input  logic CLK,
    input  logic POR_N,
    output logic ACT
);

    int   edges_since_release = 0;
    logic running             = 1'b0;

    always @(negedge POR_N) edges_since_release = 0;

    always @(posedge CLK) begin
        running = POR_N && edges_since_release >= 2;
        if (POR_N && edges_since_release < 2)
            edges_since_release = edges_since_release + 1;
    end

    assign ACT = CLK && running;

endmodule
