// tb_counts: the model through counts 0 to 16
//
// As the step deck (benches/step.sp): the reference column holds all ones and
// fires rows 0..k-1; the compute column fires every row, and one more row
// holds a 1 at each count. Count 0 follows a compute, every later count a
// write of DC = 1 (BLB_C pulled to ground). Prints "count K vc V vr V", the
// bitlines BLB_C and BLB_R at sense time. Drives the model's ports only:
// writes by WR cycles, then compute cycles.
`timescale 1ns / 1ps

module tb_counts;
    logic CLK = 0, WR = 0, DC = 0, DR = 0, RD = 0;
    logic [15:0] X = '0, R = '0;
    logic [5:0] T = 6'd32;
    logic DEC;

    macsum_model dut (.*);

    task automatic cycle();
        #5 CLK = 1;
        #5 CLK = 0;
    endtask

    initial begin
        // reference: all ones; compute: all zeros
        WR = 1; DC = 0; DR = 1; X = '1; R = '1;
        cycle();
        // a compute with no row fired, so count 0 follows a compute (the step deck's first cycle)
        WR = 0; X = '0; R = '0;
        cycle();
        for (int k = 0; k <= 16; k++) begin
            WR = 0; X = '1; R = 16'((32'd1 << k) - 1);
            cycle();
            $display("count %0d vc %.9f vr %.9f", k, dut.v[0], dut.v[2]);
            if (k < 16) begin
                WR = 1; DC = 1; DR = 0; X = 16'(32'd1 << k); R = '0;
                cycle();
            end
        end
        $finish;
    end
endmodule
