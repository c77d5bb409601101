// ----------------------------------------------------------------------------
// revmac_ctrl_tb.sv -- self-checking bench of revmac_ctrl around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module revmac_ctrl_tb;

    // PD and RST_N pass the column's one wake synchroniser, so READY rises at the
    // second CLK edge after either release.
    localparam realtime PERIOD        = 125.0;
    localparam realtime MARGIN_MIN    = PERIOD / 4;
    localparam int      SWEEP         = 10000;
    localparam int      REWRITE_EVERY = 100;
    localparam int      WAKE_EDGES    = 2;
    localparam int      MISS_LINES    = 50;

    integer seed = 1729;

    // ------------------------------------------------------------ column
    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        pd = 1'bx;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic [15:0] x = '0;
    logic [3:0]  waddr = '0;
    logic        wdata = 1'b0, we = 1'b0, re = 1'b0;
    logic [3:0]  trim = 4'd8;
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

    revmac_column col (
        .clk, .pd, .trim, .rst, .smpn, .smpp, .cmpen, .dac, .sel, .wle, .wen, .wbit, .pchb,
        .sae, .rst_n, .dec, .sense, .awake, .rstl
    );

    // The clock keeps its phase while stopped, so a restart lands on the same grid.
    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------ failures
    int failures    = 0;
    int conversions = 0;

    task automatic miss(input string check);
        failures++;
        if (failures <= MISS_LINES) $display("miss: %0s at %0.1f ns", check, $realtime);
    endtask

    function automatic int popcount(input logic [15:0] bits);
        int count;
        count = 0;
        for (int row = 0; row < 16; row++) if (bits[row]) count++;
        return count;
    endfunction

    function automatic logic [31:0] draw();
        return $random(seed);
    endfunction

    // ------------------------------------------------------------ reference
    // An operation starts on an edge that sees START and READY with no operation
    // left but its last cycle, and its result is due eight edges later. A write
    // request takes effect in the reference on the edge that samples it, after an
    // operation starting on that edge has taken its weights.
    logic [15:0] weight_ref = '0;
    int          op_left = 0;
    int          accepted = 0;
    logic [4:0]  code_running = '0;
    logic [4:0]  code_due = '0;
    logic        done_due = 1'b0;
    bit          ready_seen = 1'b0;

    always @(posedge clk) begin
        done_due = op_left == 1;
        if (done_due) code_due = code_running;
        if (op_left > 0) op_left--;
        if (ready === 1'b1 && start && op_left == 0) begin
            code_running = 5'(popcount(x & weight_ref) + 8);
            op_left      = 8;
            accepted++;
        end
        if (ready === 1'b1 && we) weight_ref[waddr] = wdata;
    end

    task automatic clear_reference();
        op_left    = 0;
        done_due   = 1'b0;
        ready_seen = 1'b0;
    endtask

    // ------------------------------------------------------------ result monitor
    always @(negedge clk) begin
        if (done !== done_due)
            miss(done_due ? "DONE missing after a result" : "DONE without a result");
        if (done_due) begin
            conversions++;
            if (code !== code_due) miss($sformatf("CODE %0d, expected %0d", code, code_due));
        end
        if (ready === 1'b1)  ready_seen = 1'b1;
        else if (ready_seen) miss("READY fell without PD or RST_N");
    end

    // ------------------------------------------------------------ access monitors
    // WL, WEN and SAE must end a quarter period before WBIT, the row or the
    // precharge changes. The control gives one period to WBIT, half a period to
    // the precharge and one and a half periods to the next row.
    bit          monitors_on = 1'b0;
    logic        pulses;
    realtime     pulse_end = -1.0e9;
    logic [15:0] row_last = '0;
    logic [15:0] wle_last = '0;

    assign pulses = (|wle) | wen | sae;

    always @(negedge pulses) pulse_end = $realtime;

    always @(posedge pulses)
        if (monitors_on && op_left > 0) miss("weight access during an operation");

    task automatic check_settled(input string change);
        if (pulses !== 1'b0 || $realtime - pulse_end < MARGIN_MIN)
            miss({change, " changed with a word line, WEN or SAE high"});
    endtask

    always @(wbit) if (monitors_on) check_settled("WBIT");

    always @(negedge pchb) if (monitors_on) check_settled("precharge");

    always @(wle) begin
        if (monitors_on) begin
            if (popcount(wle) > 1) miss("two word lines at once");
            if (wle != 0 && wle_last != 0 && wle != wle_last) miss("word line moved while high");
            if (wle != 0 && wle != row_last) begin
                if ($realtime - pulse_end < MARGIN_MIN) miss("row changed too soon after a pulse");
                row_last = wle;
            end
        end
        wle_last = wle;
    end

    // ------------------------------------------------------------ stimulus tasks
    task automatic request(input logic write, input logic [3:0] row, input logic bit_value);
        we    = write;
        re    = !write;
        waddr = row;
        wdata = bit_value;
        @(negedge clk);
        we    = 1'b0;
        re    = 1'b0;
        waddr = draw();
        wdata = draw();
    endtask

    task automatic write_row(input logic [3:0] row, input logic bit_value);
        request(1'b1, row, bit_value);
        @(negedge clk);
    endtask

    // RDATA is valid one cycle after an RE that finds the access port idle
    task automatic read_row(input logic [3:0] row, input string check);
        logic expected;
        expected = weight_ref[row];
        request(1'b0, row, draw());
        @(negedge clk);
        if (rdata !== expected) miss($sformatf("%0s, row %0d", check, row));
    endtask

    task automatic write_all(input logic [15:0] pattern);
        for (int row = 0; row < 16; row++) write_row(row, pattern[row]);
        if (col.weight !== weight_ref) miss("weights after writing every row");
    endtask

    task automatic read_all(input string check);
        for (int row = 0; row < 16; row++) read_row(row, check);
    endtask

    // X is scrambled until the edge that can take the operation, then held for it
    task automatic operate(input logic [15:0] value, input bit hold);
        int earlier, waited;
        while (op_left > 1) begin
            x = draw();
            @(negedge clk);
        end
        x       = value;
        start   = 1'b1;
        earlier = accepted;
        waited  = 0;
        while (accepted == earlier && waited < 20) begin
            @(negedge clk);
            waited++;
        end
        if (accepted == earlier) miss("START not taken");
        if (!hold) start = 1'b0;
        x = draw();
    endtask

    task automatic finish();
        start = 1'b0;
        while (op_left > 0) @(negedge clk);
        @(negedge clk);
    endtask

    function automatic logic [15:0] ones(input int count, input bit scatter);
        logic [15:0] value;
        int row;
        value = '0;
        while (popcount(value) < count) begin
            row = scatter ? draw() % 16 : popcount(value);
            value[row] = 1'b1;
        end
        return value;
    endfunction

    task automatic levels(input logic [15:0] pattern);
        write_all(pattern);
        for (int count = 0; count <= 16; count++) begin
            operate(ones(count, 1'b0), 1'b0);
            operate(ones(count, 1'b1), 1'b0);
        end
        operate(~pattern, 1'b0);
        finish();
    endtask

    task automatic wait_ready(input int expected, input string check);
        int edges;
        edges = 0;
        while (ready !== 1'b1 && edges <= 20) begin
            @(posedge clk);
            edges++;
            @(negedge clk);
        end
        if (edges != expected) miss($sformatf("%0s, READY after %0d edges", check, edges));
    endtask

    // ------------------------------------------------------------ power-down and reset
    task automatic check_cleared(input string when);
        if (done !== 1'b0 || ready !== 1'b0 || code !== 5'd0 || sel !== 16'h0000
            || wle !== 16'h0000 || wen !== 1'b0 || sae !== 1'b0 || pchb !== 1'b0
            || cmpen !== 1'b0 || rst !== 1'b1 || smpn !== 1'b1 || smpp !== 1'b1
            || dac !== 5'b10000 || rdata !== 1'b0)
            miss({"outputs not cleared ", when});
    endtask

    // CLK stops in mid-operation, high or low, before PD or RST_N is asserted
    task automatic interrupt(input bit power_down, input int cycle, input bit stop_high);
        string name;
        name = $sformatf("%0s in cycle %0d, CLK stopped %0s", power_down ? "PD" : "RST_N",
                         cycle, stop_high ? "high" : "low");

        write_all(draw());
        operate(draw(), 1'b0);
        repeat (cycle) @(negedge clk);
        if (stop_high) @(posedge clk);
        clock_on = 1'b0;

        #40;
        if (power_down) pd = 1'b1;
        else            rst_n = 1'b0;
        #1 check_cleared({"at ", name});
        clear_reference();
        #2000 check_cleared({"after ", name});
        if (col.weight !== weight_ref) miss({"weights lost in ", name});

        if (power_down) pd = 1'b0;
        else            rst_n = 1'b1;
        #500 check_cleared({"on release with CLK stopped, ", name});

        // START is held through the wake-up and must wait for READY
        x        = draw();
        start    = 1'b1;
        clock_on = 1'b1;
        wait_ready(WAKE_EDGES, name);
        operate(x, 1'b0);
        finish();
        read_all({"read after ", name});
    endtask

    // ------------------------------------------------------------ sequence
    logic [15:0] pattern;

    initial begin
        #1 pd = 1'b1;
        rst_n = 1'b0;
        #1 monitors_on = 1'b1;
        repeat (4) @(negedge clk);
        if (ready !== 1'b0) miss("READY high in reset");
        pd    = 1'b0;
        rst_n = 1'b1;
        wait_ready(WAKE_EDGES, "power-up");

        // every row written and read
        pattern = draw();
        write_all(pattern);
        read_all("read of every row");
        write_all(~pattern);
        read_all("read of every row, complement");

        // T5: alternating data, back to back, each row read after its neighbour
        for (int polarity = 0; polarity < 2; polarity++) begin
            pattern = polarity ? 16'hAAAA : 16'h5555;
            write_all(pattern);
            for (int row = 0; row < 16; row++) begin
                write_row(row, pattern[row]);
                write_row(row ^ 1, !pattern[row]);
                read_row(row, "read after the neighbour's opposite write");
            end
            for (int row = 1; row < 15; row++) begin
                write_row(row + 1, !pattern[row]);
                write_row(row - 1, !pattern[row]);
                read_row(row, "read between opposite neighbours");
            end
            if (col.weight !== weight_ref) miss("weights after neighbour writes");
        end

        // T5: requests on consecutive cycles, the second held one deep
        for (int row = 0; row < 16; row++) begin
            request(1'b1, row, row[0]);
            request(1'b1, row ^ 1, !row[0]);
            @(negedge clk);
            request(1'b0, row, 1'b0);
            request(1'b0, row ^ 1, 1'b0);
            @(negedge clk);
            if (rdata !== weight_ref[row])
                miss($sformatf("read of row %0d after two writes", row));
            repeat (2) @(negedge clk);
            if (rdata !== weight_ref[row ^ 1]) miss($sformatf("held read of row %0d", row ^ 1));
        end
        read_all("read after held requests");

        // the 17 levels under several weight patterns
        levels(16'hFFFF);
        levels(16'h5555);
        levels(16'hAAAA);
        levels(16'h0000);
        repeat (4) levels(draw());
        for (int row = 0; row < 16; row++) begin
            write_all(16'h0001 << row);
            operate(16'hFFFF, 1'b0);
            operate(16'h0001 << row, 1'b0);
            operate(~(16'h0001 << row), 1'b0);
            finish();
        end

        // R5: equal results back to back, pulsed and held
        write_all(16'hFFFF);
        operate(16'h00FF, 1'b0);
        finish();
        operate(16'h0F0F, 1'b0);
        finish();
        operate(16'h00FF, 1'b0);
        operate(16'h0F0F, 1'b0);
        operate(16'h00FF, 1'b1);
        operate(16'h0F0F, 1'b1);
        operate(16'h3333, 1'b0);
        finish();

        // R4: an access asked during an operation waits for its end
        for (int offset = -1; offset < 8; offset++) begin
            for (int write = 0; write < 2; write++) begin
                logic [3:0] row;
                logic       old_bit;
                row = draw();
                write_all(16'h5555);
                read_row(row ^ 1, "read before an access during an operation");
                old_bit = weight_ref[row];

                x     = draw();
                start = 1'b1;
                if (offset < 0) begin
                    we    = write;
                    re    = !write;
                    waddr = row;
                    wdata = !old_bit;
                end
                @(negedge clk);
                start = 1'b0;
                we    = 1'b0;
                re    = 1'b0;
                x     = draw();
                if (op_left != 8) miss("START not taken");
                repeat (offset) @(negedge clk);
                if (offset >= 0) request(write, row, !old_bit);

                while (op_left > 0) begin
                    if (col.weight[row] !== old_bit) miss("write carried out during an operation");
                    if (!write && rdata !== !old_bit) miss("read carried out during an operation");
                    @(negedge clk);
                end
                repeat (2) @(negedge clk);
                if (write && col.weight[row] !== !old_bit)
                    miss($sformatf("write held from cycle %0d not carried out", offset));
                if (!write && rdata !== old_bit)
                    miss($sformatf("read held from cycle %0d not carried out", offset));
                operate(16'h0001 << row, 1'b0);
                operate(16'hFFFF, 1'b0);
                finish();
            end
        end

        // START held for a run of operations
        write_all(draw());
        repeat (200) operate(draw(), 1'b1);
        finish();

        // R6: PD and RST_N in mid-operation with CLK stopped
        for (int cycle = 1; cycle < 8; cycle += 3)
            for (int power_down = 0; power_down < 2; power_down++)
                for (int stop_high = 0; stop_high < 2; stop_high++)
                    interrupt(power_down, cycle, stop_high);

        // seeded sweep, weights rewritten every hundred operations
        for (int block = 0; block < SWEEP / REWRITE_EVERY; block++) begin
            case (block % 4)
                0: pattern = draw();
                1: pattern = draw() | draw();
                2: pattern = draw() & draw();
                3: pattern = draw() | draw() | draw();
            endcase
            write_all(pattern);
            for (int count = 0; count < REWRITE_EVERY; count++) begin
                logic [15:0] value;
                int gap;
                case (block % 3)
                    0: value = draw();
                    1: value = draw() | draw();
                    2: value = draw() & draw();
                endcase
                operate(value, block % 2);
                gap = (draw() & 32'h7) % 3;
                if (block % 2 == 0 && gap > 0) begin
                    finish();
                    repeat (gap - 1) @(negedge clk);
                end
            end
            finish();
        end

        if (col.access_faults != 0)
            miss($sformatf("%0d access faults in the model", col.access_faults));
        $display("failures = %0d", failures);
        $display("conversions = %0d", conversions);
        $finish;
    end

    initial begin
        #100_000_000;
        $fatal(1, "revmac_ctrl_tb: no end after 100 ms");
    end

endmodule
