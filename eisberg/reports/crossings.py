"""The corner crossings: their corners for make, and doc/crossings.rst from their runs."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

from eisberg.benches import dac_linearity
from eisberg.reports import runs
from eisberg.spice.readers import MeasureError, printed_figures
from eisberg.spice.rst import simple_table
from eisberg.spice.values import read_values

LOCKED = "signoff/sram.limits.toml"
GROUPS = ("all", "hot", "passive")

# The run folder under build/crossings that holds each bench, and the crossings that make crossings-runs gives it
BENCHES = {"hold": ("blocks", "all"), "read": ("blocks", "all"), "write": ("blocks", "all"), "dac": ("blocks", "all"),
           "leakage": ("leakage", "hot"), "string": ("tiles", "passive"), "mirror": ("tiles", "passive"),
           "mirror_p": ("tiles", "passive")}
NOT_RUN = {"pattern": "sram_16x16's shortest bench is the leakage deck, so the pattern bench runs only at the "
                      "specification's corners"}

# The sign-off run that holds each bench's figures at the locked corners
SIGNOFF_RUN = {"string": "tiles", "mirror": "tiles", "mirror_p": "tiles"}
LEAKAGE_FIGURES = ["ratio", "best_code", "i0_na", "best_na", "per_bit_pa", "array_ratio"]
PWELL_BIASES = (0.0, -0.6, -1.2)
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def crossings(config, locked=LOCKED):
    """The corners of config that the locked list leaves out, in the file's order."""
    names = {corner["name"] for corner in _load(locked).get("corner", [])}
    found = [corner for corner in _load(config).get("corner", []) if corner["name"] not in names]
    if not found:
        raise MeasureError(f"{config}: no corner outside {locked}")
    return found


def group(corners, name):
    """Every crossing, the hot ones (the highest temperature) or the passive ones (resistors and capacitors set)."""
    if name == "all":
        return corners
    if name == "hot":
        hottest = max(corner["temp"] for corner in corners)
        return [corner for corner in corners if corner["temp"] == hottest]
    if name == "passive":
        return [corner for corner in corners if "res" in corner or "cap" in corner]
    raise MeasureError(f"no group of corners '{name}': choose from {', '.join(GROUPS)}")


def restated_problems(config, sources):
    """Every way in which config's rows and limits differ from the rows of the sources that it restates.

    Each binding row of a source must be restated with the same limits, and each restated row must
    exist in a source with the same limits.
    """
    stated = {}
    for source in sources:
        for spec in _load(source).get("spec", []):
            stated.setdefault(spec["name"], (source, spec))
    problems = []
    restated = {spec["name"]: spec for spec in _load(config).get("spec", [])}
    for name, spec in restated.items():
        if name not in stated:
            problems.append(f"{config}: row {name} restates no row")
            continue
        source, original = stated[name]
        for key in ("min", "max", "figure", "samples", "statistic"):
            if spec.get(key) != original.get(key):
                problems.append(f"{config}: row {name} has {key} {spec.get(key)}, {source} has {original.get(key)}")
        if spec.get("stretch", False) != original.get("stretch", False):
            problems.append(f"{config}: row {name} is stretch {spec.get('stretch', False)} where {source} says "
                            f"{original.get('stretch', False)}")
    first = Path(sources[0])
    for spec in _load(first).get("spec", []):
        if not spec.get("stretch") and spec["name"] not in restated:
            problems.append(f"{config}: binding row {spec['name']} of {first} is not restated")
    return problems


def rows_of(config):
    """The restated rows of config, each with its bench."""
    found = []
    for spec in _load(config).get("spec", []):
        bench = spec["figure"].split(".", 1)[0]
        if bench not in BENCHES and bench not in NOT_RUN:
            raise MeasureError(f"{config}: row {spec['name']} reads bench {bench}, which the study does not know")
        found.append({**spec, "bench": bench})
    if not found:
        raise MeasureError(f"{config}: no [[spec]] row")
    return found


def margin(spec, value):
    """How far value lies inside the row's limits, in the row's unit; negative where it misses."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise MeasureError(f"row {spec['name']} has no limit")
    return min(sides)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def worst(spec, values):
    """The value of least margin among values, or None where there is none."""
    return min(values, key=lambda value: margin(spec, value["value"]), default=None)


def read_commit(path):
    """The commit that a run's commit file names, refusing local changes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; make crossings-runs and make signoff write it")
    text = path.read_text().strip()
    if text.endswith(runs.LOCAL):
        raise MeasureError(f"{path}: the run is on commit {text}, not a run of a commit")
    if not COMMIT.match(text):
        raise MeasureError(f"{path}: cannot read a commit in '{text}'")
    return text


def check_commits(commits, same_design):
    """Refuse runs whose commits hold different designs; commits is {run: commit}, the crossings first."""
    (first, commit), *others = commits.items()
    for name, other in others:
        if other != commit and not same_design(commit, other):
            raise MeasureError(f"{name} is a run of commit {other}, another design than {first} on commit {commit}")


def crossing_values(spec, folder, corners):
    """{corner: values of the row} at every crossing of its bench, each required."""
    run, _ = BENCHES[spec["bench"]]
    values = read_values(Path(folder) / run / "spec" / "values.csv", {spec["name"]})
    found = {}
    for corner in corners:
        at = [value for value in values if value["row"] == spec["name"] and value["corner"] == corner["name"]]
        if not at:
            log = Path(folder) / run / "spec" / spec["bench"] / corner["name"]
            raise MeasureError(f"row {spec['name']} has no figure at {corner['name']}; see the run in {log}")
        found[corner["name"]] = at
    return found


def locked_values(spec, signoff):
    run = SIGNOFF_RUN.get(spec["bench"], "sram")
    return read_values(Path(signoff) / run / "spec" / "values.csv", {spec["name"]})


def binds(spec, corner):
    """True where the row holds at the crossing: its own corners, or every corner where it names none."""
    return "corners" not in spec or corner in spec["corners"]


def collect(config, folder, signoff, same_design=runs.same_design, locked=LOCKED):
    """Every figure of the study and of the sign-off runs that the document needs."""
    folder, signoff = Path(folder), Path(signoff)
    commits = {"make crossings-runs": read_commit(folder / "commit"),
               "signoff run signoff/sram.toml": read_commit(signoff / "sram.commit"),
               "signoff run signoff/tiles.toml": read_commit(signoff / "tiles.commit")}
    check_commits(commits, same_design)
    every = crossings(config, locked)
    rows = []
    for spec in rows_of(config):
        entry = {"spec": spec, "locked": worst(spec, locked_values(spec, signoff)), "crossings": {}}
        if spec["bench"] in BENCHES:
            entry["crossings"] = crossing_values(spec, folder, group(every, BENCHES[spec["bench"]][1]))
        rows.append(entry)
    leakage = {}
    for corner in group(every, BENCHES["leakage"][1]):
        post = folder / BENCHES["leakage"][0] / "spec" / "leakage" / corner["name"] / "post.log"
        figures = printed_figures(post)
        missing = [name for name in LEAKAGE_FIGURES if name not in figures]
        if missing:
            raise MeasureError(f"{post}: no {', '.join(missing)}")
        leakage[corner["name"]] = figures
    pwell = {corner["name"]: dict(zip(*dac_linearity.read_load(folder / "pwell-load.csv", corner["name"])))
             for corner in every}
    return {"commits": commits, "corners": every, "rows": rows, "leakage": leakage, "pwell": pwell}


def _figure(value):
    return f"{value:.4g}"


def _place(value):
    return " ".join(part for part in (value["corner"], value["at"],
                                      "" if value["sample"] is None else f"sample {value['sample']}") if part)


def summary(rows):
    """The table of each row's least margin at the crossings beside the locked corners'."""
    lines, misses = [], []
    for entry in rows:
        spec = entry["spec"]
        held = [value for corner, values in entry["crossings"].items() if binds(spec, corner) for value in values]
        least = worst(spec, held)
        locked = entry["locked"]
        if not entry["crossings"]:
            status = "not run"
        elif least is None:
            status = "no crossing binds"
        elif margin(spec, least["value"]) < 0:
            status = "missed (stretch)" if spec.get("stretch") else "missed"
            if not spec.get("stretch"):
                misses.append((spec, least))
        else:
            status = "met (stretch)" if spec.get("stretch") else "met"
        lines.append([spec["name"], limit_text(spec),
                      "" if least is None else _figure(least["value"]),
                      "" if least is None else _figure(margin(spec, least["value"])),
                      "" if least is None else _place(least),
                      _figure(locked["value"]), _figure(margin(spec, locked["value"])), _place(locked), status])
    headers = ["Row", "Limit", "Crossings, worst", "Margin", "At", "Locked, worst", "Margin", "At", "Status"]
    return simple_table(headers, lines), misses


def grid(rows, names, corners, note=None):
    """The worst figure of each named row at each crossing, a column a row."""
    entries = [entry for entry in rows if entry["spec"]["name"] in names]
    headers = ["Corner"] + [f"{entry['spec']['name']} ({entry['spec'].get('unit', '')})" for entry in entries]
    lines = []
    for corner in corners:
        line = [corner["name"]]
        for entry in entries:
            value = worst(entry["spec"], entry["crossings"][corner["name"]])
            mark = "" if binds(entry["spec"], corner["name"]) or note is None else note
            line.append(_figure(value["value"]) + mark)
        lines.append(line)
    return simple_table(headers, lines)


def corner_table(corners):
    lines = [[corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}",
              corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    return simple_table(["Corner", "Process", "Temperature (C)", "VDD (V)", "Resistors", "Capacitors"], lines)


def document(figures):
    """The generated RST text."""
    commits = figures["commits"]
    corners = figures["corners"]
    rows = figures["rows"]
    hot = group(corners, BENCHES["leakage"][1])
    passive = group(corners, "passive")
    table, misses = summary(rows)
    names = lambda benches: [entry["spec"]["name"] for entry in rows if entry["spec"]["bench"] in benches]
    run = f"make crossings-runs on commit {commits['make crossings-runs']}"
    verdict = ("Every binding row holds at every crossing where it was run." if not misses else
               "These binding rows miss at a crossing: " +
               ", ".join(f"{spec['name']} at {_place(value)} ({_figure(value['value'])} {spec.get('unit', '')})"
                         for spec, value in misses) + ".")
    leakage_lines = [[name, *(_figure(figures["leakage"][name][figure]) for figure in LEAKAGE_FIGURES)]
                     for name in (corner["name"] for corner in hot)]
    pwell_lines = []
    for corner in corners:
        points = figures["pwell"][corner["name"]]
        pwell_lines.append([corner["name"], *(_figure(points[bias] * 1e9) if bias in points else "" for bias in PWELL_BIASES)])
    not_run = [f"* {entry['spec']['name']}: {NOT_RUN[entry['spec']['bench']]}." for entry in rows
               if entry["spec"]["bench"] in NOT_RUN]
    title = "Corner crossings"
    return "\n".join([
        ".. Generated by python3 -m eisberg.reports.crossings from the runs named below. Do not edit by hand.", "",
        title, "=" * len(title), "",
        "The specification's ranges allow corners that its 19 locked corners leave out. signoff/crossings.toml "
        "restates the binding rows, with the same limits, at the crossings below, and each block's shortest bench "
        "runs there once, outside CI. Each figure stands beside the worst figure of the locked corners.", "",
        "The runs are these.", "",
        f"* ``{run}``, every figure at the crossings.",
        f"* ``signoff run signoff/sram.toml on commit {commits['signoff run signoff/sram.toml']}`` and "
        f"``signoff run signoff/tiles.toml on commit {commits['signoff run signoff/tiles.toml']}``, the locked corners.",
        "", verdict, "",
        "Corners", "-------", "", corner_table(corners), "",
        "Rows", "----", "",
        "Each row's worst figure at the crossings where it binds, and at the locked corners, with its margin to the "
        "limit in the row's unit. A negative margin misses.", "",
        table, "",
        "Rows that the study does not run:", "", *not_run, "",
        "Bitcell and DAC", "---------------", "",
        "The worst figure of each row at each crossing, over VPW 0 and -0.6 V for the margins and over 40 "
        "fixed-seed mismatch samples for the rows that end in mc.", "",
        grid(rows, names({"hold", "read", "write", "dac"}), corners), "",
        "Standby leakage at the hot crossings", "-------------------------------------", "",
        "The leakage deck on sram_16x16 driven by dac_5b. The specification's leakage_ratio binds at ff and 125 C "
        "only, so at the other hot crossings the ratio is printed and judges nothing. Currents are in nA.", "",
        simple_table(["Corner", "Ratio", "Best code", "At code 0 (nA)", "At best (nA)", "Per bit (pA)",
                      "Array alone ratio"], leakage_lines), "",
        "Tiles at the passive crossings", "------------------------------", "",
        grid(rows, names({"string", "mirror", "mirror_p"}), passive), "",
        "P-well load", "-----------", "",
        "The current out of sram_16x16's VPW pin from the p-well sweep, which loads the DAC bench at each crossing, "
        "in nA.", "",
        simple_table(["Corner", *(f"At {bias:g} V (nA)" for bias in PWELL_BIASES)], pwell_lines)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.crossings", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("corners", help="print a group of crossings with commas between them")
    listing.add_argument("config", help="signoff/crossings.toml")
    listing.add_argument("group", choices=GROUPS)
    listing.add_argument("--locked", default=LOCKED, help="the limits file of the locked corners")
    writing = commands.add_parser("document", help="write doc/crossings.rst")
    writing.add_argument("config", help="signoff/crossings.toml")
    writing.add_argument("--runs", required=True, help="the folder of make crossings-runs")
    writing.add_argument("--signoff", required=True, help="the folder of make signoff's runs and their commit files")
    writing.add_argument("--out", required=True, help="the RST document to write")
    writing.add_argument("--locked", default=LOCKED, help="the limits file of the locked corners")
    args = parser.parse_args(argv)
    try:
        if args.command == "corners":
            print(",".join(corner["name"] for corner in group(crossings(args.config, args.locked), args.group)))
        else:
            text = document(collect(args.config, args.runs, args.signoff, locked=args.locked))
            Path(args.out).write_text(text + "\n")
            print(f"crossings: wrote {args.out}")
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
