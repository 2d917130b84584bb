// Decoder and slice array logic testbench

`timescale 1ns / 1fs

module logic_tb;

  localparam real LSB_MA = 0.15;
  localparam real TOLERANCE_MA = 1e-4;
  localparam logic [48:0] ALL_DUMP = {16'h0000, 16'h0000, 16'hffff, 1'b0};

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  code = '0;
  logic [15:0] pos;
  logic [15:0] neg;
  logic [15:0] dmp;
  logic        ovr;
  real         outp_v;
  real         outn_v;
  real         i_diff_ma;

  logic [48:0] expected = ALL_DUMP;
  int          edges_since_release = 0;
  int          failures = 0;
  int          checks = 0;
  int          codes_seen [64];

  nictri_decoder decoder (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .pos  (pos),
      .neg  (neg),
      .dmp  (dmp),
      .ovr  (ovr)
  );

  nictri_model model (
      .clk      (clk),
      .pos      (pos),
      .neg      (neg),
      .dmp      (dmp),
      .outp_v   (outp_v),
      .outn_v   (outn_v),
      .i_diff_ma(i_diff_ma)
  );

  // Run a 100 MHz clock
  always #5 clk = ~clk;

  // Stop a hung run
  initial begin
    #100us;
    $fatal(1, "logic_tb: time-out");
  end

  // Controls that a code must give, with the clamp beyond +/-16
  function automatic logic [48:0] controls_of(input logic [5:0] word);
    int          value;
    int          magnitude;
    logic [15:0] selected;
    value = $signed(word);
    magnitude = value < 0 ? -value : value;
    for (int k = 0; k < 16; k++) selected[k] = magnitude > k;
    return {value > 0 ? selected : 16'h0000, value < 0 ? selected : 16'h0000, ~selected, magnitude > 16};
  endfunction

  function automatic real level_of(input logic [48:0] controls);
    return ($countones(controls[48:33]) - $countones(controls[32:17])) * LSB_MA;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0.3f ns %s", $realtime, what);
  endtask

  task automatic check_controls(input string phase);
    checks++;
    if ({pos, neg, dmp, ovr} !== expected)
      fail($sformatf("%s: pos=%h neg=%h dmp=%h ovr=%b, expected pos=%h neg=%h dmp=%h ovr=%b",
                     phase, pos, neg, dmp, ovr,
                     expected[48:33], expected[32:17], expected[16:1], expected[0]));
  endtask

  // Follow the decoder's register and its reset synchroniser
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      edges_since_release++;
      if (edges_since_release >= 3) begin
        expected = controls_of(code);
        codes_seen[code]++;
      end
    end
  end

  always @(negedge rst_n) begin
    edges_since_release = 0;
    expected = ALL_DUMP;
  end

  // Check the decoder's outputs after each rising edge
  always @(posedge clk) begin
    #1 check_controls($sformatf("code %0d", $signed(code)));
  end

  // Check the settled output of what the slices latched at each falling edge
  always @(negedge clk) begin
    real want;
    want = level_of(expected);
    #4.5;
    checks++;
    if (i_diff_ma > want + TOLERANCE_MA || i_diff_ma < want - TOLERANCE_MA)
      fail($sformatf("output %0.6f mA, expected %0.6f mA", i_diff_ma, want));
  end

  // Present a code 2 ns after a rising edge
  task automatic present(input logic [5:0] word);
    @(posedge clk);
    #2 code = word;
  endtask

  // Assert reset at an offset after a rising edge and release it later
  task automatic pulse_reset(input realtime offset, input realtime width, input logic [5:0] word);
    @(posedge clk);
    #(offset) rst_n = 1'b0;
    #0.1 check_controls($sformatf("reset at +%0.1f ns", offset));
    code = word;
    #(width) rst_n = 1'b1;
    #0.1 check_controls($sformatf("reset at +%0.1f ns, released", offset));
  endtask

  initial begin
    int unsigned seed;
    int          missing;

    $display("phase: reset from power-up");
    repeat (3) @(posedge clk);
    #4 rst_n = 1'b1;

    $display("phase: every code upwards");
    for (int word = 0; word < 64; word++) present(word[5:0]);

    $display("phase: clamp and ovr at both ends");
    present(6'd16);
    present(6'd17);
    present(6'd31);
    present(6'd48);
    present(6'd47);
    present(6'd32);
    present(6'd33);
    present(6'd0);
    present(6'd31);
    present(6'd32);

    $display("phase: pseudo-random codes");
    seed = 32'd52711;
    for (int n = 0; n < 128; n++) begin
      seed = seed * 32'd1103515245 + 32'd12345;
      present(seed[29:24]);
    end

    $display("phase: reset in the middle of the run");
    present(6'd12);
    pulse_reset(3.3, 14.0, 6'd51);
    present(6'd9);
    present(6'd55);
    present(6'd31);
    pulse_reset(7.7, 2.0, 6'd20);
    present(6'd40);
    present(6'd3);

    $display("phase: every code downwards");
    for (int word = 63; word >= 0; word--) present(word[5:0]);
    present(6'd0);
    repeat (3) @(posedge clk);
    #2;

    // Every code must have been checked
    missing = 0;
    foreach (codes_seen[i])
      if (codes_seen[i] == 0) missing++;
    if (missing != 0) fail($sformatf("%0d codes never reached the decoder", missing));
    if (model.control_faults != 0)
      fail($sformatf("the model latched %0d controls that were not one state", model.control_faults));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

endmodule
