// tb_logic: self-checking bench of ctrl and calib around the column model
//
// The product logic (macsum_ctrl with macsum_calib) drives the column's
// real-number model (macsum_model, model/macsum_model.sv) directly, as the
// column's ports do: row_x -> X, row_r -> R, wr dc dr rd -> WR DC DR RD,
// trim -> T, and DEC back to ctrl.
//
// The model's parameters are stimuli here, not a corner: the parameter file
// (+model_params=PATH, tests/cases/logic_model.params) and the sense
// amplifier's offset, fixed at start-up by the model's plusarg
// +model_sa_offset_mv=X and moved by the bench at every search (the model's
// task set_offset_mv): to either end of the trim range, just beyond both ends (the code
// must stop at 0 or 63), and drifts of up to 3 LSB either way between
// searches. No figure of the column is judged here, only the logic.
//
// Stimulus (fixed seed, +seed=N, +phases=N): random and directed phases of
// writes, reads, computes at every threshold (S = T - 1, T + 1 and T over
// varied rows, with fired rows of weight 0), reference rewrites (threshold
// up, down, repeated), cal requests (pulsed and held, also during a
// search), idle stretches longer than 2^CAL_EVERY cycles for the periodic
// search, and asynchronous resets in the middle of a write, a compute or read, a
// reference write and a search.
//
// Scoreboard. Every READ and COMPUTE taken by ctrl gets its expected result
// from the weights written so far (popcount(x AND w) > thr, the stored bit
// for a READ), at the edge that ctrl's documented latency gives (2 edges
// after the issue; a COMPUTE waits one edge a reference write). A sum equal
// to the threshold is undefined and not checked; so is a decision on a row
// whose write a reset cut (until it is written again). Protocol, at every
// edge: what ctrl launched matches the command (rows, data, read or
// write), row_r is therm(max(P, T)) and the reference column holds T ones
// at the bottom during a compute, writes and reads are one-hot, no row, wr
// or rd during a search, outputs change only while CLK is low (reset
// aside), trim holds the last search's code outside searches. After every
// search the code must be the one the model's offset gives (the highest
// code that the model decides 0 with no row fired, asked of the model's
// task decide_at); a search starts within 3 edges of a request,
// at the edge after the search in progress for one that came during it, and
// 2^CAL_EVERY + 1 to + 3 edges after the last one ended, and never without
// one of these; cal_done rises at the 14th rising edge after rst_n rises.
//
// Prints failures = N and, beside it, commands, checked, searches, resets
// and the resets by kind; vvp exits non-zero on a failure or a crash.
`timescale 1ns / 1ps

module tb_logic #(
    parameter int CAL_EVERY = 5
);
    localparam real PERIOD = 10.0;         // ns
    localparam int  MAX_EDGES = 1000000;

    // ---- the logic and the column
    logic        clk = 1'b0, rst_n = 1'b1, cal = 1'b0, wdata = 1'b0;
    logic [1:0]  op = 2'd0;
    logic [15:0] x = 16'd0;
    logic [3:0]  thr = 4'd0, wrow = 4'd0;
    logic        dec;
    logic [15:0] row_x, row_r;
    logic        wr, dc, dr, rd, cal_done, busy, result;
    logic [5:0]  trim;

    macsum_ctrl #(.CAL_EVERY(CAL_EVERY)) u_ctrl (
        .clk (clk), .rst_n (rst_n), .op (op), .x (x), .thr (thr), .wdata (wdata), .wrow (wrow), .cal (cal),
        .dec (dec), .row_x (row_x), .row_r (row_r), .wr (wr), .dc (dc), .dr (dr), .rd (rd), .trim (trim),
        .cal_done (cal_done), .busy (busy), .result (result)
    );

    macsum_model u_col (
        .CLK (clk), .WR (wr), .DC (dc), .DR (dr), .RD (rd), .X (row_x), .R (row_r), .T (trim), .DEC (dec)
    );

    always #(PERIOD / 2) clk = ~clk;

    wire rst_i     = u_ctrl.rst_i;
    wire searching = u_ctrl.u_calib.searching;

    // ---- counts
    int failures = 0, n_cmd = 0, n_checked = 0, n_unchecked = 0, n_ties = 0, n_search = 0, n_reset = 0;
    int n_rst_write = 0, n_rst_op = 0, n_rst_ref = 0, n_rst_search = 0, n_rst_idle = 0;
    int n_periodic = 0, n_calreq = 0, n_first_t0 = 0, n_first_t = 0, n_waited = 0;
    int n_thr_seen[16];
    int edge_n = 0;
    int rel_edge = -1;                     // rising edge just before rst_n rose (-1: none to check)

    task automatic fail(input string why);
        failures++;
        if (failures <= 40) $display("tb_logic: FAILURE at %0t ps (edge %0d): %s", $time, edge_n, why);
    endtask

    function automatic int popcount(input logic [15:0] v);
        int n = 0;
        for (int i = 0; i < 16; i++) n += (v[i] === 1'b1);
        return n;
    endfunction

    function automatic logic [15:0] therm(input int n);
        return (n >= 16) ? 16'hFFFF : ((16'h1 << n) - 16'h1);
    endfunction

    function automatic bit onehot(input logic [15:0] v);
        return !$isunknown(v) && v != 0 && (v & (v - 16'h1)) == 0;
    endfunction

    // ---- random numbers: xorshift32, seeded from +seed
    int unsigned rs = 32'h2545F491;
    function automatic int unsigned rnd();
        rs ^= rs << 13; rs ^= rs >> 17; rs ^= rs << 5;
        return rs;
    endfunction
    function automatic int rint(input int lo, input int hi);   // lo .. hi
        return lo + int'(rnd() % (hi - lo + 1));
    endfunction

    // ---- the model's offset and the code it calls for
    // The model's offset at code 32 (its off0) is set in trim steps (LSB,
    // its lsb). A search must end on the highest code that still decides 0
    // with no row fired (0 when every code decides 1), asked of the model's
    // own decision (its task decide_at) code by code, so the check holds
    // whatever the model adds to the offset with no row fired.
    real offset_lsb = 0.0;
    task automatic set_offset(input real o);
        offset_lsb = o;
        u_col.set_offset_mv(o * u_col.lsb * 1e3);
    endtask
    task automatic want_code(output int code);
        logic d;
        code = 0;
        for (int c = 0; c < 64; c++) begin
            u_col.decide_at(16'h0, 16'h0, 1'b0, c[5:0], d);
            if (d === 1'b0) code = c;
        end
    endtask
    real offsets[$];                        // offsets taken at successive searches (cycled)
    int  off_i = 0;
    real walk = 0.0;
    task automatic next_offset();
        // every third search a listed value (the range's ends, beyond them, mid), else a drift of -3 .. +3 LSB
        if (off_i % 3 == 0) begin
            set_offset(offsets[(off_i / 3) % offsets.size()]);
            walk = offset_lsb;
        end else begin
            walk = walk + (real'(rint(-30, 30)) / 10.0);
            if (walk > 30.5) walk = 30.5 - 3.37;
            if (walk < -30.5) walk = -30.5 + 3.41;
            if ($abs(walk - $floor(walk + 0.5)) < 0.05) walk = walk + 0.25;   // off a code's boundary
            set_offset(walk);
        end
        off_i++;
    endtask

    // ---- scoreboard state (the bench's view of the column)
    logic [15:0] w_exp = 16'h0;            // weights written
    logic [15:0] w_known = 16'h0;          // rows whose weight is known
    logic        ref_ok = 1'b0;            // ctrl holds a reference threshold (not since reset)
    int          ref_t = 0;
    // operations taken and not yet performed or compared
    typedef struct packed {
        int          kind;                 // 1 WRITE, 2 READ, 3 COMPUTE
        logic [15:0] x;
        int          thr;
        int          row;
        logic        wd;
        int          perform;              // rising edge after which the column performs it
        logic        expect_v;
        bit          check;
        bit          tie;                  // S = T: undefined, not checked
    } op_t;
    // queues hold the packed form (Icarus has no queue of structs)
    logic [$bits(op_t)-1:0] pend[$];
    logic [$bits(op_t)-1:0] dues[$];       // performed, result due at perform + 1
    int  last_write_row = -1, last_write_edge = -1;
    function automatic int perform_of(input op_t o);
        return o.perform;
    endfunction

    // shadow of the column's bits, from what ctrl launches (x: unknown)
    logic [15:0] sh_c = 16'hxxxx, sh_r = 16'hxxxx;

    // ---- searches
    int  srch_start = -1, last_end = -1, last_code = -1;
    bit  srch_prev = 1'b1;
    bit  after_reset = 1'b1;               // the next search is the one after reset
    int  req_due = -1;                     // a search must start by this edge (-1: none asked)
    int  req_from = -1;                    // ... and not before this edge
    bit  req_in_search = 1'b0;             // a request came during the search in progress
    bit  req_by_cal = 1'b0;                // the search due comes from cal (busy must be 1 meanwhile)
    bit  req_timer = 1'b0;                 // the search due is the periodic one
    logic cal_prev = 1'b1;

    // ---- the driver's queue
    localparam int Q_NOP = 0, Q_WRITE = 1, Q_READ = 2, Q_COMPUTE = 3, Q_CAL = 4, Q_RESET = 5, Q_IDLE = 6;
    typedef struct packed {
        int          kind;
        logic [15:0] x;
        int          thr;
        int          row;
        logic        wd;
        int          n;                    // CAL: edges high; RESET: ns after its edge (+ 0.3); IDLE: edges;
                                           // WRITE, READ, COMPUTE: edges of cal raised with it (0: none)
    } cmd_t;
    logic [$bits(cmd_t)-1:0] cq[$];
    logic [15:0] g_w = 16'h0;              // the generator's view of the weights
    logic [15:0] g_known = 16'h0;
    cmd_t presented;
    bit   is_presented = 1'b0;
    int   cal_left = 0, idle_left = 0;
    int   phases = 60, phase_n = 0;
    bit   finished = 1'b0;
    bit   in_reset = 1'b0;

    function automatic cmd_t c_write(input int row, input logic d);
        cmd_t c; c.kind = Q_WRITE; c.row = row; c.wd = d; c.x = 0; c.thr = 0; c.n = 0; return c;
    endfunction
    function automatic cmd_t c_read(input int row);
        cmd_t c; c.kind = Q_READ; c.row = row; c.wd = 0; c.x = 0; c.thr = 0; c.n = 0; return c;
    endfunction
    function automatic cmd_t c_comp(input logic [15:0] xv, input int t);
        cmd_t c; c.kind = Q_COMPUTE; c.row = 0; c.wd = 0; c.x = xv; c.thr = t; c.n = 0; return c;
    endfunction
    function automatic cmd_t c_other(input int kind, input int n);
        cmd_t c; c.kind = kind; c.row = 0; c.wd = 0; c.x = 0; c.thr = 0; c.n = n; return c;
    endfunction

    // an input word with popcount(x AND g_w) = s, and up to z fired rows of weight 0 (-1: random)
    function automatic logic [15:0] x_sum(input int s, input int z);
        int ones[16], zeros[16];
        int no, nz, j;
        logic [15:0] v;
        v = 0; no = 0; nz = 0;
        for (int i = 0; i < 16; i++) if (g_known[i]) begin
            if (g_w[i]) begin ones[no] = i; no++; end
            else begin zeros[nz] = i; nz++; end
        end
        if (z < 0) z = rint(0, nz);
        if (z > nz) z = nz;
        for (int i = 0; i < s && no > 0; i++) begin
            j = rint(0, no - 1); v[ones[j]] = 1'b1; ones[j] = ones[no - 1]; no--;
        end
        for (int i = 0; i < z; i++) begin
            j = rint(0, nz - 1); v[zeros[j]] = 1'b1; zeros[j] = zeros[nz - 1]; nz--;
        end
        return v;
    endfunction

    task automatic q_write(input int row, input logic d);
        cq.push_back(c_write(row, d)); g_w[row] = d; g_known[row] = 1'b1;
    endtask
    task automatic q_weights(input logic [15:0] w);
        for (int i = 0; i < 16; i++) q_write(i, w[i]);
    endtask

    // one phase of stimulus, appended to the queue
    task automatic gen_phase();
        int kind, n, s, t, row;
        logic [15:0] w;
        cmd_t c;
        phase_n++;
        // rows left unknown by a reset are written first
        if (g_known != 16'hFFFF) begin
            for (int i = 0; i < 16; i++) if (!g_known[i]) q_write(i, rnd() & 1);
        end
        kind = (phase_n <= 15) ? phase_n - 1 : rint(0, 14);
        case (kind)
            0: begin                               // a weight pattern, read back
                case (rint(0, 4))
                    0: w = 16'h0F0F; 1: w = 16'hFFFF; 2: w = 16'h0000; 3: w = 16'hA5C3; default: w = rnd();
                endcase
                q_weights(w);
                for (int i = 0; i < 16; i++) cq.push_back(c_read(i));
            end
            1, 9: begin                            // every threshold, up then down, S = T - 1, T + 1, T
                for (int k = 0; k < 32; k++) begin
                    t = (k < 16) ? k : 31 - k;
                    for (int d = -1; d <= 1; d++) begin
                        s = t + d;
                        if (s >= 0 && s <= popcount(g_w)) cq.push_back(c_comp(x_sum(s, -1), t));
                    end
                end
            end
            2: begin                               // random computes, thresholds in random order
                for (int k = 0; k < 24; k++) cq.push_back(c_comp(rnd(), rint(0, 15)));
            end
            3: begin                               // a cal pulse among computes, then a held one
                t = rint(0, 15);
                cq.push_back(c_comp(x_sum(rint(0, popcount(g_w)), -1), t));
                cq.push_back(c_other(Q_IDLE, 3));
                c = c_comp(x_sum(rint(0, popcount(g_w)), -1), (t + rint(1, 15)) % 16);
                c.n = 1;                           // cal with it: the search waits for its reference write
                cq.push_back(c);
                cq.push_back(c_other(Q_CAL, 1));
                cq.push_back(c_comp(x_sum(rint(0, popcount(g_w)), -1), rint(0, 15)));
                cq.push_back(c_read(rint(0, 15)));
                cq.push_back(c_other(Q_CAL, rint(2, 20)));
                cq.push_back(c_comp(rnd(), rint(0, 15)));
            end
            4: begin                               // reset in the middle of a write
                row = rint(0, 15);
                cq.push_back(c_write(row, ~g_w[row]));
                g_known[row] = 1'b0;
                cq.push_back(c_other(Q_RESET, rint(1, 14)));       // before its edge, or in its high phase
            end
            5: begin                               // reset in the middle of a compute (no reference write) or read
                t = rint(0, 15);
                cq.push_back(c_comp(x_sum(rint(0, popcount(g_w)), -1), t));
                cq.push_back(c_other(Q_IDLE, 2));
                if (rint(0, 2) == 0) cq.push_back(c_read(rint(0, 15)));
                else cq.push_back(c_comp(x_sum(rint(0, popcount(g_w)), -1), t));
                cq.push_back(c_other(Q_RESET, rint(1, 24)));       // before its result is taken
            end
            6: begin                               // reset in the middle of a search
                cq.push_back(c_other(Q_CAL, 1));
                cq.push_back(c_other(Q_RESET, rint(25, 125)));     // the search runs 20 .. 140 ns on
            end
            7: begin                               // idle: the periodic search
                cq.push_back(c_other(Q_IDLE, rint((1 << CAL_EVERY) + 4, 2 << CAL_EVERY)));
            end
            8: begin                               // write then read of the opposite value
                row = rint(0, 15);
                q_write(row, ~g_w[row]); cq.push_back(c_read(row));
                q_write(row, ~g_w[row]); cq.push_back(c_read(row));
            end
            10: begin                              // a cal during a search, commands around it
                cq.push_back(c_other(Q_CAL, 1));
                cq.push_back(c_other(Q_IDLE, rint(3, 8)));
                cq.push_back(c_other(Q_CAL, 1));
                cq.push_back(c_comp(x_sum(rint(0, popcount(g_w)), -1), rint(0, 15)));
            end
            11: begin                              // every row fired, thresholds around the weight count
                n = popcount(g_w);
                for (int d = -2; d <= 2; d++) if (n + d >= 0 && n + d <= 15) cq.push_back(c_comp(16'hFFFF, n + d));
                cq.push_back(c_comp(16'h00FF, 3)); cq.push_back(c_comp(16'hFF00, 3));
            end
            12: begin                              // random writes, reads and computes
                for (int k = 0; k < 24; k++) case (rint(0, 3))
                    0: q_write(rint(0, 15), rnd() & 1);
                    1: cq.push_back(c_read(rint(0, 15)));
                    default: cq.push_back(c_comp(rnd(), rint(0, 15)));
                endcase
            end
            13: begin                              // reset in the middle of a reference write
                t = rint(0, 15);
                cq.push_back(c_comp(x_sum(rint(0, popcount(g_w)), -1), t));
                cq.push_back(c_comp(x_sum(rint(0, popcount(g_w)), -1), (t + rint(1, 15)) % 16));
                cq.push_back(c_other(Q_RESET, rint(3, 14)));       // before the write's edge, or in its high phase
            end
            default: begin                         // a reset at a random time after any command
                case (rint(0, 2))
                    0: begin row = rint(0, 15); cq.push_back(c_write(row, rnd() & 1)); g_known[row] = 1'b0; end
                    1: cq.push_back(c_read(rint(0, 15)));
                    default: cq.push_back(c_comp(rnd(), rint(0, 15)));
                endcase
                cq.push_back(c_other(Q_RESET, rint(1, 60)));
            end
        endcase
    endtask

    // ---- reset: pulled at a planned time, released just after a rising edge one or two cycles later
    task automatic pull_reset();
        in_reset = 1'b1;
        rst_n = 1'b0;
        n_reset++;
    endtask

    // at rst_n's fall: what it cut, and what the column may hold now
    always @(negedge rst_n) begin : cut
        bit high, any_write, any_op;
        high = (clk === 1'b1);
        any_write = 0; any_op = 0;
        foreach (pend[i]) begin
            op_t o;
            o = pend[i];
            if (o.kind == 1) any_write = 1; else any_op = 1;
        end
        // a write performed in this high phase may be cut short: its row (or rows) unknown
        if (high && (wr === 1'b1 || $time == 0)) begin
            for (int i = 0; i < 16; i++) begin
                if (row_x[i] === 1'b1) begin sh_c[i] = 1'bx; end
                if (row_r[i] === 1'b1) begin sh_r[i] = 1'bx; end
            end
            if (last_write_edge == edge_n && last_write_row >= 0) begin
                w_known[last_write_row] = 1'b0; any_write = 1;
            end
        end
        if ($time > 0) begin
            if (searching === 1'b1 && !after_reset) n_rst_search++;
            else if (any_write || (high && wr === 1'b1 && row_x != 0)) n_rst_write++;
            else if (u_ctrl.state != 2'd0 || (wr === 1'b1 && row_r != 0)) n_rst_ref++;
            else if (any_op || dues.size() > 0) n_rst_op++;
            else n_rst_idle++;
        end
        pend.delete(); dues.delete();
        ref_ok = 1'b0; rel_edge = -1;
        srch_start = -1; last_code = -1; after_reset = 1'b1; req_due = -1; req_from = -1; req_in_search = 0;
        g_w = w_exp; g_known = w_known;
        cq.delete(); is_presented = 0; cal_left = 0; idle_left = 0; cal = 1'b0; req_by_cal = 0; req_timer = 0;
        op = 2'd0; x = 16'd0; thr = 4'd0; wdata = 1'b0; wrow = 4'd0;
        if ($time > 1) next_offset();      // drift while reset: the search after it must follow
        // release just after the rising edge 1 or 2 cycles on
        repeat (rint(1, 2)) @(posedge clk);
        #(PERIOD / 20);
        rst_n = 1'b1;
        in_reset = 1'b0;
        rel_edge = edge_n;
    end

    // cal_done rises at the 14th rising edge after rst_n rises (ctrl's synchroniser, then 6 steps of 2)
    always @(negedge clk) begin : cal_end
        #(PERIOD / 20);
        if (rel_edge >= 0 && rst_n === 1'b1) begin
            if (edge_n < rel_edge + 14 && cal_done !== 1'b0)
                fail($sformatf("cal_done %b at edge %0d, %0d edges after reset release", cal_done, edge_n, edge_n - rel_edge));
            if (edge_n == rel_edge + 14) begin
                if (cal_done !== 1'b1) fail("cal_done not 1 at the 14th rising edge after reset release");
                rel_edge = -1;
            end
        end
    end

    // ---- the driver and the scoreboard, at each rising edge
    always @(posedge clk) begin : edge_
        bit taken, performed;
        op_t o;
        edge_n++;
        performed = 0;
        // operations performed after this edge: check what ctrl launched (values before the edge)
        while (pend.size() > 0 && perform_of(pend[0]) == edge_n) begin
            o = pend.pop_front();
            performed = 1;
            check_launch(o);
            if (o.kind == 1) begin
                w_exp[o.row] = o.wd; w_known[o.row] = 1'b1;
                last_write_row = o.row; last_write_edge = edge_n;
            end else begin
                if (o.kind == 2) begin
                    o.check = w_known[o.row];
                    o.expect_v = w_exp[o.row];
                end else begin
                    int s;
                    s = popcount(o.x & w_exp);
                    o.check = ((o.x & ~w_known) == 0) && s != o.thr;
                    o.tie = s == o.thr;
                    o.expect_v = s > o.thr;
                end
                dues.push_back(o);
            end
        end
        if (!performed && !(searching === 1'b1)) check_quiet();
        shadow();
        // the command on the bus is taken at this edge when busy is 0 (values before the edge)
        taken = (rst_n === 1'b1 && rst_i === 1'b1 && busy === 1'b0);
        if (taken && is_presented) take(presented);
        // search requests seen at this edge
        requests();
        // present what comes next
        if (!in_reset) present(taken);
    end

    // the result of a decision due at the edge before: compared after the falling edge
    always @(negedge clk) begin : compare
        #(PERIOD / 20);
        while (dues.size() > 0 && perform_of(dues[0]) + 1 < edge_n) begin
            fail($sformatf("decision of the operation performed after edge %0d was never compared", perform_of(dues[0])));
            void'(dues.pop_front());
        end
        if (dues.size() > 0 && perform_of(dues[0]) + 1 == edge_n && rst_n === 1'b1) begin
            op_t o;
            o = dues.pop_front();
            if (o.check) begin
                n_checked++;
                if (result !== o.expect_v)
                    fail($sformatf("%s x %h thr %0d row %0d (weights %h, model %h, trim %0d, offset %0.3f LSB): result %b, expected %b",
                                   o.kind == 2 ? "READ" : "COMPUTE", o.x, o.thr, o.row, w_exp, u_col.wc, trim, offset_lsb, result, o.expect_v));
            end else begin
                n_unchecked++;
                if (o.tie) n_ties++;
            end
        end
        searches();
    end

    // what ctrl must have launched for the operation performed after this edge
    task automatic check_launch(input op_t o);
        case (o.kind)
            1: if (row_x !== (16'h1 << o.row) || row_r !== 16'h0 || wr !== 1'b1 || rd !== 1'b0 || dc !== o.wd)
                fail($sformatf("WRITE row %0d data %b launched as row_x %h row_r %h wr %b rd %b dc %b",
                               o.row, o.wd, row_x, row_r, wr, rd, dc));
            2: if (row_x !== (16'h1 << o.row) || row_r !== 16'h0 || wr !== 1'b0 || rd !== 1'b1)
                fail($sformatf("READ row %0d launched as row_x %h row_r %h wr %b rd %b", o.row, row_x, row_r, wr, rd));
            default: begin
                int p, m;
                p = popcount(o.x); m = (p > o.thr) ? p : o.thr;
                n_thr_seen[o.thr]++;
                if (row_x !== o.x || wr !== 1'b0 || rd !== 1'b0)
                    fail($sformatf("COMPUTE x %h launched as row_x %h wr %b rd %b", o.x, row_x, wr, rd));
                if (row_r !== therm(m))
                    fail($sformatf("COMPUTE x %h thr %0d: row_r %h, not therm(max(P, T)) = %h", o.x, o.thr, row_r, therm(m)));
                if (sh_r !== therm(o.thr))
                    fail($sformatf("COMPUTE thr %0d: the reference column holds %h, not %h", o.thr, sh_r, therm(o.thr)));
            end
        endcase
    endtask

    // rows lo .. hi-1 set, nothing else, lo < hi
    function automatic bit one_span(input logic [15:0] v);
        int lo;
        if ($isunknown(v) || v == 0) return 0;
        lo = 0;
        while (!v[lo]) lo++;
        return v == (therm(lo + popcount(v)) & ~therm(lo));
    endfunction

    // no operation of the bench's is performed after this edge: only NOPs and reference writes
    task automatic check_quiet();
        if (rst_n !== 1'b1) return;
        if (rd !== 1'b0 || row_x !== 16'h0)
            fail($sformatf("a row or a read with no operation to perform: row_x %h rd %b", row_x, rd));
        if (wr === 1'b1 && !one_span(row_r))
            fail($sformatf("reference write of rows %h, not one span", row_r));
        if (wr !== 1'b1 && row_r !== 16'h0)
            fail($sformatf("reference rows %h fired outside a compute or write", row_r));
    endtask

    // the column's bits as ctrl writes them
    task automatic shadow();
        if (wr === 1'b1 && rd === 1'b1) fail("wr and rd together");
        if (wr === 1'b1) begin
            if (!((onehot(row_x) && row_r == 0) || (row_x == 0 && row_r != 0)))
                fail($sformatf("write to row_x %h row_r %h: not one row of the compute column or the reference alone", row_x, row_r));
            for (int i = 0; i < 16; i++) begin
                if (row_x[i] === 1'b1) sh_c[i] = dc;
                if (row_r[i] === 1'b1) sh_r[i] = dr;
            end
        end
        if (rd === 1'b1 && !(onehot(row_x) && row_r == 0))
            fail($sformatf("read of row_x %h row_r %h: not one-hot", row_x, row_r));
    endtask

    // the command taken at this edge
    task automatic take(input cmd_t c);
        op_t o;
        int nref;
        n_cmd++;
        o.kind = c.kind; o.x = c.x; o.thr = c.thr; o.row = c.row; o.wd = c.wd; o.check = 0; o.expect_v = 0; o.tie = 0;
        nref = 0;
        if (c.kind == Q_COMPUTE) begin
            if (!ref_ok) begin
                nref = (c.thr != 0) ? 2 : 1;
                if (c.thr == 0) n_first_t0++; else n_first_t++;
            end
            else if (c.thr != ref_t) nref = 1;
            ref_ok = 1'b1; ref_t = c.thr;
        end
        o.perform = edge_n + nref + 1;
        pend.push_back(o);
    endtask

    // a rising edge of cal as calib sees it: a search is due
    task automatic requests();
        logic c_now;
        c_now = cal;
        if (rst_i === 1'b1) begin
            if (c_now === 1'b1 && cal_prev === 1'b0) begin
                n_calreq++;
                if (searching === 1'b1) req_in_search = 1'b1;
                else if (req_due < 0 || req_due > edge_n + 3) begin req_from = edge_n + 1; req_due = edge_n + 3; req_by_cal = 1; req_timer = 0; end
            end
            cal_prev = c_now;
        end else cal_prev = 1'b1;
    endtask

    // after each falling edge: the searches (state after the rising edge before)
    task automatic searches();
        logic s_now;
        s_now = searching;
        if (rst_n !== 1'b1 || rst_i !== 1'b1) begin srch_prev = s_now; return; end
        if (s_now === 1'b1 && srch_prev !== 1'b1) begin
            // a search started at this rising edge
            srch_start = edge_n;
            n_search++;
            if (req_from < 0 || edge_n < req_from || edge_n > req_due)
                fail($sformatf("search started at edge %0d with no request due (window %0d .. %0d)", edge_n, req_from, req_due));
            if (req_timer) n_periodic++;
            if (req_by_cal && edge_n > req_from) n_waited++;
            req_from = -1; req_due = -1; req_by_cal = 0; req_timer = 0;
            next_offset();
        end else if (s_now === 1'b1 && after_reset && srch_start < 0) begin
            srch_start = edge_n;          // the search after reset
            n_search++;
        end
        if (s_now !== 1'b1 && srch_prev === 1'b1 && srch_start >= 0) begin
            // a search ended at this rising edge: the code launched at this falling edge
            int want;
            want_code(want);
            if (edge_n - srch_start != 12 && !(after_reset && edge_n - srch_start == 11))
                fail($sformatf("search from edge %0d to %0d", srch_start, edge_n));
            if (trim !== want[5:0])
                fail($sformatf("trim %0d after the search ending at edge %0d, not %0d (offset %0.3f LSB)",
                               trim, edge_n, want, offset_lsb));
            last_code = trim; last_end = edge_n; srch_start = -1; after_reset = 1'b0;
            if (req_in_search) begin req_from = edge_n + 1; req_due = edge_n + 1; req_in_search = 0; end
            else if (req_due < 0) begin
                req_from = edge_n + (1 << CAL_EVERY) + 1; req_due = edge_n + (1 << CAL_EVERY) + 3; req_timer = 1;
            end
        end else if (s_now !== 1'b1 && last_code >= 0 && trim !== last_code[5:0]) begin
            fail($sformatf("trim %0d outside a search, not the last search's code %0d", trim, last_code));
        end
        if (s_now === 1'b1 && (row_x !== 16'h0 || row_r !== 16'h0 || wr !== 1'b0 || rd !== 1'b0))
            fail($sformatf("operation launched during a search: row_x %h row_r %h wr %b rd %b", row_x, row_r, wr, rd));
        if (s_now === 1'b1 && busy !== 1'b1) fail("busy low during a search");
        if (s_now === 1'b1 && last_code >= 0 && u_ctrl.u_calib.code !== last_code[5:0])
            fail($sformatf("calib's held code %0d during a search, not %0d", u_ctrl.u_calib.code, last_code));
        if (req_due >= 0 && req_due < edge_n) begin
            fail($sformatf("a search due by edge %0d did not start", req_due));
            req_from = -1; req_due = -1;
        end
        if (req_by_cal && s_now !== 1'b1 && busy !== 1'b1) fail("busy low while a search request waits");
        srch_prev = s_now;
    endtask

    // the next bus content, given after the edge (a command stays until it is taken)
    task automatic present(input bit taken);
        cmd_t c;
        if (cal_left > 0) begin
            cal_left--;
            if (cal_left == 0) cal <= 1'b0;
        end
        if (is_presented && !taken) return;          // held: not taken at this edge
        is_presented = 0;
        op <= 2'd0; x <= 16'd0; thr <= 4'd0; wdata <= 1'b0; wrow <= 4'd0;
        if (idle_left > 0) begin idle_left--; return; end
        if (busy === 1'b1 && !taken) return;
        while (1) begin
            if (cq.size() == 0) begin
                if (phase_n >= phases) begin
                    if (!finished && pend.size() == 0 && dues.size() == 0 && searching !== 1'b1 && cal_left == 0) begin
                        finished = 1;
                        idle_left = 4;
                    end
                    return;
                end
                gen_phase();
            end
            c = cq.pop_front();
            case (c.kind)
                Q_CAL: begin
                    if (cal_left > 0) continue;      // cal still high: no new rising edge
                    cal <= 1'b1; cal_left = c.n;
                    return;
                end
                Q_IDLE: begin idle_left = c.n; return; end
                Q_RESET: begin
                    // c.n + 0.3 ns after this edge (never on a clock edge), whatever is in flight then
                    int d;
                    d = c.n;
                    fork begin #(real'(d) + 0.3); if (rst_n === 1'b1) pull_reset(); end join_none
                    idle_left = 8;
                    return;
                end
                Q_NOP: return;
                default: begin
                    presented = c; is_presented = 1;
                    if (c.n > 0 && cal_left == 0) begin cal <= 1'b1; cal_left = c.n; end
                    op <= c.kind[1:0]; x <= c.x; thr <= c.thr[3:0]; wdata <= c.wd; wrow <= c.row[3:0];
                    return;
                end
            endcase
        end
    endtask

    // ---- outputs to the column change only while CLK is low (reset aside)
    always @(row_x or row_r or wr or dc or dr or rd or trim) begin
        #0;
        if ($time > 0 && clk === 1'b1 && rst_n === 1'b1)
            fail($sformatf("column output changed while CLK is high: row_x %h row_r %h wr %b dc %b dr %b rd %b trim %0d",
                           row_x, row_r, wr, dc, dr, rd, trim));
    end

    // ---- the run
    initial begin
        int seed, edges;
        real o0;
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("phases=%d", phases));
        rs = 32'h2545F491 ^ (seed * 32'h9E3779B9);
        if (rs == 0) rs = 1;
        // the listed offsets (LSB at code 32): the range's ends (codes 0, 63), just beyond them, near them, inside
        offsets = '{31.6, -31.4, 33.0, -33.5, 0.2, -12.7, 19.3, 30.9, -30.6};
        foreach (n_thr_seen[i]) n_thr_seen[i] = 0;
        #0.0005;                           // after the model has read its parameters
        o0 = u_col.off0 / u_col.lsb;
        offset_lsb = o0;
        walk = o0;
        // reset at the start: pulled 1 ps after time 0, released after the first rising edge
        #0.0005 pull_reset();
        edges = 0;
        while (!(finished && idle_left == 0) && edges < MAX_EDGES) begin @(posedge clk); edges++; end
        repeat (2) @(posedge clk);
        if (edges >= MAX_EDGES) fail($sformatf("the run did not end in %0d edges", MAX_EDGES));
        if (n_rst_write == 0) fail("no reset cut a write");
        if (n_rst_op == 0) fail("no reset cut a compute or read");
        if (n_rst_search == 0) fail("no reset cut a search");
        if (n_rst_ref == 0) fail("no reset cut a reference write");
        if (n_periodic == 0) fail("no periodic search");
        foreach (n_thr_seen[i]) if (n_thr_seen[i] == 0) fail($sformatf("no compute at threshold %0d", i));
        if (n_first_t0 == 0 || n_first_t == 0) fail("no first compute after reset with threshold 0, or none with another");
        if (n_waited == 0) fail("no search on cal waited for a command in flight");
        $display("tb_logic: seed %0d, offset %0.3f LSB at start, %0.3f at the end, CAL_EVERY %0d, %0d edges",
                 seed, o0, offset_lsb, CAL_EVERY, edge_n);
        $display("tb_logic: resets cutting a write %0d, a compute or read %0d, a reference write %0d, a search %0d, idle %0d",
                 n_rst_write, n_rst_op, n_rst_ref, n_rst_search, n_rst_idle);
        $display("tb_logic: first computes after reset at threshold 0 %0d, other %0d; searches on cal that waited %0d",
                 n_first_t0, n_first_t, n_waited);
        $display("commands = %0d", n_cmd);
        $display("checked = %0d", n_checked);
        $display("unchecked = %0d", n_unchecked);
        $display("ties = %0d", n_ties);
        $display("searches = %0d", n_search);
        $display("periodic_searches = %0d", n_periodic);
        $display("cal_requests = %0d", n_calreq);
        $display("resets = %0d", n_reset);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS");
            $finish;
        end
        $display("FAIL");
        $fatal(1, "tb_logic failed");
    end
endmodule
