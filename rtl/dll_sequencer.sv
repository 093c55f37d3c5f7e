// DLL start-up sequencer

// Runs on clk_logic, the reference divided by eight. All inputs arrive synchronised.
// The presets settle within 8.3 ns from the far rail, about one logic cycle. The fast preset lasts four
// cycles, so the mask mode comes from a word sampled two cycles after the preset began.
module dll_sequencer #(
  parameter int MID_PRESET_CYCLES  = 3,
  parameter int FAST_PRESET_CYCLES = 4,
  parameter int ARM_CYCLES         = 16,
  parameter int LOCK_CYCLES        = 16,
  parameter int WRONG_CYCLES       = 2,
  parameter int RAIL_CYCLES        = 16
) (
  input  logic       clock,
  input  logic       reset_n,
  // Control from the register block
  input  logic       enable,
  input  logic [3:0] start_band,
  // Detector and loop flags
  input  logic [5:0] word,
  input  logic       early,
  input  logic       outside,
  input  logic       up_long,
  // Line and PFD control
  output logic [3:0] band,
  output logic       pd_en,
  output logic       mode,
  output logic       preset_mid,
  output logic       preset_fast,
  // Status
  output logic       locked,
  output logic       calibration_failure,
  output logic       loss_toggle,
  output logic [2:0] state_code
);

  // States
  localparam logic [2:0] IDLE        = 3'd0;
  localparam logic [2:0] PRESET_MID  = 3'd1;
  localparam logic [2:0] SEARCH      = 3'd2;
  localparam logic [2:0] PRESET_FAST = 3'd3;
  localparam logic [2:0] RUN         = 3'd4;
  localparam logic [2:0] FAILED      = 3'd5;

  logic [2:0] state;
  logic [4:0] counter;
  logic [1:0] bit_index;
  logic [1:0] step_wait;
  logic       confirm;
  logic       outward;
  logic       armed;
  logic       failed_start;
  logic [4:0] good_count;
  logic [1:0] wrong_count;
  logic [4:0] outside_count;
  logic [4:0] long_count;

  // Word decode
  logic one_period, short_line, no_delay, reads_long, long_line;

  dll_word_decode decode (
    .word(word), .early(early), .one_period(one_period), .short_line(short_line), .no_delay(no_delay),
    .long_line(long_line)
  );

  // A silent line, whose taps stop toggling, reads as no delay and counts as long in the search.
  assign reads_long = !short_line;

  // Next search code
  logic [3:0] search_next;

  always_comb begin
    search_next = band;
    if (reads_long)
      search_next[bit_index] = 1'b0;
    if (bit_index != 2'd0)
      search_next[bit_index - 2'd1] = 1'b1;
  end

  // Counters of the running loop
  // Lock also needs the control inside the window and no long pump pulses, so a line held at a
  // rail that still reads one period never locks.
  logic [4:0] good_next;
  logic [1:0] wrong_next;
  logic [4:0] outside_next;
  logic [4:0] long_next;
  logic       rail_failure;

  always_comb begin
    good_next    = (one_period && !outside && !up_long) ? ((good_count == 5'(LOCK_CYCLES)) ? good_count : good_count + 5'd1) : 5'd0;
    wrong_next   = one_period ? 2'd0 : ((wrong_count == 2'(WRONG_CYCLES)) ? wrong_count : wrong_count + 2'd1);
    outside_next = outside ? ((outside_count == 5'(RAIL_CYCLES)) ? outside_count : outside_count + 5'd1) : 5'd0;
    long_next    = up_long ? ((long_count == 5'(RAIL_CYCLES)) ? long_count : long_count + 5'd1) : 5'd0;
    rail_failure = (outside_next == 5'(RAIL_CYCLES)) || (long_next == 5'(RAIL_CYCLES));
  end

  assign state_code = state;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state               <= IDLE;
      counter             <= '0;
      bit_index           <= '0;
      step_wait           <= '0;
      confirm             <= 1'b0;
      outward             <= 1'b0;
      armed               <= 1'b0;
      failed_start        <= 1'b0;
      good_count          <= '0;
      wrong_count         <= '0;
      outside_count       <= '0;
      long_count          <= '0;
      band                <= '0;
      pd_en               <= 1'b0;
      mode                <= 1'b0;
      preset_mid          <= 1'b1;
      preset_fast         <= 1'b0;
      locked              <= 1'b0;
      calibration_failure <= 1'b0;
      loss_toggle         <= 1'b0;
    end else if (!enable) begin
      // Stopped by software
      state               <= IDLE;
      counter             <= '0;
      armed               <= 1'b0;
      failed_start        <= 1'b0;
      band                <= start_band;
      pd_en               <= 1'b0;
      preset_mid          <= 1'b1;
      preset_fast         <= 1'b0;
      locked              <= 1'b0;
      calibration_failure <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          // Mid preset at the start band
          state       <= PRESET_MID;
          counter     <= '0;
          band        <= start_band;
          preset_mid  <= 1'b1;
        end

        PRESET_MID: begin
          counter <= counter + 5'd1;
          if (counter == 5'(MID_PRESET_CYCLES - 1)) begin
            state     <= SEARCH;
            band      <= 4'b1000;
            bit_index <= 2'd3;
            step_wait <= '0;
            confirm   <= 1'b0;
          end
        end

        SEARCH: begin
          // One cycle for the line and two for the synchroniser, then decide.
          step_wait <= step_wait + 2'd1;
          if (step_wait == 2'd2) begin
            step_wait <= '0;
            if (confirm) begin
              outward     <= reads_long;
              state       <= PRESET_FAST;
              counter     <= '0;
              preset_mid  <= 1'b0;
              preset_fast <= 1'b1;
            end else begin
              band <= search_next;
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
              end else if (search_next == 4'd0) begin
                // Code 0 itself has not been tried yet
                confirm <= 1'b1;
              end else begin
                outward     <= (search_next == 4'd15);
                state       <= PRESET_FAST;
                counter     <= '0;
                preset_mid  <= 1'b0;
                preset_fast <= 1'b1;
              end
            end
          end
        end

        PRESET_FAST: begin
          counter <= counter + 5'd1;
          if (counter == 5'(FAST_PRESET_CYCLES - 1)) begin
            // Mask mode from the settled word, then start the PFD
            state         <= RUN;
            mode          <= long_line;
            pd_en         <= 1'b1;
            preset_fast   <= 1'b0;
            counter       <= '0;
            armed         <= 1'b0;
            good_count    <= '0;
            wrong_count   <= '0;
            outside_count <= '0;
            long_count    <= '0;
          end
        end

        RUN: begin
          good_count <= good_next;
          if (!armed) begin
            counter <= counter + 5'd1;
            if (counter == 5'(ARM_CYCLES - 1))
              armed <= 1'b1;
          end else begin
            wrong_count   <= wrong_next;
            outside_count <= outside_next;
            long_count    <= long_next;
            if (locked && wrong_next == 2'(WRONG_CYCLES)) begin
              // Loss of lock on the word, so start the PFD again
              locked       <= 1'b0;
              loss_toggle  <= !loss_toggle;
              failed_start <= 1'b1;
              pd_en        <= 1'b0;
              armed        <= 1'b0;
              counter      <= '0;
              state        <= PRESET_FAST;
              preset_fast  <= 1'b1;
            end else if (locked && rail_failure) begin
              // Control at a rail or long pump pulses, so search again
              locked       <= 1'b0;
              loss_toggle  <= !loss_toggle;
              failed_start <= 1'b0;
              pd_en        <= 1'b0;
              armed        <= 1'b0;
              counter      <= '0;
              state        <= PRESET_MID;
              preset_mid   <= 1'b1;
            end else if (!locked && (wrong_next == 2'(WRONG_CYCLES) || rail_failure)) begin
              // Failed start
              pd_en   <= 1'b0;
              armed   <= 1'b0;
              counter <= '0;
              if (!failed_start) begin
                failed_start <= 1'b1;
                state        <= PRESET_FAST;
                preset_fast  <= 1'b1;
              end else if (outward) begin
                state               <= FAILED;
                calibration_failure <= 1'b1;
                preset_mid          <= 1'b1;
              end else begin
                failed_start <= 1'b0;
                state        <= PRESET_MID;
                preset_mid   <= 1'b1;
              end
            end else if (!locked && good_next == 5'(LOCK_CYCLES)) begin
              locked       <= 1'b1;
              failed_start <= 1'b0;
            end
          end
        end

        FAILED: begin
          // Held until software clears enable
          pd_en      <= 1'b0;
          preset_mid <= 1'b1;
        end

        default: begin
          state <= IDLE;
        end
      endcase
    end
  end

endmodule
