// Decoder reset from power-up

`timescale 1ns / 1ps

module reset_tb;

  logic        clk;
  logic        rst_n;
  logic [5:0]  code;
  logic [15:0] pos;
  logic [15:0] neg;
  logic [15:0] dmp;
  logic        ovr;

  logic [48:0] unknown = '0;
  int          checks = 0;

  nictri_decoder decoder (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .pos  (pos),
      .neg  (neg),
      .dmp  (dmp),
      .ovr  (ovr)
  );

  // Start the clock from X a few ns in, with reset and code still X
  initial begin
    #3 clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // Mark every output bit that is X or Z
  task automatic look(input string phase);
    logic [48:0] outputs;
    int          count;
    outputs = {pos, neg, dmp, ovr};
    count = 0;
    for (int i = 0; i < 49; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        count++;
      end
    end
    checks++;
    $display("%s: %0d unknown outputs", phase, count);
  endtask

  initial begin
    // Assert reset after two edges with everything unknown
    #21.7 rst_n = 1'b0;
    #0.1 look("reset asserted");
    repeat (3) begin
      @(posedge clk);
      #1 look("edge in reset");
    end

    // Release between edges with the code still unknown
    #3 rst_n = 1'b1;
    #0.1 look("reset released");
    repeat (2) begin
      @(posedge clk);
      #1 look("edge in the synchroniser");
    end

    // Present a code for the third edge
    code = 6'd5;
    @(posedge clk);
    #1 look("first code");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
