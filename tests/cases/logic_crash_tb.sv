// logic_crash_tb: a bench that stops before its summary, for tests/test_logic.py
module tb_logic #(parameter int CAL_EVERY = 5);
    initial begin
        $display("commands = 12");
        $display("failures = 0");
        $fatal(1, "stopped before the summary");
    end
endmodule
