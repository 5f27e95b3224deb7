// Complex two-port arithmetic and parameter-file lines shared by the Mobius-Vane models.
`timescale 1ps / 1fs

package two_port;

  // COMPLEX NUMBERS
  // A number is packed as the bits of its two reals, real part on top,
  // because Icarus takes no unpacked arrays or structs of reals as arguments.
  typedef bit [127:0] complex_t;
  typedef complex_t [1:0][1:0] matrix_t;   // [row][column], so S21 is [1][0]

  function automatic complex_t to_complex(input real re, input real im = 0.0);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  // Each reader leaves one half unread, which the lint would flag, so that check is off here.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic real real_part(input complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real imaginary_part(input complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic complex_t add(input complex_t a, input complex_t b);
    return to_complex(real_part(a) + real_part(b), imaginary_part(a) + imaginary_part(b));
  endfunction

  function automatic complex_t subtract(input complex_t a, input complex_t b);
    return to_complex(real_part(a) - real_part(b), imaginary_part(a) - imaginary_part(b));
  endfunction

  function automatic complex_t negate(input complex_t a);
    return to_complex(-real_part(a), -imaginary_part(a));
  endfunction

  function automatic complex_t multiply(input complex_t a, input complex_t b);
    return to_complex(real_part(a) * real_part(b) - imaginary_part(a) * imaginary_part(b),
                      real_part(a) * imaginary_part(b) + imaginary_part(a) * real_part(b));
  endfunction

  function automatic complex_t divide(input complex_t a, input complex_t b);
    real size;
    size = real_part(b) * real_part(b) + imaginary_part(b) * imaginary_part(b);
    return to_complex((real_part(a) * real_part(b) + imaginary_part(a) * imaginary_part(b)) / size,
                      (imaginary_part(a) * real_part(b) - real_part(a) * imaginary_part(b)) / size);
  endfunction

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  function automatic bit is_finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  // TWO-PORTS
  // S-parameters become transfer matrices with [b1 a1] = T [a2 b2]:
  //   T11 = -det(S)/S21   T12 = S11/S21   T21 = -S22/S21   T22 = 1/S21
  // The product of the transfer matrices in signal order is the cascade's,
  // and it is turned back into S:
  //   S11 = T12/T22   S12 = det(T)/T22   S21 = 1/T22   S22 = -T21/T22
  function automatic complex_t determinant(input matrix_t m);
    return subtract(multiply(m[0][0], m[1][1]), multiply(m[0][1], m[1][0]));
  endfunction

  function automatic matrix_t identity();
    matrix_t m;
    m[0][0] = to_complex(1.0);
    m[0][1] = to_complex(0.0);
    m[1][0] = to_complex(0.0);
    m[1][1] = to_complex(1.0);
    return m;
  endfunction

  function automatic matrix_t product(input matrix_t a, input matrix_t b);
    matrix_t m;
    m[0][0] = add(multiply(a[0][0], b[0][0]), multiply(a[0][1], b[1][0]));
    m[0][1] = add(multiply(a[0][0], b[0][1]), multiply(a[0][1], b[1][1]));
    m[1][0] = add(multiply(a[1][0], b[0][0]), multiply(a[1][1], b[1][0]));
    m[1][1] = add(multiply(a[1][0], b[0][1]), multiply(a[1][1], b[1][1]));
    return m;
  endfunction

  function automatic matrix_t s_to_t(input matrix_t s);
    matrix_t t;
    t[0][0] = negate(divide(determinant(s), s[1][0]));
    t[0][1] = divide(s[0][0], s[1][0]);
    t[1][0] = negate(divide(s[1][1], s[1][0]));
    t[1][1] = divide(to_complex(1.0), s[1][0]);
    return t;
  endfunction

  function automatic matrix_t t_to_s(input matrix_t t);
    matrix_t s;
    s[0][0] = divide(t[0][1], t[1][1]);
    s[0][1] = divide(determinant(t), t[1][1]);
    s[1][0] = divide(to_complex(1.0), t[1][1]);
    s[1][1] = negate(divide(t[1][0], t[1][1]));
    return s;
  endfunction

  function automatic matrix_t cascade(input matrix_t first, input matrix_t second);
    return t_to_s(product(s_to_t(first), s_to_t(second)));
  endfunction

  // S-PARAMETERS AS REALS
  // Real then imaginary part of S11, S21, S12 and S22, the order of the files.
  function automatic matrix_t from_parts(input real s11_re, input real s11_im, input real s21_re, input real s21_im,
                                         input real s12_re, input real s12_im, input real s22_re, input real s22_im);
    matrix_t s;
    s[0][0] = to_complex(s11_re, s11_im);
    s[1][0] = to_complex(s21_re, s21_im);
    s[0][1] = to_complex(s12_re, s12_im);
    s[1][1] = to_complex(s22_re, s22_im);
    return s;
  endfunction

  task automatic to_parts(input matrix_t s, output real s11_re, output real s11_im, output real s21_re,
                          output real s21_im, output real s12_re, output real s12_im, output real s22_re,
                          output real s22_im);
    s11_re = real_part(s[0][0]);
    s11_im = imaginary_part(s[0][0]);
    s21_re = real_part(s[1][0]);
    s21_im = imaginary_part(s[1][0]);
    s12_re = real_part(s[0][1]);
    s12_im = imaginary_part(s[0][1]);
    s22_re = real_part(s[1][1]);
    s22_im = imaginary_part(s[1][1]);
  endtask

  function automatic matrix_t undefined();
    return from_parts(not_a_number(), not_a_number(), not_a_number(), not_a_number(),
                      not_a_number(), not_a_number(), not_a_number(), not_a_number());
  endfunction

  // PARAMETER FILES
  // One item a line, # starts a comment. Every message begins with the
  // model's name, and a line's messages with its place (model: path:line).
  function automatic int open_file(input string who, input string what, input string path);
    int file;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open %s %s", who, what, path);
    return file;
  endfunction

  function automatic void check_rest(input string where, input int count, input int fields, input string rest);
    if (count > fields) $fatal(1, "%s: unexpected '%s'", where, rest);
  endfunction

  function automatic int read_points(input string where, input string line, input int points, input int max_points);
    int count;
    int number;
    string rest;
    count = $sscanf(line, "points %d %s", number, rest);
    check_rest(where, count, 1, rest);
    if (count != 1 || points != 0 || number < 2 || number > max_points)
      $fatal(1, "%s: bad points line (2 to %0d, once)", where, max_points);
    return number;
  endfunction

  // The caller refuses a point given twice with the same message.
  task automatic read_frequency(input string where, input string line, input int points, output int index,
                                output real value);
    int count;
    string rest;
    count = $sscanf(line, "frequency %d %f %s", index, value, rest);
    check_rest(where, count, 2, rest);
    if (count != 2 || points == 0 || index < 0 || index >= points || !is_finite(value) || value <= 0.0)
      $fatal(1, "%s: bad frequency line", where);
  endtask

  function automatic matrix_t read_two_port(input string where, input string what, input real s11_re,
                                            input real s11_im, input real s21_re, input real s21_im,
                                            input real s12_re, input real s12_im, input real s22_re,
                                            input real s22_im);
    if (!(is_finite(s11_re) && is_finite(s11_im) && is_finite(s21_re) && is_finite(s21_im) && is_finite(s12_re)
          && is_finite(s12_im) && is_finite(s22_re) && is_finite(s22_im)))
      $fatal(1, "%s: S-parameter is not finite", where);
    if (s21_re == 0.0 && s21_im == 0.0)
      $fatal(1, "%s: S21 is zero, the %s has no transfer matrix", where, what);
    return from_parts(s11_re, s11_im, s21_re, s21_im, s12_re, s12_im, s22_re, s22_im);
  endfunction

  task automatic read_end(input string where, input string line);
    int    count;
    string rest;
    count = $sscanf(line, "end %s", rest);
    check_rest(where, count, 0, rest);
  endtask

  function automatic bit listed(input string words, input string word);
    string padded;
    padded = {" ", words, " "};
    for (int i = 0; i + word.len() + 1 < padded.len(); i++)
      if (padded.substr(i, i + word.len() + 1) == {" ", word, " "}) return 1'b1;
    return 1'b0;
  endfunction

  // Reads on to the next item of the caller's own words, taking the points
  // and end lines itself, and gives its first word, or "" once the file is
  // read and closed.
  task automatic next_item(input int file, input string who, input string path, input string own_words,
                           input int max_points, inout int line_number, inout int points, inout bit finished,
                           output string line, output string word, output string where);
    forever begin
      word = "";
      if ($fgets(line, file) <= 0) begin
        $fclose(file);
        return;
      end
      line_number++;
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#") continue;
      where = $sformatf("%s: %s:%0d", who, path, line_number);
      if (finished) $fatal(1, "%s: text after the end line", where);
      if (word == "points") begin
        points = read_points(where, line, points, max_points);
      end else if (word == "end") begin
        read_end(where, line);
        finished = 1'b1;
      end else if (listed(own_words, word)) begin
        return;
      end else begin
        $fatal(1, "%s: unknown line '%s'", where, word);
      end
    end
  endtask

  task automatic check_complete(input string who, input string path, input int line_number, input bit finished,
                                input int points);
    if (line_number == 0) $fatal(1, "%s: %s: the file is empty", who, path);
    if (!finished) $fatal(1, "%s: %s: no end line, the file is cut short", who, path);
    if (points == 0) $fatal(1, "%s: %s: no points line", who, path);
  endtask

endpackage
