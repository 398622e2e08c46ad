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
// (default 37), +expect_errors=N (mismatches the program is built to give,
// default 0), +expect_bad (the program must be refused).
//
// It counts as failures: harness errors other than expected, a wrong trim
// after any calibration, a calibration that does not end 14 rising edges
// after rst_n rises, a column output changing while CLK is high (reset
// aside), a reference row pattern other than therm(max(P, T)) or a reference
// column that is not T ones at the bottom during a compute, a write or read
// that is not one-hot, and a run that does not finish. Any unknown (x/z)
// output after time 0 counts in unknown_outputs; so does any output other
// than 0 (busy: 1) right after rst_n falls. The harness's `expected` must
// equal result except after a wrong decision. Prints failures = N,
// unknown_outputs = N and PASS or FAIL; vvp exits 1 on FAIL.
`timescale 1ns / 1ps

module tb_macsum;
    localparam real PERIOD = 8.0;      // ns
    localparam int  CAL_EDGES = 14;    // rising edges from rst_n release to cal_done
    localparam int  MAX_CYCLES = 20000;

    logic        clk = 1'b0, dec = 1'b0;
    logic [31:0] drow;
    logic [9:0]  dctl;
    logic [12:0] dstat;

    macsum_cosim dut (.din({clk, dec}), .drow(drow), .dctl(dctl), .dstat(dstat));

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

    int offset = 37, expect_errors = 0;
    bit expect_bad = 0;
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

    initial begin
        int cycles;
        void'($value$plusargs("offset=%d", offset));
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
            $display("tb_macsum: offset %0d, %0d calibrations, %0d computes, %0d reads, %0d writes, %0d cycles",
                     offset, ncal, ncompute, nread, nwrite, cycles);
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
