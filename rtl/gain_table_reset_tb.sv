// Power-up and reset test of the gain table, for the RTL and for the gate-level netlist.
`timescale 1ns / 1ps

// The contents file is a macro for the same reason as in gain_table_tb, and
// at gate level it must be the netlist's own.
`ifndef CONTENTS_FILE
`define CONTENTS_FILE "rtl/gain_table_reset.mem"
`endif

module gain_table_reset_tb;

  localparam real HALF_PERIOD = 10.0;       // 50 MHz serial clock
  localparam real SETTLE = 5.0;             // state to steering lines
  localparam int  WORDS = 32;
  localparam int  FIRST_ADDRESS = 21;       // word of the first frame after reset
  localparam logic [5:0] FIRST_CODE = 6'd43;  // every one-bit change of it moves the lines

  // Every input and register starts unknown, as at power-up.
  logic       clk;
  logic       rst_n;
  logic       cs_n;
  logic       sdi;
  logic [4:0] state;
  wire  [17:0] steer;

  logic [5:0] contents [WORDS];
  logic [5:0] expected [WORDS];

`include "gain_table_tb.svh"

  // CHECKS
  // The reference follows the thermometer rule as stated for the VGA: line 0
  // is set for odd codes from 28 up, and line i for i up to (k - 28) / 2.
  function automatic logic [17:0] thermometer(input logic [5:0] code);
    logic [17:0] lines = '0;
    if (code >= 6'd28) begin
      lines[0] = code[0];
      for (int line = 1; line < 18; line++) lines[line] = (line <= (int'(code) - 28) / 2);
    end
    return lines;
  endfunction

  // Each read checks that no line is unknown or floating, then that the lines
  // are those of the expected word.
  task automatic read_all(input string when);
    logic [17:0] lines;
    for (int address = 0; address < WORDS; address++) begin
      state = 5'(address);
      #(SETTLE);
      lines = steer;
      check(!$isunknown(lines), $sformatf("%s: state %05b gives unknown or floating lines %b",
                                          when, 5'(address), lines));
      check(lines === thermometer(expected[address]),
            $sformatf("%s: state %05b gives lines %b, expected %b (k = %0d)",
                      when, 5'(address), lines, thermometer(expected[address]), expected[address]));
    end
  endtask

  // TESTS
  initial begin
    $readmemh(`CONTENTS_FILE, contents);
    foreach (contents[address]) begin
      if ($isunknown(contents[address])) $fatal(1, "gain_table_reset_tb: %s has no word %0d", `CONTENTS_FILE, address);
      expected[address] = contents[address];
    end

    // Reset is asserted first, then the other inputs settle at their idle
    // levels 1 ns later, so no edge of clk or cs_n comes before it.
    rst_n = 1'b0;
    #1;
    clk = 1'b0;
    cs_n = 1'b1;
    sdi = 1'b0;
    state = '0;
    #(HALF_PERIOD);
    read_all("in reset");

    // a frame while in reset changes no word
    frame(5'(FIRST_ADDRESS), ~contents[FIRST_ADDRESS], 11);
    read_all("frame in reset");

    // released
    rst_n = 1'b1;
    #(HALF_PERIOD);
    read_all("after reset");

    // The framing flag is cleared by cs_n and not by rst_n, so the first
    // frame after power-up shows whether the port came out of it known.
    frame(5'(FIRST_ADDRESS), FIRST_CODE, 11);
    expected[FIRST_ADDRESS] = FIRST_CODE;
    read_all("first frame");

    finish("gain_table_reset_tb");
  end

endmodule
