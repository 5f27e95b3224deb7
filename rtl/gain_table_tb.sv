// Self-checking testbench of the gain table, for the RTL and for the gate-level netlist.
`timescale 1ns / 1ps

// Icarus cannot pass a parameter of the testbench on as a parameter override,
// so the contents file is a macro. At gate level it must be the netlist's own.
`ifndef CONTENTS_FILE
`define CONTENTS_FILE "rtl/gain_table_reset.mem"
`endif

module gain_table_tb;

  localparam real HALF_PERIOD = 10.0;       // 50 MHz serial clock
  localparam real SETTLE = 5.0;             // state to steering lines
  localparam int  WORDS = 32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cs_n = 1'b1;
  logic       sdi = 1'b0;
  logic [4:0] state = '0;
  logic [17:0] steer;
  logic [17:0] seen_set = '0;    // lines read high at least once
  logic [17:0] seen_clear = '0;

  logic [5:0]  reset_words [WORDS];
  logic [5:0]  expected [WORDS];

`include "gain_table_tb.svh"

  // CHECKS
  function automatic int units_wanted(input logic [5:0] code);
    return code < 6'd28 ? 28 : int'(code);
  endfunction

  // The reference fills the cells from the lowest line: the 1-unit cell
  // takes an odd remainder, then each 2-unit cell takes two units.
  function automatic logic [17:0] lines_of(input logic [5:0] code);
    logic [17:0] lines = '0;
    int rest = units_wanted(code) - 28;
    if (rest % 2 == 1) begin
      lines[0] = 1'b1;
      rest--;
    end
    for (int line = 1; rest > 0; line++) begin
      lines[line] = 1'b1;
      rest -= 2;
    end
    return lines;
  endfunction

  function automatic int units_of(input logic [17:0] lines);
    int units = 28 + int'(lines[0]);
    for (int line = 1; line < 18; line++) units += 2 * int'(lines[line]);
    return units;
  endfunction

  task automatic read_state(input logic [4:0] address, output logic [17:0] lines);
    state = address;
    #(SETTLE);
    lines = steer;
    seen_set |= lines;
    seen_clear |= ~lines;
  endtask

  // Every state is read and compared with the expected words.
  task automatic check_all(input string when);
    logic [17:0] lines;
    for (int address = 0; address < WORDS; address++) begin
      read_state(5'(address), lines);
      check(!$isunknown(lines) && lines == lines_of(expected[address]) &&
            units_of(lines) == units_wanted(expected[address]),
            $sformatf("%s: state %05b gives lines %b, expected %b (k = %0d)",
                      when, 5'(address), lines, lines_of(expected[address]), expected[address]));
    end
  endtask

  task automatic write(input logic [4:0] address, input logic [5:0] code);
    frame(address, code, 11);
    expected[address] = code;
  endtask

  task automatic idle_clocks(input int edges);
    repeat (edges) begin
      sdi = ~sdi;
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
    end
  endtask

  task automatic reset();
    logic [17:0] lines;
    rst_n = 1'b0;
    #(HALF_PERIOD);
    for (int address = 0; address < WORDS; address++) begin
      read_state(5'(address), lines);
      check(!$isunknown(lines), $sformatf("state %05b in reset gives unknown lines %b", 5'(address), lines));
    end
    rst_n = 1'b1;
    #(HALF_PERIOD);
    foreach (reset_words[address]) expected[address] = reset_words[address];
  endtask

  // TESTS
  initial begin
    logic [17:0] lines;

    $readmemh(`CONTENTS_FILE, reset_words);
    foreach (reset_words[address])
      if ($isunknown(reset_words[address])) $fatal(1, "gain_table_tb: %s has no word %0d", `CONTENTS_FILE, address);

    // reset contents
    #(HALF_PERIOD);
    reset();
    check_all("reset contents");

    // two patterns over the whole code range, then the extremes
    for (int address = 0; address < WORDS; address++) write(5'(address), 6'((7 * address + 5) % 64));
    check_all("first pattern");
    for (int address = 0; address < WORDS; address++) write(5'(address), 6'(63 - (7 * address + 5) % 64));
    check_all("second pattern");
    for (int address = 0; address < WORDS; address++) write(5'(address), 6'(address % 2 == 0 ? 0 : 63));
    check_all("zeros and ones");

    // frames that cs_n cuts short, then frames too long
    for (int bits = 0; bits < 11; bits++) frame(5'(bits), ~expected[bits], bits);
    check_all("short frames");
    for (int bits = 12; bits < 16; bits++) frame(5'(bits), ~expected[bits], bits);
    check_all("long frames");

    // clock edges while cs_n is high, then a write
    idle_clocks(5);
    check_all("idle clocks");
    write(5'd17, 6'h2a);
    check_all("write after idle clocks");

    // a short frame right after a write, and a frame without clock edges
    write(5'd9, 6'h15);
    frame(5'd9, 6'h3f, 10);
    frame(5'd9, 6'h00, 0);
    check_all("short frames after a write");

    // reset over written words
    reset();
    check_all("second reset");

    // the steering lines follow the state within the settle time
    for (int address = 0; address < WORDS; address++) begin
      read_state(5'(address), lines);
      check(units_of(lines) == units_wanted(expected[address]), $sformatf("state %05b after its settle time", 5'(address)));
    end

    // every line both set and cleared at some read
    check(&seen_set && &seen_clear, $sformatf("lines never set %b, never cleared %b", ~seen_set, ~seen_clear));

    finish("gain_table_tb");
  end

endmodule
