// logic_broken_tb: a bench that does not compile (a statement with no end), for tests/test_logic.py
module tb_logic #(parameter int CAL_EVERY = 5);
    initial begin
        $display("failures = 0");
endmodule
