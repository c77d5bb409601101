// ----------------------------------------------------------------------------
// revmac_column.sv -- real-number model of the analog column
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module revmac_column #(
    parameter real VREF_V        = 0.55,
    parameter real VCM_V         = 0.26,
    parameter real STEP_V        = 0.034375,
    parameter real OFFSET_V      = 0.0,
    parameter real TAU_NS        = 10.0,
    parameter real SLEW_V_PER_NS = 0.02,
    parameter real TRIM_STEP_LSB = 0.14
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [3:0]  trim,
    input  logic        rst,
    input  logic        smpn,
    input  logic        smpp,
    input  logic        cmpen,
    input  logic [4:0]  dac,
    input  logic [15:0] sel,
    input  logic [15:0] wle,
    input  logic        wen,
    input  logic        wbit,
    input  logic        pchb,
    input  logic        sae,
    input  logic        rst_n,
    output logic        dec,
    output logic        sense,
    output logic        awake,
    output logic        rstl
);

    localparam real LSB_V = VREF_V / 16.0;

    // ------------------------------------------------------------ thresholds
    // Error of each half-level switching point, in LSB, for trial codes 8 to 24
    // (half levels -0.5 to 16.5). Zero in the plan; the model bench reads the
    // thresholds deck's figures from a file named by +thresholds=FILE.
    real threshold_error_lsb [0:31];

    initial begin : read_thresholds
        string path;
        integer file, code;
        real error;
        foreach (threshold_error_lsb[c]) threshold_error_lsb[c] = 0.0;
        if ($value$plusargs("thresholds=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "revmac_column: cannot open %0s", path);
            while ($fscanf(file, "%d %f\n", code, error) == 2) begin
                threshold_error_lsb[code] = error;
            end
            $fclose(file);
        end
    end

    // ------------------------------------------------------------ wake synchroniser and isolation
    logic wake_clear_n, wake_first;

    assign wake_clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge wake_clear_n)
        if (!wake_clear_n) {awake, wake_first} <= 2'b00;
        else               {awake, wake_first} <= {wake_first, 1'b1};

    assign rstl = awake;

    logic        rst_a, smpn_a, smpp_a, cmpen_a, pchb_a, wen_a, sae_a, wbit_a;
    logic [4:0]  dac_a;
    logic [15:0] sel_a, wle_a;

    assign rst_a   = rst   | ~awake;
    assign smpn_a  = smpn  | ~awake;
    assign smpp_a  = smpp  | ~awake;
    assign pchb_a  = pchb  | ~awake;
    assign cmpen_a = cmpen & awake;
    assign wen_a   = wen   & awake;
    assign sae_a   = sae   & awake;
    assign wbit_a  = wbit  & awake;
    assign dac_a   = dac   & {5{awake}};
    assign sel_a   = sel   & {16{awake}};
    assign wle_a   = wle   & {16{awake}};

    // ------------------------------------------------------------ bit cells
    // Weights start unknown and are kept through power-down.
    logic [15:0] weight;
    logic        sense_latch, one_line;
    integer      lines_up;
    int          access_faults = 0;

    always @* begin
        lines_up = $countones(wle_a);
        one_line = lines_up == 1;
    end

    always @* begin
        for (int row = 0; row < 16; row++)
            if (wle_a[row] && wen_a) weight[row] = wbit_a;
    end

    always @* begin
        if (sae_a) begin
            if (one_line && pchb_a) sense_latch = |(weight & wle_a);
            else                    sense_latch = 1'bx;
        end
    end

    assign sense = sense_latch;

    // a word line with the precharge on, or two word lines at once, upsets a cell
    always @(posedge (|wle_a)) begin
        #0.001;
        if (!pchb_a || lines_up > 1) access_faults = access_faults + 1;
    end

    // ------------------------------------------------------------ charge amplifier
    // OUT settles from out_start toward out_target from the last input-line edge:
    // it slews until its error is SLEW tau, then decays with the loop's time constant.
    real    out_start, out_target, edge_ns;
    integer level;
    logic   level_known;

    function automatic real settle(input real start, input real target, input real elapsed_ns);
        real error, slew_ns;
        error = target - start;
        if (elapsed_ns <= 0.0) return start;
        slew_ns = ((error < 0.0 ? -error : error) - SLEW_V_PER_NS * TAU_NS) / SLEW_V_PER_NS;
        if (slew_ns <= 0.0)
            return target - error * $exp(-elapsed_ns / TAU_NS);
        if (elapsed_ns <= slew_ns)
            return start + (error > 0.0 ? 1.0 : -1.0) * SLEW_V_PER_NS * elapsed_ns;
        return target - (error > 0.0 ? 1.0 : -1.0) * SLEW_V_PER_NS * TAU_NS
                        * $exp(-(elapsed_ns - slew_ns) / TAU_NS);
    endfunction

    function automatic real out_now();
        return settle(out_start, out_target, $realtime - edge_ns);
    endfunction

    initial begin
        out_start   = VCM_V;
        out_target  = VCM_V;
        edge_ns     = 0.0;
        level       = 0;
        level_known = 1'b1;
    end

    // reset closed: OUT sits at VCM
    always @(posedge rst_a) begin
        out_start  = VCM_V;
        out_target = VCM_V;
        edge_ns    = $realtime;
    end

    // input lines fall: each selected W = 1 row adds one step
    // Icarus miscounts $countones of an expression, so the rows go through a variable.
    logic [15:0] charged;

    always @(sel_a) begin
        charged     = sel_a & weight;
        out_start   = out_now();
        level_known = !$isunknown(charged);
        level       = $countones(charged);
        out_target  = VCM_V + OFFSET_V + level * STEP_V;
        edge_ns     = $realtime;
    end

    // ------------------------------------------------------------ sampling
    real sample_n_v, sample_p_v;
    logic sample_known;

    // OUT moves by the offset between the samples with no row selected too, so the
    // offset is applied at the N sample and not at the input-line edge.
    always @(negedge smpn_a) begin
        sample_n_v = out_now();
        out_start  = sample_n_v;
        out_target = out_target + OFFSET_V;
        edge_ns    = $realtime;
    end

    always @(negedge smpp_a) begin
        sample_p_v   = out_now();
        sample_known = level_known;
    end

    // ------------------------------------------------------------ comparator
    // The trial code c puts the threshold at half level c - 8.5; dec is high when
    // the sampled level lies above it, and the output latch holds it.
    function automatic real threshold_lsb(input logic [4:0] code);
        return code - 8.5 + threshold_error_lsb[code] + TRIM_STEP_LSB * (int'(trim) - 8);
    endfunction

    real level_lsb;

    always @(negedge clk)
        if (cmpen_a) begin
            level_lsb = (sample_p_v - sample_n_v) / LSB_V;
            if (!sample_known || $isunknown(dac_a) || $isunknown(trim)) dec <= 1'bx;
            else dec <= level_lsb > threshold_lsb(dac_a);
        end

    initial dec = 1'b0;

endmodule
