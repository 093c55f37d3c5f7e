// Rail-start PFD enable
`timescale 1ps/1ps

// The PFD start of the sequencer for the ends bench, run in ngspice's d_cosim. The control stays at its
// rail with the pump off until the start, so the word does not change while the sequencer's synchroniser
// would pass it, and the word is taken at the start edge itself to save two logic cycles of simulation.
module ends_start #(
  parameter int FILL_CYCLES = 1
) (
  input  logic       clk_logic,
  input  logic       reset_n,
  input  logic [5:0] word,
  input  logic       early,
  output logic       mode,
  output logic       pd_en
);

  logic [3:0] count;
  logic       one_period, short_line, no_delay, long_line;

  dll_word_decode decode (
    .word(word), .early(early), .one_period(one_period), .short_line(short_line), .no_delay(no_delay),
    .long_line(long_line)
  );

  // Wait for the line to fill, then set the mask mode and start the PFD
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      mode  <= 1'b0;
      pd_en <= 1'b0;
    end else if (!pd_en) begin
      count <= count + 4'd1;
      if (count == 4'(FILL_CYCLES - 1)) begin
        mode  <= long_line;
        pd_en <= 1'b1;
      end
    end
  end

endmodule
