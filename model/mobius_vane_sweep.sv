// Sweep of the Mobius-Vane model, or with CHANNEL defined the receive channel's, over 32 states and every point.
`timescale 1ps / 1fs

module mobius_vane_sweep;

  logic [4:0] bits;
  int         point;
  real        frequency_hz;
  real        s11_re, s11_im, s21_re, s21_im, s12_re, s12_im, s22_re, s22_im;
  logic       valid;

`ifdef CHANNEL
  // The sweep writes S-parameters alone, so the gain code is left open.
  /* verilator lint_off PINCONNECTEMPTY */
  mobius_vane_rx model (.gain_code(), .*);
  /* verilator lint_on PINCONNECTEMPTY */
  `define SHIFTER model.shifter
`else
  mobius_vane model (.*);
  `define SHIFTER model
`endif

  initial begin
    string path;
    int    file;
    real   settle_ps;

    if (!$value$plusargs("out=%s", path)) $fatal(1, "mobius_vane_sweep: give +out=PATH");
    point = 0;
    wait (model.loaded === 1'b1);

    // Each state is read once every bit has had its full delay.
    settle_ps = 1.0;
    for (int b = 0; b < 5; b++) if (`SHIFTER.delay_ps[b] + 1.0 > settle_ps) settle_ps = `SHIFTER.delay_ps[b] + 1.0;

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "mobius_vane_sweep: cannot write %s", path);
    $fdisplay(file, "state frequency_hz s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im");

    for (int state = 0; state < 32; state++) begin
      bits = 5'(state);
      #(settle_ps);
      for (int k = 0; k < `SHIFTER.points; k++) begin
        point = k;
        #1;
        if (valid !== 1'b1) $fatal(1, "mobius_vane_sweep: no valid output in state %05b at point %0d", bits, k);
        $fdisplay(file, "%05b %.6e %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e", bits, frequency_hz,
                  s11_re, s11_im, s21_re, s21_im, s12_re, s12_im, s22_re, s22_im);
      end
    end

    $fclose(file);
    $finish;
  end

endmodule
