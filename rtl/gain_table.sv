// Gain code table of the VGA, written through a 3-wire serial port and read by the phase state.
`timescale 1ns / 1ps

module gain_table #(
  parameter string RESET_FILE = "rtl/gain_table_reset.mem"
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cs_n,
  input  logic       sdi,
  input  logic [4:0] state,
  output logic [17:0] steer
);

  localparam int WORDS = 32;
  localparam logic [3:0] FRAME_BITS = 4'd11;
  localparam logic [3:0] TOO_LONG = 4'd12;

  // SERIAL PORT
  // The bit count is not cleared by cs_n, because the words are clocked by the
  // rising cs_n and must see a stable count. Every clock edge without framing
  // starts it again at 1 instead, so edges while cs_n is high only shift.
  logic [10:0] shift;       // address in [10:6], data in [5:0]
  logic [3:0]  count;       // bits of the frame, held at TOO_LONG past 11
  logic        framing;     // a clock edge has come since cs_n fell

  always_ff @(posedge clk or posedge cs_n)
    if (cs_n) framing <= 1'b0;
    else      framing <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shift <= '0;
      count <= '0;
    end else begin
      shift <= {shift[9:0], sdi};
      if (!framing)              count <= 4'd1;
      else if (count < TOO_LONG) count <= count + 4'd1;
    end

  // WORDS
  // A word is written at the rise of cs_n only after exactly 11 bits, so a
  // frame cut short or longer than 11 bits changes nothing. A frame without
  // clock edges finds count at 11 from the last write and writes that word
  // again with its own value.
  logic [5:0] reset_words [WORDS];
  logic [WORDS-1:0][5:0] words;
  logic complete;

  initial $readmemh(RESET_FILE, reset_words);

  assign complete = count == FRAME_BITS;

  for (genvar address = 0; address < WORDS; address++) begin : word
    always_ff @(posedge cs_n or negedge rst_n)
      if (!rst_n)
        words[address] <= reset_words[address];
      else if (complete && shift[10:6] == 5'(address))
        words[address] <= shift[5:0];
  end

  // STEERING LINES
  // Line 0 is the 1-unit cell and lines 1 to 17 the 2-unit cells in
  // thermometer order. The 28 fixed units are always on, so every code under
  // 28 sets no line.
  localparam logic [5:0] FIXED_UNITS = 6'd28;

  logic [5:0] code;
  logic [5:0] above;        // units over the fixed group
  logic       steering;

  assign code = words[state];
  assign steering = code >= FIXED_UNITS;
  assign above = code - FIXED_UNITS;

  for (genvar pair = 1; pair < 18; pair++) begin : pair_line
    assign steer[pair] = steering && above[5:1] >= 5'(pair);
  end

  assign steer[0] = steering && above[0];

endmodule
