// macsum_cosim: the logic for d_cosim
//
// Bench code: the host macsum_harness around the product logic macsum_ctrl,
// with one input vector and output vectors in a fixed order. CAL_EVERY is
// passed to ctrl: `make rtl` builds it with ctrl's default and with the
// column bench's small value (mk/rtl.mk).
//
// ngspice's Icarus shim (ivlng) maps the a-device's nets onto the top
// module's ports in declaration order, the first net of each port being its
// most significant bit, and carries at most 32 bits a port, so the 55
// outputs come in three vectors (an a-device line lists them one after the
// other):
//   din  [1:0]   clkb dec
//   drow [31:0]  x0 .. x15 r0 .. r15           (row_x, row_r)
//   dctl [9:0]   wr dc dr rd t0 .. t5          (trim[0] .. trim[5])
//   dstat[12:0]  err0 .. err7 done caldone result expected busy
// benches/include/logic.inc lists the nets in this order.
`timescale 1ns / 1ps

module macsum_cosim #(
    parameter int CAL_EVERY = 13
) (
    input  logic [1:0]  din,
    output logic [31:0] drow,
    output logic [9:0]  dctl,
    output logic [12:0] dstat
);
    logic        clk, dec;
    logic        rst_n, cal, wdata, wr, dc, dr, rd, cal_done, busy, result;
    logic        done, expected, load_failed;
    logic [1:0]  op;
    logic [3:0]  thr, wrow;
    logic [15:0] x, row_x, row_r;
    logic [5:0]  trim;
    logic [7:0]  errors;

    assign clk = din[1];
    assign dec = din[0];

    macsum_harness u_host (
        .clk (clk), .cal_done (cal_done), .busy (busy), .result (result), .dec (dec),
        .rst_n (rst_n), .cal (cal), .op (op), .x (x), .thr (thr), .wdata (wdata), .wrow (wrow),
        .errors (errors), .done (done), .expected (expected), .load_failed (load_failed)
    );

    macsum_ctrl #(.CAL_EVERY(CAL_EVERY)) u_ctrl (
        .clk (clk), .rst_n (rst_n), .op (op), .x (x), .thr (thr), .wdata (wdata), .wrow (wrow), .cal (cal), .dec (dec),
        .row_x (row_x), .row_r (row_r), .wr (wr), .dc (dc), .dr (dr), .rd (rd), .trim (trim),
        .cal_done (cal_done), .busy (busy), .result (result)
    );

    // first net of a port = its most significant bit
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            drow[31 - i] = row_x[i];
            drow[15 - i] = row_r[i];
        end
        dctl[9] = wr; dctl[8] = dc; dctl[7] = dr; dctl[6] = rd;
        for (int i = 0; i < 6; i++) dctl[5 - i] = trim[i];
        for (int i = 0; i < 8; i++) dstat[12 - i] = errors[i];
        dstat[4] = done; dstat[3] = cal_done; dstat[2] = result; dstat[1] = expected; dstat[0] = busy;
    end

    // the searched code is launched at the falling edge after each search ends
    always @(negedge u_ctrl.searching) begin
        if (rst_n === 1'b1) begin
            @(negedge clk);
            #0.001 $display("macsum_cosim: calibration done at %0t ps, trim code %0d", $time, trim);
        end
    end
endmodule
