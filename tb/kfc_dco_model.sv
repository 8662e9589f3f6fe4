// -----------------------------------------------------------------------------
// kfc_dco_model.sv   real-number DCO with eight phases
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_dco_model #(
  parameter real F0         = 4.064e9,
  parameter real KFINE      = 4.0e6,
  parameter int  START_SLOT = 0
) (
  input  logic [31:0] fine,
  output logic [7:0]  ph
);

  real    slot_time;
  real    edge_time;
  longint slots;

  // Phase in TDC steps since time zero, plus START_SLOT
  function automatic real phase_at(input real time_ps);
    return real'(slots) + (time_ps - edge_time) / slot_time;
  endfunction

  function automatic real slot_for(input logic [31:0] code);
    return 1.0e12 / (8.0 * (F0 - KFINE * real'($countones(code))));
  endfunction

  // The absolute edge time is kept in a real, so rounding of each delay to
  // the time precision does not accumulate.
  initial begin
    slots     = longint'(START_SLOT);
    edge_time = 0.0;
    for (int k = 0; k < 8; k++)
      ph[k] = ((START_SLOT - k) % 8 + 8) % 8 < 4;
    #1;
    slot_time = slot_for(fine);
    forever begin
      #(edge_time + slot_time - $realtime);
      edge_time = edge_time + slot_time;
      slots     = slots + 1;
      ph[int'(slots % 8)]       = 1'b1;
      ph[int'((slots + 4) % 8)] = 1'b0;
      slot_time = slot_for(fine);
    end
  end

endmodule
