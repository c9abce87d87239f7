"""LEF abstracts and behavioural models: hand-made cells, iverilog runs of every model, yosys reads."""
import re
import shutil
import subprocess

import pytest

from eisberg.compile.array import compile_array
from eisberg.compile.dac import dac
from eisberg.model import Cell
from eisberg.views import lef, model_check, verilog

ROOT_VIEWS = "views"
ARRAYS = ("sram_2x2", "sram_8x8", "sram_16x16", "sram_32x8")
BENCH = "tests/verilog/array_bench.v"


def _um(text):
    return round(float(text) * 1000)


def _pin_rects(written, port):
    """{layer: [(x0, y0, x1, y1) in nm]} of one PIN of a LEF text."""
    lines = written.splitlines()
    start = lines.index(f"  PIN {port}")
    rects, layer = {}, None
    for line in lines[start + 1:lines.index(f"  END {port}")]:
        words = line.split()
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rects.setdefault(layer, []).append(tuple(_um(word) for word in words[1:5]))
    return rects


def _obstruction_rects(written):
    lines = written.splitlines()
    rects, layer = {}, None
    for line in lines[lines.index("  OBS") + 1:]:
        words = line.split()
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rects.setdefault(layer, []).append(tuple(_um(word) for word in words[1:5]))
        elif words[0] == "END":
            break
    return rects


def _bridged_cell():
    """Two met1 pads of port D1 joined on met2 through vias, a met1 pad of no port, a li pad of port G1.
    The cell borrows the pair's name, whose ports have known directions."""
    cell = Cell("pair_nfet", 4000, 2000, ports=["D1", "G1"])
    cell.box("met1", 0, 0, 500, 500)
    cell.box("met1", 3000, 0, 3500, 500)
    cell.box("met2", 0, 0, 3500, 500)
    cell.box("via", 175, 175, 325, 325)
    cell.box("via", 3175, 175, 3325, 325)
    cell.box("met1", 1500, 1000, 2000, 1500)
    cell.box("li", 0, 1500, 400, 1900)
    cell.label("met1", "D1", 250, 250, pin=True)
    cell.label("li", "G1", 200, 1700, pin=True)
    return cell


def test_pin_holds_every_shape_of_its_net_on_its_layer():
    print("writing the abstract of a cell whose port D1 has two met1 pads joined on met2")
    written = lef.text(_bridged_cell())
    assert _pin_rects(written, "D1") == {"met1": [(0, 0, 500, 500), (3000, 0, 3500, 500)]}
    assert _pin_rects(written, "G1") == {"li1": [(0, 1500, 400, 1900)]}
    obstructions = _obstruction_rects(written)
    assert obstructions["met1"] == [(1500, 1000, 2000, 1500)]
    assert obstructions["met2"] == [(0, 0, 3500, 500)]
    assert "li1" not in obstructions


def test_resistor_body_joins_no_nets():
    print("writing the abstract of a poly resistor whose ends are ports VLO and VHI")
    cell = Cell("res_string_5b", 6000, 1000, ports=["VLO", "VHI"])
    cell.box("poly", 0, 0, 6000, 500)
    cell.box("polyres", 1000, 0, 5000, 500)
    for x, port in ((250, "VLO"), (5750, "VHI")):
        cell.box("licon", x - 85, 165, x + 85, 335)
        cell.box("li", x - 250, 0, x + 250, 500)
        cell.label("li", port, x, 250, pin=True)
    written = lef.text(cell)
    assert _pin_rects(written, "VLO") == {"li1": [(0, 0, 500, 500)]}
    assert _pin_rects(written, "VHI") == {"li1": [(5500, 0, 6000, 500)]}


def test_port_without_pin_label_fails():
    cell = _bridged_cell()
    cell.labels = [label for label in cell.labels if label.text != "G1"]
    with pytest.raises(lef.AbstractError, match="port G1 has no pin label"):
        lef.text(cell)


def test_label_off_every_shape_fails():
    cell = _bridged_cell()
    cell.label("met1", "D1", 3800, 1800, pin=True)
    with pytest.raises(lef.AbstractError, match="lies on no shape"):
        lef.text(cell)


def test_port_of_unknown_role_fails():
    with pytest.raises(lef.AbstractError, match="no direction is known for port Q"):
        lef.role("sram_2x2", "Q")
    assert lef.role("sram_2x2", "WL3") == ("INPUT", "SIGNAL")
    assert lef.role("dac_5b", "VNEG") == ("INOUT", "GROUND")


def test_size_limit_just_past_and_at(monkeypatch):
    cell = _bridged_cell()
    size = len(lef.text(cell, closing=0).encode())
    print(f"the hand-made abstract has {size} bytes")
    monkeypatch.setattr(lef, "MAX_BYTES", size)
    monkeypatch.setattr(lef, "CLOSINGS", (0,))
    assert lef.text(cell)
    monkeypatch.setattr(lef, "MAX_BYTES", size - 1)
    with pytest.raises(lef.AbstractError, match="passes"):
        lef.text(cell)


def test_closing_fills_gaps_but_keeps_off_pins():
    print("closing a 1 um gap between two obstructions beside a pin")
    cell = Cell("pair_nfet", 6000, 3000, ports=["D1"])
    cell.box("met1", 0, 0, 1000, 1000)
    cell.box("met1", 2000, 0, 3000, 1000)
    cell.box("met1", 0, 2000, 3000, 2500)
    cell.label("met1", "D1", 100, 2200, pin=True)
    obstructions = _obstruction_rects(lef.text(cell, closing=500))
    assert obstructions["met1"] == [(0, 0, 3000, 1000)]
    obstructions = _obstruction_rects(lef.text(cell, closing=1000))
    assert max(rect[3] for rect in obstructions["met1"]) <= 2000 - lef.SPACING["met1"] // 2


@pytest.mark.parametrize("shape", ["2x2", "8x8", "16x16", "32x8"])
def test_array_model_ports_follow_the_subcircuit(root, shape):
    rows, columns = (int(part) for part in shape.split("x"))
    print(f"comparing the model's ports of sram_{shape} with the placement model's")
    module, ports = model_check.ports(root / ROOT_VIEWS / "verilog" / f"sram_{shape}.v")
    assert module == f"sram_{shape}"
    assert ports == compile_array(rows, columns, min(16, rows)).ports


def test_dac_model_ports_follow_the_subcircuit(root):
    module, ports = model_check.ports(root / ROOT_VIEWS / "verilog" / "dac_5b.v")
    assert (module, ports) == ("dac_5b", dac(5).ports)


def test_model_of_a_cell_without_one_fails():
    with pytest.raises(verilog.ModelError, match="no behavioural model"):
        verilog.text(_bridged_cell())


def _run_array(root, tmp_path, shape, test):
    rows, columns = shape.split("x")
    source = root / ROOT_VIEWS / "verilog" / f"sram_{shape}.v"
    module, ports = model_check.ports(source)
    (tmp_path / "instance.vh").write_text(model_check.array_instance(module, ports))
    print(f"running iverilog: {module}, +{test}")
    return model_check.simulate([source, root / BENCH], "array_bench", tmp_path,
                                defines=[f"ROWS={rows}", f"COLUMNS={columns}"], plusargs=[test], includes=[tmp_path])


@pytest.mark.parametrize("bias", ["0", "-0.6"])
def test_pattern_reads_match_the_transistor_bench(root, tmp_path, bias):
    bench = model_check.bench_reads(root / "tests/cases/pattern" / f"reads_tt_27_1v80_vpw_{bias}.txt")
    model = model_check.model_reads(_run_array(root, tmp_path, "16x16", "pattern"))
    print(f"{len(model)} model reads against {len(bench)} transistor-level reads")
    assert len(bench) == 512
    assert model_check.compare_reads(model, bench) == []


def test_pattern_compare_finds_one_flipped_read(root, tmp_path):
    bench = model_check.bench_reads(root / "tests/cases/pattern/reads_tt_27_1v80_vpw_0.txt")
    model = model_check.model_reads(_run_array(root, tmp_path, "16x16", "pattern"))
    model[("first", 3, 5)] = "1" if model[("first", 3, 5)] == "0" else "0"
    del model[("retained", 15, 15)]
    problems = model_check.compare_reads(model, bench)
    assert len(problems) == 2
    assert "the model printed none" in problems[1] and "the model read" in problems[0]


@pytest.mark.parametrize("shape", ["2x2", "8x8", "16x16", "32x8"])
def test_random_words_read_back(root, tmp_path, shape):
    lines = _run_array(root, tmp_path, shape, "random")
    written = {int(line.split()[1]): line.split()[2] for line in lines if line.startswith("wrote ")}
    reads = model_check.model_reads(lines)
    rows, columns = (int(part) for part in shape.split("x"))
    assert len(written) == rows and len(reads) == rows * columns
    for (name, row, column), value in reads.items():
        assert value == written[row][columns - 1 - column], (row, column)


@pytest.mark.parametrize("shape", ["2x2", "32x8"])
def test_two_word_lines_read_x_and_keep_both_rows(root, tmp_path, shape):
    reads = model_check.model_reads(_run_array(root, tmp_path, shape, "two"))
    columns = int(shape.split("x")[1])
    assert all(reads[("two", 0, column)] == "x" for column in range(columns))
    assert all(reads[("after", 0, column)] == "0" for column in range(columns))
    assert all(reads[("after", 1, column)] == "1" for column in range(columns))


@pytest.mark.parametrize("shape", ["2x2", "16x16"])
def test_low_supply_loses_every_bit(root, tmp_path, shape):
    reads = model_check.model_reads(_run_array(root, tmp_path, shape, "supply"))
    rows, columns = (int(part) for part in shape.split("x"))
    assert len(reads) == rows * columns and set(reads.values()) == {"x"}


@pytest.mark.parametrize("shape", ["2x2", "8x8"])
def test_floating_bit_lines_leave_the_bit(root, tmp_path, shape):
    reads = model_check.model_reads(_run_array(root, tmp_path, shape, "float"))
    columns = int(shape.split("x")[1])
    assert [reads[("float", 0, column)] for column in range(columns)] == [str(column % 2) for column in range(columns)]


def _run_dac(root, tmp_path, vneg):
    print(f"running iverilog: dac_5b with VNEG_VOLTS {vneg}")
    return model_check.simulate([root / ROOT_VIEWS / "verilog/dac_5b.v", root / "tests/verilog/dac_bench.v"],
                                "dac_bench", tmp_path, defines=[f"VNEG={vneg}"])


def test_dac_model_meets_the_dac_table(root, tmp_path):
    lines = _run_dac(root, tmp_path, "-0.6")
    outputs = model_check.dac_outputs(lines)
    errors = model_check.dac_errors(root / "doc/dac-table.rst")
    print(f"{len(outputs)} codes against {len(errors)} corners of the DAC table")
    assert len(outputs) == 32 and len(errors) == 19
    assert outputs[31] == pytest.approx(-0.6, abs=1e-9) and outputs[0] == 0
    assert model_check.compare_dac(outputs, errors, -0.6, 5) == []
    assert "unknown bit 0" in lines and "supply low 0" in lines
    assert any(line.startswith("dac 7 1 ") and line.endswith(" z") for line in lines)


def test_dac_model_twice_the_magnitude_fails(root, tmp_path):
    outputs = model_check.dac_outputs(_run_dac(root, tmp_path, "-1.2"))
    errors = model_check.dac_errors(root / "doc/dac-table.rst")
    problems = model_check.compare_dac(outputs, errors, -0.6, 5)
    print(f"{len(problems)} problems, the first: {problems[0]}")
    assert problems and "code 1 at" in problems[0]


@pytest.mark.parametrize("error_mv, passes", [(9.677, True), (9.678, False)])
def test_dac_compare_just_inside_and_past_half_an_lsb(error_mv, passes):
    outputs = {code: -code * 0.6 / 31 for code in range(32)}
    problems = model_check.compare_dac(outputs, {"tt_27_1v80": 1.0, "ss_125_1v62": error_mv}, -0.6, 5)
    assert (problems == []) == passes
    problems = model_check.compare_dac(outputs, {"ss_125_1v62": error_mv, "tt_27_1v80": 1.0}, -0.6, 5)
    assert (problems == []) == passes


def test_dac_compare_needs_every_code():
    outputs = {code: -code * 0.6 / 31 for code in range(31)}
    assert model_check.compare_dac(outputs, {"tt_27_1v80": 1.0}, -0.6, 5) == ["code 31: the model gave no output"]


@pytest.mark.parametrize("text, says", [
    ("", "no table of six columns"),
    ("==  ==  ==  ==  ==  ==\nCorner\n==  ==  ==  ==  ==  ==\ntt_27_1v80 1.17 0.06 0.06 0.97\n==  ==  ==  ==  ==  ==\n",
     "unreadable row"),
    ("==  ==  ==  ==  ==  ==\nCorner\n==  ==  ==  ==  ==  ==\ntt_27_1v80 abc 0.06 0.06 0.97 0.0\n==  ==  ==  ==  ==  ==\n",
     "not a number"),
    ("==  ==  ==  ==  ==  ==\nCorner\n==  ==  ==  ==  ==  ==\n==  ==  ==  ==  ==  ==\n", "no rows"),
])
def test_garbled_dac_table_fails(tmp_path, text, says):
    path = tmp_path / "table.rst"
    path.write_text(text)
    with pytest.raises(model_check.ModelCheckError, match=says):
        model_check.dac_errors(path)


def test_missing_dac_table_fails(tmp_path):
    with pytest.raises(model_check.ModelCheckError, match="no such file"):
        model_check.dac_errors(tmp_path / "none.rst")


@pytest.mark.parametrize("line, says", [
    ("pattern sense first 0 0 -0.09", "decides nothing"),
    ("pattern sense first 0 0 abc", "not a number"),
    ("pattern sense middle 0 0 1.3", "unreadable line"),
])
def test_garbled_bench_reads_fail(tmp_path, line, says):
    path = tmp_path / "reads.txt"
    path.write_text(f"pattern sense first 1 1 1.3\n{line}\n")
    with pytest.raises(model_check.ModelCheckError, match=says):
        model_check.bench_reads(path)


@pytest.mark.parametrize("differential, decided", [(-0.1001, True), (-0.0999, False)])
def test_bench_read_just_inside_and_past_the_threshold(tmp_path, differential, decided):
    path = tmp_path / "reads.txt"
    path.write_text(f"pattern sense first 0 0 {differential}\n")
    if decided:
        assert model_check.bench_reads(path) == {("first", 0, 0): "0"}
    else:
        with pytest.raises(model_check.ModelCheckError, match="decides nothing"):
            model_check.bench_reads(path)


def test_unknown_dac_output_and_garbled_reads_fail():
    with pytest.raises(model_check.ModelCheckError, match="unknown"):
        model_check.dac_outputs(["dac 3 0 0 z"])
    with pytest.raises(model_check.ModelCheckError, match="unreadable"):
        model_check.model_reads(["read first 0 0 2"])
    with pytest.raises(model_check.ModelCheckError, match="printed twice"):
        model_check.model_reads(["read first 0 0 1", "read first 0 0 1"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(model_check.ModelCheckError, match="iverilog is not installed"):
        model_check.simulate([], "none", tmp_path)


def test_bench_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.v"
    source.write_text("module broken; initial begin $finish end\n")
    with pytest.raises(model_check.ModelCheckError, match="iverilog failed"):
        model_check.simulate([source], "broken", tmp_path)


@pytest.mark.parametrize("name", ARRAYS + ("dac_5b",))
def test_yosys_reads_each_model(root, name):
    path = root / ROOT_VIEWS / "verilog" / f"{name}.v"
    print(f"yosys read_verilog {path.name}")
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr


def test_every_view_names_its_generator(root):
    paths = sorted(path for path in (root / ROOT_VIEWS).rglob("*") if path.is_file())
    print(f"views: {len(paths)} committed files, each naming its generator on its first line")
    assert any(path.suffix == ".lib" for path in paths)
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert re.search(r"written by (python3 -m )?eisberg\.views\.", first), path


def test_views_of_an_unknown_cell_and_a_bad_record_fail(tmp_path, capsys):
    from eisberg.views import build
    assert build.main(["--out", str(tmp_path), "nokit_cell"]) == 2
    assert "nokit_cell: no such cell" in capsys.readouterr().err
    assert build.main(["--out", str(tmp_path), "sram_4x4"]) == 2
    assert "no record of the array" in capsys.readouterr().err
    (tmp_path / "records").mkdir()
    (tmp_path / "records" / "sram_4x4.toml").write_text('block = "sram_4x4"\nrows = 4\ncolumns = "four"\n')
    assert build.main(["--out", str(tmp_path), "sram_4x4"]) == 2
    assert "unreadable record" in capsys.readouterr().err


def test_views_of_an_array_from_its_record(tmp_path):
    from eisberg.compile.array import record
    from eisberg.primitives.bitcell import Sizes
    from eisberg.views import build
    (tmp_path / "records").mkdir()
    (tmp_path / "records" / "sram_4x2.toml").write_text(record(compile_array(4, 2, 4), 4, 2, 4, Sizes()))
    assert build.main(["--out", str(tmp_path), "sram_4x2"]) == 0
    assert (tmp_path / "lef" / "sram_4x2.lef").read_text().startswith("# sram_4x2, written by eisberg.views.lef")
    assert "module sram_4x2 (WL0, WL1, WL2, WL3, BL0, BL1, BLB0, BLB1, VDD, VSS, VPW, VNW);" in \
        (tmp_path / "verilog" / "sram_4x2.v").read_text()


def test_pin_table_groups_numbered_pins(root):
    from eisberg.views import pins
    macro, found = pins.read_pins(root / ROOT_VIEWS / "lef" / "sram_32x8.lef")
    assert macro == "sram_32x8" and len(found) == 52
    rows = pins.grouped(found)
    assert rows[0] == ("WL0 to WL31", "INPUT", "met1", "SIGNAL")
    assert ("VPW", "INOUT", "met2", "GROUND") in rows
    assert pins.grouped([("T1", "OUTPUT", "met3", "SIGNAL"), ("T3", "OUTPUT", "met3", "SIGNAL"),
                         ("T4", "INPUT", "met3", "SIGNAL")]) == [
        ("T1", "OUTPUT", "met3", "SIGNAL"), ("T3", "OUTPUT", "met3", "SIGNAL"), ("T4", "INPUT", "met3", "SIGNAL")]


@pytest.mark.parametrize("text, says", [
    ("MACRO m\n  PIN A\n    DIRECTION INPUT ;\n    PORT\n      LAYER met1 ;\n    END\n  END A\n", "has no use"),
    ("MACRO m\n  PIN A\n    DIRECTION INPUT ;\n", "no macro with complete pins"),
    ("", "no macro with complete pins"),
])
def test_garbled_lef_fails_the_pin_table(tmp_path, text, says):
    from eisberg.views import pins
    path = tmp_path / "m.lef"
    path.write_text(text)
    with pytest.raises(pins.PinError, match=says):
        pins.read_pins(path)
    with pytest.raises(pins.PinError, match="no such file"):
        pins.read_pins(tmp_path / "none.lef")
