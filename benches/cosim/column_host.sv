// ----------------------------------------------------------------------------
// column_host.sv -- bench host of the column bench: trim, levels, MAC
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The host plays the microcontroller. It reads its plan from plan.hex in the
// run folder, one step a line: kind[31:28], level or data[20:16], word or row[15:0].
//   1  trim search on level 8 with input word X
//   2  one operation at a level with input word X
//   3  weight write, data bit and row
//   4  first plane of a multi-bit operation, its level and input word X
//   5  next plane of that operation, its level and input word X
//   0  end of the plan
// Operations run back to back with START held high. X for the next operation
// is set at the falling edge inside cycle 7 of the one before, and TRIM at the
// falling edge after the rising edge that registers CODE, while the comparator
// is still in reset and both CDAC sides track. Every host event falls on a CLK
// edge, because a delay inside d_cosim's Icarus run reversed its time once
// when ngspice rejected a step.
//
// A kind 4 step and the kind 5 steps after it are the planes of one multi-bit
// operation, most significant first, and IBITS is their count less one. IBITS
// and START are set with plane 0 and held until the last plane's cycle 7, so
// the control must ignore both in between. Each further plane is put on X at
// the falling edge after the rising edge that raised XNEXT. CODE is read after
// each plane's end edge, and SUM with DONE after the last.
module column_host #(
    parameter int    STEPS       = 64,
    parameter int    TRIM_LEVEL  = 8
) (
    input  logic        clk,
    input  logic        ready,
    input  logic        done,
    input  logic [4:0]  code,
    input  logic [12:0] sum,
    input  logic        xnext,
    output logic        start,
    output logic [15:0] x,
    output logic [3:0]  trim,
    output logic [3:0]  waddr,
    output logic        wdata,
    output logic        we,
    output logic        re,
    output logic [2:0]  ibits,
    output logic        finished
);

    localparam int WANTED = TRIM_LEVEL + 8;

    logic [31:0] plan [0:STEPS-1];

    // ------------------------------------------------------------ trim search
    // The code rises with TRIM. low is the least TRIM code t with code(t) >= WANTED,
    // high the greatest with code(t) <= WANTED, and the window is low to high.
    int low_min, low_max, high_min, high_max;

    task automatic narrow(input int t, input int result,
                          inout int lmin, inout int lmax, inout int hmin, inout int hmax);
        if (result < WANTED) begin
            if (t + 1 > lmin) lmin = t + 1;
            if (t > hmin)     hmin = t;
        end else if (result > WANTED) begin
            if (t - 1 < hmax) hmax = t - 1;
            if (t < lmax)     lmax = t;
        end else begin
            if (t < lmax) lmax = t;
            if (t > hmin) hmin = t;
        end
    endtask

    function automatic bit settled(input int lmin, input int lmax, input int hmin,
                                   input int hmax);
        return lmin >= lmax && hmin >= hmax;
    endfunction

    function automatic int next_trial();
        if (low_min < low_max) return (low_min + low_max) / 2;
        return (high_min + high_max + 1) / 2;
    endfunction

    // true when every possible result of a trial at t ends the search
    task automatic last_trial(input int t, output bit all_settled);
        int lmin, lmax, hmin, hmax;
        all_settled = 1;
        for (int result = WANTED - 1; result <= WANTED + 1; result++) begin
            lmin = low_min; lmax = low_max; hmin = high_min; hmax = high_max;
            narrow(t, result, lmin, lmax, hmin, hmax);
            all_settled &= settled(lmin, lmax, hmin, hmax);
        end
    endtask

    // ------------------------------------------------------------ plan
    // A failure raises FINISHED, which ends the transient, and holds the host;
    // $finish inside d_cosim would end the simulator's run without its results.
    event never;

    task automatic stop();
        start    = 1'b0;
        finished = 1'b1;
        @(never);
    endtask

    int          step;
    logic [3:0]  kind;
    logic [15:0] search_word;
    int          trial;
    bit          searching;

    function automatic logic [3:0] kind_of(input int index);
        return index < STEPS ? plan[index][31:28] : 4'd0;
    endfunction

    // Sets X for the operation that begins at the next rising edge, or drops
    // START, and returns the step taken (-1 for a search trial, else the plan index).
    task automatic next_operation(output int taken);
        if (searching) begin
            x = search_word;
            taken = -1;
        end else if (kind_of(step) == 4'd2) begin
            x = plan[step][15:0];
            taken = step;
            step++;
        end else begin
            start = 1'b0;
            taken = -2;
        end
    endtask

    task automatic run_operations();
        int current, following, result, window_low, window_high;
        bit last;
        next_operation(current);
        start = 1'b1;
        @(posedge clk);
        forever begin
            repeat (7) @(posedge clk);
            @(negedge clk);
            // a trial whose results all end the search is the last one
            if (searching) begin
                last_trial(trial, last);
                if (last) searching = 0;
            end
            next_operation(following);
            @(posedge clk);
            @(negedge clk);
            if (done !== 1'b1) begin
                $display("column_host: no DONE at %0t", $time);
                stop();
            end
            result = code;
            if (current == -1) begin
                $display("column_host: trim %0d code %0d", trial, result);
                narrow(trial, result, low_min, low_max, high_min, high_max);
                if (settled(low_min, low_max, high_min, high_max)) begin
                    window_low  = low_min;
                    window_high = high_max;
                    if (window_low > window_high) begin
                        $display("column_host: no trim code decodes level %0d", TRIM_LEVEL);
                        stop();
                    end
                    // a half-code centre is taken upwards
                    trial = (window_low + window_high + 1) / 2;
                    $display("column_host: trim window %0d to %0d, trim %0d",
                             window_low, window_high, trial);
                end else begin
                    trial = next_trial();
                end
                trim = 4'(trial);
            end else begin
                $display("column_host: level %0d code %0d", plan[current][20:16], result);
            end
            if (following == -2) return;
            current = following;
        end
    endtask

    // ------------------------------------------------------------ multi-bit operation
    task automatic run_planes();
        int first, planes;
        first  = step;
        planes = 1;
        while (planes < 8 && kind_of(first + planes) == 4'd5) planes++;
        if (kind_of(first + planes) == 4'd5) begin
            $display("column_host: more than 8 planes from step %0d", first);
            stop();
        end
        step += planes;

        ibits = 3'(planes - 1);
        x     = plan[first][15:0];
        start = 1'b1;
        for (int plane = 0; plane <= planes; plane++) begin
            // the rising edge that ends the plane before and takes this one
            @(posedge clk);
            @(negedge clk);
            if (plane > 0) begin
                if (done !== (plane == planes)) begin
                    $display("column_host: DONE %b after plane %0d of %0d at %0t",
                             done, plane - 1, planes, $time);
                    stop();
                end
                $display("column_host: plane %0d level %0d code %0d", plane - 1,
                         plan[first + plane - 1][20:16], code);
            end
            if (plane == planes) break;

            if (xnext !== (plane < planes - 1)) begin
                $display("column_host: XNEXT %b after plane %0d was taken at %0t",
                         xnext, plane, $time);
                stop();
            end
            if (plane < planes - 1) x = plan[first + plane + 1][15:0];

            repeat (7) @(posedge clk);
            @(negedge clk);
            if (plane == planes - 1) begin
                start = 1'b0;
                ibits = 3'd0;
            end
        end
        $display("column_host: sum %0d", sum);
    endtask

    initial begin
        $readmemh("plan.hex", plan);
        start    = 1'b0;
        x        = '0;
        trim     = 4'(TRIM_LEVEL);
        waddr    = '0;
        wdata    = 1'b0;
        we       = 1'b0;
        re       = 1'b0;
        ibits    = 3'd0;
        finished = 1'b0;
        step     = 0;
        searching = 0;

        // READY is taken at a falling edge, as a host on CLK takes it, because the
        // deck's initial state raises it for a fraction of a nanosecond at time zero
        do @(negedge clk); while (ready !== 1'b1);

        while (kind_of(step) != 4'd0) begin
            kind = kind_of(step);
            if (kind == 4'd1) begin
                search_word = plan[step][15:0];
                low_min = 0;  low_max = 16;
                high_min = -1; high_max = 15;
                trial = 8;
                trim = 4'(trial);
                searching = 1;
                step++;
                run_operations();
                @(negedge clk);
            end else if (kind == 4'd2) begin
                run_operations();
                @(negedge clk);
            end else if (kind == 4'd3) begin
                // one request a cycle, taken at once while no operation runs;
                // an access takes two cycles
                waddr = plan[step][3:0];
                wdata = plan[step][16];
                we    = 1'b1;
                @(negedge clk);
                we    = 1'b0;
                @(negedge clk);
                $display("column_host: write row %0d to %0d", plan[step][3:0], plan[step][16]);
                step++;
            end else if (kind == 4'd4) begin
                run_planes();
                @(negedge clk);
            end else begin
                $display("column_host: unknown step %h", plan[step]);
                stop();
            end
        end
        $display("column_host: plan done");
        finished = 1'b1;
    end

endmodule

// ------------------------------------------------------------ bench top
// revmac_ctrl and the host in one Icarus run, since d_cosim holds one
// Icarus simulation a deck. The host's pins leave through the deck's bridges
// and source resistors, and return to revmac_ctrl as its inputs.
module column_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] x,
    input  logic [3:0]  waddr,
    input  logic        wdata,
    input  logic        we,
    input  logic        re,
    input  logic        dec,
    input  logic        sense,
    input  logic [2:0]  ibits,

    output logic        rst,
    output logic        smpn,
    output logic        smpp,
    output logic        cmpen,
    output logic [4:0]  dac,
    output logic [15:0] sel,
    output logic [15:0] wle,
    output logic        wen,
    output logic        wbit,
    output logic        pchb,
    output logic        sae,
    output logic        rdata,
    output logic [4:0]  code,
    output logic        done,
    output logic        ready,
    output logic [12:0] sum,
    output logic        xnext,

    output logic        host_start,
    output logic [15:0] host_x,
    output logic [3:0]  host_trim,
    output logic [3:0]  host_waddr,
    output logic        host_wdata,
    output logic        host_we,
    output logic        host_re,
    output logic [2:0]  host_ibits,
    output logic        host_finished
);

    revmac_ctrl ctrl (.*);

    column_host host (
        .clk, .ready, .done, .code, .sum, .xnext,
        .start(host_start), .x(host_x), .trim(host_trim), .waddr(host_waddr),
        .wdata(host_wdata), .we(host_we), .re(host_re), .ibits(host_ibits),
        .finished(host_finished)
    );

endmodule
