// -----------------------------------------------------------------------------
// kfc_reset_tb.sv   unknown outputs of kfc_top through reset
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module kfc_reset_tb;

  localparam int REF_HALF_PS = 2000;
  localparam int DIV_HALF_PS = 1000;
  localparam int EARLY_EDGES = 8;

  logic        ref_clk;
  logic        div_clk;
  logic        rst_n;
  logic [13:0] tdc_q;
  logic        cmp_i;
  logic        cmp_q;
  logic        bus_write;
  logic [3:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic [6:0]  coarse;
  logic [31:0] fine;
  logic [5:0]  trim_i;
  logic [5:0]  trim_q;
  logic        cmp_clk;
  logic        chop;
  logic        lock;
  logic        loss_of_lock;
  logic        ref_lost;

  // One flag per output, and one per register address for bus_rdata
  localparam int OUTPUTS = 9 + 16;

  logic [OUTPUTS-1:0] unknown;
  int                 checks;

  kfc_top dut (.*);

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // The divided clock is not a multiple of the reference, so the edges of
  // the two domains walk past each other.
  initial begin
    ref_clk = 1'b0;
    forever #(REF_HALF_PS) ref_clk = !ref_clk;
  end

  initial begin
    div_clk = 1'b0;
    #(333);
    forever #(DIV_HALF_PS + 37) div_clk = !div_clk;
  end

  // slot 0 with state 0, a valid TDC word
  initial begin
    rst_n     = 1'b0;
    tdc_q     = 14'b000_000_00001111;
    cmp_i     = 1'b0;
    cmp_q     = 1'b1;
    bus_write = 1'b0;
    bus_addr  = 4'd0;
    bus_wdata = 16'd0;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(input string moment);
    logic [OUTPUTS-1:0] found;

    found = '0;
    found[0] = $isunknown(coarse);
    found[1] = $isunknown(fine);
    found[2] = $isunknown(trim_i);
    found[3] = $isunknown(trim_q);
    found[4] = $isunknown(cmp_clk);
    found[5] = $isunknown(chop);
    found[6] = $isunknown(lock);
    found[7] = $isunknown(loss_of_lock);
    found[8] = $isunknown(ref_lost);
    for (int address = 0; address < 16; address++) begin
      bus_addr = 4'(address);
      #1;
      found[9 + address] = $isunknown(bus_rdata);
    end
    bus_addr = 4'd0;
    for (int k = 0; k < OUTPUTS; k++)
      if (found[k] && !unknown[k])
        $display("unknown %s at %s", name(k), moment);
    unknown = unknown | found;
    checks++;
  endtask

  function automatic string name(input int k);
    case (k)
      0:       return "coarse";
      1:       return "fine";
      2:       return "trim_i";
      3:       return "trim_q";
      4:       return "cmp_clk";
      5:       return "chop";
      6:       return "lock";
      7:       return "loss_of_lock";
      8:       return "ref_lost";
      default: return $sformatf("bus_rdata at address %0d", k - 9);
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    unknown = '0;
    checks  = 0;

    // asserted, before and after the first edges of both clocks
    #(100);
    check("reset, before any clock edge");
    repeat (EARLY_EDGES) @(negedge ref_clk);
    check("reset, after the first reference cycles");

    // released away from both clock edges
    #(REF_HALF_PS / 2);
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= EARLY_EDGES; edge_count++) begin
      @(negedge ref_clk);
      check($sformatf("reference cycle %0d after release", edge_count));
    end
    for (int edge_count = 1; edge_count <= EARLY_EDGES; edge_count++) begin
      @(negedge div_clk);
      #(DIV_HALF_PS / 2);
      check($sformatf("divided cycle %0d after the reference checks", edge_count));
    end
    repeat (64) @(negedge ref_clk);
    check("64 reference cycles later");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
