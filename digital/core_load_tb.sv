// ----------------------------------------------------------------------------
// core_load_tb.sv
// Self-checking testbench of core_load against its model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module core_load_tb;

    localparam realtime PERIOD   = 1000.0;
    localparam realtime HALF     = PERIOD / 2;
    localparam int      EPISODES = 400;
    localparam int      SHOWN    = 10;

    // ACT is compared 25 ns and 250 ns after every CLK edge, well clear of
    // the clock gate and inverter chain delay at any corner.
    localparam realtime SAMPLE_EARLY = 25.0;
    localparam realtime SAMPLE_LATE  = 250.0;

    localparam bit RISE = 1'b0;
    localparam bit FALL = 1'b1;

    logic CLK   = 1'b0;
    logic POR_N = 1'b1;
    wire  ACT;
    wire  expected;

    integer seed            = 7;
    int     samples         = 0;
    int     running_samples = 0;
    int     mismatches      = 0;
    bit     checking        = 1'b0;

    // ------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------

    core_load dut (
        .CLK   (CLK),
        .POR_N (POR_N),
        .ACT   (ACT),
        .VPWR  (1'b1),
        .VGND  (1'b0)
    );

    core_load_model model (
        .CLK   (CLK),
        .POR_N (POR_N),
        .ACT   (expected)
    );

    // ------------------------------------------------------------------------
    // Clock, 1 MHz
    // ------------------------------------------------------------------------

    always #(HALF) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // time of the rising edge that lies cycles after the next one, then moved
    // to the falling edge and by offset
    function automatic realtime edge_time(input int cycles, input bit phase,
                                          input realtime offset);
        realtime next_rise;
        next_rise = ($floor(($realtime - HALF) / PERIOD) + 1.0) * PERIOD + HALF;
        return next_rise + cycles * PERIOD + (phase == FALL ? HALF : 0.0) + offset;
    endfunction

    task automatic drive(input logic level, input int cycles, input bit phase,
                         input realtime offset);
        realtime at;
        at = edge_time(cycles, phase, offset);
        if (at <= $realtime) at = at + PERIOD;
        #(at - $realtime);
        POR_N    = level;
        checking = 1'b1;
    endtask

    task automatic glitch(input logic level, input int cycles, input bit phase,
                          input realtime offset, input realtime width);
        drive(level, cycles, phase, offset);
        #(width);
        POR_N = ~level;
    endtask

    // random placement, half of it within 1 ns of a clock edge
    task automatic drive_random(input logic level, input int cycles);
        int      kind;
        realtime offset;
        kind = $unsigned($random(seed)) % 10;
        case (kind)
            0: drive(level, cycles, RISE, -1.0);
            1: drive(level, cycles, RISE,  1.0);
            2: drive(level, cycles, RISE, -0.1);
            3: drive(level, cycles, RISE,  0.1);
            4: drive(level, cycles, FALL, -1.0);
            5: drive(level, cycles, FALL,  0.1);
            default: begin
                offset = ($unsigned($random(seed)) % 990) + 5.5;
                drive(level, cycles, RISE, offset);
            end
        endcase
    endtask

    task automatic episode_random();
        int cycles_low;
        int cycles_high;
        cycles_low  = $unsigned($random(seed)) % 4;
        cycles_high = $unsigned($random(seed)) % 12;
        if ($unsigned($random(seed)) % 6 == 0)
            glitch(1'b0, cycles_high, RISE, ($unsigned($random(seed)) % 990) + 5.5,
                   0.2 + ($unsigned($random(seed)) % 200) / 10.0);
        else begin
            drive_random(1'b0, cycles_low);
            drive_random(1'b1, cycles_high);
        end
    endtask

    initial begin
        // reset from the first cycle, released in a low phase
        drive(1'b0, 0, RISE, -300.0);
        drive(1'b1, 3,  FALL, 150.0);

        // assertion in a high phase, with ACT running
        drive(1'b0, 6,  RISE, 100.0);

        // release and assertion close to rising edges
        drive(1'b1, 2,  RISE, -1.0);
        drive(1'b0, 4,  RISE, -1.0);
        drive(1'b1, 1,  RISE,  1.0);
        drive(1'b0, 4,  RISE,  1.0);
        drive(1'b1, 1,  RISE, -0.1);
        drive(1'b0, 4,  RISE,  0.1);

        // release and assertion close to falling edges
        drive(1'b1, 1,  FALL, -0.1);
        drive(1'b0, 4,  FALL, -0.1);
        drive(1'b1, 1,  FALL,  0.1);
        drive(1'b0, 4,  FALL,  0.1);

        // releases too short for ACT to start
        drive(1'b1, 1,  RISE, 300.0);
        drive(1'b0, 1,  RISE, 300.0);
        drive(1'b1, 1,  RISE, -1.0);
        drive(1'b0, 1,  RISE, 200.0);
        drive(1'b1, 1,  RISE, 700.0);

        // short glitches on POR_N while ACT runs, then while it is held
        glitch(1'b0, 5, RISE, 700.0, 5.0);
        glitch(1'b0, 5, RISE, 200.0, 2.0);
        glitch(1'b0, 5, FALL, -1.0, 0.5);
        drive(1'b0, 5,  RISE, 600.0);
        glitch(1'b1, 1, RISE, 700.0, 3.0);
        glitch(1'b1, 1, RISE, -0.1, 0.2);
        drive(1'b1, 1,  RISE, 400.0);

        // random sequence from a fixed seed
        repeat (EPISODES) episode_random();
        drive(1'b1, 0, RISE, 400.0);

        #(10 * PERIOD);
        $display("core_load_tb samples %0d", samples);
        $display("core_load_tb running_samples %0d", running_samples);
        $display("core_load_tb mismatches %0d", mismatches);
        $display("core_load_tb end");
        $finish;
    end

    // ------------------------------------------------------------------------
    // Check against the model
    // ------------------------------------------------------------------------

    task automatic compare();
        if (!checking) return;
        samples = samples + 1;
        if (expected === 1'b1) running_samples = running_samples + 1;
        if (ACT !== expected) begin
            mismatches = mismatches + 1;
            if (mismatches <= SHOWN)
                $display("core_load_tb mismatch at %0.1f ns: ACT %b, model %b, POR_N %b",
                         $realtime, ACT, expected, POR_N);
        end
    endtask

    always @(CLK) begin
        #(SAMPLE_EARLY) compare();
        #(SAMPLE_LATE - SAMPLE_EARLY) compare();
    end

endmodule
