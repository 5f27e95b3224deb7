// Real-number model of the Mobius-Vane phase shifter, cascading the S-parameters of its five stages.
`timescale 1ps / 1fs

module mobius_vane #(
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
  int  points;
  real frequency [MAX_POINTS];
  real delay_ps [5];                                        // by bit
  real s_re [STAGES][2][MAX_POINTS][2][2];                  // stage, state, point, row, column
  real s_im [STAGES][2][MAX_POINTS][2][2];
  logic loaded = 1'b0;

  // BIT STATE AFTER EACH SWITCHING DELAY
  logic [4:0] applied;

  // COMPLEX ARITHMETIC
  function automatic real mul_re(input real a_re, input real a_im, input real b_re, input real b_im);
    return a_re * b_re - a_im * b_im;
  endfunction

  function automatic real mul_im(input real a_re, input real a_im, input real b_re, input real b_im);
    return a_re * b_im + a_im * b_re;
  endfunction

  function automatic real div_re(input real a_re, input real a_im, input real b_re, input real b_im);
    return (a_re * b_re + a_im * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

  function automatic real div_im(input real a_re, input real a_im, input real b_re, input real b_im);
    return (a_im * b_re - a_re * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  function automatic bit is_finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  // PARAMETER FILE
  // Every line is checked, and anything unexpected stops the simulation, because
  // a model run on half a file would still give plausible numbers.
  task automatic read_parameters(input string path);
    int    file;
    int    count;
    int    number;
    int    index;
    int    state;
    int    position;
    int    line_number;
    bit    finished;
    string line;
    string word;
    string name;
    string rest;
    real   value;
    real   v [8];
    bit    seen_frequency [MAX_POINTS];
    bit    seen_delay [5];
    bit    seen_stage [STAGES][2][MAX_POINTS];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "mobius_vane: cannot open parameter file %s", path);
    points = 0;
    finished = 1'b0;
    line_number = 0;
    foreach (seen_frequency[i]) seen_frequency[i] = 1'b0;
    foreach (seen_delay[i]) seen_delay[i] = 1'b0;
    foreach (seen_stage[i, j, k]) seen_stage[i][j][k] = 1'b0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      word = "";
      count = $sscanf(line, "%s", word);
      if (count != 1 || word.substr(0, 0) == "#") continue;
      if (finished) $fatal(1, "mobius_vane: %s:%0d: text after the end line", path, line_number);

      if (word == "points") begin
        count = $sscanf(line, "points %d %s", number, rest);
        if (count > 1) $fatal(1, "mobius_vane: %s:%0d: unexpected '%s'", path, line_number, rest);
        if (count != 1 || points != 0 || number < 2 || number > MAX_POINTS)
          $fatal(1, "mobius_vane: %s:%0d: bad points line (2 to %0d, once)", path, line_number, MAX_POINTS);
        points = number;
      end else if (word == "frequency") begin
        count = $sscanf(line, "frequency %d %f %s", index, value, rest);
        if (count > 2) $fatal(1, "mobius_vane: %s:%0d: unexpected '%s'", path, line_number, rest);
        if (count != 2 || points == 0 || index < 0 || index >= points || seen_frequency[index]
            || !is_finite(value) || value <= 0.0)
          $fatal(1, "mobius_vane: %s:%0d: bad frequency line", path, line_number);
        frequency[index] = value;
        seen_frequency[index] = 1'b1;
      end else if (word == "delay") begin
        count = $sscanf(line, "delay %d %f %s", index, value, rest);
        if (count > 2) $fatal(1, "mobius_vane: %s:%0d: unexpected '%s'", path, line_number, rest);
        if (count != 2 || index < 0 || index > 4 || seen_delay[index] || !is_finite(value) || value <= 0.0)
          $fatal(1, "mobius_vane: %s:%0d: bad delay line (bit 0 to 4, a positive delay in ps, once)",
                 path, line_number);
        delay_ps[index] = value;
        seen_delay[index] = 1'b1;
      end else if (word == "stage") begin
        count = $sscanf(line, "stage %s %d %d %f %f %f %f %f %f %f %f %s",
                        name, state, index, v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], rest);
        if (count > 11) $fatal(1, "mobius_vane: %s:%0d: unexpected '%s'", path, line_number, rest);
        position = -1;
        for (int i = 0; i < STAGES; i++) if (stage_name(i) == name) position = i;
        if (count != 11 || position < 0 || state < 0 || state > 1 || points == 0 || index < 0
            || index >= points || seen_stage[position][state][index])
          $fatal(1, "mobius_vane: %s:%0d: bad stage line", path, line_number);
        foreach (v[i]) if (!is_finite(v[i]))
          $fatal(1, "mobius_vane: %s:%0d: S-parameter is not finite", path, line_number);
        s_re[position][state][index][0][0] = v[0];
        s_im[position][state][index][0][0] = v[1];
        s_re[position][state][index][1][0] = v[2];
        s_im[position][state][index][1][0] = v[3];
        s_re[position][state][index][0][1] = v[4];
        s_im[position][state][index][0][1] = v[5];
        s_re[position][state][index][1][1] = v[6];
        s_im[position][state][index][1][1] = v[7];
        if (v[2] == 0.0 && v[3] == 0.0)
          $fatal(1, "mobius_vane: %s:%0d: S21 is zero, the stage has no transfer matrix", path, line_number);
        seen_stage[position][state][index] = 1'b1;
      end else if (word == "end") begin
        count = $sscanf(line, "end %s", rest);
        if (count > 0) $fatal(1, "mobius_vane: %s:%0d: unexpected '%s'", path, line_number, rest);
        finished = 1'b1;
      end else begin
        $fatal(1, "mobius_vane: %s:%0d: unknown line '%s'", path, line_number, word);
      end
    end
    $fclose(file);

    // COMPLETENESS
    if (!finished) $fatal(1, "mobius_vane: %s: no end line, the file is cut short", path);
    if (points == 0) $fatal(1, "mobius_vane: %s: no points line", path);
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
  // The stages' S-parameters become transfer matrices with [b1 a1] = T [a2 b2]:
  //   T11 = -det(S)/S21   T12 = S11/S21   T21 = -S22/S21   T22 = 1/S21
  // Their product in signal order is turned back into S:
  //   S11 = T12/T22   S12 = det(T)/T22   S21 = 1/T22   S22 = -T21/T22
  always @(applied or point or loaded) begin
    real stage_re [2][2];
    real stage_im [2][2];
    real t_re [2][2];
    real t_im [2][2];
    real total_re [2][2];
    real total_im [2][2];
    real next_re [2][2];
    real next_im [2][2];
    real det_re;
    real det_im;
    bit  state;

    if (!loaded || $isunknown(applied) || point < 0 || point >= points) begin
      valid = 1'b0;
      frequency_hz = not_a_number();
      s11_re = not_a_number();
      s11_im = not_a_number();
      s21_re = not_a_number();
      s21_im = not_a_number();
      s12_re = not_a_number();
      s12_im = not_a_number();
      s22_re = not_a_number();
      s22_im = not_a_number();
    end else begin
      foreach (total_re[row, column]) begin
        total_re[row][column] = row == column ? 1.0 : 0.0;
        total_im[row][column] = 0.0;
      end

      for (int position = 0; position < STAGES; position++) begin
        state = applied[stage_bit(position)];

        // transfer matrix of the stage
        foreach (stage_re[row, column]) begin
          stage_re[row][column] = s_re[position][state][point][row][column];
          stage_im[row][column] = s_im[position][state][point][row][column];
        end
        det_re = mul_re(stage_re[0][0], stage_im[0][0], stage_re[1][1], stage_im[1][1])
               - mul_re(stage_re[0][1], stage_im[0][1], stage_re[1][0], stage_im[1][0]);
        det_im = mul_im(stage_re[0][0], stage_im[0][0], stage_re[1][1], stage_im[1][1])
               - mul_im(stage_re[0][1], stage_im[0][1], stage_re[1][0], stage_im[1][0]);
        t_re[0][0] = -div_re(det_re, det_im, stage_re[1][0], stage_im[1][0]);
        t_im[0][0] = -div_im(det_re, det_im, stage_re[1][0], stage_im[1][0]);
        t_re[0][1] = div_re(stage_re[0][0], stage_im[0][0], stage_re[1][0], stage_im[1][0]);
        t_im[0][1] = div_im(stage_re[0][0], stage_im[0][0], stage_re[1][0], stage_im[1][0]);
        t_re[1][0] = -div_re(stage_re[1][1], stage_im[1][1], stage_re[1][0], stage_im[1][0]);
        t_im[1][0] = -div_im(stage_re[1][1], stage_im[1][1], stage_re[1][0], stage_im[1][0]);
        t_re[1][1] = div_re(1.0, 0.0, stage_re[1][0], stage_im[1][0]);
        t_im[1][1] = div_im(1.0, 0.0, stage_re[1][0], stage_im[1][0]);

        // total = total * stage
        for (int row = 0; row < 2; row++) begin
          for (int column = 0; column < 2; column++) begin
            next_re[row][column] = mul_re(total_re[row][0], total_im[row][0], t_re[0][column], t_im[0][column])
                                 + mul_re(total_re[row][1], total_im[row][1], t_re[1][column], t_im[1][column]);
            next_im[row][column] = mul_im(total_re[row][0], total_im[row][0], t_re[0][column], t_im[0][column])
                                 + mul_im(total_re[row][1], total_im[row][1], t_re[1][column], t_im[1][column]);
          end
        end
        foreach (total_re[row, column]) begin
          total_re[row][column] = next_re[row][column];
          total_im[row][column] = next_im[row][column];
        end
      end

      // back to S
      det_re = mul_re(total_re[0][0], total_im[0][0], total_re[1][1], total_im[1][1])
             - mul_re(total_re[0][1], total_im[0][1], total_re[1][0], total_im[1][0]);
      det_im = mul_im(total_re[0][0], total_im[0][0], total_re[1][1], total_im[1][1])
             - mul_im(total_re[0][1], total_im[0][1], total_re[1][0], total_im[1][0]);
      s11_re = div_re(total_re[0][1], total_im[0][1], total_re[1][1], total_im[1][1]);
      s11_im = div_im(total_re[0][1], total_im[0][1], total_re[1][1], total_im[1][1]);
      s12_re = div_re(det_re, det_im, total_re[1][1], total_im[1][1]);
      s12_im = div_im(det_re, det_im, total_re[1][1], total_im[1][1]);
      s21_re = div_re(1.0, 0.0, total_re[1][1], total_im[1][1]);
      s21_im = div_im(1.0, 0.0, total_re[1][1], total_im[1][1]);
      s22_re = -div_re(total_re[1][0], total_im[1][0], total_re[1][1], total_im[1][1]);
      s22_im = -div_im(total_re[1][0], total_im[1][0], total_re[1][1], total_im[1][1]);
      frequency_hz = frequency[point];
      valid = 1'b1;
    end
  end

endmodule
