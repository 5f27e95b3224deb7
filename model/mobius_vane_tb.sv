// Self-checking testbench of the Mobius-Vane model, or with CHANNEL defined the receive channel's, on known answers.
`timescale 1ps / 1fs

module mobius_vane_tb;

  localparam real TOLERANCE = 1e-9;
  localparam real SETTLE_PS = 2000.0;       // longer than every delay of the case files
  localparam int  POINTS = 15;

  logic [4:0] bits;
  int         point;
  real        frequency_hz;
  real        s11_re, s11_im, s21_re, s21_im, s12_re, s12_im, s22_re, s22_im;
  logic       valid;
  int         errors = 0;
  int         checks = 0;

`ifdef CHANNEL
  int         gain_code;
  mobius_vane_rx model (.*);
`else
  mobius_vane model (.*);
`endif

  // EXPECTED VALUES
  // The rules of the case generator, written again here: keep the two in step.
  function automatic real nominal_deg(input int position);
    case (position)
      0: return 180.0;
      1: return 45.0;
      2: return 11.25;
      3: return 22.5;
      default: return 90.0;
    endcase
  endfunction

  function automatic int stage_bit(input int position);
    case (position)
      0: return 4;
      1: return 2;
      2: return 0;
      3: return 1;
      default: return 3;
    endcase
  endfunction

  function automatic real line_delay_ps(input int bit_index);
    return 1100.0 - 200.0 * bit_index;
  endfunction

  // The phases and losses of matched lines add.
  task automatic line_cascade(input logic [4:0] state, input int k, output real loss_db, output real phase_deg);
    int stage_state;
    phase_deg = 0.0;
    loss_db = 0.0;
    for (int position = 0; position < 5; position++) begin
      stage_state = int'(state[stage_bit(position)]);
      phase_deg += 10.0 * (position + 1) + stage_state * nominal_deg(position) + 0.5 * k;
      loss_db += 0.1 * (position + 1) * (1 + stage_state);
    end
  endtask

  function automatic real polar_re(input real loss_db, input real phase_deg);
    return 10.0 ** (-loss_db / 20.0) * $cos(-phase_deg * 3.14159265358979323846 / 180.0);
  endfunction

  function automatic real polar_im(input real loss_db, input real phase_deg);
    return 10.0 ** (-loss_db / 20.0) * $sin(-phase_deg * 3.14159265358979323846 / 180.0);
  endfunction

`ifdef CHANNEL
  // Every state's code is 63 less the state, but 3 in 00101 and 27 in 10001,
  // and the VGA runs at 28 for both.
  function automatic int state_code(input logic [4:0] state);
    if (state == 5'b00101 || state == 5'b10001) return 28;
    return 63 - int'(state);
  endfunction

  // The matched VGA gains 4 dB at code 28 and 0.2 dB a code, and lags 30 deg
  // at code 28, 0.5 deg a code and 2 deg a point. Its S12 is 0.05 and lags
  // 40 deg more.
  function automatic real vga_gain_db(input int code);
    return 4.0 + 0.2 * (code - 28);
  endfunction

  function automatic real vga_lag_deg(input int code, input int k);
    return 30.0 + 0.5 * (code - 28) + 2.0 * k;
  endfunction

  // The reflective VGA has S11 = 0.2, S22 = 0.3, S12 = 0.05 and a real S21 of
  // 1 at code 28, 0.1 more a code.
  function automatic real vga_pair_gain(input int code);
    return 1.0 + 0.1 * (code - 28);
  endfunction
`endif

  // CHECKS
  task automatic expect_near(input string what, input real got, input real want);
    checks++;
    if (!(got - want <= TOLERANCE && want - got <= TOLERANCE)) begin
      errors++;
      $display("ERROR: %s is %.12f, expected %.12f (state %05b, point %0d, %0t)", what, got, want, bits, point, $time);
    end
  endtask

  task automatic expect_valid();
    checks++;
    if (valid !== 1'b1 || !(frequency_hz == frequency_hz) || !(s11_re == s11_re) || !(s11_im == s11_im)
        || !(s21_re == s21_re) || !(s21_im == s21_im) || !(s12_re == s12_re) || !(s12_im == s12_im)
        || !(s22_re == s22_re) || !(s22_im == s22_im)) begin
      errors++;
      $display("ERROR: no valid output (valid %b, S21 %f and %fj) in state %05b at point %0d, %0t",
               valid, s21_re, s21_im, bits, point, $time);
    end
  endtask

  task automatic expect_invalid(input string why);
    checks++;
    if (valid !== 1'b0 || s21_re == s21_re) begin
      errors++;
      $display("ERROR: valid output with %s, %0t", why, $time);
    end
  endtask

  task automatic expect_s(input real want_s11_re, input real want_s11_im, input real want_s21_re,
                          input real want_s21_im, input real want_s12_re, input real want_s12_im,
                          input real want_s22_re, input real want_s22_im);
    expect_valid();
    expect_near("S11 real", s11_re, want_s11_re);
    expect_near("S11 imaginary", s11_im, want_s11_im);
    expect_near("S21 real", s21_re, want_s21_re);
    expect_near("S21 imaginary", s21_im, want_s21_im);
    expect_near("S12 real", s12_re, want_s12_re);
    expect_near("S12 imaginary", s12_im, want_s12_im);
    expect_near("S22 real", s22_re, want_s22_re);
    expect_near("S22 imaginary", s22_im, want_s22_im);
  endtask

  // The phase shifter in the given state. The channel's VGA follows the pins
  // at once and adds its own gain and lag.
  task automatic expect_line_state(input logic [4:0] state);
    real loss_db;
    real phase_deg;
    real reverse_loss_db;
    real reverse_phase_deg;
    line_cascade(state, point, loss_db, phase_deg);
    reverse_loss_db = loss_db;
    reverse_phase_deg = phase_deg;
`ifdef CHANNEL
    loss_db -= vga_gain_db(state_code(bits));
    phase_deg += vga_lag_deg(state_code(bits), point);
    reverse_loss_db -= 20.0 * $log10(0.05);
    reverse_phase_deg += vga_lag_deg(state_code(bits), point) + 40.0;
    checks++;
    if (gain_code != state_code(bits)) begin
      errors++;
      $display("ERROR: gain code %0d in state %05b, expected %0d", gain_code, bits, state_code(bits));
    end
`endif
    expect_s(0.0, 0.0, polar_re(loss_db, phase_deg), polar_im(loss_db, phase_deg),
             polar_re(reverse_loss_db, reverse_phase_deg), polar_im(reverse_loss_db, reverse_phase_deg), 0.0, 0.0);
  endtask

  // MATCHED LINES AND SWITCHING DELAY
  task automatic check_lines();
    logic [4:0] target;
    real        elapsed_ps;

    // pins never driven give no output
    #(SETTLE_PS);
    expect_invalid("undriven bit pins");

    for (int state = 0; state < 32; state++) begin
      bits = 5'(state);
      #(SETTLE_PS);
      for (int k = 0; k < POINTS; k++) begin
        point = k;
        #1;
        expect_near("frequency", frequency_hz / 1e9, 57.0 + 0.5 * k);
        expect_line_state(bits);
      end
    end

    point = POINTS;
    #1;
    expect_invalid("a point past the last");
    point = 6;

    // Each bit alone reaches the output exactly after its own delay, and the
    // channel's gain code at once.
    bits = 5'b00000;
    #(SETTLE_PS);
    for (int b = 0; b < 5; b++) begin
      bits[b] = 1'b1;
      #1;
      expect_line_state(5'b00000);
      #(line_delay_ps(b) - 2.0);
      expect_line_state(5'b00000);
      #2;
      expect_line_state(5'b00000 | (5'b00001 << b));
      bits[b] = 1'b0;
      #(SETTLE_PS);
    end

    // All five together arrive one by one, bit4 first.
    bits = 5'b11111;
    target = 5'b00000;
    elapsed_ps = 0.0;
    for (int b = 4; b >= 0; b--) begin
      #(line_delay_ps(b) + 1.0 - elapsed_ps);
      elapsed_ps = line_delay_ps(b) + 1.0;
      target[b] = 1'b1;
      expect_line_state(target);
    end
  endtask

  // MISMATCHED PAIRS
  // pi180 and tee45 in state 1 are each S11 = S22 = 0.5, S21 = S12 = 0.5j:
  //   alone       S11 = S22 = 0.5, S21 = S12 = 0.5j
  //   together    D = 1 - 0.5*0.5 = 0.75, S21 = (0.5j)^2/D = -1/3, S11 = 0.5 + (0.5j)^2*0.5/D = 1/3
  // tee11 in state 1 is matched and one-way (S21 = 0.8, S12 = 0.4); tee22 in state 1 is
  // S11 = 0.5, S21 = S12 = 0.5, S22 = 0, so behind tee11 it gives
  //   S11 = 0.8*0.4*0.5 = 0.16, S21 = 0.4, S12 = 0.2, S22 = 0
  // and the reverse order would give S11 = 0.5 instead. Every other stage is a through.
  task automatic check_pairs();
    real third;
    third = 1.0 / 3.0;
    for (int state = 0; state < 32; state++) begin
      bits = 5'(state);
      #(SETTLE_PS);
      for (int k = 0; k < POINTS; k += 7) begin
        point = k;
        #1;
        if (bits[1:0] == 2'b00) begin
          case ({bits[4], bits[2]})
            2'b00: expect_s(0.0, 0.0, 1.0, 0.0, 1.0, 0.0, 0.0, 0.0);
            2'b11: expect_s(third, 0.0, -third, 0.0, -third, 0.0, third, 0.0);
            default: expect_s(0.5, 0.0, 0.0, 0.5, 0.0, 0.5, 0.5, 0.0);
          endcase
        end
        if ({bits[4], bits[2]} == 2'b00) begin
          case (bits[1:0])
            2'b00: expect_s(0.0, 0.0, 1.0, 0.0, 1.0, 0.0, 0.0, 0.0);
            2'b01: expect_s(0.0, 0.0, 0.8, 0.0, 0.4, 0.0, 0.0, 0.0);
            2'b10: expect_s(0.5, 0.0, 0.5, 0.0, 0.5, 0.0, 0.0, 0.0);
            default: expect_s(0.16, 0.0, 0.4, 0.0, 0.2, 0.0, 0.0, 0.0);
          endcase
        end
        // Both pairs at once: -1/3 * 0.4 / (1 - 1/3 * 0.16) for S21, and so on.
        if (bits[1:0] == 2'b11 && {bits[4], bits[2]} == 2'b11) begin
          expect_s(third + third * third * 0.16 / (1.0 - third * 0.16), 0.0,
                   -third * 0.4 / (1.0 - third * 0.16), 0.0,
                   -third * 0.2 / (1.0 - third * 0.16), 0.0,
                   0.4 * 0.2 * third / (1.0 - third * 0.16), 0.0);
        end
      end
    end
  endtask

`ifdef CHANNEL
  // REFLECTIVE VGA BEHIND THE PAIRS
  // With every stage a through the channel is the VGA alone. With pi180 in
  // state 1 (S11 = S22 = 0.5, S21 = S12 = 0.5j) the loop is D = 1 - 0.5*0.2 = 0.9:
  //   S11 = 0.5 + (0.5j)^2*0.2/D   S21 = 0.5j*a/D   S12 = 0.5j*0.05/D   S22 = 0.3 + a*0.05*0.5/D
  // With tee11 in state 1 (matched, S21 = 0.8, S12 = 0.4) it is
  //   S11 = 0.8*0.4*0.2   S21 = 0.8*a   S12 = 0.4*0.05   S22 = 0.3
  // and the reverse order would give S11 = 0.2 and S22 = 0.3 + a*0.05*0.5/D.
  task automatic check_channel_pairs();
    real gain;
    for (int state = 0; state < 32; state++) begin
      bits = 5'(state);
      #(SETTLE_PS);
      gain = vga_pair_gain(state_code(bits));
      for (int k = 0; k < POINTS; k += 7) begin
        point = k;
        #1;
        case (bits)
          5'b00000: expect_s(0.2, 0.0, gain, 0.0, 0.05, 0.0, 0.3, 0.0);
          5'b10000: expect_s(0.5 - 0.25 * 0.2 / 0.9, 0.0, 0.0, 0.5 * gain / 0.9, 0.0, 0.5 * 0.05 / 0.9,
                             0.3 + gain * 0.05 * 0.5 / 0.9, 0.0);
          5'b00001: expect_s(0.8 * 0.4 * 0.2, 0.0, 0.8 * gain, 0.0, 0.4 * 0.05, 0.0, 0.3, 0.0);
          default: expect_valid();
        endcase
      end
    end
  endtask
`endif

  initial begin
    string test_case;
    bits = 5'bx;
    point = 0;
    if (!$value$plusargs("case=%s", test_case)) $fatal(1, "mobius_vane_tb: give +case=lines, pair or bad");

    if (test_case == "lines") begin
      check_lines();
    end else if (test_case == "pair") begin
`ifdef CHANNEL
      check_channel_pairs();
`else
      check_pairs();
`endif
    end else if (test_case == "bad") begin
      // The model must stop on the file before this point.
      #(SETTLE_PS);
      $display("mobius_vane_tb: ACCEPTED the parameter file");
      $finish;
    end else begin
      $fatal(1, "mobius_vane_tb: unknown case %s", test_case);
    end

    $display("%0d checks, %0d errors", checks, errors);
    if (errors != 0 || checks == 0) $fatal(1, "mobius_vane_tb: case %s FAILED", test_case);
    $display("mobius_vane_tb: case %s PASSED", test_case);
    $finish;
  end

endmodule
