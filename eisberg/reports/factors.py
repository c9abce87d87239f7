"""Standby leakage against the width factor of the bitcell's NMOS devices."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from eisberg.benches import cell_leakage, leakage
from eisberg.checks.blocks import LayoutProblem, flat_layout
from eisberg.primitives.bitcell import Frame, Sizes
from eisberg.spice.readers import MeasureError
from eisberg.spice.rst import simple_table
from eisberg.tech import RULES

FACTORS = (1.0, 2.0, 2.5, 3.0)
STARTING = Sizes(pd_width=640, pd_length=150, ax_width=420, ax_length=150, pu_width=420, pu_length=350)
SUPPLIES = (1.62, 1.98)
TARGET = 2.1
ALLOWANCE_NA = 5.0
SHAPE = (16, 16)
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

CONFIG = """include = "signoff/sram.limits.toml"
[library]
cells = ["{cell}"]
layout = "{folder}/mag/{{cell}}.mag"
mag_path = ["{folder}/mag"]
schematic = "{folder}/spice/{{cell}}.spice"
"""


def sizes_for(factor, base=STARTING):
    """The sizes with the pull-down and access widths of base multiplied by factor, on the drawing grid."""
    grid = RULES["grid"]

    def scaled(width):
        return int(round(width * factor / grid)) * grid
    return replace(base, pd_width=scaled(base.pd_width), ax_width=scaled(base.ax_width))


def with_allowance(i0_na, ibias_na, allowance_na=ALLOWANCE_NA):
    """The ratio with the DAC's allowance added to the biased current."""
    return i0_na / (ibias_na + allowance_na)


def least_factor(ratios, target=TARGET):
    """The least factor whose ratios at every supply reach target, from {factor: [ratio, ...]}, or None."""
    reaching = [factor for factor, values in ratios.items() if values and min(values) >= target]
    return min(reaching) if reaching else None


def build(root, folder, sizes):
    """sram_16x16 of these sizes under folder, extracted by signoff. Returns (cell name, extracted netlist)."""
    rows, columns = SHAPE
    name = f"sram_{rows}x{columns}{sizes.tag()}"
    arguments = [f"--{device}={width / 1000:g}/{length / 1000:g}" for device, (width, length) in
                 (("pd", (sizes.pd_width, sizes.pd_length)), ("ax", (sizes.ax_width, sizes.ax_length)),
                  ("pu", (sizes.pu_width, sizes.pu_length)))]
    print(f"factors: building {name} in {folder}", flush=True)
    subprocess.run([sys.executable, "-m", "eisberg.cli", "--out", str(folder), "--pitch", str(rows), "--mag", "--labels",
                    *arguments, f"{rows}x{columns}"], cwd=root, check=True, stdin=subprocess.DEVNULL)
    config = folder / "extract.toml"
    config.write_text(CONFIG.format(cell=name, folder=folder.relative_to(root)))
    subprocess.run(["signoff", "extract", str(config.relative_to(root)), name], cwd=root, check=True,
                   stdin=subprocess.DEVNULL)
    return name, root / "build" / "extracted" / f"{name}.spice"


def footprint(folder, name):
    """The block's footprint in um2, from the bounding box of its flattened GDS."""
    try:
        layout = flat_layout(folder / "gds", name)
    except LayoutProblem as error:
        raise MeasureError(str(error)) from None
    box = layout.cell(name).bbox()
    return box.width() * box.height() * layout.dbu * layout.dbu


def measure(root, folder, factor, jobs):
    """Every figure of one factor: cell deck ratios, and the array's bench at both supplies."""
    sizes = sizes_for(factor)
    folder.mkdir(parents=True, exist_ok=True)
    name, extracted = build(root, folder, sizes)
    header = folder / "header.spice"
    header.write_text(f".lib {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / MODELS} ff\n.temp 125\n")

    # Run the cell deck on the shared-edge bitcell, one supply and bias after another
    cell_name = f"sram_bitcell{sizes.tag()}"
    cells = cell_leakage.measure([(cell_name, folder / "spice" / f"{cell_name}.spice", cell_name)],
                                 folder / "cell-runs", SUPPLIES)
    cell_ratios = {point["vdd"]: point["ratio"] for point in cells}

    # Run the array's bench at both supplies side by side, one folder each
    def array(vdd):
        print(f"factors: {name} at ff, 125 C, {vdd:g} V", flush=True)
        readings = leakage.measure(header, extracted, name, folder / "gds", vdd, folder / f"array-{vdd:g}",
                                   shape=SHAPE)
        return leakage.summary(readings, SHAPE[0] * SHAPE[1])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        arrays = dict(zip(SUPPLIES, pool.map(array, SUPPLIES)))
    frame = Frame(sizes)
    return {"factor": factor, "sizes": sizes, "cell_ratio": cell_ratios, "array": arrays,
            "cell_um2": frame.width * frame.height / 1e6, "array_um2": footprint(folder, name)}


def document(results, chosen, run):
    """The generated RST text."""
    cell_rows, array_rows = [], []
    for result in results:
        sizes = result["sizes"]
        label = f"{result['factor']:g}"
        cell_rows.append([label, f"{sizes.pd_width / 1000:g}/{sizes.pd_length / 1000:g}",
                          f"{sizes.ax_width / 1000:g}/{sizes.ax_length / 1000:g}", f"{result['cell_um2']:.4f}",
                          f"{result['array_um2']:.1f}", *(f"{result['cell_ratio'][vdd]:.2f}" for vdd in SUPPLIES)])
        for vdd in SUPPLIES:
            figures = result["array"][vdd]
            array_rows.append([label, f"{vdd:g}", f"{figures['i0_na']:.2f}", f"{figures['ibias_na']:.2f}",
                               f"{figures['best_vpw_v']:g}", f"{figures['wells_na']:.2f}", f"{figures['cells_na']:.2f}",
                               f"{figures['array_ratio']:.3f}",
                               f"{with_allowance(figures['i0_na'], figures['ibias_na']):.3f}"])
    verdict = (f"The least factor that reaches {TARGET:g} at both supplies with the allowance is {chosen:g}."
               if chosen is not None else f"No factor reaches {TARGET:g} at both supplies with the allowance.")
    title = "Standby leakage against the NMOS width factor"
    return "\n".join([
        ".. Generated by python3 -m eisberg.reports.factors from the runs of the command below.", "",
        title, "=" * len(title), "",
        f"Figures of ``{run}``, at ff and 125 C. Each factor multiplies the pull-down and access widths of the "
        "starting sizes and keeps the pull-up at 0.42/0.35. The cell ratio comes from benches/cell_leakage.sp on "
        "the bitcell that shares both edges. The array figures come from the leakage bench on the extracted "
        f"sram_16x16 with its well diodes. The last column adds {ALLOWANCE_NA:g} nA to the biased current as "
        "the DAC's allowance. The footprints are the bitcell's pitch and the array's bounding box.", "",
        simple_table(["Factor", "Pull-down", "Access", "Bitcell (um2)", "sram_16x16 (um2)", "Cell ratio 1.62 V",
                      "Cell ratio 1.98 V"], cell_rows), "",
        simple_table(["Factor", "Supply (V)", "At 0 V (nA)", "Least (nA)", "At VPW (V)", "Wells (nA)", "Cells (nA)",
                      "Ratio", "With allowance"], array_rows), "",
        verdict])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.factors", description=__doc__)
    parser.add_argument("--factors", nargs="+", type=float, default=list(FACTORS))
    parser.add_argument("--folder", default="build/factors", help="one folder a factor for builds and runs")
    parser.add_argument("--jobs", type=int, default=2, help="array runs at once")
    parser.add_argument("--run", required=True, help="the command and commit that made the figures")
    parser.add_argument("--out", required=True, help="the RST document to write")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        results = [measure(root, root / args.folder / f"{factor:g}", factor, args.jobs) for factor in args.factors]
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"factors: {error}", file=sys.stderr)
        return 1
    ratios = {result["factor"]: [with_allowance(result["array"][vdd]["i0_na"], result["array"][vdd]["ibias_na"])
                                 for vdd in SUPPLIES] for result in results}
    chosen = least_factor(ratios)
    Path(args.out).write_text(document(results, chosen, args.run) + "\n")
    print(f"factors: wrote {args.out}")
    print(f"factors: least factor reaching {TARGET:g} at both supplies: {'none' if chosen is None else f'{chosen:g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
