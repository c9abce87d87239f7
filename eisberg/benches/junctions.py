"""Junction area and edge per source or drain net, from the netlister's files and from Magic's.

Magic orients drain and source as it finds them, so the comparison sums each net's junctions
over every device terminal on it, split by model. Nets that carry a name in both netlists are
compared by name. Magic names the rest by place, so those are compared as sorted lists.
"""
import argparse
import math
import sys
from pathlib import Path

from eisberg.spice.readers import MeasureError

KIT_PREFIX = "sky130_fd_pr__"
FIELDS = ("ad", "as", "pd", "ps")


def _lines(path):
    """The lines of a SPICE file with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _device(fields, where):
    """Drain, source, model and the four junction figures of a kit device line."""
    model = next((field for field in fields[1:] if field.startswith(KIT_PREFIX)), None)
    if model is None or fields.index(model) != 5:
        raise MeasureError(f"{where}: not a four-terminal kit device: {' '.join(fields)}")
    values = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        values[key.lower()] = text
    figures = {}
    for key in FIELDS:
        try:
            figures[key] = float(values[key])
        except (KeyError, ValueError):
            raise MeasureError(f"{where}: device {fields[0]} has no readable {key}") from None
        if not math.isfinite(figures[key]) or figures[key] < 0:
            raise MeasureError(f"{where}: device {fields[0]} has {key}={values[key]}")
    return fields[1], fields[3], model, figures


def _add(totals, net, model, area, perimeter):
    area_sum, perimeter_sum = totals.get((net, model), (0.0, 0.0))
    totals[(net, model)] = (area_sum + area, perimeter_sum + perimeter)


def extracted_totals(path):
    """{(net, model): (area um2, perimeter um)} of a flat netlist that Magic extracted."""
    totals, devices = {}, 0
    for number, line in enumerate(_lines(path), 1):
        fields = line.split()
        if not fields or not fields[0][0].upper() == "X":
            continue
        drain, source, model, figures = _device(fields, f"{path}:{number}")
        _add(totals, drain.lower(), model, figures["ad"], figures["pd"])
        _add(totals, source.lower(), model, figures["as"], figures["ps"])
        devices += 1
    if not devices:
        raise MeasureError(f"{path}: no kit device")
    return totals


def _subcircuits(folder, name, found):
    """Read name's file and every file that it includes, into {subcircuit: (ports, lines)}."""
    if name in found:
        return
    path = Path(folder) / f"{name}.spice"
    ports, body = None, []
    for line in _lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".include":
            _subcircuits(folder, Path(fields[1]).stem, found)
        elif fields[0].lower() == ".subckt":
            ports = [port.lower() for port in fields[2:]]
        elif fields[0].lower() == ".ends":
            continue
        elif ports is not None:
            body.append(fields)
    if ports is None:
        raise MeasureError(f"{path}: no .subckt line")
    found[name] = (ports, body)


def netlister_totals(folder, top):
    """{(net, model): (area um2, perimeter um)} of the netlister's top cell, flattened.

    A net inside an instance takes the instance path joined by underscores, as signoff names
    the extracted nets (x1/n becomes x1_n).
    """
    cells = {}
    _subcircuits(folder, top, cells)
    totals = {}

    def visit(name, nets, prefix):
        ports, body = cells[name]
        where = f"{Path(folder) / name}.spice"
        for fields in body:
            if fields[0][0].upper() != "X":
                raise MeasureError(f"{where}: unexpected line: {' '.join(fields)}")
            local = [field for field in fields[1:] if "=" not in field]
            model = local[-1]
            if model.startswith(KIT_PREFIX):
                drain, source, model, figures = _device(fields, where)
                _add(totals, resolve(drain, nets, prefix), model, figures["ad"], figures["pd"])
                _add(totals, resolve(source, nets, prefix), model, figures["as"], figures["ps"])
                continue
            if model not in cells:
                raise MeasureError(f"{where}: instance {fields[0]} names an unknown cell {model}")
            child_ports = cells[model][0]
            if len(local) - 1 != len(child_ports):
                raise MeasureError(f"{where}: instance {fields[0]} has {len(local) - 1} nets for {len(child_ports)} ports")
            child_nets = {port: resolve(net, nets, prefix) for port, net in zip(child_ports, local[:-1])}
            visit(model, child_nets, f"{prefix}{fields[0].lower()}_")

    def resolve(net, nets, prefix):
        net = net.lower()
        return nets.get(net, f"{prefix}{net}")

    visit(top, {port: port for port in cells[top][0]}, "")
    return totals


def compare(schematic, layout, tolerance=0.01):
    """Pairs of totals that differ by more than tolerance, and the worst relative difference.

    Returns (misses, worst) where misses lists (what, schematic figures, layout figures).
    """
    misses, worst = [], 0.0
    pairs = []
    named = set(schematic) & set(layout)
    for key in sorted(named):
        pairs.append((f"{key[0]} {key[1]}", schematic[key], layout[key]))
    models = sorted({model for _net, model in list(schematic) + list(layout)})
    for model in models:
        left = sorted(value for key, value in schematic.items() if key[1] == model and key not in named)
        right = sorted(value for key, value in layout.items() if key[1] == model and key not in named)
        if len(left) != len(right):
            misses.append((f"unnamed {model} nets", f"{len(left)} nets", f"{len(right)} nets"))
            worst = math.inf
            continue
        pairs += [(f"unnamed {model} net {index}", a, b) for index, (a, b) in enumerate(zip(left, right))]
    for what, ours, theirs in pairs:
        for mine, other in zip(ours, theirs):
            scale = max(abs(mine), abs(other))
            difference = abs(mine - other) / scale if scale else 0.0
            worst = max(worst, difference)
            if difference > tolerance:
                misses.append((what, ours, theirs))
                break
    return misses, worst


def main(argv=None):
    top = argparse.ArgumentParser(description="Compare junctions per net: netlister against Magic.")
    top.add_argument("spice_folder", help="folder of the netlister's files")
    top.add_argument("cell")
    top.add_argument("extracted", help="Magic's flat netlist of the same cell")
    top.add_argument("--tolerance", type=float, default=0.01)
    args = top.parse_args(argv)
    try:
        ours = netlister_totals(args.spice_folder, args.cell)
        theirs = extracted_totals(args.extracted)
    except MeasureError as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    misses, worst = compare(ours, theirs, args.tolerance)
    print(f"{len(ours)} net and model pairs from the netlister, {len(theirs)} from Magic")
    for what, mine, other in misses:
        print(f"miss {what}: netlister {mine}, Magic {other}")
    print(f"worst relative difference {worst:.4%}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
