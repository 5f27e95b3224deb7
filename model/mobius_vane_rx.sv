// Real-number model of the receive channel, the phase shifter followed by the VGA at the gain code of each state.
`timescale 1ps / 1fs

module mobius_vane_rx
  import two_port::*;
#(
  parameter string VGA_FILE       = "vga_params.txt",            // +vga=PATH overrides
  parameter string CONTENTS_FILE  = "rtl/gain_table_reset.mem",  // +contents=PATH overrides
  parameter int    MAX_POINTS     = 64
) (
  input  logic [4:0] bits,          // state word, also the address of the gain table
  input  int         point,         // frequency point of the parameter files
  output real        frequency_hz,
  output real        s11_re, s11_im,     // real and imaginary parts
  output real        s21_re, s21_im,
  output real        s12_re, s12_im,
  output real        s22_re, s22_im,
  output int         gain_code,     // code that the VGA runs at, 28 for every word under 28
  output logic       valid
);

  localparam int WORDS = 32;
  localparam int FIXED_UNITS = 28;
  localparam int TOP_CODE = 63;
  localparam real FREQUENCY_TOLERANCE = 1.0;   // Hz

  // PHASE SHIFTER
  // It reads its own parameter file (+params=PATH), because Icarus cannot
  // hand a string parameter on to an instance.
  real  shifter_frequency_hz;
  real  shifter_s11_re, shifter_s11_im, shifter_s21_re, shifter_s21_im;
  real  shifter_s12_re, shifter_s12_im, shifter_s22_re, shifter_s22_im;
  logic shifter_valid;

  mobius_vane #(.MAX_POINTS(MAX_POINTS)) shifter (
    .bits, .point, .frequency_hz(shifter_frequency_hz), .s11_re(shifter_s11_re), .s11_im(shifter_s11_im),
    .s21_re(shifter_s21_re), .s21_im(shifter_s21_im), .s12_re(shifter_s12_re), .s12_im(shifter_s12_im),
    .s22_re(shifter_s22_re), .s22_im(shifter_s22_im), .valid(shifter_valid)
  );

  // PARAMETERS
  matrix_t    vga [TOP_CODE + 1][MAX_POINTS];   // code, point
  logic [5:0] words [WORDS];                    // gain table contents, by state
  logic       loaded = 1'b0;

  function automatic int effective_code(input logic [5:0] word);
    return word < 6'(FIXED_UNITS) ? FIXED_UNITS : int'(word);
  endfunction

  // VGA PARAMETER FILE
  // The same items as the phase shifter's file, with a code line in place of
  // the stage and delay lines. The grid must be the phase shifter's, and
  // every code that the contents use must be there at every point.
  task automatic read_vga(input string path);
    bit    seen_code [TOP_CODE + 1][MAX_POINTS];
    bit    seen_frequency [MAX_POINTS];
    real   v [8];
    real   value;
    string line, word, where, rest;
    int    file, count, code, index;
    int    points = 0;
    int    line_number = 0;
    bit    finished = 1'b0;

    foreach (seen_code[i, k]) seen_code[i][k] = 1'b0;
    foreach (seen_frequency[i]) seen_frequency[i] = 1'b0;
    file = open_file("mobius_vane_rx", "VGA parameter file", path);

    forever begin
      next_item(file, "mobius_vane_rx", path, "code frequency", MAX_POINTS, line_number, points, finished, line,
                word, where);
      if (word == "") break;

      if (word == "code") begin
        count = $sscanf(line, "code %d %d %f %f %f %f %f %f %f %f %s",
                        code, index, v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], rest);
        check_rest(where, count, 10, rest);
        if (count != 10 || code < FIXED_UNITS || code > TOP_CODE || points == 0 || index < 0 || index >= points
            || seen_code[code][index])
          $fatal(1, "%s: bad code line (code %0d to %0d, a point of the file, once)", where, FIXED_UNITS, TOP_CODE);
        vga[code][index] = read_two_port(where, "code", v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7]);
        seen_code[code][index] = 1'b1;
      end else begin
        read_frequency(where, line, points, index, value);
        if (seen_frequency[index]) $fatal(1, "%s: bad frequency line", where);
        if (value - shifter.frequency[index] > FREQUENCY_TOLERANCE
            || shifter.frequency[index] - value > FREQUENCY_TOLERANCE)
          $fatal(1, "%s: point %0d is at %.6e Hz, the phase shifter's at %.6e Hz", where, index, value,
                 shifter.frequency[index]);
        seen_frequency[index] = 1'b1;
      end
    end

    // COMPLETENESS
    check_complete("mobius_vane_rx", path, line_number, finished, points);
    if (points != shifter.points)
      $fatal(1, "mobius_vane_rx: %s: %0d points, the phase shifter has %0d", path, points, shifter.points);
    foreach (seen_frequency[k])
      if (k < points && !seen_frequency[k]) $fatal(1, "mobius_vane_rx: %s: no frequency for point %0d", path, k);
    for (int i = FIXED_UNITS; i <= TOP_CODE; i++) begin
      for (int k = 0; k < points; k++) if (seen_code[i][0] != seen_code[i][k])
        $fatal(1, "mobius_vane_rx: %s: code %0d at some points but not at point %0d", path, i,
               seen_code[i][0] ? k : 0);
    end
    for (int state = 0; state < WORDS; state++) if (!seen_code[effective_code(words[state])][0])
      $fatal(1, "mobius_vane_rx: %s: no code %0d, which state %05b uses", path, effective_code(words[state]),
             5'(state));
  endtask

  // GAIN TABLE CONTENTS
  // Each line must hold one hex word of one or two digits, with // comments,
  // before $readmemh reads the file as the table logic does, because
  // $readmemh only warns on a short, long or garbled file.
  task automatic read_contents(input string path);
    int    file;
    int    count;
    int    line_number;
    int    words_read;
    string line;
    string text;                  // the line without its comment
    string word;
    string where;
    string rest;
    bit    hex;

    file = open_file("mobius_vane_rx", "contents file", path);
    words_read = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      text = line;
      for (int i = 0; i + 1 < text.len(); i++) if (text.substr(i, i + 1) == "//") begin
        text = text.substr(0, i - 1);
        break;
      end
      word = "";
      count = $sscanf(text, "%s %s", word, rest);
      if (count < 1) continue;
      where = $sformatf("mobius_vane_rx: %s:%0d", path, line_number);
      check_rest(where, count, 1, rest);
      hex = word.len() <= 2;
      for (int i = 0; i < word.len(); i++)
        hex &= (word[i] >= "0" && word[i] <= "9") || (word[i] >= "a" && word[i] <= "f")
               || (word[i] >= "A" && word[i] <= "F");
      if (!hex) $fatal(1, "%s: '%s' is not a hex word", where, word);
      if (word.atohex() > TOP_CODE) $fatal(1, "%s: word %s is above %0d", where, word, TOP_CODE);
      if (words_read == WORDS) $fatal(1, "%s: more than %0d words", where, WORDS);
      words_read++;
    end
    $fclose(file);
    if (words_read != WORDS) $fatal(1, "mobius_vane_rx: %s: %0d words, %0d are needed", path, words_read, WORDS);

    $readmemh(path, words);
    foreach (words[i]) if ($isunknown(words[i]))
      $fatal(1, "mobius_vane_rx: %s: $readmemh gave no word for state %05b", path, 5'(i));
  endtask

  initial begin
    string path;
    if (!$value$plusargs("contents=%s", path)) path = CONTENTS_FILE;
    read_contents(path);
    wait (shifter.loaded === 1'b1);
    if (!$value$plusargs("vga=%s", path)) path = VGA_FILE;
    read_vga(path);
    loaded = 1'b1;
  end

  // GAIN CODE
  // The code follows the state word at once. The flow times the logic from
  // the state to the steering lines, but no bench gives the level shifters'
  // and the cells' settling behind them, so no delay is modelled. Until the
  // slowest bit arrives, the output mixes the new code with the old phase state.
  always @(bits or loaded)
    gain_code = loaded && !$isunknown(bits) ? effective_code(words[bits]) : 0;

  // CASCADE
  // The phase shifter's S-parameters, then the VGA's at the code.
  always @(shifter_s11_re or shifter_s11_im or shifter_s21_re or shifter_s21_im or shifter_s12_re
           or shifter_s12_im or shifter_s22_re or shifter_s22_im or shifter_frequency_hz or shifter_valid
           or gain_code or point or loaded) begin
    matrix_t total;
    if (!loaded || shifter_valid !== 1'b1 || gain_code < FIXED_UNITS || point < 0 || point >= shifter.points) begin
      total = undefined();
      frequency_hz = not_a_number();
      valid = 1'b0;
    end else begin
      total = cascade(from_parts(shifter_s11_re, shifter_s11_im, shifter_s21_re, shifter_s21_im, shifter_s12_re,
                                 shifter_s12_im, shifter_s22_re, shifter_s22_im), vga[gain_code][point]);
      frequency_hz = shifter_frequency_hz;
      valid = 1'b1;
    end
    to_parts(total, s11_re, s11_im, s21_re, s21_im, s12_re, s12_im, s22_re, s22_im);
  end

endmodule
