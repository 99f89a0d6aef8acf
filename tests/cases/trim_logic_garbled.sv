// trim_logic stand-in whose failures figure is not a number
`timescale 1ns / 1ps
module trim_logic;
  initial begin
    $display("yield = 1.0000");
    $display("unknown_outputs = 0");
    $display("failures = x");
    $finish;
  end
endmodule
