// trim_logic stand-in that ends without printing its figures
`timescale 1ns / 1ps
module trim_logic;
  initial begin
    $display("start_cases = 6");
    $finish;
  end
endmodule
