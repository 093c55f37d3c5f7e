// DLL control logic

module dll_logic (
  input  logic        clk_logic,
  input  logic        pclk,
  input  logic        rst_n,
  // Detector and loop flags from the analog part
  input  logic [5:0]  word,
  input  logic        early,
  input  logic        outside,
  input  logic        up_long,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // Line and PFD control
  output logic [3:0]  band,
  output logic        pd_en,
  output logic        mode,
  output logic        preset_mid,
  output logic        preset_fast,
  // Status
  output logic        lock,
  output logic        calibration_failure,
  output logic        lock_lost
);

  // Resets
  logic pclk_reset_n;
  logic toggle_reset_n;
  logic logic_reset_n;
  logic hold;

  dll_reset_synchroniser pclk_reset (
    .clock(pclk), .reset_in_n(rst_n), .reset_n(pclk_reset_n)
  );

  // The toggle runs outside the hold, so the watch sees the reference return.
  dll_reset_synchroniser toggle_reset (
    .clock(clk_logic), .reset_in_n(rst_n), .reset_n(toggle_reset_n)
  );

  dll_reset_synchroniser logic_reset (
    .clock(clk_logic), .reset_in_n(rst_n && !hold), .reset_n(logic_reset_n)
  );

  // Reference toggle, one change every eight logic cycles
  logic [2:0] toggle_count;
  logic       logic_toggle;

  always_ff @(posedge clk_logic or negedge toggle_reset_n) begin
    if (!toggle_reset_n) begin
      toggle_count <= '0;
      logic_toggle <= 1'b0;
    end else begin
      toggle_count <= toggle_count + 3'd1;
      if (toggle_count == 3'd7)
        logic_toggle <= !logic_toggle;
    end
  end

  // Input synchronisers
  logic [5:0] word_synchronised;
  logic       early_synchronised;
  logic       outside_synchronised;
  logic       up_long_synchronised;

  dll_synchroniser #(.WIDTH(9)) flag_synchroniser (
    .clock(clk_logic), .reset_n(logic_reset_n),
    .d({word, early, outside, up_long}),
    .q({word_synchronised, early_synchronised, outside_synchronised, up_long_synchronised})
  );

  // Enable and start band from pclk
  logic       enable;
  logic [3:0] start_band;
  logic       enable_crossed;
  logic [3:0] start_band_crossed;

  // Reset to the register's reset value and by rst_n only, so neither a start nor a hold needs a transfer.
  dll_bus_crossing #(.WIDTH(5), .RESET_VALUE(5'b1_0000)) control_crossing (
    .source_clock(pclk), .source_reset_n(pclk_reset_n), .source_data({enable, start_band}),
    .destination_clock(clk_logic), .destination_reset_n(toggle_reset_n),
    .destination_data({enable_crossed, start_band_crossed})
  );

  // Sequencer
  logic       sequencer_pd_en;
  logic       locked;
  logic       sequencer_failure;
  logic       loss_toggle;
  logic [2:0] state_code;

  dll_sequencer sequencer (
    .clock(clk_logic),
    .reset_n(logic_reset_n),
    .enable(enable_crossed),
    .start_band(start_band_crossed),
    .word(word_synchronised),
    .early(early_synchronised),
    .outside(outside_synchronised),
    .up_long(up_long_synchronised),
    .band(band),
    .pd_en(sequencer_pd_en),
    .mode(mode),
    .preset_mid(preset_mid),
    .preset_fast(preset_fast),
    .locked(locked),
    .calibration_failure(sequencer_failure),
    .loss_toggle(loss_toggle),
    .state_code(state_code)
  );

  // The hold clears pd_en at once, with no logic clock.
  assign pd_en = sequencer_pd_en && !hold;

  // Band, mode and state to pclk
  logic [3:0] band_crossed;
  logic       mode_crossed;
  logic [2:0] state_crossed;

  // The source runs outside the hold, so a hold never breaks a transfer.
  dll_bus_crossing #(.WIDTH(8)) status_crossing (
    .source_clock(clk_logic), .source_reset_n(toggle_reset_n), .source_data({band, mode, state_code}),
    .destination_clock(pclk), .destination_reset_n(pclk_reset_n),
    .destination_data({band_crossed, mode_crossed, state_crossed})
  );

  // Register block
  dll_registers registers (
    .pclk(pclk),
    .reset_n(pclk_reset_n),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .pslverr(pslverr),
    .logic_toggle(logic_toggle),
    .logic_locked(locked),
    .logic_calibration_failure(sequencer_failure),
    .logic_loss_toggle(loss_toggle),
    .status_band(band_crossed),
    .status_mode(mode_crossed),
    .status_state(state_crossed),
    .enable(enable),
    .start_band(start_band),
    .hold(hold),
    .lock(lock),
    .calibration_failure(calibration_failure),
    .lock_lost(lock_lost)
  );

endmodule
