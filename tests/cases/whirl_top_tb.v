`timescale 1ns / 1ps

module whirl_top_tb;
  reg power = 1'b0;
  wire vdd = power;
  wire vss = 1'b0;
  reg [3:0] code = 4'd8;
  wire clk;
  integer edges = 0;
  integer unpowered_edges = 0;
  real first = 0.0;
  real last = 0.0;

  whirl_top dut (
    .vdd(vdd), .vss(vss), .vref(1'b1),
    .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]),
    .clk(clk)
  );

  always @(posedge clk) begin
    if (!vdd) unpowered_edges = unpowered_edges + 1;
    else begin
      if (edges == 0) first = $realtime;
      last = $realtime;
      edges = edges + 1;
    end
  end

  initial begin
    if (!$value$plusargs("code=%d", code)) code = 4'd8;

    // unpowered
    #2000;
    $display("unpowered_edges %0d clk %b", unpowered_edges, clk);

    // powered, eleven rising edges
    power = 1'b1;
    wait (edges == 11);
    $display("period_ns %.4f", (last - first) / 10.0);

    // power removed
    power = 1'b0;
    #1;
    $display("after_power_off clk %b", clk);
    $finish;
  end
endmodule
