// Bus crossing with a toggle handshake

// The source holds the bus from each request toggle until the acknowledge toggle returns, and the
// destination takes the whole bus once the synchronised request has changed. Each transfer passes the
// source's newest value, so values that change faster than the round trip are skipped, never mixed.
module dll_bus_crossing #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  // Source
  input  logic             source_clock,
  input  logic             source_reset_n,
  input  logic [WIDTH-1:0] source_data,
  // Destination
  input  logic             destination_clock,
  input  logic             destination_reset_n,
  output logic [WIDTH-1:0] destination_data
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             request_synchronised;
  logic             acknowledge;
  logic             acknowledge_synchronised;

  // Source side
  dll_synchroniser #(.WIDTH(1)) acknowledge_synchroniser (
    .clock(source_clock), .reset_n(source_reset_n), .d(acknowledge), .q(acknowledge_synchronised)
  );

  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) begin
      held    <= RESET_VALUE;
      request <= 1'b0;
    end else if (acknowledge_synchronised == request && source_data != held) begin
      held    <= source_data;
      request <= !request;
    end
  end

  // Destination side
  dll_synchroniser #(.WIDTH(1)) request_synchroniser (
    .clock(destination_clock), .reset_n(destination_reset_n), .d(request), .q(request_synchronised)
  );

  always_ff @(posedge destination_clock or negedge destination_reset_n) begin
    if (!destination_reset_n) begin
      destination_data <= RESET_VALUE;
      acknowledge      <= 1'b0;
    end else if (request_synchronised != acknowledge) begin
      destination_data <= held;
      acknowledge      <= request_synchronised;
    end
  end

endmodule
