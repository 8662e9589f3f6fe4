// -----------------------------------------------------------------------------
// kfc_mash_check.sv   mean and range of the MASH offset
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_mash_check (
  output logic done,
  output logic pass
);

  localparam int LENGTH = 4096;

  logic              clk;
  logic              rst_n;
  logic [11:0]       fraction;
  logic signed [3:0] offset;

  kfc_mash mash (
    .clk      (clk),
    .rst_n    (rst_n),
    .fraction (fraction),
    .offset   (offset)
  );

  // Over one full period of the first stage the offsets sum to the fraction,
  // apart from the carries still held in the later stages.
  initial begin
    int    fractions [5];
    int    total;
    int    lowest;
    int    highest;
    int    worst;
    string reason;

    fractions = '{1, 'h123, 'h555, 'h800, 'hfff};
    done      = 1'b0;
    pass      = 1'b1;
    clk       = 1'b0;
    lowest    = 0;
    highest   = 0;
    worst     = 0;
    reason    = "";

    foreach (fractions[i]) begin
      rst_n    = 1'b0;
      fraction = 12'(fractions[i]);
      #1;
      rst_n = 1'b1;
      total = 0;
      repeat (LENGTH) begin
        total   += int'(offset);
        lowest  = int'(offset) < lowest  ? int'(offset) : lowest;
        highest = int'(offset) > highest ? int'(offset) : highest;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
      end
      total -= fractions[i];
      worst  = (total < 0 ? -total : total) > worst ? (total < 0 ? -total : total) : worst;
    end

    pass   = worst <= 3 && lowest >= -3 && highest <= 4;
    reason = $sformatf("sum off the fraction by at most %0d over %0d cycles, offset %0d to %0d",
                       worst, LENGTH, lowest, highest);
    $display("%s case 6 MASH: %s", pass ? "PASS" : "FAIL", reason);
    done = 1'b1;
  end

endmodule
