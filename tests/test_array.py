"""Array compiler: storage labels of sram_2x2 and the rows it stacks."""
import klayout.db as db

from eisberg import gds
import pytest

from eisberg.compile.array import compile_array, farthest, library, max_pitch, tap_distances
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


def test_tap_distance_matches_a_hand_calculation():
    """By hand, for 16 rows at pitch 13: the first tap strip's contact spans 2.385 to 2.555 um
    (dummy row 2.13 um, rail 0.34 um, contact 0.17 um), the next one sits 13 rows and a strip
    higher, 31.225 to 31.395 um. Midway, 16.890 um, lies in the n-diffusion of row 6, 14.335 um
    from both. At pitch 14 the next contact starts at 33.355 um and midway is 15.400 um away.
    """
    frame = library().frame
    for pitch, expected in ((13, 14335), (14, 15400)):
        worst_n, worst_p = tap_distances(frame, 16, pitch)
        print(f"pitch {pitch}: n-diffusion {worst_n} nm, p-diffusion {worst_p} nm from a tap contact")
        assert worst_n == pytest.approx(expected, abs=1)
    assert max_pitch(frame, 16) == 13
    assert max_pitch(frame, 2) == 2


def test_farthest_point_in_both_orders():
    taps = [(0, 10), (100, 110), (300, 310)]
    pieces = [(20, 30), (150, 250)]
    print("pieces in both orders, taps in both orders")
    assert farthest(pieces, taps) == 95
    assert farthest(pieces[::-1], taps[::-1]) == 95
    assert farthest([(20, 30)], taps) == 20
    assert farthest([(120, 130), (140, 205)], taps) == 95


def test_farthest_without_taps_fails():
    with pytest.raises(ValueError):
        farthest([(0, 10)], [])
    with pytest.raises(ValueError):
        farthest([], [(0, 10)])
