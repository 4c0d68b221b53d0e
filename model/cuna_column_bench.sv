// -----------------------------------------------------------------------------
// cuna_column_bench.sv  Model of the 1x32 column at listed patterns
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module cuna_column_bench;

    localparam int CHANNELS = 32;

    // ---------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------

    // +params=FILE    model parameters from the model bench
    // +pattern=FILE   photocurrents in A, one a line, 32 lines a frame
    // +tint=N, +tclk_ns, +first_edge_ns, +seed=N, +noiseless as for frames
    string params_file;
    string pattern_file;
    int    tint_cycles;
    real   tclk_ns;
    real   first_edge_ns;
    int    seed;

    // Photocurrents, frame after frame, 32 a frame
    real pattern[$];
    int  frames;

    initial begin : settings
        int  fd;
        int  count;
        real value;

        if (!$value$plusargs("params=%s", params_file)) params_file = "";
        if (!$value$plusargs("pattern=%s", pattern_file)) begin
            $display("cuna_column_bench: +pattern= is required");
            $fatal(1);
        end
        if (!$value$plusargs("tint=%d", tint_cycles)) tint_cycles = 20;
        if (!$value$plusargs("tclk_ns=%f", tclk_ns)) tclk_ns = 1000.0;
        if (!$value$plusargs("first_edge_ns=%f", first_edge_ns)) first_edge_ns = 8500.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        fd = $fopen(pattern_file, "r");
        if (fd == 0) begin
            $display("cuna_column_bench: cannot open %s", pattern_file);
            $fatal(1);
        end
        count = $fscanf(fd, "%f\n", value);
        while (count == 1) begin
            pattern.push_back(value);
            count = $fscanf(fd, "%f\n", value);
        end
        frames = pattern.size() / CHANNELS;
        if (!$feof(fd) || frames == 0 || pattern.size() % CHANNELS != 0) begin
            $display("cuna_column_bench: %s is unreadable or not whole frames", pattern_file);
            $fatal(1);
        end
        $fclose(fd);
    end

    // ---------------------------------------------------------------------------
    // Sequencer and channels
    // ---------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] tint;
    logic       rst, shr, shs, sel, fast;
    logic [4:0] addr;
    real        iph [CHANNELS];
    real        col [CHANNELS];

    assign tint = 8'(tint_cycles);

    cuna_seq #(.READ_CYCLES(CHANNELS)) sequencer (
        .clk, .rst_n, .tint, .rst, .shr, .shs, .sel, .fast, .addr
    );

    for (genvar channel = 0; channel < CHANNELS; channel++) begin : lane
        logic selected;
        assign selected = sel && addr == 5'(channel);
        cuna_channel #(.SEED(1 + channel)) model (
            .iph(iph[channel]), .rst, .shr, .shs, .sel(selected), .col(col[channel])
        );
        initial begin
            iph[channel] = 0.0;
            #0;
            if (params_file != "") model.load_file(params_file);
            model.seed_noise(seed + channel);
            if ($test$plusargs("noiseless")) model.noise_e = 0.0;
        end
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

    // The output multiplexer passes the addressed channel, whose buffer alone
    // is selected. Each slot is read half a cycle before addr steps on. The
    // photocurrents step as shr rises, at the start of Reset, because rst
    // rises at the start of Read.
    initial begin : run_frames
        rst_n = 1'b0;
        #(first_edge_ns - tclk_ns/2.0);
        rst_n = 1'b1;
        for (int frame = 0; frame < frames; frame++) begin
            @(posedge shr);
            for (int channel = 0; channel < CHANNELS; channel++)
                iph[channel] = pattern[frame*CHANNELS + channel];
            @(posedge sel);
            for (int slot = 0; slot < CHANNELS; slot++) begin
                #(tclk_ns/2.0);
                $display("frame %0d slot %0d addr %0d out %.9f", frame, slot, addr, col[addr]);
                #(tclk_ns/2.0);
            end
        end
        $finish;
    end

endmodule
