// -----------------------------------------------------------------------------
// kfc_phase_decoder.sv   TDC word and cycle counts to DCO phase
// -----------------------------------------------------------------------------

module kfc_phase_decoder (
  input  logic [13:0] tdc,
  input  logic [9:0]  count_rise,
  input  logic [9:0]  count_fall,
  output logic [15:0] phase,
  output logic        bubble
);

  logic [2:0] slot;
  logic [2:0] state;
  logic [9:0] cycles;
  logic [2:0] settled;
  logic [2:0] retimed;

  assign settled = tdc[10:8];
  assign retimed = tdc[13:11];

  // ---------------------------------------------------------------------------
  // Slot from the thermometer
  // ---------------------------------------------------------------------------

  // Nearest valid code by Hamming distance, ties to the lower slot
  always_comb begin
    logic [7:0] code;
    logic [3:0] distance;
    logic [3:0] best;

    slot = 3'd0;
    best = 4'd15;
    for (int candidate = 0; candidate < 8; candidate++) begin
      for (int k = 0; k < 8; k++)
        code[k] = ((candidate - k + 8) % 8) < 4;
      distance = 4'($countones(code ^ tdc[7:0]));
      if (distance < best) begin
        best = distance;
        slot = 3'(candidate);
      end
    end
    bubble = best != 4'd0;
  end

  // ---------------------------------------------------------------------------
  // Divider state
  // ---------------------------------------------------------------------------

  // Each choice reads a divider output at least one slot away from its change
  always_comb
    case (slot)
      3'd0, 3'd1, 3'd2: state = retimed + 3'd1;
      3'd7:             state = retimed;
      default:          state = settled;
    endcase

  // ---------------------------------------------------------------------------
  // Divided cycles
  // ---------------------------------------------------------------------------

  // The count steps near position 36 and its copy near position 4. Each
  // state reads the one that is at least 13 steps from its update.
  always_comb
    case (state)
      3'd7:             cycles = count_rise;
      3'd0, 3'd1, 3'd2: cycles = count_rise + 10'd1;
      default:          cycles = count_fall + 10'd1;
    endcase

  assign phase = {cycles, state, slot};

endmodule
