// tb_records: long records on the model
//
// +record=linearity: every P = 0..16 and S = 0..P (compute weights 1 in rows
//   0..S-1, x fires rows 0..P-1), nominal devices: "lin P S VC" (BLB_C at
//   sense time, V); then every T = 1..15, S = T +- 1 <= P with the reference
//   firing rows 0..max(P, T) - 1 at the calibrated code: "dec P T S MARGIN"
//   (mV, positive when right).
// +record=calibration +samples=N: seeds 1..N; each sample's search, then its
//   offset after trim at the count-0 and count-15 common modes. Prints
//   "cal samples N max_res0_mv A max_res15_mv B over3 C code_min D
//   code_max E saturated F" (over3: samples above 3 mV at either count;
//   saturated: code 0 or 63).
`timescale 1ns / 1ps

module tb_records;
    logic CLK = 0, WR = 0, DC = 0, DR = 0, RD = 0;
    logic [15:0] X = '0, R = '0;
    logic [5:0] T = '0;
    logic DEC;

    macsum_model dut (.*);

    function automatic logic [15:0] therm(input int n);
        return 16'((32'd1 << n) - 1);
    endfunction

    task automatic search(output logic [5:0] code);
        logic dec;
        code = '0;
        for (int k = 5; k >= 0; k--) begin
            code[k] = 1'b1;
            dut.decide_at('0, '0, 1'b0, code, dec);
            if (dec) code[k] = 1'b0;
        end
    endtask

    // offset after trim at the common mode of count 0 (both inputs as no row fired) or a drop15 lower, against
    // the inputs' own difference there
    task automatic residual(input logic [5:0] code, input bit at15, output real r);
        real vp, vn, off;
        dut.sense('0, '0, 1'b0, code, vp, vn, off);
        r = off - (vp - vn) + (at15 ? dut.shift : 0.0);
    endtask

    initial begin
        string record;
        int unsigned samples;
        logic [5:0] code;
        real vp, vn, off, r0, r15, m0, m15;
        int over3, cmin, cmax, sat;
        if (!$value$plusargs("record=%s", record)) $fatal(1, "tb_records: no +record");
        #1;
        if (record == "linearity") begin
            search(code);
            for (int p = 0; p <= 16; p++)
                for (int s = 0; s <= p; s++) begin
                    dut.wc = therm(s);
                    dut.sense(therm(p), '0, 1'b0, code, vp, vn, off);
                    $display("lin %0d %0d %.9f", p, s, vp);
                end
            for (int p = 0; p <= 16; p++)
                for (int t = 1; t <= 15; t++)
                    for (int d = -1; d <= 1; d += 2) begin
                        int s;
                        s = t + d;
                        if (s > p) continue;
                        dut.wc = therm(s);
                        dut.wr_bits = therm(t);
                        dut.sense(therm(p), therm(p > t ? p : t), 1'b0, code, vp, vn, off);
                        $display("dec %0d %0d %0d %.6f", p, t, s, (d > 0 ? off - (vp - vn) : (vp - vn) - off) * 1e3);
                    end
        end else if (record == "calibration") begin
            if (!$value$plusargs("samples=%d", samples)) $fatal(1, "tb_records: no +samples");
            m0 = 0; m15 = 0; over3 = 0; cmin = 63; cmax = 0; sat = 0;
            for (int unsigned s = 1; s <= samples; s++) begin
                dut.draw_mismatch(s);
                search(code);
                residual(code, 1'b0, r0);
                residual(code, 1'b1, r15);
                if ($abs(r0) > m0) m0 = $abs(r0);
                if ($abs(r15) > m15) m15 = $abs(r15);
                if ($abs(r0) > 3e-3 || $abs(r15) > 3e-3) over3++;
                if (code < cmin) cmin = code;
                if (code > cmax) cmax = code;
                if (code == 0 || code == 63) sat++;
            end
            $display("cal samples %0d max_res0_mv %.4f max_res15_mv %.4f over3 %0d code_min %0d code_max %0d saturated %0d",
                     samples, m0 * 1e3, m15 * 1e3, over3, cmin, cmax, sat);
        end else $fatal(1, "tb_records: unknown record %s", record);
        $finish;
    end
endmodule
