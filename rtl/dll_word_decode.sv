// Detector word decode

module dll_word_decode (
  input  logic [5:0] word,
  input  logic       early,
  output logic       one_period,
  output logic       short_line,
  output logic       no_delay,
  output logic       long_line
);

  // Bits are taps 1, 2, 3, 5, 6 and 7, and early is tap 8, all sampled at tap 0.
  logic tap1, tap2, tap3, tap5, tap6, tap7, tap8;

  always_comb begin
    {tap7, tap6, tap5, tap3, tap2, tap1} = word;
    tap8       = early;
    one_period = !tap1 && !tap2 && tap6 && tap7 && !(tap3 && !tap5);
    // A line below one period reads 0 on taps 1 to 3 and a rising thermometer on taps 5 to 8.
    short_line = !tap1 && !tap2 && !tap3 && tap8 && (!tap5 || tap6) && (!tap6 || tap7);
    no_delay   = (word == 6'b000000) && !tap8;
    // With the control at the fast end, no delay is a short line.
    long_line  = !short_line && !no_delay;
  end

endmodule
