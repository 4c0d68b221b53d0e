// -----------------------------------------------------------------------------
// cuna_seq.sv  CUNA frame sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module cuna_seq #(
    parameter int READ_CYCLES    = 3,
    parameter int STARTUP_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] tint,
    output logic       rst,
    output logic       shr,
    output logic       shs,
    output logic       sel,
    output logic       fast,
    output logic [4:0] addr
);

    localparam int RESET_CYCLES   = 4;
    localparam int SETTLE_CYCLES  = 3;
    localparam int HOLD_CYCLES    = 1;
    localparam int TINT_MIN       = 4;

    // The phase counter is 8 bits wide
    if (STARTUP_CYCLES < 1 || STARTUP_CYCLES > 255 || READ_CYCLES < 1 || READ_CYCLES > 255) begin : length_check
        $error("cuna_seq: STARTUP_CYCLES and READ_CYCLES must lie in 1 to 255");
    end

    typedef enum logic [2:0] {
        STARTUP,
        RESET,
        SETTLE,
        INTEGRATE,
        HOLD,
        READ
    } phase_t;

    phase_t     phase, phase_next;
    logic [7:0] count, count_next;
    logic [7:0] tint_frame, tint_next;
    logic [7:0] tint_floor;

    assign tint_floor = (tint < 8'(TINT_MIN)) ? 8'(TINT_MIN) : tint;

    // ---------------------------------------------------------------------------
    // Phase counter
    // ---------------------------------------------------------------------------

    // count holds the cycles left in the phase after the current one. It
    // starts at STARTUP_CYCLES, not one less, because the reset state itself
    // is not a clocked cycle of fast.
    always_comb begin
        phase_next = phase;
        count_next = count - 8'd1;
        tint_next  = tint_frame;

        if (count == 8'd0) begin
            case (phase)
                STARTUP, READ: begin
                    phase_next = RESET;
                    count_next = 8'(RESET_CYCLES - 1);
                    tint_next  = tint_floor;
                end
                RESET: begin
                    phase_next = SETTLE;
                    count_next = 8'(SETTLE_CYCLES - 1);
                end
                SETTLE: begin
                    phase_next = INTEGRATE;
                    count_next = tint_frame - 8'd1;
                end
                INTEGRATE: begin
                    phase_next = HOLD;
                    count_next = 8'(HOLD_CYCLES - 1);
                end
                HOLD: begin
                    phase_next = READ;
                    count_next = 8'(READ_CYCLES - 1);
                end
                default: begin
                    phase_next = RESET;
                    count_next = 8'(RESET_CYCLES - 1);
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= STARTUP;
            count      <= 8'(STARTUP_CYCLES);
            tint_frame <= 8'(TINT_MIN);
        end else begin
            phase      <= phase_next;
            count      <= count_next;
            tint_frame <= tint_next;
        end
    end

    // ---------------------------------------------------------------------------
    // Registered outputs
    // ---------------------------------------------------------------------------

    // The outputs are decoded from phase_next, so they change on the same edge
    // as the phase and never pass through a gate after the flip-flop.
    // rst is asserted through Read as well. The CSC output then sits at its
    // reset level while the CDS input switch is open, instead of climbing
    // toward vdd with the photocurrent, where the switch's low-threshold PMOS
    // half leaks onto the held C1 plate. Hold stays clear of it, so rst never
    // changes on the edge at which shs falls.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst  <= 1'b0;
            shr  <= 1'b0;
            shs  <= 1'b0;
            sel  <= 1'b0;
            fast <= 1'b0;
            addr <= 5'd0;
        end else begin
            rst  <= phase_next == STARTUP || phase_next == RESET || phase_next == READ;
            shr  <= phase_next == STARTUP || phase_next == RESET || phase_next == SETTLE;
            shs  <= phase_next == STARTUP || phase_next == RESET || phase_next == SETTLE
                    || phase_next == INTEGRATE;
            sel  <= phase_next == READ;
            fast <= phase_next == STARTUP;
            addr <= (phase_next == READ) ? 5'(8'(READ_CYCLES - 1) - count_next) : 5'd0;
        end
    end

endmodule
