// macsum_ctrl: command sequencing of the macsum-latch column.
//
// Commands (op, x, thr, wdata, wrow) are sampled at a rising edge while
// busy = 0:
//   op 0 NOP      no row fired (the column still precharges and senses)
//   op 1 WRITE    row_x = onehot(wrow), wr = 1, dc = wdata
//   op 2 READ     row_x = onehot(wrow), rd = 1; result <- dec (1 = stored 1)
//   op 3 COMPUTE  row_x = x, row_r = therm(max(popcount(x), thr));
//                 result <- dec (1 = popcount(x AND w) > thr)
// Before a COMPUTE whose thr differs from the threshold last written into the
// reference column (or after reset), the reference is rewritten first, with
// busy = 1: rows [ref_t, thr) to 1 or [thr, ref_t) to 0 in one cycle, or,
// after reset, rows [0, thr) to 1 (left out when thr = 0) and rows [thr, 16)
// to 0.
//
// Timing. Every output to the column is a register launched on the FALLING
// clock edge, while the word lines are closed and precharge is on. An
// operation decided at rising edge a is launched at falling edge a, performed
// in the high phase after rising edge a+1, and its dec is sampled at rising
// edge a+2, where result is updated. Operations can follow every cycle.
// Latency from the edge that accepts a command to the edge that updates
// result: READ and COMPUTE 2 cycles, COMPUTE with one reference write 3, with
// two reference writes 4 (busy for 1 or 2 cycles). A search never changes
// these latencies: it starts only once the last command has been issued.
//
// Calibration (macsum_calib). After every reset it searches the trim code
// (busy = 1, cal_done = 0; no row, wr = rd = 0): cal_done rises at the 14th
// rising edge after rst_n rises (2 for the synchroniser, 6 steps of 2), and
// the searched code is launched at the falling edge after it. It searches
// again on a rising edge of cal and every 2^CAL_EVERY cycles: busy rises at
// the edge after the request is seen (a command taken at that edge still
// runs), the search starts at the first edge where no command is in flight
// or held (a COMPUTE's reference writes and the COMPUTE itself come first),
// and busy falls at the edge that ends it, 12 edges after its start; the old
// code stays on trim until then, apart from the search's own trial codes.
// cal_done stays 1 through these searches. During reset every column output,
// cal_done and result are 0 and busy is 1 (no command is taken).
//
// Synthesisable SystemVerilog. rst_n is asserted asynchronously and released
// through a two-flop synchroniser on the rising edge. cal is synchronous to
// clk, like the commands.
`timescale 1ns / 1ps

module macsum_ctrl #(
    parameter int CAL_EVERY = 13           // periodic search every 2^CAL_EVERY cycles (rtl/notes.md)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  op,
    input  logic [15:0] x,
    input  logic [3:0]  thr,
    input  logic        wdata,
    input  logic [3:0]  wrow,
    input  logic        cal,
    input  logic        dec,
    output logic [15:0] row_x,
    output logic [15:0] row_r,
    output logic        wr,
    output logic        dc,
    output logic        dr,
    output logic        rd,
    output logic [5:0]  trim,
    output logic        cal_done,
    output logic        busy,
    output logic        result
);
    localparam logic [1:0] OP_NOP = 2'd0, OP_WRITE = 2'd1, OP_READ = 2'd2, OP_COMPUTE = 2'd3;
    localparam logic [1:0] S_IDLE = 2'd0, S_ZERO = 2'd1, S_COMP = 2'd2;

    // therm(n): bits 0 .. n-1 set, n = 0 .. 16
    function automatic logic [15:0] therm(input logic [4:0] n);
        therm = (n >= 5'd16) ? 16'hFFFF : ((16'h1 << n) - 16'h1);
    endfunction

    function automatic logic [4:0] popcount(input logic [15:0] v);
        popcount = '0;
        for (int i = 0; i < 16; i++) popcount = popcount + {4'd0, v[i]};
    endfunction

    // ---- reset: asynchronous assertion, release synchronised to the rising edge
    logic [1:0] rst_sync;
    logic       rst_i;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_i = rst_sync[1];

    // ---- calibration
    logic [5:0] trim_next;
    logic       idle, searching, cal_req;
    macsum_calib #(.CAL_EVERY(CAL_EVERY)) u_calib (
        .clk       (clk),
        .rst_n     (rst_i),
        .cal       (cal),
        .idle      (idle),
        .dec       (dec),
        .trim_next (trim_next),
        .done      (cal_done),
        .searching (searching),
        .req       (cal_req)
    );

    // ---- sequencer, rising edge: decides the next column operation
    // The operation for the next falling edge is held in compact form: which
    // kind, the compute column's row source, the written data, and the span
    // [lo, hi) of reference rows. The falling-edge stage below decodes it.
    logic [1:0]  state;
    logic [3:0]  ref_t;     // threshold held in the reference column
    logic        ref_ok;    // ref_t is valid (cleared by reset)
    logic [15:0] c_x;       // x of the COMPUTE issued or held
    logic [3:0]  c_row;     // row of a WRITE or READ
    logic        c_wrx, c_rd, c_comp, c_wref, c_dc, c_dr;
    logic [4:0]  c_hi, c_lo;
    logic [1:0]  want;      // want[0]: op issued one edge ago reads dec; want[1]: two edges ago

    logic [1:0]  n_state;
    logic [3:0]  n_ref_t;
    logic        n_ref_ok;
    logic [15:0] n_x;
    logic [3:0]  n_row;
    logic        n_wrx, n_rd, n_comp, n_wref, n_dc, n_dr, n_want;
    logic [4:0]  n_hi, n_lo;

    // one popcount serves the direct COMPUTE and the held one
    logic        held;
    logic [15:0] cx;
    logic [3:0]  ct;
    logic [4:0]  cp, cmax;
    assign held = (state == S_COMP);
    assign cx   = held ? c_x : x;
    assign ct   = held ? ref_t : thr;
    assign cp   = popcount(cx);
    assign cmax = (cp > {1'b0, ct}) ? cp : {1'b0, ct};          // max(P, T)

    always_comb begin
        n_state = state; n_ref_t = ref_t; n_ref_ok = ref_ok;
        n_x = c_x; n_row = c_row;
        n_wrx = 1'b0; n_rd = 1'b0; n_comp = 1'b0; n_wref = 1'b0; n_dc = 1'b0; n_dr = 1'b0; n_want = 1'b0;
        n_hi = '0; n_lo = '0;
        case (state)
            S_IDLE: if (!busy) case (op)
                OP_WRITE: begin
                    n_row = wrow; n_wrx = 1'b1; n_dc = wdata;
                end
                OP_READ: begin
                    n_row = wrow; n_rd = 1'b1; n_want = 1'b1;
                end
                OP_COMPUTE: begin
                    n_x = x;
                    if (ref_ok && thr == ref_t) begin        // rows [0, max(P, T))
                        n_comp = 1'b1; n_hi = cmax; n_want = 1'b1;
                    end else begin
                        n_ref_t = thr; n_ref_ok = 1'b1; n_wref = 1'b1; n_state = S_COMP;
                        if (!ref_ok) begin
                            if (thr != 4'd0) begin           // rows [0, T) to 1, then [T, 16) to 0
                                n_hi = {1'b0, thr}; n_dr = 1'b1; n_state = S_ZERO;
                            end else begin                   // T = 0: rows [0, 16) to 0
                                n_hi = 5'd16;
                            end
                        end else if (thr > ref_t) begin      // rows [ref_t, T) to 1
                            n_hi = {1'b0, thr}; n_lo = {1'b0, ref_t}; n_dr = 1'b1;
                        end else begin                       // rows [T, ref_t) to 0
                            n_hi = {1'b0, ref_t}; n_lo = {1'b0, thr};
                        end
                    end
                end
                default: ;                                   // NOP
            endcase
            S_ZERO: begin                                    // after reset: rows [T, 16) to 0
                n_wref = 1'b1; n_hi = 5'd16; n_lo = {1'b0, ref_t}; n_state = S_COMP;
            end
            S_COMP: begin                                    // the held COMPUTE
                n_comp = 1'b1; n_hi = cmax; n_want = 1'b1; n_state = S_IDLE;
            end
            default: n_state = S_IDLE;
        endcase
    end

    always_ff @(posedge clk or negedge rst_i) begin
        if (!rst_i) begin
            state <= S_IDLE; ref_t <= '0; ref_ok <= 1'b0;
            c_x <= '0; c_row <= '0;
            c_wrx <= 1'b0; c_rd <= 1'b0; c_comp <= 1'b0; c_wref <= 1'b0; c_dc <= 1'b0; c_dr <= 1'b0;
            c_hi <= '0; c_lo <= '0;
            want <= 2'b00; result <= 1'b0;
        end else begin
            state <= n_state; ref_t <= n_ref_t; ref_ok <= n_ref_ok;
            c_x <= n_x; c_row <= n_row;
            c_wrx <= n_wrx; c_rd <= n_rd; c_comp <= n_comp; c_wref <= n_wref; c_dc <= n_dc; c_dr <= n_dr;
            c_hi <= n_hi; c_lo <= n_lo;
            want <= {want[0], n_want};
            if (want[1]) result <= dec;
        end
    end

    // a search or a request holds every command; reference writes hold the next one
    assign idle = (state == S_IDLE);
    assign busy = searching | cal_req | ~idle;

    // ---- launch, falling edge: every output to the column
    logic [15:0] l_x, l_r;
    assign l_x = (c_wrx | c_rd) ? (16'h1 << c_row) : (c_comp ? c_x : 16'h0);
    assign l_r = therm(c_hi) & ~therm(c_lo);

    always_ff @(negedge clk or negedge rst_i) begin
        if (!rst_i) begin
            row_x <= '0; row_r <= '0; wr <= 1'b0; dc <= 1'b0; dr <= 1'b0; rd <= 1'b0; trim <= '0;
        end else begin
            row_x <= l_x; row_r <= l_r; wr <= c_wrx | c_wref; dc <= c_dc; dr <= c_dr; rd <= c_rd;
            trim  <= trim_next;
        end
    end
endmodule
