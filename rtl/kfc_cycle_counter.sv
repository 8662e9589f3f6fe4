// -----------------------------------------------------------------------------
// kfc_cycle_counter.sv   divided-clock cycle count and its copy
// -----------------------------------------------------------------------------

module kfc_cycle_counter (
  input  logic       div_clk,
  input  logic       rst_n,
  output logic [9:0] count_rise,
  output logic [9:0] count_fall
);

  // rising-edge count
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) count_rise <= '0;
    else        count_rise <= count_rise + 10'd1;

  // The reset is released just after a rising edge, so the copy starts one
  // below the count, as if it had been taken at the falling edge before it.
  always_ff @(negedge div_clk or negedge rst_n)
    if (!rst_n) count_fall <= '1;
    else        count_fall <= count_rise;

endmodule
