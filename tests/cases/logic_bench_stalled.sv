// Testbench that stops by $fatal before its figures, as a watchdog would
module sar_logic_tb;
    initial begin
        #10;
        $display("watchdog stopped the run after 10 cycles");
        $fatal(1, "sar_logic_tb did not finish");
    end
endmodule
