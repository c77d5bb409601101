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
    localparam int      MIXED_BLOCKS  = 120;
    localparam int      MIXED_EACH    = 12;

    // comparator during a plane
    localparam int FREE = 0;
    localparam int HIGH = 1;
    localparam int LOW  = 2;

    // CLK during PD or RST_N
    localparam int RUNNING   = 0;
    localparam int STOP_HIGH = 1;
    localparam int STOP_LOW  = 2;

    // The noise on IBITS, and on X between planes, has its own seed, so the
    // single-bit sections draw the same inputs as before the multi-bit mode.
    integer seed       = 1729;
    integer noise_seed = 2718;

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
    int failures            = 0;
    int conversions         = 0;
    int multibit_operations = 0;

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

    function automatic logic [31:0] noise();
        return $random(noise_seed);
    endfunction

    // ------------------------------------------------------------ reference
    // An operation starts on an edge that sees START and READY with no operation
    // left but its last cycle, takes one plane every eight edges, and its result is
    // due eight edges after its last plane. A write request takes effect in the
    // reference on the edge that samples it, but the planes use the weights from
    // before the operation began. This holds because an access asked during an
    // operation waits for its end, and the bench leaves two idle cycles before the
    // next operation whenever an access is held. sum_ref follows the register plane
    // by plane, and result_due weights each plane's popcount by its power of two, so
    // SUM at DONE is checked in both forms.
    logic [15:0] weight_ref = '0;
    logic [15:0] weight_run = '0;
    int          op_left = 0;
    int          accepted = 0;
    int          planes = 0;
    int          taken = 0;
    int          take_force = FREE;
    bit          multi_running = 1'b0;
    int          result_running = 0;
    logic [4:0]  code_running = '0;

    logic [4:0]  code_due = '0;
    logic [12:0] sum_ref = '0;
    int          result_due = 0;
    bit          plane_due = 1'b0;
    bit          done_due = 1'b0;
    bit          multi_due = 1'b0;
    bit          xnext_due = 1'b0;
    bit          ready_seen = 1'b0;

    function automatic int plane_level();
        case (take_force)
            HIGH:    return 16;
            LOW:     return 0;
            default: return popcount(x & weight_run);
        endcase
    endfunction

    function automatic int held_level(input logic [4:0] code);
        if (code < 8)  return 0;
        if (code > 24) return 16;
        return code - 8;
    endfunction

    task automatic take_plane();
        case (take_force)
            HIGH:    code_running = 5'd31;
            LOW:     code_running = 5'd0;
            default: code_running = 5'(popcount(x & weight_run) + 8);
        endcase
        result_running += plane_level() << (planes - 1 - taken);
        taken++;
    endtask

    always @(posedge clk) begin
        plane_due = op_left % 8 == 1;
        done_due  = op_left == 1;
        xnext_due = 1'b0;
        if (plane_due) begin
            code_due  = code_running;
            multi_due = multi_running;
            if (multi_running)
                sum_ref = 13'((taken == 1 ? 0 : 2 * sum_ref) + held_level(code_running));
            if (done_due) result_due = result_running;
        end
        if (op_left > 0) op_left--;

        if (op_left > 0 && op_left % 8 == 0) begin
            take_plane();
            xnext_due = taken < planes;
        end else if (ready === 1'b1 && start && op_left == 0) begin
            weight_run     = weight_ref;
            planes         = ibits + 1;
            taken          = 0;
            result_running = 0;
            multi_running  = planes > 1;
            op_left        = 8 * planes;
            take_plane();
            xnext_due = taken < planes;
            accepted++;
        end
        if (ready === 1'b1 && we) weight_ref[waddr] = wdata;
    end

    // ------------------------------------------------------------ result monitor
    always @(negedge clk) begin
        if (done !== done_due)
            miss(done_due ? "DONE missing after a result" : "DONE without a result");
        if (xnext !== xnext_due)
            miss(xnext_due ? "XNEXT missing after a plane" : "XNEXT without a plane to come");

        if (plane_due) begin
            if (code !== code_due) miss($sformatf("CODE %0d, expected %0d", code, code_due));
        end else if (code !== code_due) begin
            miss($sformatf("CODE %0d between results, expected %0d", code, code_due));
        end
        if (done_due && !multi_due) conversions++;
        if (done_due && multi_due) begin
            multibit_operations++;
            if (sum !== 13'(result_due))
                miss($sformatf("SUM %0d at DONE, planes give %0d", sum, result_due));
        end
        if (sum !== sum_ref) miss($sformatf("SUM %0d, expected %0d", sum, sum_ref));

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

    // ------------------------------------------------------------ plane feeder
    // In a multi-bit operation X carries plane k only for the edge that takes it,
    // 8k edges after the first, and IBITS and X are noise at every other edge. A
    // forced comparator is applied from the falling edge after its plane is taken,
    // and the next operation or finish() releases it.
    logic [15:0] next_planes [0:7];
    int          next_force  [0:7];
    logic [15:0] feed_planes [0:7];
    int          feed_force  [0:7];
    int          feed_width = 0;
    int          feed_edge = 0;
    int          feed_mark = 0;
    bit          feeding = 1'b0;
    bit          dec_forced = 1'b0;

    initial foreach (next_force[plane]) next_force[plane] = FREE;

    task automatic comparator(input int mode);
        case (mode)
            HIGH: begin
                force col.dec = 1'b1;
                dec_forced = 1'b1;
            end
            LOW: begin
                force col.dec = 1'b0;
                dec_forced = 1'b1;
            end
            default: if (dec_forced) begin
                release col.dec;
                dec_forced = 1'b0;
            end
        endcase
    endtask

    always @(negedge clk)
        if (feeding && accepted != feed_mark) begin
            feed_edge++;
            x          = noise();
            ibits      = noise();
            take_force = FREE;
            if (feed_edge % 8 == 0) begin
                x          = feed_planes[feed_edge / 8];
                take_force = feed_force[feed_edge / 8];
            end
            if (feed_edge % 8 == 1) comparator(feed_force[feed_edge / 8]);
            if (feed_edge == 8 * feed_width - 1) feeding = 1'b0;
        end

    function automatic logic [15:0] mixed(input int mix);
        case (mix)
            1:       return draw() | draw();
            2:       return draw() & draw();
            default: return draw();
        endcase
    endfunction

    task automatic draw_planes(input int width, input int mix);
        for (int plane = 0; plane < width; plane++) next_planes[plane] = mixed(mix);
    endtask

    // X and IBITS are noise until the edge that can take the operation, and then
    // carry its first plane and width. The feeder gives the planes after the first.
    task automatic operate_planes(input int width, input bit hold);
        int earlier, waited;
        while (op_left > 1) begin
            if (!feeding) begin
                x     = draw();
                ibits = noise();
            end
            @(negedge clk);
        end

        for (int plane = 0; plane < width; plane++) begin
            feed_planes[plane] = next_planes[plane];
            feed_force[plane]  = next_force[plane];
            next_force[plane]  = FREE;
        end
        x          = feed_planes[0];
        ibits      = width - 1;
        take_force = feed_force[0];
        start      = 1'b1;
        feed_width = width;
        feed_edge  = 0;
        feed_mark  = accepted;
        feeding    = width > 1;

        earlier = accepted;
        waited  = 0;
        while (accepted == earlier && waited < 20) begin
            @(negedge clk);
            waited++;
        end
        if (accepted == earlier) begin
            miss("START not taken");
            feeding = 1'b0;
        end
        if (!hold) start = 1'b0;
        if (width == 1) begin
            take_force = FREE;
            comparator(feed_force[0]);
            x     = draw();
            ibits = noise();
        end
    endtask

    task automatic operate(input logic [15:0] value, input bit hold);
        next_planes[0] = value;
        operate_planes(1, hold);
    endtask

    task automatic finish();
        start = 1'b0;
        while (op_left > 0) @(negedge clk);
        @(negedge clk);
        comparator(FREE);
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
            || dac !== 5'b10000 || rdata !== 1'b0 || sum !== 13'd0 || xnext !== 1'b0)
            miss({"outputs not cleared ", when});
    endtask

    task automatic clear_reference();
        op_left       = 0;
        planes        = 0;
        taken         = 0;
        multi_running = 1'b0;
        code_due      = '0;
        sum_ref       = '0;
        plane_due     = 1'b0;
        done_due      = 1'b0;
        xnext_due     = 1'b0;
        ready_seen    = 1'b0;
        feeding       = 1'b0;
        comparator(FREE);
    endtask

    // PD or RST_N in a cycle of a plane, with CLK running or stopped high or low
    task automatic interrupt(input bit power_down, input int width, input int plane,
                             input int cycle, input int clock);
        string name;
        name = $sformatf("%0s in cycle %0d of plane %0d of %0d, CLK %0s",
                         power_down ? "PD" : "RST_N", cycle, plane, width,
                         clock == RUNNING ? "running"
                                          : clock == STOP_HIGH ? "stopped high" : "stopped low");

        write_all(draw());
        draw_planes(width, 0);
        operate_planes(width, 1'b0);
        repeat (8 * plane + cycle) @(negedge clk);
        if (clock == STOP_HIGH) @(posedge clk);
        if (clock != RUNNING) clock_on = 1'b0;

        #40;
        if (power_down) pd = 1'b1;
        else            rst_n = 1'b0;
        #1 check_cleared({"at ", name});
        clear_reference();
        #2000 check_cleared({"after ", name});
        if (col.weight !== weight_ref) miss({"weights lost in ", name});

        if (clock == RUNNING) @(negedge clk);
        if (power_down) pd = 1'b0;
        else            rst_n = 1'b1;
        if (clock == RUNNING) #1 check_cleared({"on release, ", name});
        else                  #500 check_cleared({"on release with CLK stopped, ", name});

        // START is held through the wake-up and must wait for READY
        draw_planes(width, 0);
        x        = next_planes[0];
        ibits    = width - 1;
        start    = 1'b1;
        clock_on = 1'b1;
        wait_ready(WAKE_EDGES, name);
        operate_planes(width, 1'b0);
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
                ibits = 3'd0;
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
                    interrupt(power_down, 1, 0, cycle, stop_high ? STOP_HIGH : STOP_LOW);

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

        // ------------------------------------------------------------ multi-bit mode
        // every width after every other, back to back with START held and with gaps
        write_all(draw());
        for (int hold = 1; hold >= 0; hold--) begin
            for (int first = 1; first <= 8; first++)
                for (int second = 1; second <= 8; second++) begin
                    draw_planes(first, hold);
                    operate_planes(first, hold);
                    draw_planes(second, 2 - hold);
                    operate_planes(second, hold);
                    if (!hold) finish();
                end
            finish();
        end

        // plane codes of 31 and 0 enter SUM as 16 and 0
        write_all(draw());
        for (int width = 1; width <= 8; width++)
            for (int count = 0; count < 32; count++) begin
                draw_planes(width, 0);
                for (int plane = 0; plane < width; plane++)
                    case (count)
                        0:       next_force[plane] = HIGH;
                        1:       next_force[plane] = LOW;
                        default: next_force[plane] = (noise() & 32'hFF) % 3;
                    endcase
                operate_planes(width, 1'b0);
                finish();
            end

        // a START pulse during a multi-bit operation is ignored
        write_all(draw());
        for (int width = 2; width <= 8; width++)
            for (int edge_index = 1; edge_index < 8 * width; edge_index++) begin
                draw_planes(width, 0);
                operate_planes(width, 1'b0);
                repeat (edge_index - 1) @(negedge clk);
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                finish();
            end

        // an access asked during a multi-bit operation waits for its last plane
        for (int width = 2; width <= 8; width += 3)
            for (int offset = -1; offset < 8 * width; offset++)
                for (int write = 0; write < 2; write++) begin
                    logic [3:0] row;
                    logic       old_bit;
                    row = draw();
                    write_all(16'h5555);
                    read_row(row ^ 1, "read before an access during a multi-bit operation");
                    old_bit = weight_ref[row];

                    draw_planes(width, 0);
                    if (offset < 0) begin
                        we    = write;
                        re    = !write;
                        waddr = row;
                        wdata = !old_bit;
                    end
                    operate_planes(width, 1'b0);
                    we = 1'b0;
                    re = 1'b0;
                    repeat (offset) @(negedge clk);
                    if (offset >= 0) request(write, row, !old_bit);

                    while (op_left > 0) begin
                        if (col.weight[row] !== old_bit)
                            miss("write carried out during a multi-bit operation");
                        if (!write && rdata !== !old_bit)
                            miss("read carried out during a multi-bit operation");
                        @(negedge clk);
                    end
                    repeat (2) @(negedge clk);
                    if (write && col.weight[row] !== !old_bit)
                        miss($sformatf("write held from edge %0d of %0d planes not carried out",
                                       offset, width));
                    if (!write && rdata !== old_bit)
                        miss($sformatf("read held from edge %0d of %0d planes not carried out",
                                       offset, width));
                    draw_planes(width, 0);
                    operate_planes(width, 1'b0);
                    finish();
                end

        // PD and RST_N in mid-plane, CLK running or stopped
        for (int width = 3; width <= 8; width += 5)
            for (int plane = 0; plane < width; plane += (plane == 1 ? width - 2 : 1))
                for (int cycle = 0; cycle < 8; cycle += (cycle == 0 ? 4 : 3))
                    for (int power_down = 0; power_down < 2; power_down++)
                        for (int clock = RUNNING; clock <= STOP_LOW; clock++)
                            interrupt(power_down, width, plane, cycle, clock);

        // seeded sweep over every width, weights rewritten every block
        for (int block = 0; block < MIXED_BLOCKS; block++) begin
            case (block % 4)
                0: pattern = draw();
                1: pattern = draw() | draw();
                2: pattern = draw() & draw();
                3: pattern = draw() | draw() | draw();
            endcase
            write_all(pattern);
            for (int count = 0; count < 8 * MIXED_EACH; count++) begin
                int width, gap;
                width = 1 + (count * (2 * (block % 4) + 1) + block) % 8;
                draw_planes(width, block % 3);
                operate_planes(width, block % 2);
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
        $display("multibit_operations = %0d", multibit_operations);
        $finish;
    end

    initial begin
        #200_000_000;
        $fatal(1, "revmac_ctrl_tb: no end after 200 ms");
    end

endmodule
