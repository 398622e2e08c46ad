// tb_macsum: self-checking Icarus test of macsum_ctrl + macsum_calib, run
// through the bench harness (macsum_cosim) around a behavioural column.
//
// The behavioural column performs, in the high phase after each rising edge,
// the operation that ctrl launched at the falling edge before: a write pulse
// stores dc / dr into the fired rows of the compute / reference column; a
// read or compute sets dec from an offset model of the latch,
//   dec = 64 (S - T) + trim - OFFSET > 0,
// S and T being the ones on the fired rows of the two columns (for a read,
// S - T is +1 for a stored 1 and -1 for a stored 0). With no row fired the
// search must end on trim = OFFSET (clipped to 0..63).
//
// Plusargs: +prog=FILE (the program, see benches/program.py), +offset=N
// (default 37), +drift=N (OFFSET moves by N, up and down in turn, at the
// start of every search but the one after reset; default 0),
// +expect_errors=N (mismatches the program is built to give, default 0),
// +trace (print every operation with a row, a write or a read, with the
// rising edge after which it is performed, and the first and last edge of
// every search: tests/test_gen_cosim.py compares these with the benches'
// schedule),
// +expect_bad (the program must be refused), +cal_in_search=K (the test
// itself pulses cal for one edge in the middle of the K-th search that is not
// the one after a reset), and the search counts that must come out:
// +expect_cal=N, +expect_wait=N, +expect_insearch=N, +expect_midreset=N
// (exact) and +least_periodic=N (at least). The parameter CAL_EVERY (default
// ctrl's) is passed to ctrl; mk/rtl.mk builds the test with it at 13 and 5.
//
// It counts as failures: harness errors other than expected, a wrong trim
// after any search, a calibration that does not end 14 rising edges after
// rst_n rises, a column output changing while CLK is high (reset aside), a
// reference row pattern other than therm(max(P, T)) or a reference column
// that is not T ones at the bottom during a compute, a write or read that is
// not one-hot, a run that does not finish, and, for the searches:
//   - a search that starts with no request, or a request (a rising edge of
//     cal, or 2^CAL_EVERY edges after the last search ended with no request
//     between) whose search does not start within 3 edges (at the edge after
//     the end of the search in progress, for a request seen during one);
//   - busy low while a search runs or a request waits;
//   - a search that does not last 12 edges, or whose 12 trial codes are not
//     the successive approximation of the code it ends on;
//   - a row fired, a write or a read during a search;
//   - trim other than the last search's code outside a search, and the held
//     code (calib's register) other than it during a search;
//   - cal_done falling during a search after the first.
// Any unknown (x/z) output after time 0 counts in unknown_outputs; so does
// any output other than 0 (busy: 1) right after rst_n falls. The harness's
// `expected` must equal result except after a wrong decision. Prints
// failures = N, unknown_outputs = N and PASS or FAIL; vvp exits 1 on FAIL.
`timescale 1ns / 1ps

module tb_macsum #(
    parameter int CAL_EVERY = 13
);
    localparam real PERIOD = 8.0;      // ns
    localparam int  CAL_EDGES = 14;    // rising edges from rst_n release to cal_done
    localparam int  MAX_CYCLES = 20000;

    logic        clk = 1'b0, dec = 1'b0;
    logic [31:0] drow;
    logic [9:0]  dctl;
    logic [12:0] dstat;

    macsum_cosim #(.CAL_EVERY(CAL_EVERY)) dut (.din({clk, dec}), .drow(drow), .dctl(dctl), .dstat(dstat));

    always #(PERIOD / 2) clk = ~clk;

    // ---- the outputs, decoded from the vectors as logic.inc maps them
    logic [15:0] row_x, row_r;
    logic [5:0]  trim;
    logic [7:0]  errors;
    logic        wr, dc, dr, rd, done, cal_done, result, expected, busy;
    for (genvar i = 0; i < 16; i++) begin : g_rows
        assign row_x[i] = drow[31 - i];
        assign row_r[i] = drow[15 - i];
    end
    for (genvar i = 0; i < 6; i++) begin : g_trim
        assign trim[i] = dctl[5 - i];
    end
    for (genvar i = 0; i < 8; i++) begin : g_err
        assign errors[i] = dstat[12 - i];
    end
    assign {wr, dc, dr, rd} = dctl[9:6];
    assign {done, cal_done, result, expected, busy} = dstat[4:0];
    wire rst_n = dut.u_host.rst_n;
    // seen inside the logic: the harness's cal, ctrl's synchronised reset, the search window and the held code
    wire       cal       = dut.cal;
    wire       rst_i     = dut.u_ctrl.rst_i;
    wire       searching = dut.u_ctrl.u_calib.searching;
    wire [5:0] held      = dut.u_ctrl.u_calib.code;

    int edge_n = 0;                    // rising edges since time 0
    int offset = 37, offset0 = 37, expect_errors = 0, drift = 0;
    bit expect_bad = 0, trace = 0;
    int failures = 0, unknown_outputs = 0;

    function automatic int popcount(input logic [15:0] v);
        int n = 0;
        for (int i = 0; i < 16; i++) n += v[i];
        return n;
    endfunction

    function automatic logic [15:0] therm(input int n);
        return (n >= 16) ? 16'hFFFF : ((16'h1 << n) - 16'h1);
    endfunction

    task automatic fail(input string why);
        failures++;
        $display("tb_macsum: FAILURE at %0t ps: %s", $time, why);
    endtask

    // ---- behavioural column (power-up contents are arbitrary)
    logic [15:0] wc = 16'hDEAD, wref = 16'hBEEF;
    int ncompute = 0, nread = 0, nwrite = 0;
    always @(posedge clk) begin : column
        logic [15:0] rx, rr;
        logic        owr, ord, odc, odr;
        logic [5:0]  otrim;
        int          s, t, diff;
        rx = row_x; rr = row_r; owr = wr; ord = rd; odc = dc; odr = dr; otrim = trim;
        #(PERIOD / 8);
        if (trace && (rx != 0 || rr != 0 || owr || ord))
            $display("tb_macsum: performed after edge %0d: x %h r %h wr %0d rd %0d", edge_n, rx, rr, owr, ord);
        if (owr) begin
            nwrite++;
            if (ord) fail("wr and rd together");
            if (!((popcount(rx) == 1 && rr == 0) || (rx == 0 && rr != 0)))
                fail($sformatf("write to row_x %h row_r %h", rx, rr));
            for (int i = 0; i < 16; i++) begin
                if (rx[i]) wc[i] = odc;
                if (rr[i]) wref[i] = odr;
            end
        end else begin
            if (ord) begin
                nread++;
                if (popcount(rx) != 1 || rr != 0) fail($sformatf("read of row_x %h row_r %h", rx, rr));
                diff = ((wc & rx) != 0) ? 64 : -64;
            end else begin
                s = popcount(rx & wc);
                t = popcount(rr & wref);
                if (rx != 0 || rr != 0) begin
                    ncompute++;
                    if (wref != therm(popcount(wref)))
                        fail($sformatf("reference column holds %h, not T ones at the bottom", wref));
                    if (rr != therm(popcount(rx) > popcount(wref) ? popcount(rx) : popcount(wref)))
                        fail($sformatf("row_r %h for row_x %h and T = %0d", rr, rx, popcount(wref)));
                end
                diff = 64 * (s - t);
            end
            dec = (diff + int'(otrim) - offset) > 0;
        end
    end

    // ---- timing: column outputs change only while CLK is low (or under reset)
    always @(drow or dctl) begin
        #0;
        if ($time > 0 && clk !== 1'b0 && rst_n !== 1'b0)
            fail($sformatf("column output changed while CLK is high: row_x %h row_r %h ctl %b", row_x, row_r, dctl));
    end

    // ---- result and expected differ only after a wrong decision
    int differ = 0;
    always @(negedge clk) if (cal_done === 1'b1 && result !== expected) differ++;

    // ---- unknown outputs, at every edge
    always @(posedge clk or negedge clk) begin
        if ($time > 0 && ($isunknown(drow) || $isunknown(dctl) || $isunknown(dstat))) begin
            unknown_outputs++;
            $display("tb_macsum: unknown output at %0t ps: %b %b %b", $time, drow, dctl, dstat);
        end
    end

    // ---- reset: outputs 0 (busy 1) at once, then the calibration
    int rel_edge;          // rising edges since rst_n rose
    int ncal = 0;
    always @(negedge rst_n) begin
        #0.001;
        if ($isunknown(drow) || $isunknown(dctl) || $isunknown(dstat[3:0]) || drow != 0 || dctl != 0 || cal_done || result || !busy) begin
            unknown_outputs++;
            $display("tb_macsum: outputs not reset at %0t ps: %b %b %b", $time, drow, dctl, dstat);
        end
    end
    always @(posedge clk) begin
        if (!rst_n) rel_edge = -1;
        else rel_edge++;
    end
    always @(posedge cal_done) begin
        int want;
        ncal++;
        if (rel_edge != CAL_EDGES - 1)   // rel_edge counts from 0 at the edge that sees rst_n high
            fail($sformatf("calibration ended %0d rising edges after reset release, not %0d", rel_edge + 1, CAL_EDGES));
        @(negedge clk); #0.001;
        want = offset < 0 ? 0 : (offset > 63 ? 63 : offset);
        if (trim !== want[5:0]) fail($sformatf("trim %0d after calibration, not %0d", trim, want));
    end

    // ---- the searches
    // Edges are counted from time 0 (edge_n = 1 at the first rising edge). A request seen at edge c must
    // start its search in [c + 1, c + 3]; the timer's request comes at edge e + 2^CAL_EVERY after a
    // search ended at edge e; a request seen during a search starts the next one at the edge after it
    // ends. Counted: searches on cal (waited: started after c + 1), periodic ones, ones for a request
    // seen during a search, resets during a search.
    localparam int NONE = -1;
    localparam int K_RESET = 0, K_CAL = 1, K_TIMER = 2, K_INSEARCH = 3;
    logic cal_prev = 1'b1;        // cal at the edge before, as calib holds it (1 through reset)
    logic srch_prev = 1'b1;       // searching after the edge before
    bit   reset_since = 1'b1;     // rst_n was low since the search after it was seen to start
    int   want_lo = NONE, want_hi = NONE;   // window for the start of the requested search
    int   want_kind = K_CAL;
    int   want_seen = NONE;       // edge where the request was seen (busy must be 1 after it)
    bit   pend_after = 0;         // a cal came during the search in progress
    int   s_start = NONE, s_end = NONE;
    int   s_kind = K_RESET;
    logic [5:0] trials[$];
    logic [5:0] last_code = 6'd0;
    int   n_cal = 0, n_wait = 0, n_periodic = 0, n_pwait = 0, n_insearch = 0, n_midreset = 0, n_nonreset = 0;
    int   expect_cal = NONE, expect_wait = NONE, expect_insearch = NONE, expect_midreset = NONE;
    int   least_periodic = NONE, cal_in_search = NONE;
    bit   drift_up = 1;
    bit   force_cal = 0;

    always @(negedge rst_n) begin
        reset_since = 1'b1;
        if (s_start != NONE) n_midreset++;
        want_lo = NONE; want_hi = NONE; want_seen = NONE; pend_after = 0; s_start = NONE; s_end = NONE;
        trials.delete(); last_code = 6'd0;
    end

    // at each rising edge: a rising edge of cal as calib sees it
    always @(posedge clk) begin : requests
        logic c_now;
        edge_n++;
        c_now = cal;
        if (rst_i === 1'b1) begin
            if (c_now === 1'b1 && cal_prev === 1'b0 && !reset_since) begin
                if (srch_prev === 1'b1) begin
                    pend_after = 1;                    // served right after the search in progress
                end else if (want_lo != NONE && want_lo <= edge_n) begin
                    // a request waits already (or its search starts at this edge): served by that search
                end else if (want_lo == NONE || want_kind == K_TIMER) begin
                    want_lo = edge_n + 1; want_hi = edge_n + 3; want_kind = K_CAL; want_seen = edge_n;
                end
            end
            cal_prev = c_now;
        end else begin
            cal_prev = 1'b1;
        end
    end

    // just after each falling edge: the state after the rising edge before, and what was launched
    always @(negedge clk) begin : searches
        logic s_now;
        #0.001;
        s_now = searching;
        if (reset_since) begin
            // the search after reset: its first trial is launched at the first falling edge with rst_i high
            if (rst_n === 1'b1 && rst_i === 1'b1 && s_now === 1'b1) begin
                reset_since = 1'b0; s_start = edge_n; s_kind = K_RESET; trials.delete();
                trials.push_back(trim);
            end
        end else begin
            if (s_now === 1'b1 && srch_prev !== 1'b1) begin
                // a search started at this rising edge
                s_start = edge_n; trials.delete();
                if (want_lo == NONE || edge_n < want_lo || edge_n > want_hi) begin
                    fail($sformatf("search started at edge %0d with no request (window %0d .. %0d)", edge_n, want_lo, want_hi));
                    s_kind = K_CAL;
                end else begin
                    s_kind = want_kind;
                    if (s_kind == K_CAL && edge_n > want_seen + 1) n_wait++;
                    if (s_kind == K_TIMER && edge_n > want_seen + 1) n_pwait++;
                end
                n_nonreset++;
                case (s_kind)
                    K_CAL: n_cal++;
                    K_TIMER: n_periodic++;
                    default: n_insearch++;
                endcase
                want_lo = NONE; want_hi = NONE; want_seen = NONE;
                if (drift != 0) begin offset = drift_up ? offset + drift : offset - drift; drift_up = !drift_up; end
            end
            if (want_hi != NONE && edge_n > want_hi) begin
                fail($sformatf("requested search (window %0d .. %0d) did not start", want_lo, want_hi));
                want_lo = NONE; want_hi = NONE; want_seen = NONE;
            end
            if (s_now === 1'b1) begin
                if (s_start != NONE) trials.push_back(trim);
                if (busy !== 1'b1) fail($sformatf("busy low during a search after edge %0d", edge_n));
                if (drow != 0 || wr || rd) fail($sformatf("column operation launched during a search after edge %0d", edge_n));
                if (held !== last_code) fail($sformatf("held code %0d, not %0d, during a search", held, last_code));
                if (s_kind != K_RESET && cal_done !== 1'b1) fail("cal_done low during a search after the first");
            end else if (srch_prev === 1'b1 && s_start != NONE) begin
                // the search ended at this rising edge
                int want;
                s_end = edge_n;
                if (trace) $display("tb_macsum: search from edge %0d to %0d", s_start, s_end);
                if (s_end - s_start != 12) fail($sformatf("search from edge %0d to %0d, not 12 edges", s_start, s_end));
                if (trials.size() != 12) fail($sformatf("%0d trial codes in a search, not 12", trials.size()));
                else for (int j = 0; j < 6; j++) begin
                    logic [5:0] t;
                    t = (trim & ~((6'd1 << (6 - j)) - 6'd1)) | (6'd1 << (5 - j));
                    if (trials[2 * j] !== t || trials[2 * j + 1] !== t)
                        fail($sformatf("trial %0d of the search ending at edge %0d: %0d, %0d, not %0d", j, s_end,
                                       trials[2 * j], trials[2 * j + 1], t));
                end
                want = offset < 0 ? 0 : (offset > 63 ? 63 : offset);
                if (trim !== want[5:0]) fail($sformatf("trim %0d after the search ending at edge %0d, not %0d", trim, s_end, want));
                last_code = trim;
                s_start = NONE;
                if (pend_after) begin
                    want_lo = edge_n + 1; want_hi = edge_n + 1; want_kind = K_INSEARCH; want_seen = edge_n; pend_after = 0;
                end else begin
                    want_seen = edge_n + (1 << CAL_EVERY); want_lo = want_seen + 1; want_hi = want_seen + 3;
                    want_kind = K_TIMER;
                end
            end else if (trim !== last_code) begin
                fail($sformatf("trim %0d outside a search after edge %0d, not the last search's code %0d", trim, edge_n, last_code));
            end
            if (s_now !== 1'b1 && want_seen != NONE && edge_n >= want_seen && busy !== 1'b1)
                fail($sformatf("busy low after edge %0d while a search request waits", edge_n));
        end
        srch_prev = s_now;
        // the test's own cal pulse, seen at the 5th edge of the cal_in_search-th search after the first
        if (force_cal) begin
            release dut.cal;
            force_cal = 0;
        end else if (cal_in_search != NONE && s_start != NONE && s_kind != K_RESET && n_nonreset == cal_in_search
                     && edge_n == s_start + 4) begin
            force dut.cal = 1'b1;
            force_cal = 1;
        end
    end

    initial begin
        int cycles;
        void'($value$plusargs("offset=%d", offset));
        offset0 = offset;
        void'($value$plusargs("drift=%d", drift));
        trace = $test$plusargs("trace");
        void'($value$plusargs("expect_cal=%d", expect_cal));
        void'($value$plusargs("expect_wait=%d", expect_wait));
        void'($value$plusargs("expect_insearch=%d", expect_insearch));
        void'($value$plusargs("expect_midreset=%d", expect_midreset));
        void'($value$plusargs("least_periodic=%d", least_periodic));
        void'($value$plusargs("cal_in_search=%d", cal_in_search));
        void'($value$plusargs("expect_errors=%d", expect_errors));
        expect_bad = $test$plusargs("expect_bad");
        if (expect_bad) begin
            #(3 * PERIOD);
            if (dut.u_host.load_failed !== 1'b1 || errors !== 8'hFF)
                fail("the program was not refused");
        end else begin
            cycles = 0;
            while (done !== 1'b1 && cycles < MAX_CYCLES) begin @(posedge clk); cycles++; end
            if (done !== 1'b1) fail($sformatf("the program did not finish in %0d cycles", MAX_CYCLES));
            repeat (4) @(posedge clk);
            if (errors !== expect_errors[7:0])
                fail($sformatf("harness counted %0d wrong decisions, not %0d", errors, expect_errors));
            if (ncal == 0) fail("no calibration ended");
            if ((differ == 0) != (expect_errors == 0))
                fail($sformatf("result differed from expected in %0d cycles with %0d wrong decisions", differ, expect_errors));
            $display("tb_macsum: offset %0d (%0d at the end), %0d calibrations, %0d computes, %0d reads, %0d writes, %0d cycles",
                     offset0, offset, ncal, ncompute, nread, nwrite, cycles);
            $display("tb_macsum: CAL_EVERY %0d, searches after reset %0d, on cal %0d (%0d waited for a command), periodic %0d (%0d waited), for a cal during a search %0d; resets during a search %0d",
                     CAL_EVERY, ncal, n_cal, n_wait, n_periodic, n_pwait, n_insearch, n_midreset);
            if (expect_cal != NONE && n_cal != expect_cal) fail($sformatf("%0d searches on cal, not %0d", n_cal, expect_cal));
            if (expect_wait != NONE && n_wait != expect_wait) fail($sformatf("%0d searches waited, not %0d", n_wait, expect_wait));
            if (expect_insearch != NONE && n_insearch != expect_insearch)
                fail($sformatf("%0d searches for a cal during a search, not %0d", n_insearch, expect_insearch));
            if (expect_midreset != NONE && n_midreset != expect_midreset)
                fail($sformatf("%0d resets during a search, not %0d", n_midreset, expect_midreset));
            if (least_periodic != NONE && n_periodic < least_periodic)
                fail($sformatf("%0d periodic searches, fewer than %0d", n_periodic, least_periodic));
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && unknown_outputs == 0) begin
            $display("PASS");
            $finish;
        end
        $display("FAIL");
        $fatal(1, "tb_macsum failed");
    end
endmodule
