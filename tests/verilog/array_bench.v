// Testbench of the arrays' behavioural model
// ROWS, COLUMNS and the file instance.vh, which places the array as dut, come from the test.
`timescale 1ns / 1ps

module array_bench;
  reg [`ROWS-1:0] wl;
  wire [`COLUMNS-1:0] bl, blb;
  reg [`COLUMNS-1:0] data;
  reg supply, precharge, write_enable;
  wire vdd = supply;
  wire vnw = supply;
  wire vss = 1'b0;
  wire vpw = 1'b0;
  integer row, column, seed;
  reg [`COLUMNS-1:0] word;
  reg [`COLUMNS-1:0] words [0:`ROWS-1];

  // Precharge at weak strength, and a strong write driver
  assign (weak0, weak1) bl = precharge ? {`COLUMNS{1'b1}} : {`COLUMNS{1'bz}};
  assign (weak0, weak1) blb = precharge ? {`COLUMNS{1'b1}} : {`COLUMNS{1'bz}};
  assign bl = write_enable ? data : {`COLUMNS{1'bz}};
  assign blb = write_enable ? ~data : {`COLUMNS{1'bz}};

  `include "instance.vh"

  // Write one row with the driver, the precharge off
  task write_row;
    input integer row;
    input [`COLUMNS-1:0] value;
    begin
      precharge = 0;
      data = value;
      write_enable = 1;
      #1 wl[row] = 1;
      #1 wl[row] = 0;
      #1 write_enable = 0;
      precharge = 1;
      #1;
    end
  endtask

  // Pulse one row with the bit lines left floating
  task float_row;
    input integer row;
    begin
      precharge = 0;
      write_enable = 0;
      #1 wl[row] = 1;
      #1 wl[row] = 0;
      #1 precharge = 1;
      #1;
    end
  endtask

  // Read the rows in mask with the precharge on, and print each column's value
  task read_rows;
    input [8*16-1:0] name;
    input [`ROWS-1:0] mask;
    input integer row;
    begin
      precharge = 1;
      #1 wl = mask;
      #1;
      for (column = 0; column < `COLUMNS; column = column + 1)
        if (bl[column] === 1'b0 && blb[column] === 1'b1)
          $display("read %0s %0d %0d 0", name, row, column);
        else if (bl[column] === 1'b1 && blb[column] === 1'b0)
          $display("read %0s %0d %0d 1", name, row, column);
        else
          $display("read %0s %0d %0d x", name, row, column);
      wl = 0;
      #1;
    end
  endtask

  task read_row;
    input [8*16-1:0] name;
    input integer row;
    read_rows(name, {{`ROWS-1{1'b0}}, 1'b1} << row, row);
  endtask

  initial begin
    wl = 0;
    data = 0;
    write_enable = 0;
    precharge = 1;
    supply = 1;
    seed = 20261224;
    #1;

    // Run the pattern bench's sequence: checkerboard preloaded, its inverse written and read, read again
    if ($test$plusargs("pattern")) begin
      for (row = 0; row < `ROWS; row = row + 1)
        for (column = 0; column < `COLUMNS; column = column + 1)
          dut.bits[row][column] = (row + column) % 2 == 0;
      for (row = 0; row < `ROWS; row = row + 1) begin
        for (column = 0; column < `COLUMNS; column = column + 1)
          word[column] = (row + column) % 2 == 1;
        write_row(row, word);
      end
      for (row = 0; row < `ROWS; row = row + 1) read_row("first", row);
      #10;
      for (row = 0; row < `ROWS; row = row + 1) read_row("retained", row);
    end

    // Write a random word into every row, then read every row
    if ($test$plusargs("random")) begin
      for (row = 0; row < `ROWS; row = row + 1) begin
        words[row] = $random(seed);
        $display("wrote %0d %b", row, words[row]);
        write_row(row, words[row]);
      end
      for (row = 0; row < `ROWS; row = row + 1) read_row("random", row);
    end

    // Read with two word lines high, whose rows hold different words
    if ($test$plusargs("two")) begin
      write_row(0, {`COLUMNS{1'b0}});
      write_row(1, {`COLUMNS{1'b1}});
      read_rows("two", 2'b11, 0);
      read_row("after", 0);
      read_row("after", 1);
    end

    // Drop VDD for a while, then read every row
    if ($test$plusargs("supply")) begin
      for (row = 0; row < `ROWS; row = row + 1) write_row(row, {`COLUMNS{1'b1}});
      #1 supply = 0;
      #5 supply = 1;
      #1;
      for (row = 0; row < `ROWS; row = row + 1) read_row("supply", row);
    end

    // Pulse a word line with the bit lines floating, then read the row
    if ($test$plusargs("float")) begin
      for (column = 0; column < `COLUMNS; column = column + 1) word[column] = column % 2;
      write_row(0, word);
      float_row(0);
      read_row("float", 0);
    end
    $finish;
  end
endmodule
