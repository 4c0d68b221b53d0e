// -----------------------------------------------------------------------------
// cuna_channel.sv  Real-number model of one CUNA channel
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module cuna_channel #(
    parameter string PARAMS = "",
    parameter int    SEED   = 1
) (
    input  real  iph,
    input  logic rst,
    input  logic shr,
    input  logic shs,
    input  logic sel,
    output real  col
);

    localparam real Q_E = 1.602176634e-19;

    // ---------------------------------------------------------------------------
    // Parameters, typical corner
    // ---------------------------------------------------------------------------

    // Each may be replaced from a parameter file, one "name value" pair a
    // line, as written by the model bench from the block simulations.
    real cnode_f    = 0.62e-12;   // integration node capacitance
    real ileak_a    = 1.0e-13;    // detector leakage at the reset level
    real csc_gain   = 54.0;       // CSC slope at the reset level, V/V
    real csc_p2     = 0.0;        // CSC curvature, 1/V
    real csc_p3     = 0.0;        // 1/V^2
    real csc_range  = 0.030;      // node swing over which the CSC fit holds
    real cds_gain   = 2.0;        // CDS stage gain magnitude, inverting
    real cds_dark   = 1.20;       // CDS output with no signal
    real buf_dark   = 1.00;       // column level with no signal
    real buf_p1     = 0.87;       // buffer slope at the dark level
    real buf_p2     = 0.0;
    real buf_p3     = 0.0;
    real buf_low    = 0.30;       // lowest column level of the fit
    real noise_e    = 54.0;       // read noise, input-referred, rms

    // ---------------------------------------------------------------------------
    // Parameter file
    // ---------------------------------------------------------------------------

    task automatic load_file(input string path);
        int    fd;
        int    count;
        string name;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("cuna_channel: cannot open %s", path);
            $fatal(1);
        end
        count = $fscanf(fd, "%s %f\n", name, value);
        while (count == 2) begin
            if (name == "cnode_f")   cnode_f   = value;
            else if (name == "ileak_a")   ileak_a   = value;
            else if (name == "csc_gain")  csc_gain  = value;
            else if (name == "csc_p2")    csc_p2    = value;
            else if (name == "csc_p3")    csc_p3    = value;
            else if (name == "csc_range") csc_range = value;
            else if (name == "cds_gain")  cds_gain  = value;
            else if (name == "cds_dark")  cds_dark  = value;
            else if (name == "buf_dark")  buf_dark  = value;
            else if (name == "buf_p1")    buf_p1    = value;
            else if (name == "buf_p2")    buf_p2    = value;
            else if (name == "buf_p3")    buf_p3    = value;
            else if (name == "buf_low")   buf_low   = value;
            else if (name == "noise_e")   noise_e   = value;
            else begin
                $display("cuna_channel: unknown parameter %s in %s", name, path);
                $fatal(1);
            end
            count = $fscanf(fd, "%s %f\n", name, value);
        end
        if (!$feof(fd)) begin
            $display("cuna_channel: unreadable line in %s", path);
            $fatal(1);
        end
        $fclose(fd);
    endtask

    initial if (PARAMS != "") load_file(PARAMS);

    // ---------------------------------------------------------------------------
    // Transfers
    // ---------------------------------------------------------------------------

    // CSC output step for a node drop x below the reset level. Past the
    // fitted range the curve is continued along its end slope.
    function automatic real csc_step(input real x);
        real xc;
        real slope;
        xc = (x > csc_range) ? csc_range : x;
        slope = csc_gain + 2.0*csc_p2*xc + 3.0*csc_p3*xc*xc;
        return csc_gain*xc + csc_p2*xc*xc + csc_p3*xc*xc*xc + slope*(x - xc);
    endfunction

    // Column level for a CDS output, down to the end of the fitted range
    function automatic real buffer(input real cds);
        real d;
        real level;
        d = cds - cds_dark;
        level = buf_dark + buf_p1*d + buf_p2*d*d + buf_p3*d*d*d;
        return (level < buf_low) ? buf_low : level;
    endfunction

    // ---------------------------------------------------------------------------
    // Integration node
    // ---------------------------------------------------------------------------

    // drop is the node's fall below the reset level. It is brought up to
    // date whenever the photocurrent or a control changes, with the state
    // that held before the change.
    real     drop    = 0.0;
    realtime t_last  = 0;
    logic    holding = 1'b1;

    task automatic advance;
        if (!holding)
            drop = drop + (iph + ileak_a)*(($realtime - t_last)*1.0e-9)/cnode_f;
        t_last = $realtime;
    endtask

    always @(iph) advance();

    always @(rst) begin
        advance();
        holding = (rst !== 1'b0);
        if (holding)
            drop = 0.0;
    end

    // ---------------------------------------------------------------------------
    // CDS stage and read noise
    // ---------------------------------------------------------------------------

    int  seed = SEED;
    real csc_ref  = 0.0;
    real cds_out  = 0.0;
    real noise_v  = 0.0;

    // Read noise is drawn once a frame, at the signal sample, and referred
    // to the node through its capacitance.
    task automatic seed_noise(input int value);
        seed = value;
    endtask

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000)/1.0e6;
    endfunction

    // Samples are taken on true falling edges only, never on a release
    // from an unknown level at power-up or reset.
    logic shr_last = 1'b0;
    logic shs_last = 1'b0;

    always @(shr) begin
        advance();
        if (shr_last === 1'b1 && shr === 1'b0)
            csc_ref = csc_step(drop);
        if (shr === 1'b1)
            cds_out = cds_dark;
        shr_last = shr;
    end

    always @(shs) begin
        advance();
        if (shs_last === 1'b1 && shs === 1'b0) begin
            noise_v = gaussian()*noise_e*Q_E/cnode_f;
            cds_out = cds_dark - cds_gain*(csc_step(drop + noise_v) - csc_ref);
        end
        shs_last = shs;
    end

    // ---------------------------------------------------------------------------
    // Column buffer
    // ---------------------------------------------------------------------------

    // The column line holds its last level while no channel drives it
    always @(sel or cds_out) begin
        if (sel)
            col = buffer(cds_out);
    end

    initial col = 0.0;

endmodule
