// ----------------------------------------------------------------------------
// model_tb.sv -- revmac_ctrl around the column model, 17 levels
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb #(
    parameter real VREF_V        = 0.55,
    parameter real VCM_V         = 0.26,
    parameter real STEP_V        = 0.034375,
    parameter real OFFSET_V      = 0.0,
    parameter real TAU_NS        = 10.0,
    parameter real SLEW_V_PER_NS = 0.02,
    parameter real TRIM_STEP_LSB = 0.14,
    parameter int  TRIM          = 8
);

    localparam real PERIOD_NS = 125.0;
    localparam int  ROWS      = 16;
    localparam int  LEVELS    = 17;

    logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, start = 1'b0;
    logic        wdata = 1'b0, we = 1'b0, re = 1'b0;
    logic [15:0] x = '0;
    logic [3:0]  waddr = '0;
    logic [3:0]  trim = TRIM;

    logic        rst, smpn, smpp, cmpen, wen, wbit, pchb, sae, rdata, done, ready;
    logic        dec, sense, awake, rstl;
    logic [4:0]  dac, code;
    logic [15:0] sel, wle;
    logic [12:0] sum;
    logic        xnext;

    revmac_ctrl ctrl (
        .clk, .rst_n(rstl), .start, .x, .waddr, .wdata, .we, .re, .dec, .sense,
        .ibits(3'd0), .rst, .smpn, .smpp, .cmpen, .dac, .sel, .wle, .wen, .wbit, .pchb,
        .sae, .rdata, .code, .done, .ready, .sum, .xnext
    );

    revmac_column #(
        .VREF_V(VREF_V), .VCM_V(VCM_V), .STEP_V(STEP_V), .OFFSET_V(OFFSET_V),
        .TAU_NS(TAU_NS), .SLEW_V_PER_NS(SLEW_V_PER_NS), .TRIM_STEP_LSB(TRIM_STEP_LSB)
    ) column (
        .clk, .pd, .trim, .rst, .smpn, .smpp, .cmpen, .dac, .sel, .wle, .wen, .wbit, .pchb,
        .sae, .rst_n, .dec, .sense, .awake, .rstl
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------ weight access
    task automatic access(input logic write, input int row, input logic bit_value);
        @(negedge clk);
        we    = write;
        re    = !write;
        waddr = row;
        wdata = bit_value;
        @(negedge clk);
        we = 1'b0;
        re = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    // ------------------------------------------------------------ levels
    initial begin : levels
        int wrong_bits;

        #(2 * PERIOD_NS) pd = 1'b0;
        rst_n = 1'b1;
        wait (ready);

        for (int row = 0; row < ROWS; row++) access(1'b1, row, 1'b1);
        wrong_bits = 0;
        for (int row = 0; row < ROWS; row++) begin
            access(1'b0, row, 1'b0);
            if (rdata !== 1'b1) wrong_bits++;
        end
        if (wrong_bits != 0) $fatal(1, "model_tb: %0d weights read back wrongly", wrong_bits);

        for (int level = 0; level < LEVELS; level++) begin
            @(negedge clk);
            x     = (32'h1 << level) - 1;
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            @(posedge done);
            #1 $display("level %0d code %0d out_p %.9f out_n %.9f", level, code,
                        column.sample_p_v, column.sample_n_v);
        end
        $finish;
    end

    initial begin : watchdog
        #(200 * PERIOD_NS * 8);
        $fatal(1, "model_tb: time-out");
    end

endmodule
