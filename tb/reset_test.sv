// Logic reset test

`timescale 1ps / 1ps

// Forces every flop to a random value from fixed seeds, applies rst_n and counts outputs that are
// unknown, during reset and after its release. The force and release lists are written by the
// logic bench from the synthesised flop list. In silicon a flop whose asynchronous clear is low
// stays cleared, but in simulation it clears only on the falling edge, so the lists start the
// reset synchronisers released and the hold off, the state of a running design.
module reset_test;

  localparam int SEEDS          = 16;
  localparam int LOGIC_HALF     = 4000;
  localparam int PCLK_HALF      = 5000;
  localparam int RUN_CYCLES     = 40;

  logic        clk_logic = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n;
  logic [5:0]  word;
  logic        early;
  logic        outside;
  logic        up_long;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [3:0]  band;
  logic        pd_en;
  logic        mode;
  logic        preset_mid;
  logic        preset_fast;
  logic        lock;
  logic        calibration_failure;
  logic        lock_lost;

  dll_logic dut (.*);

  bit clocks_on = 1'b0;
  always #(LOGIC_HALF) if (clocks_on) clk_logic = !clk_logic;
  always #(PCLK_HALF) if (clocks_on) pclk = !pclk;

  integer seed;
  integer trial_seed;
  integer unknowns = 0;
  integer wrong_values = 0;

  // Random state of every flop
  `include "reset_flops_declare.svh"

  task automatic randomise_flops();
    `include "reset_flops_force.svh"
    #1;
    `include "reset_flops_release.svh"
  endtask

  task automatic randomise_inputs();
    word    = $random(seed);
    early   = $random(seed);
    outside = $random(seed);
    up_long = $random(seed);
    psel    = $random(seed);
    penable = $random(seed);
    pwrite  = $random(seed);
    paddr   = {4'd0, 2'($random(seed)), 2'd0};
    pwdata  = $random(seed);
  endtask

  // Output check
  task automatic check_outputs(input string phase, input bit in_reset);
    logic [75:0] outputs;
    int          count;
    outputs = {prdata, pready, pslverr, band, pd_en, mode, preset_mid, preset_fast,
               lock, calibration_failure, lock_lost};
    count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        count++;
    unknowns += count;
    if (count != 0)
      $display("reset_test: seed %0d, %s, %0d unknown output bits", trial_seed, phase, count);
    if (in_reset && {pd_en, preset_mid, preset_fast, band, lock, calibration_failure, lock_lost} !== 10'b0100000000) begin
      wrong_values++;
      $display("reset_test: seed %0d, %s, wrong reset value pd_en %b preset_mid %b preset_fast %b band %b lock %b",
               trial_seed, phase, pd_en, preset_mid, preset_fast, band, lock);
    end
  endtask

  initial begin
    // Every flop unknown at time zero
    seed       = 0;
    trial_seed = 0;
    rst_n   = 1'b0;
    randomise_inputs();
    #10;
    check_outputs("reset from unknown state", 1'b1);
    for (int trial = 1; trial <= SEEDS; trial++) begin
      seed       = trial;
      trial_seed = trial;
      clocks_on = 1'b0;
      rst_n = 1'b1;
      randomise_inputs();
      randomise_flops();
      #100;
      // Clocks run from the random state for a random time
      clocks_on = 1'b1;
      repeat ($unsigned($random(seed)) % 20) begin
        @(posedge pclk);
        randomise_inputs();
      end
      #($unsigned($random(seed)) % 7000);
      rst_n = 1'b0;
      #10;
      check_outputs("reset with clocks running", 1'b1);
      // Reset with clocks stopped
      clocks_on = 1'b0;
      #20000;
      check_outputs("reset with clocks stopped", 1'b1);
      // Release and run
      clocks_on = 1'b1;
      #($unsigned($random(seed)) % 7000);
      rst_n = 1'b1;
      repeat (RUN_CYCLES) begin
        @(negedge clk_logic);
        randomise_inputs();
        check_outputs("after release", 1'b0);
      end
      $display("reset_test: seed %0d done, unknown bits so far %0d", trial_seed, unknowns);
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_wrong_values = %0d", wrong_values);
    $finish;
  end

endmodule
