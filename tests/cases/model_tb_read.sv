// model_tb_read: writes, then reads and computes through the model's ports
`timescale 1ns / 1ps

module model_tb_read;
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
        // compute rows 3 and 9 hold 1, the others 0; reference rows 0..1 hold 1
        WR = 1; X = 16'h0208; DC = 1; R = 16'h0003; DR = 1; cycle();
        WR = 1; X = ~16'h0208; DC = 0; R = ~16'h0003; DR = 0; cycle();
        WR = 0; RD = 1; R = '0;
        X = 16'h0008; cycle(); #1 $display("read 3 dec %0d", DEC);
        X = 16'h0010; cycle(); #1 $display("read 4 dec %0d", DEC);
        RD = 0;
        // S = 2 against T = 1 and T = 3 (reference rows 0..2 fired, row 2 holds 0)
        X = 16'h0208; R = 16'h0001; cycle(); #1 $display("S 2 T 1 dec %0d", DEC);
        WR = 1; X = '0; R = 16'h0004; DR = 1; cycle();
        WR = 0; X = 16'h0208; R = 16'h0007; cycle(); #1 $display("S 2 T 3 dec %0d", DEC);
        $finish;
    end
endmodule
