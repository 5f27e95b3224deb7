// Table instance, check counters and serial frames shared by the gain table's testbenches.

  // The netlist holds its reset contents as constants and has no parameter.
`ifdef GATE_LEVEL
  gain_table dut (.*);
`else
  gain_table #(.RESET_FILE(`CONTENTS_FILE)) dut (.*);
`endif

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAILED: %s (%0t)", what, $time);
    end
  endtask

  // The count line is read by the table bench, so its form must not change.
  task automatic finish(input string name);
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    if (failed != 0 || passed == 0) $fatal(1, "%s: FAILED", name);
    $finish;
  endtask

  // SERIAL PORT
  // Data change on the falling clock edge, and cs_n moves half a period away
  // from the rising edges. Bits past the eleventh toggle sdi.
  task automatic frame(input logic [4:0] address, input logic [5:0] code, input int bits);
    logic [10:0] word = {address, code};
    cs_n = 1'b0;
    #(HALF_PERIOD);
    for (int bit_index = 0; bit_index < bits; bit_index++) begin
      sdi = bit_index < 11 ? word[10 - bit_index] : ~sdi;
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
    end
    cs_n = 1'b1;
    #(HALF_PERIOD);
  endtask
