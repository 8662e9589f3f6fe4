// -----------------------------------------------------------------------------
// kfc_dco_model.sv   fitted real-number DCO with eight phases
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_dco_model #(
  parameter int START_SLOT = 0
) (
  input  logic [6:0]  coarse,
  input  logic [31:0] fine,
  output logic [7:0]  ph
);

  // ---------------------------------------------------------------------------
  // Fit file
  // ---------------------------------------------------------------------------

  kfc_fit_pkg::fit_file fit;

  function automatic real key(input string name);
    return fit.key(name);
  endfunction

  // ---------------------------------------------------------------------------
  // Period equations
  // ---------------------------------------------------------------------------

  // A band with a measured row has its own period and fine step. Any other
  // code runs on the bit model
  //   T = t0 + sum(c[i] * coarse_ps[i]) + n * fine_ps.
  real t0_ps;
  real coarse_ps [7];
  real fine_ps;
  real scale;
  real band_ps      [int];
  real band_fine_ps [int];
  real period_min_ps;
  real period_max_ps;

  function automatic real bit_model_ps(input logic [6:0] code, input int count);
    real sum;
    sum = t0_ps + real'(count) * fine_ps;
    for (int i = 0; i < 7; i++)
      if (code[i]) sum = sum + coarse_ps[i];
    return sum;
  endfunction

  function automatic bit in_table(input logic [6:0] code);
    return band_ps.exists(int'(code));
  endfunction

  function automatic real period_ps(input logic [6:0] code, input logic [31:0] cells);
    int count;
    count = $countones(cells);
    if (in_table(code))
      return scale * (band_ps[int'(code)] + real'(count) * band_fine_ps[int'(code)]);
    return scale * bit_model_ps(code, count);
  endfunction

  initial begin
    fit = new("kfc_dco_model");
    fit.read();
    t0_ps   = key("dco_t0_ps");
    fine_ps = key("dco_fine_ps");
    scale   = key("dco_period_scale");
    for (int i = 0; i < 7; i++)
      coarse_ps[i] = key($sformatf("dco_coarse_ps_%0d", i));
    for (int c = 0; c < 128; c++)
      if (fit.has($sformatf("dco_band_ps_%0d", c))) begin
        band_ps[c]      = key($sformatf("dco_band_ps_%0d", c));
        band_fine_ps[c] = key($sformatf("dco_band_fine_ps_%0d", c));
      end
    if (scale <= 0.0)
      $fatal(1, "kfc_dco_model: period scale %g must be positive", scale);

    // A period that is not positive anywhere means a broken fit
    period_min_ps = key("dco_period_min_ps");
    period_max_ps = key("dco_period_max_ps");
    for (int c = 0; c < 128; c++)
      if (bit_model_ps(7'(c), 0) <= 0.0)
        $fatal(1, "kfc_dco_model: period %.3f ps at coarse %0d", bit_model_ps(7'(c), 0), c);
  end

  // ---------------------------------------------------------------------------
  // Code checks
  // ---------------------------------------------------------------------------

  // A code off the table runs on the bit model, and one whose period lies
  // outside the measured span more than 10% is extrapolated. Both happen
  // in a band search, so they are counted rather than stopped.
  int          untimed_changes;
  int          outside_changes;
  int          unknown_codes;
  logic [6:0]  last_coarse;

  function automatic void check_codes();
    real period;
    if ($isunknown(coarse) || $isunknown(fine)) begin
      unknown_codes++;
      $error("kfc_dco_model: unknown code, coarse %b fine %b", coarse, fine);
    end else if (coarse != last_coarse) begin
      last_coarse = coarse;
      period      = period_ps(coarse, 32'd0);
      if (!in_table(coarse))
        untimed_changes++;
      if (period < 0.9 * period_min_ps || period > 1.1 * period_max_ps)
        outside_changes++;
    end
  endfunction

  final
    if (untimed_changes > 0)
      $display("kfc_dco_model: %0d coarse changes, %0d of them outside the measured span, ran on the bit model",
               untimed_changes, outside_changes);

  // ---------------------------------------------------------------------------
  // Phase noise
  // ---------------------------------------------------------------------------

  // White frequency noise walks the edge times. The fit gives the white part
  // of L(f) at 1 MHz from 4 GHz, and the edge-time variance per unit time
  // taken from it holds in every band, so L(f) follows the square of the
  // ring frequency. A fit without the key leaves the ring noiseless, and the
  // draws come from a generator of this model alone, so a seed gives the
  // same run in any testbench.
  localparam real NOISE_OFFSET_HZ  = 1.0e6;
  localparam real NOISE_CARRIER_HZ = 4.0e9;
  localparam real TWO_PI           = 6.283185307179586;

  bit              noisy;
  real             noise_dbc;
  real             walk_ps;
  longint unsigned noise_state;
  bit              spare_ready;
  real             spare;

  // xorshift64*, uniform in (0, 1)
  function automatic real uniform();
    noise_state = noise_state ^ (noise_state >> 12);
    noise_state = noise_state ^ (noise_state << 25);
    noise_state = noise_state ^ (noise_state >> 27);
    return (real'((noise_state * 64'h2545_f491_4f6c_dd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, the second draw kept for the next call
  function automatic real gaussian();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius      = $sqrt(-2.0 * $ln(uniform()));
    angle       = TWO_PI * uniform();
    spare       = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Called by the ring after the fit has been read
  function automatic void setup_noise();
    int seed;
    noisy       = fit.has("dco_noise_dbc_1mhz");
    noise_dbc   = noisy ? key("dco_noise_dbc_1mhz") : 0.0;
    walk_ps     = 0.0;
    spare_ready = 1'b0;
    if (!$value$plusargs("dco_noise_seed=%d", seed))
      seed = 1;
    noise_state = 64'h9e37_79b9_7f4a_7c15 ^ longint'(seed);
    if (noisy) begin
      if (noise_dbc < -160.0 || noise_dbc > -60.0)
        $fatal(1, "kfc_dco_model: phase noise %g dBc/Hz at 1 MHz is out of range", noise_dbc);
      walk_ps = 10.0 ** (noise_dbc / 10.0) * (NOISE_OFFSET_HZ / NOISE_CARRIER_HZ) ** 2 * 1.0e12;
      $display("kfc_dco_model: white FM of %.2f dBc/Hz at 1 MHz from 4 GHz, seed %0d", noise_dbc, seed);
    end
  endfunction

  // One slot of the ring at the present code, with its share of the walk
  function automatic real next_slot();
    real nominal;
    nominal = period_ps(coarse, fine) / 8.0;
    if (!noisy)
      return nominal;
    return nominal + $sqrt(walk_ps * nominal) * gaussian();
  endfunction

  // ---------------------------------------------------------------------------
  // Ring
  // ---------------------------------------------------------------------------

  real    slot_time;
  real    edge_time;
  longint slots;

  // Phase in TDC steps since time zero, plus START_SLOT
  function automatic real phase_at(input real time_ps);
    return real'(slots) + (time_ps - edge_time) / slot_time;
  endfunction

  // The absolute edge time is kept in a real, so rounding of each delay to
  // the time precision does not accumulate. The code is read once a slot.
  initial begin
    untimed_changes = 0;
    outside_changes = 0;
    unknown_codes   = 0;
    last_coarse     = 7'h7f;
    slots           = longint'(START_SLOT);
    edge_time       = 0.0;
    for (int k = 0; k < 8; k++)
      ph[k] = ((START_SLOT - k) % 8 + 8) % 8 < 4;
    #1;
    setup_noise();
    check_codes();
    slot_time = next_slot();
    forever begin
      #(edge_time + slot_time - $realtime);
      edge_time = edge_time + slot_time;
      slots     = slots + 1;
      ph[int'(slots % 8)]       = 1'b1;
      ph[int'((slots + 4) % 8)] = 1'b0;
      check_codes();
      slot_time = next_slot();
    end
  end

endmodule
