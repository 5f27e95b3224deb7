// Real-number model of the Mobius-Vane phase shifter, cascading the S-parameters of its five stages.
`timescale 1ps / 1fs

module mobius_vane
  import two_port::*;
#(
  parameter string PARAMETER_FILE = "mobius_vane_params.txt",  // +params=PATH overrides
  parameter int    MAX_POINTS     = 64
) (
  input  logic [4:0] bits,          // bit4 is the 180 degree stage, bit0 the 11.25 degree stage
  input  int         point,         // frequency point of the parameter file
  output real        frequency_hz,
  output real        s11_re,
  output real        s11_im,
  output real        s21_re,
  output real        s21_im,
  output real        s12_re,
  output real        s12_im,
  output real        s22_re,
  output real        s22_im,
  output logic       valid
);

  // STAGES IN SIGNAL ORDER
  localparam int STAGES = 5;

  function automatic int stage_bit(input int position);
    case (position)
      0: return 4;                  // pi180
      1: return 2;                  // tee45
      2: return 0;                  // tee11
      3: return 1;                  // tee22
      default: return 3;            // pi90
    endcase
  endfunction

  function automatic string stage_name(input int position);
    case (position)
      0: return "pi180";
      1: return "tee45";
      2: return "tee11";
      3: return "tee22";
      default: return "pi90";
    endcase
  endfunction

  // PARAMETERS
  int      points;
  real     frequency [MAX_POINTS];
  real     delay_ps [5];                        // by bit
  matrix_t s [STAGES][2][MAX_POINTS];           // stage, state, point
  logic    loaded = 1'b0;

  // BIT STATE AFTER EACH SWITCHING DELAY
  logic [4:0] applied;

  // PARAMETER FILE
  // Every line is checked, and anything unexpected stops the simulation, because
  // a model run on half a file would still give plausible numbers.
  task automatic read_parameters(input string path);
    int    file;
    int    count;
    int    index;
    int    state;
    int    position;
    int    line_number = 0;
    bit    finished = 1'b0;
    string line;
    string word;
    string where;
    string name;
    string rest;
    real   value;
    real   v [8];
    bit    seen_frequency [MAX_POINTS];
    bit    seen_delay [5];
    bit    seen_stage [STAGES][2][MAX_POINTS];

    file = open_file("mobius_vane", "parameter file", path);
    points = 0;
    foreach (seen_frequency[i]) seen_frequency[i] = 1'b0;
    foreach (seen_delay[i]) seen_delay[i] = 1'b0;
    foreach (seen_stage[i, j, k]) seen_stage[i][j][k] = 1'b0;

    forever begin
      next_item(file, "mobius_vane", path, "frequency delay stage", MAX_POINTS, line_number, points, finished, line,
                word, where);
      if (word == "") break;

      if (word == "frequency") begin
        read_frequency(where, line, points, index, value);
        if (seen_frequency[index]) $fatal(1, "%s: bad frequency line", where);
        frequency[index] = value;
        seen_frequency[index] = 1'b1;
      end else if (word == "delay") begin
        count = $sscanf(line, "delay %d %f %s", index, value, rest);
        check_rest(where, count, 2, rest);
        if (count != 2 || index < 0 || index > 4 || seen_delay[index] || !is_finite(value) || value <= 0.0)
          $fatal(1, "%s: bad delay line (bit 0 to 4, a positive delay in ps, once)", where);
        delay_ps[index] = value;
        seen_delay[index] = 1'b1;
      end else begin
        count = $sscanf(line, "stage %s %d %d %f %f %f %f %f %f %f %f %s",
                        name, state, index, v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], rest);
        check_rest(where, count, 11, rest);
        position = -1;
        for (int i = 0; i < STAGES; i++) if (stage_name(i) == name) position = i;
        if (count != 11 || position < 0 || state < 0 || state > 1 || points == 0 || index < 0
            || index >= points || seen_stage[position][state][index])
          $fatal(1, "%s: bad stage line", where);
        s[position][state][index] = read_two_port(where, "stage", v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7]);
        seen_stage[position][state][index] = 1'b1;
      end
    end

    // COMPLETENESS
    check_complete("mobius_vane", path, line_number, finished, points);
    foreach (seen_delay[i]) if (!seen_delay[i]) $fatal(1, "mobius_vane: %s: no delay for bit %0d", path, i);
    for (int k = 0; k < points; k++) begin
      if (!seen_frequency[k]) $fatal(1, "mobius_vane: %s: no frequency for point %0d", path, k);
      if (k > 0 && frequency[k] <= frequency[k - 1])
        $fatal(1, "mobius_vane: %s: frequencies do not increase at point %0d", path, k);
      for (int i = 0; i < STAGES; i++) for (int j = 0; j < 2; j++) if (!seen_stage[i][j][k])
        $fatal(1, "mobius_vane: %s: no %s state %0d at point %0d", path, stage_name(i), j, k);
    end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) path = PARAMETER_FILE;
    read_parameters(path);
    loaded = 1'b1;
  end

  // SWITCHING DELAY
  // Each change reaches the cascade after its bit's delay (transport delay, so
  // a pulse shorter than the delay still arrives). The pins' first levels wait
  // for the parameter file, because the delays come from it.
  for (genvar b = 0; b < 5; b++) begin : switching
    always @(bits[b] or posedge loaded)
      if (loaded) applied[b] <= #(delay_ps[b]) bits[b];
  end

  // CASCADE
  always @(applied or point or loaded) begin
    matrix_t total;
    if (!loaded || $isunknown(applied) || point < 0 || point >= points) begin
      total = undefined();
      frequency_hz = not_a_number();
      valid = 1'b0;
    end else begin
      total = identity();
      for (int position = 0; position < STAGES; position++)
        total = product(total, s_to_t(s[position][applied[stage_bit(position)]][point]));
      total = t_to_s(total);
      frequency_hz = frequency[point];
      valid = 1'b1;
    end
    to_parts(total, s11_re, s11_im, s21_re, s21_im, s12_re, s12_im, s22_re, s22_im);
  end

endmodule
