// Nictri slice array model

`timescale 1ns / 1fs

module nictri_model #(
    parameter real STEP_NS = 0.01,
    parameter real R_LOAD = 50.0,
    parameter real V_LOAD = 0.6
) (
    input  logic        clk,
    input  logic [15:0] pos,
    input  logic [15:0] neg,
    input  logic [15:0] dmp,
    output real         outp_v,
    output real         outn_v,
    output real         i_diff_ma
);

  localparam int SLICES = 16;
  localparam int PLUS = 0;
  localparam int MINUS = 1;
  localparam int DUMP = 2;
  localparam int OUTP = 0;
  localparam int OUTN = 1;

  // Parameter file contents, in SI units unless the name says otherwise
  int  trim_code;
  real fs_file_ma;
  real i_source [SLICES];
  real i_sink [SLICES];
  real delay_ns [SLICES];
  real g_state [3][2];
  real c_state [3][2];
  real q0_transition [3][3][2];
  real cx_transition [3][3][2];
  real c_dump;
  real v_ref;
  real delay_mean_ns;

  // Array state
  int  state [SLICES];
  real v_dump_cap [SLICES][2];
  real v_out [2];
  real i_sum [2];
  real g_sum [2];
  real c_sum [2];
  real t_last;

  // Figures that benches read
  real charge_diff_pc = 0.0;
  int  control_faults = 0;
  int  transitions = 0;
  bit  ready = 1'b0;

  // Parameter file reader
  string params_file;
  int    params_line;
  string fields [$];

  // Split a line into fields up to a comment
  // Characters are compared by code, because Icarus reads "\r" as a plain r.
  task automatic split_fields(input string line);
    int  start;
    byte c;
    fields.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      c = i < line.len() ? line[i] : 8'd35;
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13 || c == 8'd35) begin
        if (start >= 0) fields.push_back(line.substr(start, i - 1));
        start = -1;
        if (c == 8'd35) break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic string state_name(input int which);
    case (which)
      PLUS:    return "plus";
      MINUS:   return "minus";
      default: return "dump";
    endcase
  endfunction

  function automatic string field(input int index);
    string text;
    text = "";
    if (index < fields.size()) text = fields[index];
    return text;
  endfunction

  task automatic reject(input string what);
    $fatal(1, "nictri_model: %s line %0d: %s", params_file, params_line, what);
  endtask

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Check the number's characters first, because $sscanf accepts a leading part such as "75u"
  function automatic bit is_real(input string text);
    int  i;
    bit  digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits = 1; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits = 1; end
    end
    if (!digits) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      if (i >= text.len() || !is_digit(text[i])) return 0;
      while (i < text.len() && is_digit(text[i])) i++;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(input string text);
    int i;
    i = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    if (i >= text.len()) return 0;
    while (i < text.len()) begin
      if (!is_digit(text[i])) return 0;
      i++;
    end
    return 1;
  endfunction

  task automatic to_real(input string text, input string what, output real value);
    if (!is_real(text) || $sscanf(text, "%f", value) != 1)
      reject($sformatf("%s '%s' is not a number", what, text));
  endtask

  task automatic to_integer(input string text, input string what, output int value);
    if (!is_integer(text) || $sscanf(text, "%d", value) != 1)
      reject($sformatf("%s '%s' is not an integer", what, text));
  endtask

  task automatic to_state(input string text, output int value);
    if (text == "plus") value = PLUS;
    else if (text == "minus") value = MINUS;
    else if (text == "dump") value = DUMP;
    else reject($sformatf("'%s' is not a state (plus, minus, dump)", text));
  endtask

  task automatic not_negative(input real value, input string what);
    if (value < 0.0) reject($sformatf("%s is negative", what));
  endtask

  task automatic read_params();
    int    file;
    string line;
    string key;
    string side;
    int    count;
    bit    seen_trim, seen_fs, seen_dump_cap, seen_v_ref;
    bit    seen_slice [SLICES];
    bit    seen_state [3];
    bit    seen_transition [3][3][2];
    int    k, from, to, output_index;
    real   value;

    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "nictri_model: no +params=FILE given");
    file = $fopen(params_file, "r");
    if (file == 0)
      $fatal(1, "nictri_model: cannot open parameter file '%s'", params_file);

    seen_trim = 0;
    seen_fs = 0;
    seen_dump_cap = 0;
    seen_v_ref = 0;
    foreach (seen_slice[i]) seen_slice[i] = 0;
    foreach (seen_state[i]) seen_state[i] = 0;
    foreach (seen_transition[i, j, o]) seen_transition[i][j][o] = 0;
    params_line = 0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      params_line++;

      split_fields(line);
      count = fields.size();
      if (count == 0) continue;
      if (count > 6) reject("too many fields");
      key = field(0);
      side = field(3);

      if (key == "trim_code") begin
        if (count != 2) reject("trim_code takes one integer");
        if (seen_trim) reject("trim_code given twice");
        to_integer(field(1), "trim_code", trim_code);
        if (trim_code < 0 || trim_code > 15) reject("trim_code is outside 0..15");
        seen_trim = 1;

      end else if (key == "fs_ma") begin
        if (count != 2) reject("fs_ma takes one number");
        if (seen_fs) reject("fs_ma given twice");
        to_real(field(1), "fs_ma", fs_file_ma);
        if (fs_file_ma <= 0.0) reject("fs_ma must be positive");
        seen_fs = 1;

      end else if (key == "slice") begin
        if (count != 5) reject("slice takes k, i_source_ua, i_sink_ua and delay_ps");
        to_integer(field(1), "slice index", k);
        if (k < 0 || k >= SLICES) reject($sformatf("slice %0d does not exist", k));
        if (seen_slice[k]) reject($sformatf("slice %0d given twice", k));
        to_real(field(2), "i_source_ua", value);
        if (value <= 0.0) reject("i_source_ua must be positive");
        i_source[k] = value * 1e-6;
        to_real(field(3), "i_sink_ua", value);
        if (value <= 0.0) reject("i_sink_ua must be positive");
        i_sink[k] = value * 1e-6;
        to_real(field(4), "delay_ps", value);
        if (value < 0.0 || value >= 5000.0) reject("delay_ps must lie in 0 to 5000 ps, half a clock");
        delay_ns[k] = value * 1e-3;
        seen_slice[k] = 1;

      end else if (key == "state") begin
        if (count != 6) reject("state takes a state, g_outp_us, g_outn_us, c_outp_ff and c_outn_ff");
        to_state(field(1), from);
        if (seen_state[from]) reject($sformatf("state %s given twice", field(1)));
        to_real(field(2), "g_outp_us", value);
        not_negative(value, "g_outp_us");
        g_state[from][OUTP] = value * 1e-6;
        to_real(field(3), "g_outn_us", value);
        not_negative(value, "g_outn_us");
        g_state[from][OUTN] = value * 1e-6;
        // Every node needs some capacitance for the step response, so zero is refused
        to_real(field(4), "c_outp_ff", value);
        if (value <= 0.0) reject("c_outp_ff must be positive");
        c_state[from][OUTP] = value * 1e-15;
        to_real(field(5), "c_outn_ff", value);
        if (value <= 0.0) reject("c_outn_ff must be positive");
        c_state[from][OUTN] = value * 1e-15;
        seen_state[from] = 1;

      end else if (key == "transition") begin
        if (count != 6) reject("transition takes from, to, outp|outn, q0_fc and cx_ff");
        to_state(field(1), from);
        to_state(field(2), to);
        if (from == to) reject("a transition must change state");
        if (side == "outp") output_index = OUTP;
        else if (side == "outn") output_index = OUTN;
        else reject($sformatf("'%s' is not an output (outp, outn)", side));
        if (seen_transition[from][to][output_index])
          reject($sformatf("transition %s %s %s given twice", field(1), field(2), field(3)));
        to_real(field(4), "q0_fc", value);
        q0_transition[from][to][output_index] = value * 1e-15;
        to_real(field(5), "cx_ff", value);
        cx_transition[from][to][output_index] = value * 1e-15;
        seen_transition[from][to][output_index] = 1;

      end else if (key == "dump_cap_ff") begin
        if (count != 2) reject("dump_cap_ff takes one number");
        if (seen_dump_cap) reject("dump_cap_ff given twice");
        to_real(field(1), "dump_cap_ff", value);
        not_negative(value, "dump_cap_ff");
        c_dump = value * 1e-15;
        seen_dump_cap = 1;

      end else if (key == "v_ref_v") begin
        if (count != 2) reject("v_ref_v takes one number");
        if (seen_v_ref) reject("v_ref_v given twice");
        to_real(field(1), "v_ref_v", v_ref);
        if (v_ref <= 0.0 || v_ref >= 1.2) reject("v_ref_v must lie inside the 1.2 V supply");
        seen_v_ref = 1;

      end else begin
        reject($sformatf("unknown record '%s'", key));
      end
    end
    $fclose(file);

    // Refuse a file with any record missing
    params_line = 0;
    if (!seen_trim) reject("trim_code missing");
    if (!seen_fs) reject("fs_ma missing");
    if (!seen_dump_cap) reject("dump_cap_ff missing");
    if (!seen_v_ref) reject("v_ref_v missing");
    foreach (seen_slice[i])
      if (!seen_slice[i]) reject($sformatf("slice %0d missing", i));
    foreach (seen_state[i])
      if (!seen_state[i]) reject($sformatf("state %s missing", state_name(i)));
    foreach (seen_transition[i, j, o])
      if (i != j && !seen_transition[i][j][o])
        reject($sformatf("transition %s %s %s missing", state_name(i), state_name(j), o == OUTP ? "outp" : "outn"));

    delay_mean_ns = 0.0;
    foreach (delay_ns[i]) delay_mean_ns += delay_ns[i] / SLICES;
    $display("nictri_model: read %s (trim_code %0d, fs_ma %0.6f, dump_cap_ff %0.3f, step %0.1f ps)",
             params_file, trim_code, fs_file_ma, c_dump * 1e15, STEP_NS * 1e3);
  endtask

  // Current, conductance and capacitance that the slices put on each output
  // A slice in dump adds its dump capacitor, which then follows the output.
  function automatic real state_current(input int slice, input int which, input int output_index);
    if (which == PLUS) return output_index == OUTP ? i_source[slice] : -i_sink[slice];
    if (which == MINUS) return output_index == OUTP ? -i_sink[slice] : i_source[slice];
    return 0.0;
  endfunction

  task automatic sum_slices();
    for (int o = 0; o < 2; o++) begin
      i_sum[o] = 0.0;
      g_sum[o] = 0.0;
      c_sum[o] = 0.0;
      for (int k = 0; k < SLICES; k++) begin
        i_sum[o] += state_current(k, state[k], o);
        g_sum[o] += g_state[state[k]][o];
        c_sum[o] += c_state[state[k]][o] + (state[k] == DUMP ? c_dump : 0.0);
      end
    end
  endtask

  // Advance both outputs to the present time
  // Between events the currents are constant, so each output follows
  //   C dV/dt = I - g (V - v_ref) - (V - V_LOAD) / R_LOAD
  // exactly: V relaxes to its final value with time constant C / (g + 1/R_LOAD).
  task automatic advance();
    real t_now, h, g_total, v_final, tau, decay, area [2];
    t_now = $realtime * 1e-9;
    h = t_now - t_last;
    if (h <= 0.0) return;
    for (int o = 0; o < 2; o++) begin
      g_total = g_sum[o] + 1.0 / R_LOAD;
      v_final = (i_sum[o] + g_sum[o] * v_ref + V_LOAD / R_LOAD) / g_total;
      tau = c_sum[o] / g_total;
      decay = $exp(-h / tau);
      area[o] = v_final * h + (v_out[o] - v_final) * tau * (1.0 - decay);
      v_out[o] = v_final + (v_out[o] - v_final) * decay;
    end
    charge_diff_pc += (area[OUTP] - area[OUTN]) / R_LOAD * 1e12;
    t_last = t_now;
    outp_v = v_out[OUTP];
    outn_v = v_out[OUTN];
    i_diff_ma = (v_out[OUTP] - v_out[OUTN]) / R_LOAD * 1e3;
  endtask

  // Switch one slice and deliver its transition charge
  // Each output takes q0 + cx (V_from - V_to), where V_to is that output's voltage and V_from is the
  // voltage of the node its arriving section comes from: the other output for a change between +1
  // and -1, vdump (at v_ref, since the model does not follow it) for any change into or out of dump.
  function automatic real arriving_from(input int previous, input int next, input int o);
    if (previous == DUMP || next == DUMP) return v_ref;
    return v_out[1 - o];
  endfunction

  task automatic switch_slice(input int k, input int next);
    int  previous;
    real charge [2];
    advance();
    previous = state[k];
    if (next == previous) return;
    transitions++;

    for (int o = 0; o < 2; o++) begin
      charge[o] = q0_transition[previous][next][o]
                + cx_transition[previous][next][o] * (arriving_from(previous, next, o) - v_out[o]);
      if (previous == DUMP) v_dump_cap[k][o] = v_out[o];
    end

    // Conserve charge across the new capacitance
    // A dump capacitor that rejoins its output brings the voltage it was left at.
    state[k] = next;
    sum_slices();
    for (int o = 0; o < 2; o++) begin
      if (next == DUMP)
        charge[o] += c_dump * v_dump_cap[k][o] + (c_sum[o] - c_dump) * v_out[o];
      else
        charge[o] += c_sum[o] * v_out[o];
      v_out[o] = charge[o] / c_sum[o];
    end
    outp_v = v_out[OUTP];
    outn_v = v_out[OUTN];
    i_diff_ma = (v_out[OUTP] - v_out[OUTN]) / R_LOAD * 1e3;
  endtask

  // Decode one slice's latched controls
  // All low is dump in the slice, so no section is left without a path.
  function automatic int control_state(input logic p, input logic n, input logic d);
    case ({p, n, d})
      3'b100:         return PLUS;
      3'b010:         return MINUS;
      3'b001, 3'b000: return DUMP;
      default:        return -1;
    endcase
  endfunction

  // Start with every slice in dump at the load voltage
  initial begin
    read_params();
    foreach (state[k]) state[k] = DUMP;
    foreach (v_dump_cap[k, o]) v_dump_cap[k][o] = V_LOAD;
    v_out[OUTP] = V_LOAD;
    v_out[OUTN] = V_LOAD;
    t_last = $realtime * 1e-9;
    sum_slices();
    advance();
    outp_v = V_LOAD;
    outn_v = V_LOAD;
    i_diff_ma = 0.0;
    ready = 1'b1;
  end

  // Step the outputs on a fixed grid
  initial begin
    wait (ready);
    forever #(STEP_NS) advance();
  end

  // Latch on the falling edge and switch each slice after its own delay
  // The delay is under half a clock, so the next falling edge is never missed.
  for (genvar k = 0; k < SLICES; k++) begin : slice
    always @(negedge clk) begin
      int next;
      if (ready) begin
        next = control_state(pos[k], neg[k], dmp[k]);
        if (next < 0) begin
          control_faults++;
        end else begin
          #(delay_ns[k]);
          switch_slice(k, next);
        end
      end
    end
  end

endmodule
