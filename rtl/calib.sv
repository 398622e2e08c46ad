// macsum_calib: trim search of the sense amplifier's offset.
//
// Six-step successive approximation on the 6-bit trim code, MSB first. The
// column fires no row in either column meanwhile, so both sense inputs sit at
// VDD and the latch decides on its own offset plus the trim. A higher code
// pushes the latch toward dec = 1, so the search keeps bit k while the trial
// code still decides 0, and ends on the highest code whose decision is 0.
//
// When it searches:
//   - after reset (the search starts at once; done = 0 until it ends);
//   - on a request: a rising edge of cal seen at a rising clock edge (cal
//     held high counts once; a cal high through reset counts as seen);
//   - 2^CAL_EVERY rising edges after the last search ended, with no request
//     pending meanwhile (the timer restarts at the end of every search).
// A request waits in req until ctrl is idle (no command in flight and no
// reference write to come); the search then starts at that edge. A request
// that comes during a search is served by another search after it. req and
// searching both hold ctrl's busy high, so no command is taken from the edge
// after a request is seen until the search has ended.
//
// The code. The searched code is kept in `code` and is what trim_next
// presents outside a search. A search works in its own register (sar): trim
// carries its trial codes only in its own cycles, and `code` keeps the old
// value until the last step, where the new code replaces it at once.
//
// One step takes two cycles. The trial code is presented on trim_next after
// rising edge a; ctrl launches it at falling edge a; the column decides in the
// high phase after rising edge a+1; dec is sampled here at rising edge a+2,
// which also presents the next trial. A search that starts at edge s ends at
// edge s+12 (searching falls, code and done are set), and the next command is
// taken at s+13 at the earliest. rst_n must be released just after a rising
// edge (ctrl synchronises it), so the first trial after reset launches at the
// falling edge that follows the release.
//
// Synthesisable SystemVerilog; one clock (rising edge), asynchronous reset.
`timescale 1ns / 1ps

module macsum_calib #(
    parameter int CAL_EVERY = 13           // periodic search every 2^CAL_EVERY cycles (4 .. 30)
) (
    input  logic       clk,
    input  logic       rst_n,      // active low, deasserted just after a rising edge
    input  logic       cal,        // search request from the host (held or pulsed)
    input  logic       idle,       // ctrl has no command in flight and no reference write to come
    input  logic       dec,        // latch decision, 1 = first input below the other
    output logic [5:0] trim_next,  // code for ctrl to launch at the next falling edge
    output logic       done,       // 1 once a search has ended since reset; code is then valid
    output logic       searching,  // a search is in progress
    output logic       req         // a search is requested and waits for idle
);
    if (CAL_EVERY < 4 || CAL_EVERY > 30) begin : g_bad_cal_every
        $error("macsum_calib: CAL_EVERY is outside 4 .. 30");
    end

    logic [2:0]           k;      // bit under trial, 5 down to 0
    logic                 half;   // 0: trial launched, decision pending; 1: decision sampled at the next edge
    logic [5:0]           sar;    // bits above k are decided, bit k and below are 0
    logic [5:0]           code;   // the code found by the last search
    logic                 cal_q;  // cal at the last edge
    logic [CAL_EVERY-1:0] tick;   // rising edges since the last search ended

    logic start, expire, cal_rise;
    assign cal_rise = cal & ~cal_q;
    assign start    = req & idle & ~searching;
    assign expire   = ~searching & ~req & (&tick);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k <= 3'd5; half <= 1'b0; sar <= 6'd0; code <= 6'd0;
            searching <= 1'b1; done <= 1'b0; req <= 1'b0; cal_q <= 1'b1; tick <= '0;
        end else begin
            cal_q <= cal;
            if (searching) begin
                half <= ~half;
                if (half) begin
                    if (k == 3'd0) begin
                        code      <= {sar[5:1], ~dec};
                        searching <= 1'b0;
                        done      <= 1'b1;
                    end else begin
                        sar[k] <= ~dec;          // keep the bit while the decision is still 0
                        k      <= k - 3'd1;
                    end
                end
            end else if (start) begin
                k <= 3'd5; half <= 1'b0; sar <= 6'd0; searching <= 1'b1;
            end
            req  <= start ? 1'b0 : (req | cal_rise | expire);
            tick <= (searching | req) ? '0 : tick + 1'b1;
        end
    end

    assign trim_next = searching ? (sar | (6'd1 << k)) : code;
endmodule
