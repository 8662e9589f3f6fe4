// -----------------------------------------------------------------------------
// kfc_band_dco_model.sv   banded DCO with temperature drift for bench cases
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_band_dco_model #(
  parameter real F_TOP        = 4.8e9,
  parameter real KFINE        = 6.98e6,
  parameter int  STEP_EVEN    = 10,
  parameter int  STEP_ODD     = 13,
  parameter real TEMP_START   = 25.0,
  parameter real TEMP_STOP    = 25.0,
  parameter real RAMP_FROM_PS = 0.0,
  parameter real RAMP_PS      = 1.0,
  parameter bit  RETURN       = 1'b0,
  parameter real DRIFT        = -0.0009,
  parameter int  START_SLOT   = 0
) (
  input  logic [6:0]  coarse,
  input  logic [31:0] fine,
  output logic [7:0]  ph
);

  localparam real TEMP_NOMINAL = 25.0;
  localparam real F_FLOOR      = 1.5e9;

  real    slot_time;
  real    edge_time;
  longint slots;
  bit     parked;

  // ---------------------------------------------------------------------------
  // Frequency
  // ---------------------------------------------------------------------------

  // Band k lies STEP_EVEN fine codes below band k-1 for even k-1 and
  // STEP_ODD codes for odd k-1, so the band steps alternate.
  function automatic real band_codes(input int code);
    return real'((code / 2) * (STEP_EVEN + STEP_ODD) + (code % 2) * STEP_EVEN);
  endfunction

  function automatic real temperature(input real time_ps);
    real fraction;

    fraction = (time_ps - RAMP_FROM_PS) / RAMP_PS;
    if (RETURN && fraction > 1.0)
      fraction = 2.0 - fraction;
    fraction = fraction < 0.0 ? 0.0 : fraction > 1.0 ? 1.0 : fraction;
    return TEMP_START + (TEMP_STOP - TEMP_START) * fraction;
  endfunction

  function automatic real frequency(input logic [6:0] code, input logic [31:0] cells, input real time_ps);
    real nominal;

    // Bands far below the range sit on a slow floor that still falls with
    // every code, so the search never meets a negative frequency.
    nominal = F_TOP - KFINE * (band_codes(int'(code)) + real'($countones(cells)));
    if (nominal < F_FLOOR)
      nominal = F_FLOOR * (1.0 - 0.002 * real'(code)) - 1.0e5 * real'($countones(cells));
    return nominal * (1.0 + DRIFT * (temperature(time_ps) - TEMP_NOMINAL));
  endfunction

  // Phase in TDC steps since time zero, plus START_SLOT
  function automatic real phase_at(input real time_ps);
    return real'(slots) + (time_ps - edge_time) / slot_time;
  endfunction

  // ---------------------------------------------------------------------------
  // Ring
  // ---------------------------------------------------------------------------

  // A testbench sets parked once its case has ended, which stops the ring
  initial begin
    parked    = 1'b0;
    slots     = longint'(START_SLOT);
    edge_time = 0.0;
    for (int k = 0; k < 8; k++)
      ph[k] = ((START_SLOT - k) % 8 + 8) % 8 < 4;
    #1;
    slot_time = 1.0e12 / (8.0 * frequency(coarse, fine, $realtime));
    forever begin
      #(edge_time + slot_time - $realtime);
      if (parked)
        break;
      edge_time = edge_time + slot_time;
      slots     = slots + 1;
      ph[int'(slots % 8)]       = 1'b1;
      ph[int'((slots + 4) % 8)] = 1'b0;
      slot_time = 1.0e12 / (8.0 * frequency(coarse, fine, edge_time));
    end
  end

endmodule
