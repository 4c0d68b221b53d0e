// -----------------------------------------------------------------------------
// cuna_frames_bench.sv  Model frames at listed photocurrents
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module cuna_frames_bench;

    // ---------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------

    // +params=FILE    model parameters from the model bench
    // +currents=FILE  one photocurrent a line, in A, one frame each
    // +tint=N         integration time in cycles
    // +tclk_ns, +first_edge_ns  clock period and first rising edge
    // +seed=N         read noise seed
    // +noiseless      read noise off, to compare with transistor runs
    string params_file;
    string currents_file;
    int    tint_cycles;
    real   tclk_ns;
    real   first_edge_ns;
    int    seed;

    real currents[$];

    initial begin : settings
        int  fd;
        int  count;
        real value;

        if (!$value$plusargs("params=%s", params_file)) params_file = "";
        if (!$value$plusargs("currents=%s", currents_file)) begin
            $display("cuna_frames_bench: +currents= is required");
            $fatal(1);
        end
        if (!$value$plusargs("tint=%d", tint_cycles)) tint_cycles = 20;
        if (!$value$plusargs("tclk_ns=%f", tclk_ns)) tclk_ns = 1000.0;
        if (!$value$plusargs("first_edge_ns=%f", first_edge_ns)) first_edge_ns = 8500.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        fd = $fopen(currents_file, "r");
        if (fd == 0) begin
            $display("cuna_frames_bench: cannot open %s", currents_file);
            $fatal(1);
        end
        count = $fscanf(fd, "%f\n", value);
        while (count == 1) begin
            currents.push_back(value);
            count = $fscanf(fd, "%f\n", value);
        end
        if (!$feof(fd) || currents.size() == 0) begin
            $display("cuna_frames_bench: unreadable or empty %s", currents_file);
            $fatal(1);
        end
        $fclose(fd);
    end

    // ---------------------------------------------------------------------------
    // Sequencer and channel model
    // ---------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n;
    logic [7:0] tint;
    logic       rst, shr, shs, sel, fast;
    logic [4:0] addr;
    real        iph = 0.0;
    real        col;

    assign tint = 8'(tint_cycles);

    cuna_seq sequencer (
        .clk, .rst_n, .tint, .rst, .shr, .shs, .sel, .fast, .addr
    );

    cuna_channel #(.SEED(1)) channel (
        .iph, .rst, .shr, .shs, .sel, .col
    );

    // Parameters and seed are set at time zero, before any frame
    initial begin
        #0;
        if (params_file != "") channel.load_file(params_file);
        channel.seed_noise(seed);
        if ($test$plusargs("noiseless")) channel.noise_e = 0.0;
    end

    initial begin : clock
        #(first_edge_ns - tclk_ns/2.0);
        forever begin
            clk = 1'b0;
            #(tclk_ns/2.0);
            clk = 1'b1;
            #(tclk_ns/2.0);
        end
    end

    // ---------------------------------------------------------------------------
    // Frames
    // ---------------------------------------------------------------------------

    // The photocurrent steps as shr rises, at the start of each Reset, and
    // the column is read just before the end of each Read. rst is no mark of
    // Reset, because it rises at the start of Read.
    initial begin : frames
        rst_n = 1'b0;
        #(first_edge_ns - tclk_ns/2.0);
        rst_n = 1'b1;
        for (int frame = 0; frame < currents.size(); frame++) begin
            @(posedge shr);
            iph = currents[frame];
            @(negedge sel);
            $display("frame %0d col %.9f", frame, col);
        end
        $finish;
    end

endmodule
