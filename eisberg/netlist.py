"""SPICE netlister: one subcircuit a file."""
from pathlib import Path


def _um(nm):
    return f"{nm / 1000:.4g}"


def _um2(nm2):
    return f"{nm2 / 1e6:.6g}"


def subcircuit(cell):
    """The text of cell's file: its children's files included, then its subcircuit, devices first."""
    lines = [f"* {cell.name}, written by eisberg.netlist from the placement model"]

    # Include each child's file, found beside this one
    lines += [f".include {child.name}.spice" for child in cell.placed_cells()]
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")

    # Write kit devices with their drawn junctions
    for device in cell.devices:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model}"
            f" w={_um(device.width)} l={_um(device.length)}"
            f" ad={_um2(device.drain_area)} as={_um2(device.source_area)}"
            f" pd={_um(device.drain_perimeter)} ps={_um(device.source_perimeter)}")

    # Write kit resistors by their body length
    for resistor in cell.resistors:
        lines.append(f"X{resistor.name} {resistor.plus} {resistor.minus} {resistor.substrate} {resistor.model}"
                     f" l={_um(resistor.length)}")

    # Write kit capacitors by their drawn plate, top plate first
    for capacitor in cell.capacitors:
        lines.append(f"X{capacitor.name} {capacitor.top} {capacitor.bottom} {capacitor.model}"
                     f" w={_um(capacitor.width)} l={_um(capacitor.length)}")

    # Write kit bipolars, collector, base and emitter
    for bipolar in cell.bipolars:
        lines.append(f"X{bipolar.name} {bipolar.collector} {bipolar.base} {bipolar.emitter} {bipolar.model}")

    # Write children, one instance each and no m=
    for instance in cell.instances:
        nets = " ".join(instance.nets[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cell, folder):
    """Write cell and every cell below it, each to folder/NAME.spice. Returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for one in cell.children() + [cell]:
        path = folder / f"{one.name}.spice"
        path.write_text(subcircuit(one))
        paths.append(path)
    return paths
