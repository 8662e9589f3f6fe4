// -----------------------------------------------------------------------------
// kfc_tune_fifo.sv   four-word Gray-pointer FIFO for the tuning word
// -----------------------------------------------------------------------------

module kfc_tune_fifo (
  input  logic        write_clk,
  input  logic        write_rst_n,
  input  logic        write,
  input  logic [17:0] write_data,
  input  logic [6:0]  write_coarse = 7'd0,
  output logic        write_full,
  input  logic        read_clk,
  input  logic        read_rst_n,
  output logic        read,
  output logic [17:0] read_data,
  output logic [6:0]  read_coarse
);

  // The coarse code shares each entry with its tuning word, so a band hop
  // and its integrator preload reach the banks in the same divided cycle.
  logic [24:0] memory [4];

  logic [2:0] write_binary;
  logic [2:0] write_gray;
  logic [2:0] read_binary;
  logic [2:0] read_gray;
  logic [2:0] read_gray_meta;
  logic [2:0] read_gray_sync;
  logic [2:0] write_gray_meta;
  logic [2:0] write_gray_sync;
  logic       full;
  logic       empty;

  function automatic logic [2:0] gray(input logic [2:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Write side, reference clock
  // ---------------------------------------------------------------------------

  assign full       = write_gray == (read_gray_sync ^ 3'b110);
  assign write_full = full;

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      read_gray_meta <= '0;
      read_gray_sync <= '0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
    end

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else if (write && !full) begin
      write_binary <= write_binary + 3'd1;
      write_gray   <= gray(write_binary + 3'd1);
    end

  always_ff @(posedge write_clk)
    if (write && !full) memory[write_binary[1:0]] <= {write_coarse, write_data};

  // ---------------------------------------------------------------------------
  // Read side, divided clock
  // ---------------------------------------------------------------------------

  assign empty = read_gray == write_gray_sync;
  assign read  = !empty;

  always_ff @(posedge read_clk or negedge read_rst_n)
    if (!read_rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
    end

  always_ff @(posedge read_clk or negedge read_rst_n)
    if (!read_rst_n) begin
      read_binary <= '0;
      read_gray   <= '0;
    end else if (read) begin
      read_binary <= read_binary + 3'd1;
      read_gray   <= gray(read_binary + 3'd1);
    end

  assign {read_coarse, read_data} = memory[read_binary[1:0]];

endmodule
