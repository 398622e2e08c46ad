// tb_yield: the model over mismatch samples
//
// Each sample: draw_mismatch(seed); the calibration's search (six steps, MSB
// first, no row fired, as rtl/calib.sv); then S = T - 1 and T + 1 for
// T = 1..15 over three row patterns, the reference holding T ones in rows
// 0..T-1 and firing rows 0..max(P, T) - 1 (as rtl/ctrl.sv):
//   0  x all ones, S ones among the weights (16 - S zero cells fired)
//   1  x = w = S ones (no zero cell fired)
//   2  random weights with at least S ones; x fires S of the ones and a
//      random share of the zeros
// Row positions are drawn per sample. A sample fails on any wrong decision.
// Plusargs: +model_params=PATH (the model's), +first_seed=N, +samples=N.
// Prints "samples N failed F wrong W least_margin_mv M" and each failing
// sample's seed, trim code and wrong count.
`timescale 1ns / 1ps

module tb_yield;
    logic CLK = 0, WR = 0, DC = 0, DR = 0, RD = 0;
    logic [15:0] X = '0, R = '0;
    logic [5:0] T = '0;
    logic DEC;

    macsum_model dut (.*);

    int unsigned rs;

    function automatic int unsigned next();
        rs ^= rs << 13;
        rs ^= rs >> 17;
        rs ^= rs << 5;
        return rs;
    endfunction

    // n distinct rows out of the set `from`, at random
    function automatic logic [15:0] pick(input logic [15:0] from, input int n);
        logic [15:0] out, avail;
        int left, k;
        out = '0;
        for (int m = 0; m < n; m++) begin
            avail = from & ~out;
            left = $countones(avail);
            if (left == 0) return out;
            k = int'(next() % 32'(left));
            for (int i = 0; i < 16; i++)
                if (from[i] && !out[i]) begin
                    if (k == 0) begin out[i] = 1'b1; break; end
                    k--;
                end
        end
        return out;
    endfunction

    function automatic logic [15:0] therm(input int n);
        return 16'((32'd1 << n) - 1);
    endfunction

    initial begin
        int unsigned first, samples, failed, wrong_all;
        int wrong, p, ones;
        logic [15:0] xw;
        logic [5:0] code;
        logic dec;
        logic [15:0] w, x, r;
        real vp, vn, off, margin, least;
        if (!$value$plusargs("first_seed=%d", first)) $fatal(1, "tb_yield: no +first_seed");
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "tb_yield: no +samples");
        #1;
        failed = 0;
        wrong_all = 0;
        least = 1e9;
        for (int unsigned s = first; s < first + samples; s++) begin
            dut.draw_mismatch(s);
            rs = s * 32'd747796405 + 32'd2891336453;
            if (rs == 0) rs = 1;
            // calibration: no row fired, keep bit k while the decision is 0
            code = '0;
            for (int k = 5; k >= 0; k--) begin
                code[k] = 1'b1;
                dut.decide_at('0, '0, 1'b0, code, dec);
                if (dec) code[k] = 1'b0;
            end
            wrong = 0;
            for (int t = 1; t <= 15; t++) begin
                for (int d = -1; d <= 1; d += 2) begin
                    int sum;
                    sum = t + d;
                    for (int pat = 0; pat < 3; pat++) begin
                        case (pat)
                            0: begin w = pick('1, sum); x = '1; end
                            1: begin w = pick('1, sum); x = w; end
                            default: begin
                                w = pick('1, sum + int'(next() % 32'(17 - sum)));
                                ones = $countones(w);
                                x = pick(w, sum) | pick(~w, int'(next() % 32'(17 - ones)));
                            end
                        endcase
                        xw = x & w;
                        if ($countones(xw) != sum) $fatal(1, "tb_yield: pattern %0d gives the wrong sum", pat);
                        p = $countones(x);
                        r = therm(p > t ? p : t);
                        dut.wc = w;
                        dut.wr_bits = therm(t);
                        dut.sense(x, r, 1'b0, code, vp, vn, off);
                        dec = (vp - vn) < off;
                        margin = d > 0 ? off - (vp - vn) : (vp - vn) - off;
                        if (margin < least) least = margin;
                        if (dec != (d > 0)) wrong++;
                    end
                end
            end
            if (wrong > 0) begin
                failed++;
                $display("sample seed %0d code %0d wrong %0d", s, code, wrong);
            end
            wrong_all += wrong;
        end
        $display("samples %0d failed %0d wrong %0d least_margin_mv %.4f", samples, failed, wrong_all, least * 1e3);
        $finish;
    end
endmodule
