// model_tb_history: the bitlines of a compute after each kind of write, and set_offset_mv
`timescale 1ns / 1ps

module model_tb_history;
    logic CLK = 0, WR = 0, DC = 0, DR = 0, RD = 0;
    logic [15:0] X = '0, R = '0;
    logic [5:0] T = 6'd32;
    logic DEC;

    macsum_model dut (.*);

    task automatic cycle();
        #5 CLK = 1;
        #5 CLK = 0;
    endtask

    task automatic write(input logic dc, input logic dr);
        WR = 1; DC = dc; DR = dr; cycle();
        WR = 0;
    endtask

    // a compute with no row fired: the bitlines sit at VDD + dv0 of the history
    task automatic show(input string name);
        cycle();
        $display("%s blbc %.6f blbr %.6f", name, dut.v[0], dut.v[2]);
    endtask

    initial begin
        show("start");
        write(0, 0); show("w00");
        write(1, 0); show("w10");
        write(0, 1); show("w01");
        write(1, 1); show("w11");
        show("again");
        write(1, 1); write(0, 0); show("w11_w00");
        // the offset at code 32: BLB_C equals BLB_R, so DEC = 1 exactly when the offset is positive
        write(0, 0);
        dut.set_offset_mv(1.5);
        cycle(); #2 $display("offset %.4f dec %0d", dut.off0 * 1e3, DEC);
        dut.set_offset_mv(-1.5);
        cycle(); #2 $display("offset %.4f dec %0d", dut.off0 * 1e3, DEC);
        $finish;
    end
endmodule
