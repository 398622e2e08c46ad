// macsum_harness: program host of the column benches
//
// Bench code around macsum_ctrl, not product logic; not synthesised.
//
// How it works
// It reads a program file named by the plusarg +prog=PATH or +prog:PATH
// (format: see the top of benches/program.py). In d_cosim's sim_args use the
// colon, since ngspice reads a '=' there as a parameter assignment, and a
// path in lower case, since ngspice lowers it. The harness pulls rst_n low
// 1 ps after time 0 and releases it at the first rising edge, waits for the
// calibration, then presents one line after another: a command on the bus is
// taken at every rising edge where busy = 0 (pipelined). The first line is
// presented at the edge where the harness sees cal_done = 1 and busy = 0, so
// ctrl takes a first command 16 rising edges after rst_n rises.
//
// A CAL line (op 5) raises cal at the edge where the harness comes to it
// (the edge where the command before is taken), for x rising edges,
// whatever busy says; the bus holds a NOP meanwhile, and the next line is
// presented at the next edge where busy = 0 (ctrl raises busy at the edge
// after it sees the request).
//
// A RESET line with x = 0 waits until no operation is in flight: the pending
// decisions compared, two rising edges with nothing taken since the last
// command (a command taken at edge a is performed in the high phase after
// a + 1, so rst_n falls at a + 2 at the earliest), and, after a CAL, the
// search it requested. ctrl's reset is asynchronous: an earlier rst_n cut a
// WRITE taken at the edge before the RESET short, and dropped one taken at
// the same edge. A RESET line with x = n > 0 pulls rst_n n rising edges after
// the edge where the harness came to the line before it, whatever busy says:
// a reset during a search. Its decisions still pending are dropped, and each
// checked one counts as an error. Both pulse rst_n low for one cycle and wait
// for the calibration again.
//
// Every READ or COMPUTE gets its decision checked. The harness works out the
// edge where ctrl issues it from the latencies of rtl/ctrl.sv: a READ at the
// edge it is taken; a COMPUTE one edge later when its threshold differs from
// the last one (the reference write), two edges later when it is the first
// after reset and its threshold is not 0 (ones, then zeros), one edge later
// for a first threshold of 0. result is updated two edges after the issue.
// At that edge `expected` takes the program's expected bit (or, for an
// unchecked line, the dec that ctrl samples there), so a deck sees
// result != expected after exactly the wrong decisions. At the falling edge
// after, result is compared; a mismatch counts in errors (saturating at 255)
// and prints its program line. done = 1 at the falling edge where the last
// decision is compared when the program ends in a READ or COMPUTE, otherwise
// at the rising edge after the last line was taken (for a CAL, after the
// search it requested). A CAL while cal is still high from the one before
// only extends it: no new rising edge, no new request.
//
// A missing, unreadable or garbled program prints an ERROR line, keeps
// rst_n low, sets errors = 255 and never sets done.
`timescale 1ns / 1ps

module macsum_harness #(
    parameter int MAXCMD = 4096
) (
    input  logic        clk,
    input  logic        cal_done,
    input  logic        busy,
    input  logic        result,
    input  logic        dec,
    output logic        rst_n,
    output logic        cal,
    output logic [1:0]  op,
    output logic [15:0] x,
    output logic [3:0]  thr,
    output logic        wdata,
    output logic [3:0]  wrow,
    output logic [7:0]  errors,
    output logic        done,
    output logic        expected,
    output logic        load_failed
);
    localparam int OP_RESET = 4, OP_CAL = 5;

    // ---- the program
    logic [2:0]  p_op  [MAXCMD];
    logic [15:0] p_x   [MAXCMD];
    logic [3:0]  p_thr [MAXCMD];
    logic        p_wd  [MAXCMD];
    logic [3:0]  p_row [MAXCMD];
    logic        p_exp [MAXCMD];
    logic        p_chk [MAXCMD];
    int          p_line[MAXCMD];
    int          ncmd;
    logic        loaded;

    task automatic fail_load(input string why);
        $display("\nERROR: macsum_harness: %s", why);
        load_failed = 1'b1;
        errors      = 8'hFF;
    endtask

    function automatic bit blank_or_comment(input string s);
        for (int i = 0; i < s.len(); i++) begin
            if (s[i] == "#") return 1;
            if (s[i] != " " && s[i] != "\t" && s[i] != "\n" && s[i] != "\r") return 0;
        end
        return 1;
    endfunction

    initial begin : load
        string       path, text, extra;
        int          fd, n, lineno;
        logic [31:0] f[7];
        // rst_n falls 1 ps after time 0, so that the asynchronous reset sees an edge
        rst_n = 1'b1; cal = 1'b0; op = '0; x = '0; thr = '0; wdata = 1'b0; wrow = '0;
        errors = '0; done = 1'b0; expected = 1'b0; load_failed = 1'b0;
        ncmd = 0; loaded = 1'b0; lineno = 0;
        #0.001 rst_n = 1'b0;
        if (!$value$plusargs("prog=%s", path) && !$value$plusargs("prog:%s", path)) begin
            fail_load("no program: give +prog=PATH or +prog:PATH");
            disable load;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail_load({"cannot open program file ", path});
            disable load;
        end
        while ($fgets(text, fd) != 0) begin
            lineno++;
            if (blank_or_comment(text)) continue;
            n = $sscanf(text, "%h %h %h %h %h %h %h %s", f[0], f[1], f[2], f[3], f[4], f[5], f[6], extra);
            if (n != 7 || $isunknown({f[0], f[1], f[2], f[3], f[4], f[5], f[6]})
                || f[0] > OP_CAL || f[1] > 32'hFFFF || f[2] > 15 || f[3] > 1 || f[4] > 15
                || f[5] > 1 || f[6] > 1
                || (f[0] >= OP_RESET && (f[2] | f[3] | f[4] | f[5] | f[6]) != 0)
                || (f[0] == OP_CAL && f[1] == 0)) begin
                fail_load($sformatf("garbled line %0d of %s: %s", lineno, path, text));
                $fclose(fd);
                disable load;
            end
            if (ncmd == MAXCMD) begin
                fail_load($sformatf("%s has more than %0d commands", path, MAXCMD));
                $fclose(fd);
                disable load;
            end
            p_op[ncmd] = f[0][2:0]; p_x[ncmd] = f[1][15:0]; p_thr[ncmd] = f[2][3:0]; p_wd[ncmd] = f[3][0];
            p_row[ncmd] = f[4][3:0]; p_exp[ncmd] = f[5][0]; p_chk[ncmd] = f[6][0]; p_line[ncmd] = lineno;
            ncmd++;
        end
        $fclose(fd);
        $display("macsum_harness: %0d commands read from %s", ncmd, path);
        loaded = 1'b1;
    end

    // ---- running it
    typedef enum logic [1:0] {H_RESET, H_CAL, H_RUN, H_END} hstate_t;
    hstate_t     hs;
    int          rcount;     // rising edges left with rst_n low
    int          pc;         // next line to present
    logic        presenting; // the bus holds command pc-1 (0: a NOP)
    int          cyc;        // rising edges so far
    int          cal_left;   // rising edges left with cal high
    int          imm_left;   // rising edges left to a RESET with x > 0 (0: none under way)
    logic        ref_known;  // ctrl's reference threshold is known (not since reset)
    logic [3:0]  ref_thr;
    // decisions issued or to be issued and not yet compared, in order
    int          q_cmd[4], q_due[4];
    int          q_n;
    int          checked;
    int          quiet;      // rising edges since a command was last taken (saturates at 2)
    int          cal_cyc;    // edge where the last CAL raised cal (ctrl sees it at the next edge)

    initial begin
        hs = H_RESET; rcount = 1; pc = 0; presenting = 1'b0; cyc = 0; cal_left = 0; imm_left = 0;
        ref_known = 1'b0; ref_thr = '0; q_n = 0; checked = 0; quiet = 2; cal_cyc = -10;
    end

    function automatic bit reads_dec(input int c);
        return p_op[c] == 3'd2 || p_op[c] == 3'd3;
    endfunction

    // the edges from the take of command c to its issue (rtl/ctrl.sv)
    function automatic int issue_delay(input int c);
        if (p_op[c] != 3'd3) return 0;
        if (!ref_known) return p_thr[c] != 4'd0 ? 2 : 1;
        return p_thr[c] != ref_thr ? 1 : 0;
    endfunction

    // a RESET with x > 0 right after the line just handled: its count starts now
    task automatic arm_immediate_reset();
        if (pc < ncmd && p_op[pc] == OP_RESET && p_x[pc] != 0) begin
            imm_left = p_x[pc]; pc = pc + 1;
        end
    endtask

    task automatic pull_reset();
        rst_n <= 1'b0; cal <= 1'b0; cal_left = 0; expected <= 1'b0; rcount = 1; hs <= H_RESET;
        op <= '0; x <= '0; thr <= '0; wdata <= 1'b0; wrow <= '0; presenting = 1'b0;
        ref_known = 1'b0;
    endtask

    always @(posedge clk) begin : host
        int c;
        bit start;   // the calibration has just ended: present the first line at this edge
        bit cut;     // a RESET with x > 0 pulls rst_n at this edge
        start = 1'b0; cut = 1'b0;
        cyc <= cyc + 1;
        if (loaded) begin
            // the decision due at this edge: show what it should be
            if (q_n > 0 && q_due[0] == cyc)
                expected <= p_chk[q_cmd[0]] ? p_exp[q_cmd[0]] : dec;
            if (cal_left > 0) begin
                cal_left = cal_left - 1;
                if (cal_left == 0) cal <= 1'b0;
            end
            // a RESET with x > 0: counted at every edge, whatever busy says
            if (imm_left > 0 && hs == H_RUN) begin
                imm_left = imm_left - 1;
                if (imm_left == 0) begin
                    int dropped;
                    dropped = 0;
                    for (int i = 0; i < q_n; i++) begin
                        if (p_chk[q_cmd[i]]) begin
                            dropped++;
                            $display("macsum_harness: decision of program line %0d dropped by a reset at %0t ps",
                                     p_line[q_cmd[i]], $time);
                        end
                    end
                    if (dropped > 0) errors <= (int'(errors) + dropped > 255) ? 8'hFF : errors + dropped[7:0];
                    q_n = 0;
                    pull_reset();
                    cut = 1'b1;
                end
            end
            case (hs)
                H_RESET: begin
                    if (rcount > 1) rcount = rcount - 1;
                    else begin rst_n <= 1'b1; hs <= H_CAL; end
                end
                H_CAL: if (cal_done && !busy) begin hs <= H_RUN; start = 1'b1; end
                default: ;
            endcase
            if ((hs == H_RUN || start) && !busy && !cut) begin
                // the bus content is taken at this edge
                if (presenting) begin
                    if (reads_dec(pc - 1)) begin
                        if (q_n == 4) $fatal(1, "macsum_harness: more than 4 decisions pending");
                        q_cmd[q_n] = pc - 1; q_due[q_n] = cyc + issue_delay(pc - 1) + 2; q_n = q_n + 1;
                    end
                    if (p_op[pc - 1] == 3'd3) begin ref_known = 1'b1; ref_thr = p_thr[pc - 1]; end
                end
                quiet = presenting ? 0 : (quiet < 2 ? quiet + 1 : 2);
                presenting = 1'b0;
                op <= '0; x <= '0; thr <= '0; wdata <= 1'b0; wrow <= '0;
                if (imm_left > 0) begin
                    // a RESET with x > 0 is under way: nothing more is presented
                end else if (pc < ncmd) begin
                    c = pc;
                    if (p_op[c] == OP_RESET) begin
                        if (q_n == 0 && quiet == 2 && cyc > cal_cyc + 1) begin
                            pull_reset(); pc = pc + 1;
                        end
                    end else if (p_op[c] == OP_CAL) begin
                        cal <= 1'b1; cal_left = p_x[c]; cal_cyc = cyc; pc = pc + 1;
                        arm_immediate_reset();
                    end else begin
                        op <= p_op[c][1:0]; x <= p_x[c]; thr <= p_thr[c]; wdata <= p_wd[c]; wrow <= p_row[c];
                        presenting = 1'b1; pc = pc + 1;
                        arm_immediate_reset();
                    end
                end else if (q_n == 0 && !done && cyc > cal_cyc + 1) begin
                    hs <= H_END;
                end
            end
            if (hs == H_END && !done) finish();
        end
    end

    // compare at the falling edge after the update of result
    always @(negedge clk) begin : compare
        if (q_n > 0 && q_due[0] == cyc - 1) begin
            c_check(q_cmd[0]);
            for (int i = 0; i < 3; i++) begin q_cmd[i] = q_cmd[i + 1]; q_due[i] = q_due[i + 1]; end
            q_n = q_n - 1;
            // the last decision of the program: done at once
            if (q_n == 0 && !presenting && pc >= ncmd && imm_left == 0 && hs == H_RUN && !done) finish();
        end
    end

    task automatic finish();
        done <= 1'b1;
        $strobe("macsum_harness: program done at %0t ps, %0d decisions compared, %0d wrong",
                $time, checked, errors);
    endtask

    task automatic c_check(input int c);
        if (p_chk[c]) begin
            checked++;
            if (result !== p_exp[c]) begin
                if (errors != 8'hFF) errors <= errors + 8'd1;
                $display("macsum_harness: wrong decision, program line %0d: op %0d x %h thr %0d row %0d expected %0d result %b at %0t ps",
                         p_line[c], p_op[c], p_x[c], p_thr[c], p_row[c], p_exp[c], result, $time);
            end
        end
    endtask
endmodule
