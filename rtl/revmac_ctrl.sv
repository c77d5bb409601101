// ----------------------------------------------------------------------------
// revmac_ctrl.sv -- phase sequencer, SAR register, accumulator, weight access
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module revmac_ctrl (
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
    output logic        xnext
);

    // ------------------------------------------------------------ ready
    // rst_n comes from the column's always-on wake synchroniser, which clears on PD
    // or RST_N and releases on CLK, so it needs no second stage here. READY follows
    // it at once, because VCM and VCMP have settled by the first N sample (design
    // notes 5.9).
    assign ready = rst_n;

    // ------------------------------------------------------------ phase sequencer
    // phase counts cycles 0 to 7 of a plane while busy is set, and planes_left the
    // planes still to come after it. Every phase output is registered from the next
    // state, so none can glitch. START, X and IBITS are taken at the edge that begins
    // an operation; each further plane is taken from X at the edge that ends the
    // plane before, and START is not looked at until the last plane's cycle 7.
    logic        busy, busy_next;
    logic [2:0]  phase, phase_next;
    logic [2:0]  planes_left;
    logic [15:0] x_held;
    logic        plane_end, last_plane, begin_op, next_plane, take_x;
    logic        clk_plane;

    assign plane_end  = busy && phase == 3'd7;
    assign last_plane = planes_left == 3'd0;
    assign begin_op   = start && (!busy || (plane_end && last_plane));
    assign next_plane = plane_end && !last_plane;
    assign take_x     = begin_op || next_plane;

    always_comb begin
        busy_next  = busy && phase != 3'd7;
        phase_next = phase + 3'd1;
        if (take_x) begin
            busy_next  = 1'b1;
            phase_next = 3'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy  <= 1'b0;
            phase <= 3'd0;
        end else begin
            busy  <= busy_next;
            phase <= busy_next ? phase_next : 3'd0;
        end

    // X, plane count, CODE and SUM
    revmac_clock_gate plane_gate (.clk, .enable(begin_op || plane_end), .gated(clk_plane));

    always_ff @(posedge clk_plane or negedge rst_n)
        if (!rst_n) begin
            planes_left <= 3'd0;
            x_held      <= '0;
        end else begin
            if (begin_op)        planes_left <= ibits;
            else if (next_plane) planes_left <= planes_left - 3'd1;
            if (take_x) x_held <= x;
        end

    // the host may put the next plane on X from this edge on
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) xnext <= 1'b0;
        else        xnext <= (begin_op && ibits != 3'd0) || (next_plane && planes_left != 3'd1);

    // ------------------------------------------------------------ SAR register
    logic [4:0] trial, result;
    logic       clk_sar;

    // dec high: the level lies above the trial threshold, so the bit stays
    assign result = dec ? dac : dac & ~trial;

    // The gate opens in cycles 3 to 7, where CMPEN is high. The register rests at
    // 10000 from the end of cycle 7 until the gate opens again, because side N's
    // bottom plates follow it from the N sample on.
    revmac_clock_gate sar_gate (.clk, .enable(cmpen), .gated(clk_sar));

    always_ff @(posedge clk_sar or negedge rst_n)
        if (!rst_n) begin
            dac   <= 5'b10000;
            trial <= 5'b10000;
        end else if (phase == 3'd7) begin
            dac   <= 5'b10000;
            trial <= 5'b10000;
        end else begin
            dac   <= result | (trial >> 1);
            trial <= trial >> 1;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) done <= 1'b0;
        else        done <= plane_end && last_plane;

    // ------------------------------------------------------------ plane results
    // SUM = 2 SUM + level after each plane, most significant plane first. A plane's
    // level is its code less 8, held to 0..16, so SUM stays within 0..4080 and
    // SUM[12] is always low. Only a multi-bit operation enables the register, and
    // the result holds until the first plane of the next one ends.
    logic        multi, first_plane;
    logic [4:0]  level;
    logic [11:0] total;

    always_comb
        if (result < 5'd8)       level = 5'd0;
        else if (result > 5'd24) level = 5'd16;
        else                     level = result - 5'd8;

    always_ff @(posedge clk_plane or negedge rst_n)
        if (!rst_n) begin
            code        <= 5'd0;
            multi       <= 1'b0;
            first_plane <= 1'b0;
            total       <= '0;
        end else begin
            if (plane_end) code <= result;
            if (multi && plane_end)
                total <= (first_plane ? 12'd0 : {total[10:0], 1'b0}) + 12'(level);
            if (begin_op) begin
                multi       <= ibits != 3'd0;
                first_plane <= ibits != 3'd0;
            end else if (plane_end) begin
                first_plane <= 1'b0;
            end
        end

    assign sum = {1'b0, total};

    // ------------------------------------------------------------ sampling and reset
    // Both CDACs track while idle and in cycle 0. The OTA reset is closed while
    // idle and in the high half of cycle 0.
    logic reset_window, reset_fall;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            smpn         <= 1'b1;
            smpp         <= 1'b1;
            cmpen        <= 1'b0;
            reset_window <= 1'b1;
        end else begin
            smpn         <= !busy_next || phase_next == 3'd0;
            smpp         <= !busy_next || phase_next <= 3'd2;
            cmpen        <= busy_next && phase_next >= 3'd3;
            reset_window <= !busy_next || phase_next == 3'd0;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_fall <= 1'b0;
        else        reset_fall <= busy && phase == 3'd0;

    assign rst = reset_window & ~reset_fall;

    // ------------------------------------------------------------ input lines
    // IL falls at the falling edge of cycle 1 and returns at the rising edge of cycle 4.
    logic line_rise_window, line_fall_window;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) line_rise_window <= 1'b0;
        else        line_rise_window <= busy_next && phase_next >= 3'd1 && phase_next <= 3'd3;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) line_fall_window <= 1'b0;
        else        line_fall_window <= busy && phase >= 3'd1 && phase <= 3'd3;

    assign sel = (line_rise_window & line_fall_window) ? x_held : 16'h0000;

    // ------------------------------------------------------------ weight access
    // An access takes two cycles and waits while an operation runs, one deep. In its
    // first cycle the bit lines precharge in the high half and WL with the write or
    // sense pulse acts in the low half. The pulses end at the rising edge that starts
    // the second cycle, the precharge returns at its falling edge, and the address and
    // write data change at the earliest on the rising edge after that.
    logic       pend_valid, pend_write, pend_data;
    logic [3:0] pend_addr;
    logic       acc_valid, acc_write, acc_data;
    logic [3:0] acc_addr;
    logic       take_new, take_pend, acc_next;
    logic       clk_access;

    assign take_pend = pend_valid && !busy_next && !acc_valid;
    assign take_new  = (we || re) && !busy_next && !acc_valid && !pend_valid;
    assign acc_next  = take_pend || take_new;

    revmac_clock_gate access_gate (.clk, .enable(we || re || pend_valid || acc_valid),
                                   .gated(clk_access));

    always_ff @(posedge clk_access or negedge rst_n)
        if (!rst_n) begin
            pend_valid <= 1'b0;
            pend_write <= 1'b0;
            pend_data  <= 1'b0;
            pend_addr  <= '0;
        end else begin
            if (take_pend) pend_valid <= 1'b0;
            if ((we || re) && !take_new && (!pend_valid || take_pend)) begin
                pend_valid <= 1'b1;
                pend_write <= we;
                pend_data  <= wdata;
                pend_addr  <= waddr;
            end
        end

    always_ff @(posedge clk_access or negedge rst_n)
        if (!rst_n) begin
            acc_valid <= 1'b0;
            acc_write <= 1'b0;
            acc_data  <= 1'b0;
            acc_addr  <= '0;
        end else begin
            acc_valid <= acc_next;
            if (take_pend) begin
                acc_write <= pend_write;
                acc_data  <= pend_data;
                acc_addr  <= pend_addr;
            end else if (take_new) begin
                acc_write <= we;
                acc_data  <= wdata;
                acc_addr  <= waddr;
            end
        end

    // ------------------------------------------------------------ access pulses
    // Each pulse is the XOR of a falling-edge toggle and its rising-edge copy, so it
    // starts and ends on a register edge and one flip-flop changes at a time.
    logic [15:0] wl_fall, wl_rise;
    logic        wen_fall, wen_rise, sae_fall, sae_rise, pch_off;
    logic        clk_toggle;

    // The toggles take the falling edge of a gate on CLK, which passes it only in a
    // cycle whose rising edge found the enable high, so the enable looks one cycle
    // ahead: acc_next for a toggle and acc_valid for the return of pch_off. The gate
    // is not fed with the inverted clock, because CTS does not trace the clock
    // through an inverter ahead of a gate and would leave its 19 loads unbuffered.
    revmac_clock_gate toggle_gate (.clk, .enable(acc_next || acc_valid), .gated(clk_toggle));

    always_ff @(negedge clk_toggle or negedge rst_n)
        if (!rst_n) begin
            wl_fall  <= '0;
            wen_fall <= 1'b0;
            sae_fall <= 1'b0;
            pch_off  <= 1'b0;
        end else begin
            pch_off <= acc_valid;
            if (acc_valid) begin
                wl_fall[acc_addr] <= ~wl_fall[acc_addr];
                if (acc_write) wen_fall <= ~wen_fall;
                else           sae_fall <= ~sae_fall;
            end
        end

    // A toggle falls in a cycle with acc_valid high, so the access gate passes the
    // rising edge that ends that cycle, which is the only edge where a copy changes.
    always_ff @(posedge clk_access or negedge rst_n)
        if (!rst_n) begin
            wl_rise  <= '0;
            wen_rise <= 1'b0;
            sae_rise <= 1'b0;
        end else begin
            wl_rise  <= wl_fall;
            wen_rise <= wen_fall;
            sae_rise <= sae_fall;
        end

    assign wle  = wl_fall ^ wl_rise;
    assign wen  = wen_fall ^ wen_rise;
    assign sae  = sae_fall ^ sae_rise;
    assign pchb = pch_off;
    assign wbit = acc_data;

    // the sense latch holds its bit after SAE falls, so it is taken on the same edge
    always_ff @(posedge clk_access or negedge rst_n)
        if (!rst_n)                       rdata <= 1'b0;
        else if (acc_valid && !acc_write) rdata <= sense;

endmodule

// ---------------------------------------------------------------- clock gate
// gated follows clk in each cycle whose rising edge finds enable high. The latch
// is open while clk is low, so enable must settle before that edge. The platform
// lists sg13g2_lgcp_1 as dont-use, which keeps the tools from choosing the cell
// but leaves this instance in place.
module revmac_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_held;

    always_latch
        if (!clk) enable_held <= enable;

    // A continuous assignment puts every gated edge in the same time step as its
    // CLK edge and ahead of any nonblocking update, as for a register on CLK.
    assign gated = clk & enable_held;
`endif

endmodule
