// sram_32x8, written by eisberg.views.verilog from the placement model
`timescale 1ns / 1ps

module sram_32x8 (WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7, WL8, WL9, WL10, WL11, WL12, WL13, WL14, WL15, WL16, WL17, WL18, WL19, WL20, WL21, WL22, WL23, WL24, WL25, WL26, WL27, WL28, WL29, WL30, WL31, BL0, BL1, BL2, BL3, BL4, BL5, BL6, BL7, BLB0, BLB1, BLB2, BLB3, BLB4, BLB5, BLB6, BLB7, VDD, VSS, VPW, VNW);
  input WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7, WL8, WL9, WL10, WL11, WL12, WL13, WL14, WL15, WL16, WL17, WL18, WL19, WL20, WL21, WL22, WL23, WL24, WL25, WL26, WL27, WL28, WL29, WL30, WL31;
  inout BL0, BL1, BL2, BL3, BL4, BL5, BL6, BL7;
  inout BLB0, BLB1, BLB2, BLB3, BLB4, BLB5, BLB6, BLB7;
  inout VDD, VSS, VPW, VNW;

  localparam ROWS = 32;
  localparam COLUMNS = 8;

  // One bit a cell. A testbench may preload or read bits[row][column].
  reg [COLUMNS-1:0] bits [0:ROWS-1];

  wire [ROWS-1:0] wl = {WL31, WL30, WL29, WL28, WL27, WL26, WL25, WL24, WL23, WL22, WL21, WL20, WL19, WL18, WL17, WL16, WL15, WL14, WL13, WL12, WL11, WL10, WL9, WL8, WL7, WL6, WL5, WL4, WL3, WL2, WL1, WL0};
  wire [COLUMNS-1:0] bl = {BL7, BL6, BL5, BL4, BL3, BL2, BL1, BL0};
  wire [COLUMNS-1:0] blb = {BLB7, BLB6, BLB5, BLB4, BLB3, BLB2, BLB1, BLB0};

  // Columns read and written in the present access, chosen when the word lines rise
  reg [COLUMNS-1:0] reading, writing;
  reg [COLUMNS-1:0] low_bl, low_blb, unknown;
  integer row, column, high, uncertain;

  // Sources of the bit lines' pulls
  wire zero = 1'b0;
  wire unknown_level = 1'bx;

  // Pull the 0 side low, or both sides to X, at pull strength
  rnmos pull_bl0 (BL0, zero, low_bl[0]);
  rnmos pull_blb0 (BLB0, zero, low_blb[0]);
  rnmos unknown_bl0 (BL0, unknown_level, unknown[0]);
  rnmos unknown_blb0 (BLB0, unknown_level, unknown[0]);
  rnmos pull_bl1 (BL1, zero, low_bl[1]);
  rnmos pull_blb1 (BLB1, zero, low_blb[1]);
  rnmos unknown_bl1 (BL1, unknown_level, unknown[1]);
  rnmos unknown_blb1 (BLB1, unknown_level, unknown[1]);
  rnmos pull_bl2 (BL2, zero, low_bl[2]);
  rnmos pull_blb2 (BLB2, zero, low_blb[2]);
  rnmos unknown_bl2 (BL2, unknown_level, unknown[2]);
  rnmos unknown_blb2 (BLB2, unknown_level, unknown[2]);
  rnmos pull_bl3 (BL3, zero, low_bl[3]);
  rnmos pull_blb3 (BLB3, zero, low_blb[3]);
  rnmos unknown_bl3 (BL3, unknown_level, unknown[3]);
  rnmos unknown_blb3 (BLB3, unknown_level, unknown[3]);
  rnmos pull_bl4 (BL4, zero, low_bl[4]);
  rnmos pull_blb4 (BLB4, zero, low_blb[4]);
  rnmos unknown_bl4 (BL4, unknown_level, unknown[4]);
  rnmos unknown_blb4 (BLB4, unknown_level, unknown[4]);
  rnmos pull_bl5 (BL5, zero, low_bl[5]);
  rnmos pull_blb5 (BLB5, zero, low_blb[5]);
  rnmos unknown_bl5 (BL5, unknown_level, unknown[5]);
  rnmos unknown_blb5 (BLB5, unknown_level, unknown[5]);
  rnmos pull_bl6 (BL6, zero, low_bl[6]);
  rnmos pull_blb6 (BLB6, zero, low_blb[6]);
  rnmos unknown_bl6 (BL6, unknown_level, unknown[6]);
  rnmos unknown_blb6 (BLB6, unknown_level, unknown[6]);
  rnmos pull_bl7 (BL7, zero, low_bl[7]);
  rnmos pull_blb7 (BLB7, zero, low_blb[7]);
  rnmos unknown_bl7 (BL7, unknown_level, unknown[7]);
  rnmos unknown_blb7 (BLB7, unknown_level, unknown[7]);

  // Count the word lines high, and those neither high nor low
  task count_lines;
    begin
      high = 0;
      uncertain = 0;
      for (row = 0; row < ROWS; row = row + 1) begin
        if (wl[row] === 1'b1) high = high + 1;
        else if (wl[row] !== 1'b0) uncertain = uncertain + 1;
      end
    end
  endtask

  // Store a value in every selected row of a column, X in a row whose word line is unknown
  task store;
    input integer column;
    input value;
    begin
      for (row = 0; row < ROWS; row = row + 1) begin
        if (wl[row] === 1'b1) bits[row][column] = value;
        else if (wl[row] !== 1'b0) bits[row][column] = 1'bx;
      end
    end
  endtask

  // Drive the read columns from the one selected row, or X where the row is not one
  task drive_reads;
    reg value;
    begin
      count_lines;
      for (column = 0; column < COLUMNS; column = column + 1) begin
        value = 1'bx;
        if (high == 1 && uncertain == 0)
          for (row = 0; row < ROWS; row = row + 1)
            if (wl[row] === 1'b1) value = bits[row][column];
        low_bl[column] = reading[column] && value === 1'b0;
        low_blb[column] = reading[column] && value === 1'b1;
        unknown[column] = reading[column] && value !== 1'b0 && value !== 1'b1;
      end
    end
  endtask

  initial begin
    reading = 0;
    writing = 0;
    low_bl = 0;
    low_blb = 0;
    unknown = 0;
  end

  // Lose every bit while VDD is not high, and show it on the lines being read
  always @(VDD)
    if (VDD !== 1'b1) begin
      for (row = 0; row < ROWS; row = row + 1) bits[row] = {COLUMNS{1'bx}};
      if (reading !== 0) drive_reads;
    end

  // Choose read or write when the word lines change, from the bit lines with this model released.
  // A model that looked at the bit line that it pulls itself would release it at once and never settle.
  always @(wl) begin
    reading = 0;
    writing = 0;
    low_bl = 0;
    low_blb = 0;
    unknown = 0;
    if (wl !== {ROWS{1'b0}}) begin
      #0;
      for (column = 0; column < COLUMNS; column = column + 1) begin
        if ((bl[column] === 1'b1 && blb[column] === 1'b0) || (bl[column] === 1'b0 && blb[column] === 1'b1)) begin
          writing[column] = 1'b1;
          store(column, bl[column]);
        end else if (bl[column] === 1'b1 && blb[column] === 1'b1)
          reading[column] = 1'b1;
        else if (bl[column] !== 1'bz || blb[column] !== 1'bz)
          store(column, 1'bx);
      end
      if (VDD !== 1'b1)
        for (row = 0; row < ROWS; row = row + 1) bits[row] = {COLUMNS{1'bx}};
      drive_reads;
    end
  end

  // Follow a write driver that changes its data while the word line stays high
  always @(bl or blb)
    for (column = 0; column < COLUMNS; column = column + 1)
      if (writing[column] && bl[column] !== blb[column] && (bl[column] === 1'b0 || bl[column] === 1'b1)
          && (blb[column] === 1'b0 || blb[column] === 1'b1))
        store(column, bl[column]);

endmodule
