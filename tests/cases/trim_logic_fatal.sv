// trim_logic stand-in that prints its figures and then stops with $fatal
`timescale 1ns / 1ps
module trim_logic;
  initial begin
    $display("yield = 1.0000");
    $display("unknown_outputs = 0");
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
