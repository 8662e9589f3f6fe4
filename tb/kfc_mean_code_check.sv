// -----------------------------------------------------------------------------
// kfc_mean_code_check.sv   mean fine code against the tuning word
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_mean_code_check (
  output logic done,
  output logic pass
);

  localparam int  LENGTH    = 4096;
  localparam real TOLERANCE = 0.01;

  logic              clk;
  logic              rst_n;
  logic              hold;
  logic [17:0]       word;
  logic signed [3:0] offset;
  logic [5:0]        code;
  logic [31:0]       fine;

  // ---------------------------------------------------------------------------
  // Fine bank path as in kfc_core
  // ---------------------------------------------------------------------------

  kfc_mash mash (
    .clk      (clk),
    .rst_n    (rst_n),
    .fraction (word[11:0]),
    .offset   (offset)
  );

  kfc_fine_encoder encoder (
    .clk          (clk),
    .rst_n        (rst_n),
    .hold         (hold),
    .integer_code (word[17:12]),
    .offset       (offset),
    .preset_code  (word[17:12]),
    .code         (code),
    .fine         (fine)
  );

  // ---------------------------------------------------------------------------
  // Mean of the cells switched in
  // ---------------------------------------------------------------------------

  task automatic measure(input logic [17:0] tune, output real mean);
    longint total;

    rst_n = 1'b0;
    hold  = 1'b1;
    word  = tune;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    rst_n = 1'b1;
    hold  = 1'b0;

    total = 0;
    repeat (LENGTH) begin
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      total += longint'($countones(fine));
    end
    mean = real'(total) / real'(LENGTH);
  endtask

  // TW 0.5 lies outside the filter's span. It shows that the check sees the
  // bias of the encoder's clamp, so it must fail there.
  initial begin
    logic [17:0] words [4];
    logic [17:0] outside;
    real         mean;
    real         bias;
    real         worst;
    real         outside_mean;
    string       verdict;
    string       reason;

    words   = '{18'h03000, 18'h03800, 18'h1b800, 18'h1c000};
    outside = 18'h00800;
    done    = 1'b0;
    pass    = 1'b0;
    clk     = 1'b0;
    worst   = 0.0;
    reason  = "";

    foreach (words[i]) begin
      measure(words[i], mean);
      bias   = mean - real'(words[i]) / 4096.0;
      bias   = bias < 0.0 ? -bias : bias;
      worst  = bias > worst ? bias : worst;
      reason = {reason, $sformatf("TW %.4f reads %.4f, ", real'(words[i]) / 4096.0, mean)};
    end

    measure(outside, outside_mean);
    bias = outside_mean - real'(outside) / 4096.0;
    bias = bias < 0.0 ? -bias : bias;

    verdict = bias > TOLERANCE ? "rejected" : "accepted";
    pass    = worst <= TOLERANCE && bias > TOLERANCE;
    reason  = {reason, $sformatf("off by at most %.4f over %0d divided cycles (limit %.2f), ",
                                 worst, LENGTH, TOLERANCE),
               $sformatf("TW %.4f outside the span reads %.4f and is %s",
                         real'(outside) / 4096.0, outside_mean, verdict)};
    $display("%s case 7 mean fine code: %s", pass ? "PASS" : "FAIL", reason);
    done = 1'b1;
  end

endmodule
