// -----------------------------------------------------------------------------
// kfc_watchdog.sv   stopped-reference alarm on the divided clock
// -----------------------------------------------------------------------------

module kfc_watchdog (
  input  logic div_clk,
  input  logic rst_n,
  input  logic ref_toggle,
  output logic alarm
);

  localparam int LIMIT = 64;

  logic       toggle_meta;
  logic       toggle_sync;
  logic       toggle_seen;
  logic [6:0] quiet;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_seen <= 1'b0;
      quiet       <= '0;
      alarm       <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen) begin
        quiet <= '0;
        alarm <= 1'b0;
      end else if (quiet == 7'(LIMIT - 1))
        alarm <= 1'b1;
      else
        quiet <= quiet + 7'd1;
    end

endmodule
