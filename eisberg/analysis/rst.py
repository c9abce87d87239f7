"""Simple RST tables for the generated documents."""


def simple_table(headers, rows):
    """An RST simple table; every cell is turned into text and the first column must not be empty."""
    texts = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(header)), *(len(row[index]) for row in texts)) for index, header in enumerate(headers)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(header).ljust(width) for header, width in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in texts]
    lines.append(rule)
    return "\n".join(lines)
