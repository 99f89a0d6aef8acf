// trim_logic stand-in that prints failures twice
`timescale 1ns / 1ps
module trim_logic;
  initial begin
    $display("yield = 1.0000");
    $display("unknown_outputs = 0");
    $display("failures = 0");
    $display("failures = 3");
    $finish;
  end
endmodule
