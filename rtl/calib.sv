// macsum_calib: start-up trim search of the sense amplifier's offset.
//
// Six-step successive approximation on the 6-bit trim code, MSB first. The
// column fires no row in either column meanwhile, so both sense inputs sit at
// VDD and the latch decides on its own offset plus the trim. A higher code
// pushes the latch toward dec = 1, so the search keeps bit k while the trial
// code still decides 0, and ends on the highest code whose decision is 0.
//
// One step takes two cycles. The trial code is presented on trim_next after
// rising edge a; ctrl launches it at falling edge a; the column decides in the
// high phase after rising edge a+1; dec is sampled here at rising edge a+2,
// which also presents the next trial. rst_n must be released just after a
// rising edge (ctrl synchronises it), so the first trial launches at the
// falling edge that follows the release.
//
// Synthesisable SystemVerilog; one clock (rising edge), asynchronous reset.
`timescale 1ns / 1ps

module macsum_calib (
    input  logic       clk,
    input  logic       rst_n,      // active low, deasserted just after a rising edge
    input  logic       dec,        // latch decision, 1 = first input below the other
    output logic [5:0] trim_next,  // code for ctrl to launch at the next falling edge
    output logic       done        // 1 once the search has ended; trim_next then holds
);
    logic [2:0] k;      // bit under trial, 5 down to 0
    logic       half;   // 0: trial launched, decision pending; 1: decision sampled at the next edge
    logic [5:0] code;   // bits above k are decided, bit k and below are 0

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k    <= 3'd5;
            half <= 1'b0;
            code <= 6'd0;
            done <= 1'b0;
        end else if (!done) begin
            half <= ~half;
            if (half) begin
                code[k] <= ~dec;             // keep the bit while the decision is still 0
                if (k == 3'd0) done <= 1'b1;
                else           k    <= k - 3'd1;
            end
        end
    end

    assign trim_next = done ? code : (code | (6'd1 << k));
endmodule
