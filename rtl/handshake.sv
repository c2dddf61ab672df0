// Counter snapshot handshake

module handshake #(
  parameter int WIDTH = 8
) (
  input  logic             clk_source,
  input  logic             rst_source_n,
  input  logic [WIDTH-1:0] source_data,
  output logic             source_clear,
  input  logic             clk_dest,
  input  logic             rst_dest_n,
  input  logic             clear_request,
  output logic [WIDTH-1:0] dest_data,
  output logic             dest_update,
  output logic             dest_cleared
);

  logic             request;
  logic             request_source;
  logic             acknowledge;
  logic             acknowledge_dest;
  logic             command_clear;
  logic             clear_pending;
  logic             active;
  logic [WIDTH-1:0] hold;

  sync2 u_request_sync (
    .clk   (clk_source),
    .rst_n (rst_source_n),
    .d     (request),
    .q     (request_source)
  );

  sync2 u_acknowledge_sync (
    .clk   (clk_dest),
    .rst_n (rst_dest_n),
    .d     (acknowledge),
    .q     (acknowledge_dest)
  );

  // Capture on each request toggle.
  // command_clear and hold cross as bundled data, each written only while the other side waits for it.
  always_ff @(posedge clk_source or negedge rst_source_n) begin
    if (!rst_source_n) begin
      acknowledge  <= 1'b0;
      hold         <= '0;
      source_clear <= 1'b0;
    end else begin
      source_clear <= 1'b0;
      if (request_source != acknowledge) begin
        hold         <= source_data;
        source_clear <= command_clear;
        acknowledge  <= request_source;
      end
    end
  end

  // Request the next snapshot as soon as one arrives
  always_ff @(posedge clk_dest or negedge rst_dest_n) begin
    if (!rst_dest_n) begin
      request       <= 1'b0;
      command_clear <= 1'b0;
      clear_pending <= 1'b0;
      active        <= 1'b0;
      dest_data     <= '0;
      dest_update   <= 1'b0;
      dest_cleared  <= 1'b0;
    end else begin
      dest_update  <= 1'b0;
      dest_cleared <= 1'b0;
      if (clear_request) clear_pending <= 1'b1;
      if (acknowledge_dest == request) begin
        if (active) begin
          dest_data    <= hold;
          dest_update  <= 1'b1;
          dest_cleared <= command_clear;
        end
        active        <= 1'b1;
        request       <= ~request;
        command_clear <= clear_pending | clear_request;
        clear_pending <= 1'b0;
      end
    end
  end

endmodule
