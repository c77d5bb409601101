// ----------------------------------------------------------------------------
// multibit_tb.sv -- revmac_ctrl around the column model, multi-bit sums
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module multibit_tb #(
    parameter real VREF_V        = 0.55,
    parameter real VCM_V         = 0.26,
    parameter real STEP_V        = 0.034375,
    parameter real OFFSET_V      = 0.0,
    parameter real TAU_NS        = 10.0,
    parameter real SLEW_V_PER_NS = 0.02,
    parameter real TRIM_STEP_LSB = 0.14,
    parameter int  TRIM          = 8,
    parameter int  OPERATIONS    = 2048,
    parameter int  SEED          = 2718
);

    localparam real PERIOD_NS  = 125.0;
    localparam int  ROWS       = 16;
    localparam int  PLANES     = 8;
    localparam int  GROUP      = 64;
    localparam int  MISS_LINES = 10;
    // eight planes and a weight rewrite for every operation, with room
    localparam int  MAX_CYCLES = OPERATIONS * (PLANES * 8 + 200) + 1000;

    logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, start = 1'b0;
    logic        wdata = 1'b0, we = 1'b0, re = 1'b0;
    logic [15:0] x = '0;
    logic [3:0]  waddr = '0;
    logic [3:0]  trim = TRIM;
    logic [2:0]  ibits = 3'd0;

    logic        rst, smpn, smpp, cmpen, wen, wbit, pchb, sae, rdata, done, ready;
    logic        dec, sense, awake, rstl;
    logic [4:0]  dac, code;
    logic [15:0] sel, wle;
    logic [12:0] sum;
    logic        xnext;

    revmac_ctrl ctrl (
        .clk, .rst_n(rstl), .start, .x, .waddr, .wdata, .we, .re, .dec, .sense, .ibits,
        .rst, .smpn, .smpp, .cmpen, .dac, .sel, .wle, .wen, .wbit, .pchb, .sae, .rdata,
        .code, .done, .ready, .sum, .xnext
    );

    revmac_column #(
        .VREF_V(VREF_V), .VCM_V(VCM_V), .STEP_V(STEP_V), .OFFSET_V(OFFSET_V),
        .TAU_NS(TAU_NS), .SLEW_V_PER_NS(SLEW_V_PER_NS), .TRIM_STEP_LSB(TRIM_STEP_LSB)
    ) column (
        .clk, .pd, .trim, .rst, .smpn, .smpp, .cmpen, .dac, .sel, .wle, .wen, .wbit, .pchb,
        .sae, .rst_n, .dec, .sense, .awake, .rstl
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------ random words
    integer seed = SEED;

    function automatic logic [15:0] draw();
        return $random(seed);
    endfunction

    // A plain draw gives levels near 4, so some words are thinned, filled or fixed
    // to reach levels 0 and 16 as well.
    function automatic logic [15:0] word(input int kind);
        case (kind)
            0:       return 16'h0000;
            1:       return 16'hffff;
            2, 3:    return draw() & draw();
            4, 5:    return draw() | draw();
            default: return draw();
        endcase
    endfunction

    function automatic int popcount(input logic [15:0] bits);
        logic [15:0] held;
        held = bits;
        return $countones(held);
    endfunction

    // ------------------------------------------------------------ operation records
    // The host fills each record as it starts the operation, and the code of every
    // plane but the last as it sees it. The checker reads the last code with DONE.
    int         width    [0:OPERATIONS-1];
    int         expected [0:OPERATIONS-1];
    int         levels   [0:OPERATIONS*PLANES-1];
    logic [4:0] codes    [0:OPERATIONS*PLANES-1];

    int planned_xnext = 0;
    int seen_xnext    = 0;
    int checked       = 0;
    int sum_errors    = 0;
    int worst_error   = 0;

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

    task automatic load_weights(input logic [15:0] weights);
        int wrong_bits;
        for (int row = 0; row < ROWS; row++) access(1'b1, row, weights[row]);
        wrong_bits = 0;
        for (int row = 0; row < ROWS; row++) begin
            access(1'b0, row, 1'b0);
            if (rdata !== weights[row]) wrong_bits++;
        end
        if (wrong_bits != 0) $fatal(1, "multibit_tb: %0d weights read back wrongly", wrong_bits);
    endtask

    // ------------------------------------------------------------ host
    // An operation is begun on the falling edge after the last plane of the one
    // before was taken, or while idle. Its own last plane is taken eight edges after
    // the last XNEXT, so the host waits that long before it returns.
    task automatic wait_xnext();
        int edges;
        edges = 0;
        do begin
            @(negedge clk);
            edges++;
            if (edges > 8) $fatal(1, "multibit_tb: no XNEXT 8 cycles after a plane");
        end while (xnext !== 1'b1);
    endtask

    task automatic operation(input int op, input logic [15:0] weights);
        logic [15:0] planes [0:PLANES-1];
        int planes_used, total;

        planes_used = width[op];
        total = 0;
        for (int k = planes_used - 1; k >= 0; k--) begin
            planes[k] = word($unsigned($random(seed)) % 8);
            levels[op * PLANES + k] = popcount(planes[k] & weights);
            total = 2 * total + levels[op * PLANES + k];
        end
        expected[op] = total;
        planned_xnext += planes_used - 1;

        ibits = planes_used - 1;
        x     = planes[planes_used - 1];
        start = 1'b1;
        for (int k = planes_used - 1; k >= 1; k--) begin
            wait_xnext();
            if (k < planes_used - 1) codes[op * PLANES + k + 1] = code;
            x = planes[k - 1];
        end
        repeat (8) @(negedge clk);
        if (planes_used > 1) codes[op * PLANES + 1] = code;
    endtask

    // ------------------------------------------------------------ checker
    // A single-plane operation is held to the SUM of the operation before, as the
    // control showed it, so a wrong sum is counted once and not again after it.
    int held_sum = 0;

    task automatic check(input int op);
        int reference, error;
        string listed;

        codes[op * PLANES] = code;
        reference = width[op] == 1 ? held_sum : expected[op];
        checked++;

        if ($isunknown(sum)) error = 8191;
        else                 error = sum > reference ? sum - reference : reference - sum;
        held_sum = $isunknown(sum) ? reference : sum;
        if (error == 0) return;

        sum_errors++;
        if (error > worst_error) worst_error = error;
        if (sum_errors > MISS_LINES) return;
        listed = "";
        for (int k = width[op] - 1; k >= 0; k--)
            listed = {listed, $sformatf(" %0d:%0d", levels[op * PLANES + k], codes[op * PLANES + k])};
        $display("miss: operation %0d of %0d planes sum %0d expected %0d level:code%0s",
                 op, width[op], sum, reference, listed);
    endtask

    always @(negedge clk) begin
        if (xnext === 1'b1) seen_xnext++;
        if (done === 1'b1) begin
            if (checked >= OPERATIONS) $fatal(1, "multibit_tb: DONE without an operation");
            check(checked);
        end
    end

    // ------------------------------------------------------------ sweep
    initial begin : sweep
        int          order [0:PLANES-1];
        int          pick, swap;
        logic [15:0] weights;

        #(2 * PERIOD_NS) pd = 1'b0;
        rst_n = 1'b1;
        wait (ready);

        // every width once in each run of eight operations, in a random order
        for (int op = 0; op < OPERATIONS; op++) begin
            if (op % PLANES == 0) begin
                for (int k = 0; k < PLANES; k++) order[k] = k + 1;
                for (int k = PLANES - 1; k > 0; k--) begin
                    pick = $unsigned($random(seed)) % (k + 1);
                    swap = order[k];
                    order[k] = order[pick];
                    order[pick] = swap;
                end
            end
            width[op] = order[op % PLANES];
        end

        // groups back to back with START held, new weights between groups
        for (int op = 0; op < OPERATIONS; op++) begin
            if (op % GROUP == 0) begin
                start = 1'b0;
                repeat (10) @(negedge clk);
                weights = op % (4 * GROUP) == 0 ? 16'hffff : word(2 + $unsigned($random(seed)) % 6);
                load_weights(weights);
            end
            operation(op, weights);
        end
        start = 1'b0;
        repeat (10) @(negedge clk);

        if (checked != OPERATIONS)
            $fatal(1, "multibit_tb: %0d of %0d operations gave DONE", checked, OPERATIONS);
        if (seen_xnext != planned_xnext)
            $fatal(1, "multibit_tb: %0d XNEXT pulses for %0d planes", seen_xnext, planned_xnext);
        $display("multibit_operations = %0d", checked);
        $display("sum_errors = %0d", sum_errors);
        $display("sum_worst_error = %0d", worst_error);
        $finish;
    end

    // ------------------------------------------------------------ watchdog
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) $fatal(1, "multibit_tb: no end after %0d cycles", MAX_CYCLES);
    end

endmodule
