// Nictri tone testbench

`timescale 1ns / 1fs

module tone_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  SETTLE_PERIODS = 8;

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

  int  stimulus [$];
  int  played [$];
  int  tone_start;
  int  tone_count;
  int  high_index;
  int  low_index;
  int  presented = -1;
  int  registered = -1;
  int  window_index = -1;
  real window_charge;
  real mean_ma [];
  string record_path;
  bit  measured [];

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
  always #(PERIOD_NS / 2) clk = ~clk;

  // Read the stimulus, one signed code a line
  task automatic read_codes();
    string path;
    string line;
    string rest;
    int    file;
    int    number;
    int    value;
    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "tone_tb: no +codes=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tone_tb: cannot open code file '%s'", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      if ($sscanf(line, "%d%s", value, rest) != 1)
        $fatal(1, "tone_tb: %s line %0d: '%s' is not one integer", path, number, line);
      if (value < -32 || value > 31)
        $fatal(1, "tone_tb: %s line %0d: code %0d is outside -32..31", path, number, value);
      stimulus.push_back(value);
    end
    $fclose(file);
    if (stimulus.size() == 0)
      $fatal(1, "tone_tb: %s holds no code", path);
    $display("tone_tb: read %0d codes from %s", stimulus.size(), path);
  endtask

  function automatic int clamp(input int value);
    return value > 16 ? 16 : value < -16 ? -16 : value;
  endfunction

  // Follow each code from the decoder's register to the slices' latch
  always @(posedge clk) registered <= presented;

  // Average the output over each code's own period
  // The period starts at the falling edge plus the mean slice delay, so a
  // delay common to every slice does not show as error.
  always @(negedge clk) begin
    int launched;
    real charge;
    launched = registered;
    #(model.delay_mean_ns);
    model.advance();
    charge = model.charge_diff_pc;
    if (window_index >= 0) begin
      mean_ma[window_index] = (charge - window_charge) / PERIOD_NS;
      measured[window_index] = 1'b1;
    end
    window_index = launched;
    window_charge = charge;
  end

  initial begin
    int    record;
    real   fs_model_ma;
    real   lsb_ma;
    real   ideal_ma;
    int    word;

    read_codes();
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "tone_tb: no +record=FILE given");

    // Settle at both ends of the scale, then play the tone
    repeat (3) played.push_back(0);
    repeat (SETTLE_PERIODS) played.push_back(16);
    high_index = played.size() - 1;
    repeat (SETTLE_PERIODS) played.push_back(-16);
    low_index = played.size() - 1;
    tone_start = played.size();
    tone_count = stimulus.size();
    foreach (stimulus[i]) played.push_back(stimulus[i]);
    repeat (3) played.push_back(0);
    mean_ma = new[played.size()];
    measured = new[played.size()];

    // Release reset between edges and let the synchroniser pass
    #(1.2 * PERIOD_NS) rst_n = 1'b1;
    repeat (2) @(posedge clk);

    $display("tone_tb: playing %0d periods", played.size());
    foreach (played[i]) begin
      word = played[i];
      #2 code = word[5:0];
      presented = i;
      @(posedge clk);
    end
    #2 presented = -1;
    repeat (3) @(posedge clk);

    for (int i = 0; i < tone_start + tone_count; i++)
      if (!measured[i])
        $fatal(1, "tone_tb: period %0d was not measured", i);

    // Take the full scale from the model's own settled ends
    fs_model_ma = (mean_ma[high_index] - mean_ma[low_index]) / 2.0;
    lsb_ma = fs_model_ma / 16.0;
    $display("i_plus16_ma = %0.7f", mean_ma[high_index]);
    $display("i_minus16_ma = %0.7f", mean_ma[low_index]);
    $display("fs_model_ma = %0.7f", fs_model_ma);
    $display("fs_file_ma = %0.7f", model.fs_file_ma);
    $display("fs_error_pct = %0.4f", (fs_model_ma - model.fs_file_ma) / model.fs_file_ma * 100.0);
    $display("transitions = %0d", model.transitions);
    $display("control_faults = %0d", model.control_faults);
    if (model.control_faults != 0)
      $fatal(1, "tone_tb: the model latched controls that were not one state");

    // Write the ideal level and the error of each tone period
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "tone_tb: cannot write '%s'", record_path);
    $fdisplay(record, "# tone record of nictri_model, one clock period a line");
    $fdisplay(record, "# ideal level = code x fs_model_ma / 16, fs_model_ma = %0.7f", fs_model_ma);
    $fdisplay(record, "ideal_ma error_ma");
    for (int i = tone_start; i < tone_start + tone_count; i++) begin
      ideal_ma = clamp(played[i]) * lsb_ma;
      $fdisplay(record, "%0.9e %0.9e", ideal_ma, mean_ma[i] - ideal_ma);
    end
    $fclose(record);
    $display("tone_tb: wrote %0d periods to %s", tone_count, record_path);
    $finish;
  end

endmodule
