// DLL register block

// APB slave on pclk with the reference-loss watch. The single bits from the logic clock domain arrive
// unsynchronised and pass through two-flop synchronisers here. Band, mode and state arrive on pclk
// through the status crossing's handshake.
module dll_registers #(
  parameter int SILENCE_CYCLES = 64
) (
  input  logic        pclk,
  input  logic        reset_n,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // From the logic clock domain
  input  logic        logic_toggle,
  input  logic        logic_locked,
  input  logic        logic_calibration_failure,
  input  logic        logic_loss_toggle,
  // From the status crossing, on pclk
  input  logic [3:0]  status_band,
  input  logic        status_mode,
  input  logic [2:0]  status_state,
  // Control
  output logic        enable,
  output logic [3:0]  start_band,
  output logic        hold,
  // Status
  output logic        lock,
  output logic        calibration_failure,
  output logic        lock_lost
);

  localparam logic [7:0] CONTROL_ADDRESS = 8'h00;
  localparam logic [7:0] STATUS_ADDRESS  = 8'h04;
  localparam logic [7:0] BAND_ADDRESS    = 8'h08;

  // Status synchronisers
  logic       toggle_synchronised;
  logic       locked_synchronised;
  logic       failure_synchronised;
  logic       loss_synchronised;

  dll_synchroniser #(.WIDTH(1)) toggle_synchroniser (
    .clock(pclk), .reset_n(reset_n), .d(logic_toggle), .q(toggle_synchronised)
  );

  // Each of these bits is read alone, so each passes its own two flops.
  dll_synchroniser #(.WIDTH(3)) status_synchroniser (
    .clock(pclk), .reset_n(reset_n),
    .d({logic_locked, logic_calibration_failure, logic_loss_toggle}),
    .q({locked_synchronised, failure_synchronised, loss_synchronised})
  );

  // Reference-loss watch
  logic       toggle_previous;
  logic       loss_previous;
  logic [6:0] silence;
  logic       changes_seen;
  logic       toggle_change;
  logic       loss_event;
  logic       reference_lost;

  assign toggle_change  = toggle_synchronised ^ toggle_previous;
  assign loss_event     = loss_synchronised ^ loss_previous;
  assign reference_lost = !hold && !toggle_change && (silence == 7'(SILENCE_CYCLES - 1));

  always_ff @(posedge pclk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_previous <= 1'b0;
      loss_previous   <= 1'b0;
      silence         <= '0;
      changes_seen    <= 1'b0;
      hold            <= 1'b0;
    end else begin
      toggle_previous <= toggle_synchronised;
      loss_previous   <= loss_synchronised;
      if (toggle_change)
        silence <= '0;
      else if (silence != 7'(SILENCE_CYCLES - 1))
        silence <= silence + 7'd1;
      if (reference_lost) begin
        hold         <= 1'b1;
        changes_seen <= 1'b0;
      end else if (hold && toggle_change) begin
        // Release after the second change
        changes_seen <= 1'b1;
        if (changes_seen) begin
          hold         <= 1'b0;
          changes_seen <= 1'b0;
        end
      end
    end
  end

  // APB access
  logic write_access;

  assign write_access = psel && penable && pwrite;
  assign pready       = 1'b1;
  assign pslverr      = psel && penable &&
                        !(paddr == CONTROL_ADDRESS || paddr == STATUS_ADDRESS || paddr == BAND_ADDRESS);

  // Control and sticky status
  always_ff @(posedge pclk or negedge reset_n) begin
    if (!reset_n) begin
      enable     <= 1'b1;
      start_band <= 4'd0;
      lock_lost  <= 1'b0;
    end else begin
      if (write_access && paddr == CONTROL_ADDRESS) begin
        enable     <= pwdata[0];
        start_band <= pwdata[7:4];
      end
      // Set wins over write one to clear
      if (reference_lost || loss_event)
        lock_lost <= 1'b1;
      else if (write_access && paddr == STATUS_ADDRESS && pwdata[2])
        lock_lost <= 1'b0;
    end
  end

  assign lock                = locked_synchronised && !hold;
  assign calibration_failure = failure_synchronised && !hold;

  // Read data
  always_comb begin
    prdata = '0;
    case (paddr)
      CONTROL_ADDRESS: prdata = {24'd0, start_band, 3'd0, enable};
      STATUS_ADDRESS:  prdata = {28'd0, hold, lock_lost, calibration_failure, lock};
      BAND_ADDRESS:    prdata = {21'd0, status_state, 3'd0, status_mode, status_band};
      default:         prdata = '0;
    endcase
  end

endmodule
