// tb_reset: reset test of ctrl and calib, unknown outputs
//
// ctrl and calib drive the column model (macsum_model, parameters from
// +model_params=PATH, a stimulus here) as in tb_logic. The flip-flops power
// up unknown; rst_n falls at a random time in the first cycles and then
// again at random times and phases, in the middle of writes, computes,
// reference writes and searches (about one reset in 60 cycles, low for 1
// to 3 cycles, released at any phase: ctrl synchronises it). The host
// drives unknown values (x) wherever the interface lets it: every command
// field while busy is 1, the fields an op does not use (x and thr of a
// WRITE or READ, wdata and wrow of a COMPUTE, all but op of a NOP), and
// cal while rst_n is low (then 0 or 1: a cal held through the release in
// one reset of three). Commands and cal pulses are random (fixed seed,
// +seed=N, +cycles=N).
//
// From the first fall of rst_n to the end, every output of ctrl (row_x,
// row_r, wr, dc, dr, rd, trim, cal_done, busy, result) and of calib
// (trim_next, done, searching, req) must be known (no x or z) at every
// rising and falling clock edge, and just after each fall of rst_n every
// ctrl output must be at its reset value (0; busy 1). Each output found
// unknown or not reset at an edge counts once in unknown_outputs.
//
// Prints unknown_outputs = N, and beside it resets = N and edges = N; vvp
// exits non-zero when unknown_outputs is not 0 or the run crashes.
`timescale 1ns / 1ps

module tb_reset #(
    parameter int CAL_EVERY = 5
);
    localparam real PERIOD = 10.0;         // ns

    logic        clk = 1'b0, rst_n = 1'b1, cal = 1'bx, wdata = 1'bx;
    logic [1:0]  op = 2'bxx;
    logic [15:0] x = 16'hxxxx;
    logic [3:0]  thr = 4'hx, wrow = 4'hx;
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

    int unknown_outputs = 0, n_reset = 0, n_edges = 0, n_cmd = 0;
    int n_rst_search = 0, n_rst_busy = 0, n_rst_write = 0, n_rst_op = 0;
    bit armed = 1'b0;                      // rst_n has fallen once

    int unsigned rs = 32'h6C078965;
    function automatic int unsigned rnd();
        rs ^= rs << 13; rs ^= rs >> 17; rs ^= rs << 5;
        return rs;
    endfunction
    function automatic int rint(input int lo, input int hi);
        return lo + int'(rnd() % (hi - lo + 1));
    endfunction

    task automatic unknown(input string what, input string why);
        unknown_outputs++;
        if (unknown_outputs <= 40) $display("tb_reset: %s %s at %0t ps", what, why, $time);
    endtask

    // every output, one at a time (Icarus's $isunknown on a wide concatenation is not to be trusted)
    task automatic check_known(input string at);
        if ($isunknown(row_x)) unknown({"row_x ", at}, "unknown");
        if ($isunknown(row_r)) unknown({"row_r ", at}, "unknown");
        if ($isunknown(wr)) unknown({"wr ", at}, "unknown");
        if ($isunknown(dc)) unknown({"dc ", at}, "unknown");
        if ($isunknown(dr)) unknown({"dr ", at}, "unknown");
        if ($isunknown(rd)) unknown({"rd ", at}, "unknown");
        if ($isunknown(trim)) unknown({"trim ", at}, "unknown");
        if ($isunknown(cal_done)) unknown({"cal_done ", at}, "unknown");
        if ($isunknown(busy)) unknown({"busy ", at}, "unknown");
        if ($isunknown(result)) unknown({"result ", at}, "unknown");
        if ($isunknown(u_ctrl.u_calib.trim_next)) unknown({"calib trim_next ", at}, "unknown");
        if ($isunknown(u_ctrl.u_calib.done)) unknown({"calib done ", at}, "unknown");
        if ($isunknown(u_ctrl.u_calib.searching)) unknown({"calib searching ", at}, "unknown");
        if ($isunknown(u_ctrl.u_calib.req)) unknown({"calib req ", at}, "unknown");
    endtask

    // at every clock edge, from the first reset on
    always @(posedge clk or negedge clk) begin
        if (armed) begin
            n_edges++;
            check_known(clk ? "at a rising edge" : "at a falling edge");
        end
    end

    // what runs, seen just after each clock edge (for the counts of resets by kind)
    bit s_search = 0, s_write = 0, s_op = 0, s_busy = 0;
    always @(posedge clk or negedge clk) begin
        #0.01;
        s_search = u_ctrl.u_calib.searching === 1'b1 && u_ctrl.u_calib.done === 1'b1;
        s_write  = wr === 1'b1;
        s_op     = row_x !== 16'h0 || row_r !== 16'h0 || rd === 1'b1;
        s_busy   = busy === 1'b1;
    end

    // just after rst_n falls: every ctrl output at its reset value
    always @(negedge rst_n) begin
        if (armed) begin
            if (s_search) n_rst_search++;
            else if (s_write) n_rst_write++;
            else if (s_op) n_rst_op++;
            else if (s_busy) n_rst_busy++;
        end
        armed = 1'b1;
        n_reset++;
        #0.001;
        check_known("just after rst_n fell");
        if (row_x !== 16'h0 || row_r !== 16'h0 || {wr, dc, dr, rd} !== 4'b0 || trim !== 6'd0
            || cal_done !== 1'b0 || result !== 1'b0 || busy !== 1'b1)
            unknown("ctrl outputs", $sformatf("not reset: row_x %h row_r %h wr dc dr rd %b%b%b%b trim %b cal_done %b result %b busy %b",
                                              row_x, row_r, wr, dc, dr, rd, trim, cal_done, result, busy));
    end

    // the host: at each falling edge, the bus for the next rising edge
    int cal_left = 0;
    bit in_rst = 1'b0;
    always @(negedge clk) begin : host
        int kind;
        if (rst_n !== 1'b1) begin
            op <= 2'bxx; x <= 16'hxxxx; thr <= 4'hx; wdata <= 1'bx; wrow <= 4'hx; cal <= 1'bx; cal_left = 0;
            in_rst = 1'b1;
        end else begin
            if (in_rst) begin                        // cal high through the release in one reset of three
                in_rst = 1'b0;
                cal <= (rint(0, 2) == 0); cal_left = rint(1, 6);
            end else if (cal_left > 0) cal_left--;
            else if (cal === 1'b1 || cal === 1'bx || rint(0, 39) != 0) cal <= 1'b0;
            else begin cal <= 1'b1; cal_left = rint(0, 15); end
            if (busy !== 1'b0) begin
                op <= 2'bxx; x <= 16'hxxxx; thr <= 4'hx; wdata <= 1'bx; wrow <= 4'hx;
            end else begin
                kind = rint(0, 7);
                n_cmd++;
                case (kind)
                    0: begin op <= 2'd0; x <= 16'hxxxx; thr <= 4'hx; wdata <= 1'bx; wrow <= 4'hx; end
                    1, 2: begin op <= 2'd1; x <= 16'hxxxx; thr <= 4'hx; wdata <= rnd() & 1; wrow <= rnd() & 15; end
                    3: begin op <= 2'd2; x <= 16'hxxxx; thr <= 4'hx; wdata <= 1'bx; wrow <= rnd() & 15; end
                    default: begin op <= 2'd3; x <= rnd(); thr <= (kind == 7) ? rint(0, 15) : rint(0, 3); wdata <= 1'bx; wrow <= 4'hx; end
                endcase
            end
        end
    end

    initial begin
        int seed, cycles, d;
        seed = 1; cycles = 4000;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        rs = 32'h6C078965 ^ (seed * 32'h9E3779B9);
        if (rs == 0) rs = 1;
        // power-up: flip-flops unknown; the first reset comes at a random time in the first cycles
        #(real'(rint(1, 39)) + 0.25);
        rst_n = 1'b0;
        while ($time < cycles * PERIOD) begin
            #(real'(rint(1, 3)) * PERIOD + real'(rint(0, 9)));
            rst_n = 1'b1;
            #(real'(rint(5, 120)) * PERIOD + real'(rint(0, 9)) + 0.5);
            if ($time < cycles * PERIOD) rst_n = 1'b0;
        end
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        $display("tb_reset: seed %0d, CAL_EVERY %0d, resets in a search %0d, a write %0d, a read or compute %0d, other busy %0d",
                 seed, CAL_EVERY, n_rst_search, n_rst_write, n_rst_op, n_rst_busy);
        $display("resets = %0d", n_reset);
        $display("edges = %0d", n_edges);
        $display("commands = %0d", n_cmd);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (n_rst_search == 0 || n_rst_write == 0 || n_rst_op == 0) begin
            $display("tb_reset: a kind of reset was not met (search, write, read or compute)");
            $display("FAIL");
            $fatal(1, "tb_reset: coverage");
        end
        if (unknown_outputs == 0) begin
            $display("PASS");
            $finish;
        end
        $display("FAIL");
        $fatal(1, "tb_reset failed");
    end
endmodule
