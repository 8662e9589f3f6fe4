// -----------------------------------------------------------------------------
// kfc_bringup_harness.sv   kfc_top on fitted models behind DPI bus calls
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_bringup_harness;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam int  START_SLOT    = 20;

  logic        ref_clk;
  logic        ref_run;
  logic        rst_n;
  logic        bus_write;
  logic [3:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic        lock;
  logic        loss_of_lock;
  logic        ref_lost;

  // ---------------------------------------------------------------------------
  // Models and logic
  // ---------------------------------------------------------------------------

  kfc_fitted_harness #(.START_SLOT (START_SLOT)) harness (.*);

  // ---------------------------------------------------------------------------
  // Reference and reset
  // ---------------------------------------------------------------------------

  // wobble_ps delays every second rising edge
  real wobble_ps;

  initial begin
    bit late;

    ref_clk   = 1'b0;
    ref_run   = 1'b1;
    rst_n     = 1'b0;
    wobble_ps = 0.0;
    late      = 1'b0;
    #(1370.0);
    forever begin
      if (!ref_run)
        wait (ref_run);
      ref_clk = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD_PS / 2.0 + (late ? -wobble_ps : wobble_ps));
      late = !late;
    end
  end

  // ---------------------------------------------------------------------------
  // Bus
  // ---------------------------------------------------------------------------

  // A posted write is driven from one falling reference edge to the next, so
  // kfc_top takes it on the rising edge between.
  logic        posted;
  logic [3:0]  posted_address;
  logic [15:0] posted_data;
  logic [3:0]  read_address;

  initial begin
    posted       = 1'b0;
    bus_write    = 1'b0;
    bus_wdata    = '0;
    read_address = 4'd2;
  end

  assign bus_addr = bus_write ? posted_address : read_address;

  always @(negedge ref_clk)
    if (bus_write) begin
      bus_write = 1'b0;
      posted    = 1'b0;
    end else if (posted) begin
      bus_write = 1'b1;
      bus_wdata = posted_data;
    end

  // ---------------------------------------------------------------------------
  // DPI
  // ---------------------------------------------------------------------------

  export "DPI-C" function harness_write;
  export "DPI-C" function harness_write_pending;
  export "DPI-C" function harness_write_cancel;
  export "DPI-C" function harness_address;
  export "DPI-C" function harness_data;
  export "DPI-C" function harness_reset;
  export "DPI-C" function harness_reference;
  export "DPI-C" function harness_fine_dead;
  export "DPI-C" function harness_wobble;

  function void harness_write(input int address, input int data);
    posted_address = 4'(address);
    posted_data    = 16'(data);
    posted         = 1'b1;
  endfunction

  function int harness_write_pending();
    return int'(posted);
  endfunction

  function void harness_write_cancel();
    posted    = 1'b0;
    bus_write = 1'b0;
  endfunction

  function void harness_address(input int address);
    read_address = 4'(address);
  endfunction

  function int harness_data();
    return int'(bus_rdata);
  endfunction

  function void harness_reset(input int level);
    rst_n = level != 0;
  endfunction

  function void harness_reference(input int running);
    ref_run = running != 0;
  endfunction

  function void harness_fine_dead(input int dead);
    harness.blocks.fine_dead = dead != 0;
  endfunction

  function void harness_wobble(input int picoseconds);
    wobble_ps = real'(picoseconds);
  endfunction

endmodule
