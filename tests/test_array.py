"""Array compiler: storage labels of sram_2x2 and the rows it stacks."""
import klayout.db as db

from eisberg import gds
from eisberg.compile.array import compile_array
from eisberg.tech import LABELS


def test_sram_2x2_labels_every_storage_node(tmp_path):
    top = compile_array(2, 2, 2, storage_labels=True)
    path = next(path for path in gds.write(top, tmp_path) if path.stem == top.name)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top.name)
    texts = {shape.text.string for shape in cell.shapes(layout.layer(*LABELS["li"])).each() if shape.is_text()}
    expected = {f"Xrow{r}_Xbit{c}_{node}" for r in range(2) for c in range(2) for node in ("Q", "QB")}
    print(f"li labels in {top.name}: {sorted(texts)}")
    assert texts == expected


def test_tap_strips_follow_the_pitch():
    for rows, pitch, strips in ((16, 8, 3), (16, 4, 5), (5, 2, 4), (1, 1, 2)):
        top = compile_array(rows, 2, pitch)
        names = [instance.name for instance in top.instances]
        found = sum(name.startswith("tap") for name in names)
        print(f"{rows} rows at pitch {pitch}: {found} tap strips, {names}")
        assert found == strips
        assert names[0] == "dummyB" and names[-1] == "dummyT"
