// -----------------------------------------------------------------------------
// cuna_seq_reset_tb.sv  Sequencer outputs known after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module cuna_seq_reset_tb;

    `include "frame_timing.svh"

    localparam int COLUMN_READ = 32;
    localparam int TINT        = 20;
    localparam int FRAMES      = 3;

    localparam int FRAME_CYCLES = RESET_CYCLES + SETTLE_CYCLES + TINT + HOLD_CYCLES + READ_CYCLES;
    localparam int RUN_CYCLES   = STARTUP_CYCLES
                                  + FRAMES*(FRAME_CYCLES - READ_CYCLES + COLUMN_READ);

    // Cycle of a frame, counted from 0 at its first Reset cycle
    localparam int MID_INTEGRATE = RESET_CYCLES + SETTLE_CYCLES + TINT/2;
    localparam int SECOND_READ   = RESET_CYCLES + SETTLE_CYCLES + TINT + HOLD_CYCLES + 1;

    // ---------------------------------------------------------------------------
    // Clocks and resets
    // ---------------------------------------------------------------------------

    // quiet_enable changes only while clk is low, so quiet_clk has no runt
    // pulses.
    logic clk          = 1'b0;
    logic quiet_enable = 1'b0;
    wire  quiet_clk    = clk & quiet_enable;

    always #(TCLK_NS/2) clk = ~clk;

    logic       quiet_rst_n;
    logic       clocked_rst_n;
    logic [7:0] tint = 8'(TINT);

    // ---------------------------------------------------------------------------
    // Sequencers
    // ---------------------------------------------------------------------------

    // quiet has no clock through its power-up reset. clocked and column share
    // a running clock and their reset.
    wire [9:0] quiet_outputs, clocked_outputs, column_outputs;

    cuna_seq #(.READ_CYCLES(READ_CYCLES)) quiet (
        .clk   (quiet_clk),
        .rst_n (quiet_rst_n),
        .tint  (tint),
        .rst   (quiet_outputs[9]),
        .shr   (quiet_outputs[8]),
        .shs   (quiet_outputs[7]),
        .sel   (quiet_outputs[6]),
        .fast  (quiet_outputs[5]),
        .addr  (quiet_outputs[4:0])
    );

    cuna_seq #(.READ_CYCLES(READ_CYCLES)) clocked (
        .clk   (clk),
        .rst_n (clocked_rst_n),
        .tint  (tint),
        .rst   (clocked_outputs[9]),
        .shr   (clocked_outputs[8]),
        .shs   (clocked_outputs[7]),
        .sel   (clocked_outputs[6]),
        .fast  (clocked_outputs[5]),
        .addr  (clocked_outputs[4:0])
    );

    cuna_seq #(.READ_CYCLES(COLUMN_READ)) column (
        .clk   (clk),
        .rst_n (clocked_rst_n),
        .tint  (tint),
        .rst   (column_outputs[9]),
        .shr   (column_outputs[8]),
        .shs   (column_outputs[7]),
        .sel   (column_outputs[6]),
        .fast  (column_outputs[5]),
        .addr  (column_outputs[4:0])
    );

    // ---------------------------------------------------------------------------
    // Unknown output bits
    // ---------------------------------------------------------------------------

    int unknown = 0;
    int checks  = 0;
    bit armed   = 1'b0;

    function automatic string bit_name(input int index);
        case (index)
            9:       return "rst";
            8:       return "shr";
            7:       return "shs";
            6:       return "sel";
            5:       return "fast";
            default: return $sformatf("addr[%0d]", index);
        endcase
    endfunction

    task automatic check(input string label, input logic [9:0] outputs);
        checks = checks + 1;
        for (int k = 9; k >= 0; k--)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknown = unknown + 1;
                $display("UNKNOWN %.1f ns %s: %s is %b", $realtime, label, bit_name(k),
                         outputs[k]);
            end
    endtask

    task automatic check_all;
        check("quiet", quiet_outputs);
        check("clocked", clocked_outputs);
        check("column", column_outputs);
    endtask

    always @(negedge clk)
        if (armed)
            check_all();

    // ---------------------------------------------------------------------------
    // Frame position
    // ---------------------------------------------------------------------------

    // Clock edges since each reset was released, to place the mid-frame
    // resets from the frame timing rather than from the outputs under test.
    int quiet_edges   = 0;
    int clocked_edges = 0;

    always @(posedge quiet_clk or negedge quiet_rst_n)
        quiet_edges = (quiet_rst_n === 1'b1) ? quiet_edges + 1 : 0;

    always @(posedge clk or negedge clocked_rst_n)
        clocked_edges = (clocked_rst_n === 1'b1) ? clocked_edges + 1 : 0;

    function automatic int frame_cycle(input int edges);
        return (edges - STARTUP_CYCLES - 1) % FRAME_CYCLES;
    endfunction

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    initial begin : cases
        // Power-up, both resets unknown
        quiet_rst_n   = 1'bx;
        clocked_rst_n = 1'bx;
        repeat (2) @(negedge clk);

        // Reset from power-up, asserted with no clock on quiet, and with the
        // clock running on clocked and column
        #(TCLK_NS/4);
        quiet_rst_n   = 1'b0;
        clocked_rst_n = 1'b0;
        armed         = 1'b1;
        #1 check_all();
        repeat (3) @(negedge clk);
        clocked_rst_n = 1'b1;

        // quiet gets its clock while still in reset
        quiet_enable = 1'b1;
        repeat (2) @(negedge clk);
        quiet_rst_n = 1'b1;
        repeat (RUN_CYCLES) @(negedge clk);

        // Mid-frame reset of quiet with its clock stopped, released before
        // the clock returns
        while (frame_cycle(quiet_edges) != MID_INTEGRATE)
            @(negedge clk);
        quiet_enable = 1'b0;
        #(TCLK_NS/4) quiet_rst_n = 1'b0;
        #1 check_all();
        repeat (2) @(negedge clk);
        #(TCLK_NS/4) quiet_rst_n = 1'b1;
        #1 check_all();
        @(negedge clk);
        quiet_enable = 1'b1;

        // Mid-frame reset of clocked and column with the clock running
        while (frame_cycle(clocked_edges) != SECOND_READ)
            @(negedge clk);
        #(TCLK_NS/4) clocked_rst_n = 1'b0;
        #1 check_all();
        repeat (2) @(negedge clk);
        clocked_rst_n = 1'b1;
        repeat (RUN_CYCLES) @(negedge clk);

        // Step off the falling edge, so the checks made on it come first
        #(TCLK_NS/4);
        $display("cuna_seq_reset_tb: %0d checks of three sequencers", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
