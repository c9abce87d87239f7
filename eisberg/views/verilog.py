"""Behavioural Verilog of the arrays and the bias DAC, with the ports of their subcircuits."""
import re
from pathlib import Path

ARRAY = re.compile(r"sram_(\d+)x(\d+)")
DAC = re.compile(r"dac_(\d+)b")


class ModelError(Exception):
    """A cell whose model cannot be written."""


def describes(cell):
    """Whether a cell of this name has a behavioural model."""
    return bool(ARRAY.fullmatch(cell.name) or DAC.fullmatch(cell.name))


def _check_ports(cell, expected):
    if sorted(cell.ports) != sorted(expected):
        raise ModelError(f"{cell.name}: ports {' '.join(cell.ports)} are not the model's {' '.join(expected)}")


def _header(cell, ports):
    return [f"// {cell.name}, written by eisberg.views.verilog from the placement model",
            "`timescale 1ns / 1ps", "", f"module {cell.name} ({', '.join(ports)});"]


def _vector(name, count):
    """A concatenation of ports NAME0 to NAME(count-1), the highest first."""
    return "{" + ", ".join(f"{name}{index}" for index in reversed(range(count))) + "}"


def array(cell):
    """The model of an array: one bit a cell, read by pulling a bit line, written by a stronger driver."""
    rows, columns = (int(part) for part in ARRAY.fullmatch(cell.name).groups())
    expected = ([f"WL{row}" for row in range(rows)] + [f"BL{column}" for column in range(columns)]
                + [f"BLB{column}" for column in range(columns)] + ["VDD", "VSS", "VPW", "VNW"])
    _check_ports(cell, expected)
    lines = _header(cell, cell.ports)
    lines += [f"  input {', '.join(f'WL{row}' for row in range(rows))};",
              f"  inout {', '.join(f'BL{column}' for column in range(columns))};",
              f"  inout {', '.join(f'BLB{column}' for column in range(columns))};",
              "  inout VDD, VSS, VPW, VNW;", "",
              f"  localparam ROWS = {rows};", f"  localparam COLUMNS = {columns};", "",
              "  // One bit a cell. A testbench may preload or read bits[row][column].",
              "  reg [COLUMNS-1:0] bits [0:ROWS-1];", "",
              f"  wire [ROWS-1:0] wl = {_vector('WL', rows)};",
              f"  wire [COLUMNS-1:0] bl = {_vector('BL', columns)};",
              f"  wire [COLUMNS-1:0] blb = {_vector('BLB', columns)};", "",
              "  // Columns read and written in the present access, chosen when the word lines rise",
              "  reg [COLUMNS-1:0] reading, writing;",
              "  reg [COLUMNS-1:0] low_bl, low_blb, unknown;",
              "  integer row, column, high, uncertain;", ""]

    # Drive each bit line as the cells of the column do. A resistive switch turns a strong source into a
    # pull, which beats a weak precharge and loses to a write driver.
    lines += ["  // Sources of the bit lines' pulls", "  wire zero = 1'b0;", "  wire unknown_level = 1'bx;", ""]
    lines.append("  // Pull the 0 side low, or both sides to X, at pull strength")
    for column in range(columns):
        lines += [f"  rnmos pull_bl{column} (BL{column}, zero, low_bl[{column}]);",
                  f"  rnmos pull_blb{column} (BLB{column}, zero, low_blb[{column}]);",
                  f"  rnmos unknown_bl{column} (BL{column}, unknown_level, unknown[{column}]);",
                  f"  rnmos unknown_blb{column} (BLB{column}, unknown_level, unknown[{column}]);"]
    lines += ["", """\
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
""", "endmodule"]
    return "\n".join(lines) + "\n"


def dac(cell):
    """The model of the DAC: the selected code and its ideal output as variables, OUT left undriven."""
    bits = int(DAC.fullmatch(cell.name).group(1))
    steps = 2 ** bits - 1
    expected = [f"B{bit}" for bit in range(bits)] + ["OUT", "VDD", "VSS", "VNEG"]
    _check_ports(cell, expected)
    lines = _header(cell, cell.ports)
    lines += [f"  input {', '.join(f'B{bit}' for bit in range(bits))};",
              "  // OUT is the analog p-well bias, which this model does not drive",
              "  output OUT;", "  inout VDD, VSS, VNEG;", "",
              "  parameter real VNEG_VOLTS = -0.6;", f"  localparam STEPS = {steps};", "",
              "  localparam signed [63:0] MAGNITUDE_NANOVOLTS = (VNEG_VOLTS < 0.0 ? -VNEG_VOLTS : VNEG_VOLTS) * 1.0e9;",
              "",
              "  // The selected code, and the ideal output in nV where known is 1",
              f"  wire [{bits - 1}:0] code = {_vector('B', bits)};",
              "  reg known;", "  reg signed [63:0] out_nanovolts;", "", """\
  always @(code or VDD) begin
    known = VDD === 1'b1 && ^code !== 1'bx;
    out_nanovolts = known ? -($signed({1'b0, code}) * MAGNITUDE_NANOVOLTS) / STEPS : 0;
  end
""", "endmodule"]
    return "\n".join(lines) + "\n"


def text(cell):
    """The Verilog of one cell."""
    if ARRAY.fullmatch(cell.name):
        return array(cell)
    if DAC.fullmatch(cell.name):
        return dac(cell)
    raise ModelError(f"{cell.name}: no behavioural model is written for this cell")


def write(cell, folder):
    """Write folder/NAME.v for cell. Returns the path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.v"
    path.write_text(text(cell))
    return path
