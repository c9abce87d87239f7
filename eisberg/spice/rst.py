"""Simple RST tables for the generated documents, and their reader."""
import re
from pathlib import Path

RULE = re.compile(r"=+(?:  +=+)*")


def simple_table(headers, rows):
    """An RST simple table; every cell is turned into text and the first column must not be empty."""
    texts = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(header)), *(len(row[index]) for row in texts)) for index, header in enumerate(headers)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(header).ljust(width) for header, width in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in texts]
    lines.append(rule)
    return "\n".join(lines)


def read_tables(path):
    """Every simple table of an RST file as (headers, rows), each row a list of cell texts.

    The columns are the runs of '=' in the table's rules, and the last column runs to the end of the line.
    """
    from eisberg.spice.readers import MeasureError

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    tables, index = [], 0
    while index < len(lines):
        # Skip title underlines, which lack the header and its second rule
        if not RULE.fullmatch(lines[index]) or index + 2 >= len(lines) or lines[index + 2] != lines[index]:
            index += 1
            continue
        spans = [match.span() for match in re.finditer(r"=+", lines[index])]
        headers = _cells(lines[index + 1], spans)
        rows, index = [], index + 3
        rule = lines[index - 3]
        while index < len(lines) and lines[index] != rule:
            if not lines[index].strip():
                raise MeasureError(f"{path}, line {index + 1}: a blank line inside a table")
            rows.append(_cells(lines[index], spans))
            index += 1
        if index >= len(lines):
            raise MeasureError(f"{path}: a table is not closed by its rule")
        tables.append((headers, rows))
        index += 1
    return tables


def _cells(line, spans):
    """The texts of one table line in the columns given by spans."""
    cells = []
    for number, (start, end) in enumerate(spans):
        stop = len(line) if number == len(spans) - 1 else spans[number + 1][0]
        cells.append(line[start:stop].strip())
    return cells
