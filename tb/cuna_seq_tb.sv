// -----------------------------------------------------------------------------
// cuna_seq_tb.sv  Self-checking sequencer testbench with channel model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// -----------------------------------------------------------------------------
// Phase codes
// -----------------------------------------------------------------------------

package seq_phases;

    // 0 while rst_n is asserted and before the first clock edge after it
    localparam int STARTUP   = 1;
    localparam int RESET     = 2;
    localparam int SETTLE    = 3;
    localparam int INTEGRATE = 4;
    localparam int HOLD      = 5;
    localparam int READ_OUT  = 6;

    function automatic string phase_name(input int code);
        case (code)
            STARTUP:   return "startup";
            RESET:     return "reset";
            SETTLE:    return "settle";
            INTEGRATE: return "integrate";
            HOLD:      return "hold";
            READ_OUT:  return "read";
            default:   return "no phase";
        endcase
    endfunction

endpackage

// -----------------------------------------------------------------------------
// Reference schedule
// -----------------------------------------------------------------------------

module seq_reference #(
    parameter int READ       = 3,
    parameter int TINT_FLOOR = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] tint,
    output logic [4:0] levels,
    output logic [4:0] addr,
    output int         phase,
    output int         cycle,
    output int         length,
    output int         frame_tint,
    output int         frames
);

    import seq_phases::*;

    `include "frame_timing.svh"

    // levels bits, {fast, rst, shr, shs, sel}
    localparam logic [4:0] STARTUP_LEVELS   = 5'b11110;
    localparam logic [4:0] RESET_LEVELS     = 5'b01110;
    localparam logic [4:0] SETTLE_LEVELS    = 5'b00110;
    localparam logic [4:0] INTEGRATE_LEVELS = 5'b00010;
    localparam logic [4:0] HOLD_LEVELS      = 5'b00000;
    localparam logic [4:0] READ_LEVELS      = 5'b01001;

    typedef struct packed {
        logic [2:0] phase;
        logic [7:0] cycle;
        logic [7:0] length;
        logic [4:0] levels;
        logic [4:0] addr;
    } step_t;

    logic [$bits(step_t)-1:0] schedule[$];

    // now starts unknown, as the sequencer outputs do, so the two channel
    // models see the same first edge of shs and draw the same noise.
    step_t now;

    logic started = 1'b0;

    initial begin
        frame_tint = 0;
        frames     = 0;
    end

    task automatic add(input int phase_code, input int cycles, input logic [4:0] phase_levels);
        step_t step;
        for (int k = 0; k < cycles; k++) begin
            step        = '0;
            step.phase  = 3'(phase_code);
            step.cycle  = 8'(k);
            step.length = 8'(cycles);
            step.levels = phase_levels;
            step.addr   = (phase_code == READ_OUT) ? 5'(k) : 5'd0;
            schedule.push_back(step);
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            schedule.delete();
            started = 1'b0;
            now     = '0;
        end else begin
            if (schedule.size() == 0) begin
                if (!started) begin
                    add(STARTUP, STARTUP_CYCLES, STARTUP_LEVELS);
                    started = 1'b1;
                end else begin
                    frame_tint = (tint < TINT_FLOOR) ? TINT_FLOOR : tint;
                    frames     = frames + 1;
                    add(RESET,     RESET_CYCLES,  RESET_LEVELS);
                    add(SETTLE,    SETTLE_CYCLES, SETTLE_LEVELS);
                    add(INTEGRATE, frame_tint,    INTEGRATE_LEVELS);
                    add(HOLD,      HOLD_CYCLES,   HOLD_LEVELS);
                    add(READ_OUT,  READ,          READ_LEVELS);
                end
            end
            now = schedule.pop_front();
        end
    end

    assign levels = now.levels;
    assign addr   = now.addr;
    assign phase  = now.phase;
    assign cycle  = now.cycle;
    assign length = now.length;

endmodule

// -----------------------------------------------------------------------------
// Output checker
// -----------------------------------------------------------------------------

module seq_checker #(
    parameter string LABEL = "channel"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] levels,
    input  logic [4:0] addr,
    input  logic [4:0] expected_levels,
    input  logic [4:0] expected_addr,
    input  int         phase,
    input  int         cycle,
    input  int         length,
    input  int         frame_tint,
    input  int         frames,
    output int         failures,
    output int         checks
);

    import seq_phases::*;

    initial begin
        failures = 0;
        checks   = 0;
    end

    function automatic string level_name(input int bit_index);
        case (bit_index)
            4:       return "fast";
            3:       return "rst";
            2:       return "shr";
            1:       return "shs";
            default: return "sel";
        endcase
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        if (phase == 0)
            $display("FAIL %.1f ns %s: %s (rst_n asserted or no clock edge yet)",
                     $realtime, LABEL, what);
        else
            $display("FAIL %.1f ns %s: %s (frame %0d at tint %0d, %s cycle %0d of %0d)",
                     $realtime, LABEL, what, frames, frame_tint, phase_name(phase),
                     cycle + 1, length);
    endtask

    task automatic compare;
        checks = checks + 1;
        for (int k = 4; k >= 0; k--)
            if (levels[k] !== expected_levels[k])
                fail($sformatf("%s is %b, expected %b", level_name(k), levels[k],
                               expected_levels[k]));
        if (addr !== expected_addr)
            fail($sformatf("addr is %0d, expected %0d", addr, expected_addr));
    endtask

    // Cycle by cycle, half a period after the edge
    always @(negedge clk) compare();

    // Asynchronous reset
    always @(negedge rst_n) #1 compare();

    // Outputs change only on a clock edge or at the assertion of rst_n
    realtime last_edge = 0;

    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_edge = $realtime;

    always @(levels or addr)
        if ($realtime > 0 && $realtime != last_edge)
            fail($sformatf("outputs changed to %b, addr %0d, away from a clock edge",
                           levels, addr));

endmodule

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------

module cuna_seq_tb;

    import seq_phases::*;

    `include "frame_timing.svh"

    localparam int  COLUMN_READ   = 32;
    localparam int  TINT_FLOOR    = 4;
    localparam int  SEED          = 11;
    localparam int  CYCLE_LIMIT   = 6000;
    localparam real Q_E           = 1.602176634e-19;
    localparam real COL_TOLERANCE = 1.0e-6;     // V, model agreement
    localparam real RATIO_ERROR   = 0.1;        // 2I against I response

    // ---------------------------------------------------------------------------
    // Clock, reset and stimulus
    // ---------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] tint  = 8'd20;
    real        iph   = 0.0;

    always #(TCLK_NS/2) clk = ~clk;

    // ---------------------------------------------------------------------------
    // One channel with its model
    // ---------------------------------------------------------------------------

    logic       rst, shr, shs, sel, fast;
    logic [4:0] addr;

    cuna_seq #(.READ_CYCLES(READ_CYCLES)) channel_seq (
        .clk   (clk),
        .rst_n (rst_n),
        .tint  (tint),
        .rst   (rst),
        .shr   (shr),
        .shs   (shs),
        .sel   (sel),
        .fast  (fast),
        .addr  (addr)
    );

    logic [4:0] channel_levels;
    logic [4:0] channel_addr;
    int         channel_phase, channel_cycle, channel_length;
    int         channel_tint, channel_frames;

    seq_reference #(.READ(READ_CYCLES), .TINT_FLOOR(TINT_FLOOR)) channel_reference (
        .clk        (clk),
        .rst_n      (rst_n),
        .tint       (tint),
        .levels     (channel_levels),
        .addr       (channel_addr),
        .phase      (channel_phase),
        .cycle      (channel_cycle),
        .length     (channel_length),
        .frame_tint (channel_tint),
        .frames     (channel_frames)
    );

    int channel_failures, channel_checks;

    seq_checker #(.LABEL("channel")) channel_check (
        .clk             (clk),
        .rst_n           (rst_n),
        .levels          ({fast, rst, shr, shs, sel}),
        .addr            (addr),
        .expected_levels (channel_levels),
        .expected_addr   (channel_addr),
        .phase           (channel_phase),
        .cycle           (channel_cycle),
        .length          (channel_length),
        .frame_tint      (channel_tint),
        .frames          (channel_frames),
        .failures        (channel_failures),
        .checks          (channel_checks)
    );

    real col_dut, col_reference;

    cuna_channel #(.SEED(SEED)) dut_model (
        .iph (iph),
        .rst (rst),
        .shr (shr),
        .shs (shs),
        .sel (sel),
        .col (col_dut)
    );

    cuna_channel #(.SEED(SEED)) reference_model (
        .iph (iph),
        .rst (channel_levels[3]),
        .shr (channel_levels[2]),
        .shs (channel_levels[1]),
        .sel (channel_levels[0]),
        .col (col_reference)
    );

    // ---------------------------------------------------------------------------
    // Column sequencer, 32-step read
    // ---------------------------------------------------------------------------

    logic       column_rst, column_shr, column_shs, column_sel, column_fast;
    logic [4:0] column_addr;

    cuna_seq #(.READ_CYCLES(COLUMN_READ)) column_seq (
        .clk   (clk),
        .rst_n (rst_n),
        .tint  (tint),
        .rst   (column_rst),
        .shr   (column_shr),
        .shs   (column_shs),
        .sel   (column_sel),
        .fast  (column_fast),
        .addr  (column_addr)
    );

    logic [4:0] column_levels;
    logic [4:0] column_expected_addr;
    int         column_phase, column_cycle, column_length;
    int         column_tint, column_frames;

    seq_reference #(.READ(COLUMN_READ), .TINT_FLOOR(TINT_FLOOR)) column_reference (
        .clk        (clk),
        .rst_n      (rst_n),
        .tint       (tint),
        .levels     (column_levels),
        .addr       (column_expected_addr),
        .phase      (column_phase),
        .cycle      (column_cycle),
        .length     (column_length),
        .frame_tint (column_tint),
        .frames     (column_frames)
    );

    int column_failures, column_checks;

    seq_checker #(.LABEL("column")) column_check (
        .clk             (clk),
        .rst_n           (rst_n),
        .levels          ({column_fast, column_rst, column_shr, column_shs, column_sel}),
        .addr            (column_addr),
        .expected_levels (column_levels),
        .expected_addr   (column_expected_addr),
        .phase           (column_phase),
        .cycle           (column_cycle),
        .length          (column_length),
        .frame_tint      (column_tint),
        .frames          (column_frames),
        .failures        (column_failures),
        .checks          (column_checks)
    );

    // ---------------------------------------------------------------------------
    // Bench checks
    // ---------------------------------------------------------------------------

    int bench_failures = 0;
    int model_checks   = 0;
    int column_reads   = 0;

    task automatic fail(input string what);
        bench_failures = bench_failures + 1;
        $display("FAIL %.1f ns bench: %s", $realtime, what);
    endtask

    function automatic int floored(input int value);
        return (value < TINT_FLOOR) ? TINT_FLOOR : value;
    endfunction

    // Model agreement in every Read cycle
    always @(negedge clk)
        if (channel_levels[0] === 1'b1) begin
            model_checks = model_checks + 1;
            if (!(col_dut - col_reference <= COL_TOLERANCE
                  && col_reference - col_dut <= COL_TOLERANCE))
                fail($sformatf({"model column level %.6f V, %.6f V from the reference ",
                                "schedule (frame %0d, read cycle %0d)"},
                               col_dut, col_reference, channel_frames, channel_cycle + 1));
        end

    // Complete 32-step reads
    always @(negedge clk)
        if (column_phase == READ_OUT && column_cycle == COLUMN_READ - 1)
            column_reads = column_reads + 1;

    // ---------------------------------------------------------------------------
    // Frame steps
    // ---------------------------------------------------------------------------

    // Steps are taken at falling clock edges, half a period away from the
    // edges at which the sequencer samples tint and rst_n. Only
    // clocked_change_case changes tint on a rising edge.
    task automatic wait_step(input int phase_code, input int cycle_index);
        while (!(channel_phase === phase_code && channel_cycle === cycle_index))
            @(negedge clk);
    endtask

    // Photocurrent for a quarter of full scale over the frame's integration
    function automatic real unit_current(input int frame_cycles);
        return QFS_E*Q_E/(4.0*frame_cycles*TCLK_NS*1.0e-9);
    endfunction

    task automatic frame(input real level, input int change_phase, input int change_cycle,
                         input int new_tint, output real read);
        wait_step(RESET, 0);
        iph = level*unit_current(channel_tint);
        if (change_phase > 0) begin
            wait_step(change_phase, change_cycle);
            tint = 8'(new_tint);
        end
        wait_step(READ_OUT, READ_CYCLES - 1);
        read = col_dut;
    endtask

    task automatic plain_frame(input real level, output real read);
        frame(level, 0, 0, 0, read);
    endtask

    // Frame just read ran at the floored tint
    task automatic check_tint(input int value);
        if (channel_tint != floored(value))
            fail($sformatf("frame ran at tint %0d, the bench meant %0d", channel_tint,
                           floored(value)));
    endtask

    // Dark, I and 2I frames at one tint, set during the Read before them
    task automatic tint_case(input int value);
        real dark, one, two, ratio;

        tint = 8'(value);
        plain_frame(0.0, dark);
        check_tint(value);
        plain_frame(1.0, one);
        plain_frame(2.0, two);

        if (!(dark > one && one > two))
            fail($sformatf({"tint %0d: column levels %.4f, %.4f and %.4f V at 0, I and 2I ",
                            "do not fall with photocurrent"}, value, dark, one, two));
        else begin
            ratio = (dark - two)/(dark - one);
            if (ratio < 2.0 - RATIO_ERROR || ratio > 2.0 + RATIO_ERROR)
                fail($sformatf("tint %0d: 2I gives %.3f times the response to I", value, ratio));
        end
    endtask

    // tint changed at a step of a frame under way, with the frame after it
    task automatic change_case(input int old_tint, input int new_tint, input int change_phase,
                               input int change_cycle);
        real read;

        tint = 8'(old_tint);
        frame(1.0, change_phase, change_cycle, new_tint, read);
        check_tint(old_tint);
        plain_frame(1.0, read);
        check_tint(new_tint);
    endtask

    // tint changed on the edge that starts Reset, as a clk-domain flip-flop
    // would change it
    task automatic clocked_change_case(input int old_tint, input int new_tint);
        real read;

        tint = 8'(old_tint);
        wait_step(READ_OUT, READ_CYCLES - 1);

        // The nonblocking assignment lands after the sequencer's flip-flops
        // have sampled this edge, so the frame starting on it keeps old_tint.
        @(posedge clk);
        tint <= 8'(new_tint);

        plain_frame(1.0, read);
        check_tint(old_tint);
        plain_frame(1.0, read);
        check_tint(new_tint);
    endtask

    // rst_n asserted three quarters of the way through a step
    task automatic reset_at(input int phase_code, input int cycle_index);
        wait_step(phase_code, cycle_index);
        #(TCLK_NS/4) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    initial begin : cases
        real read;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Frames at each tint, then tint below the floor
        tint_case(4);
        tint_case(5);
        tint_case(20);
        tint_case(255);
        tint_case(0);
        tint_case(1);
        tint_case(3);

        // tint changed in each phase of a frame before its Read
        change_case(20, 9, SETTLE, 1);
        change_case(9, 30, INTEGRATE, 2);
        change_case(30, 6, HOLD, 0);
        change_case(6, 2, RESET, 1);

        // tint changed by a clk-domain source on the capturing edge
        clocked_change_case(17, 3);

        // rst_n asserted in Integrate, Read and Startup
        tint = 8'd12;
        reset_at(INTEGRATE, 5);
        plain_frame(1.0, read);
        reset_at(READ_OUT, 1);
        reset_at(STARTUP, 7);
        plain_frame(0.0, read);
        plain_frame(2.0, read);

        // Step off the falling edge, so the checks made on it come first
        #(TCLK_NS/4);
        if (column_reads == 0)
            fail("the column sequencer completed no 32-step read");

        $display("cuna_seq_tb: %0d channel and %0d column frames, %0d cycle checks, %0d reads",
                 channel_frames, column_frames, channel_checks + column_checks, model_checks);
        $display("failures = %0d", channel_failures + column_failures + bench_failures);
        $finish(0);
    end

    // Limit by clock cycles
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        fail($sformatf("the cases did not end within %0d clock cycles", CYCLE_LIMIT));
        $display("failures = %0d", channel_failures + column_failures + bench_failures);
        $finish(0);
    end

endmodule
