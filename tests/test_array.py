"""Array compiler: storage labels of sram_2x2 and the rows it stacks."""
import klayout.db as db

from eisberg import gds
import pytest

from eisberg.compile.array import (boundaries, boundary_mix, compile_array, farthest, library, max_pitch,
                                  stack_order, tap_distances)
from eisberg.primitives.bitcell import Boundary
from eisberg.tech import LABELS


def test_sram_2x2_labels_every_storage_node(tmp_path):
    top = compile_array(2, 2, 2, storage_labels=True)
    path = next(path for path in gds.write(top, tmp_path) if path.stem == top.name)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top.name)
    texts = {shape.text.string for shape in cell.shapes(layout.layer(*LABELS["li"])).each() if shape.is_text()}
    rows = ("Xrow0", "Xrow1", "XdummyB", "XdummyT")
    expected = {f"{row}_Xbit{c}_{node}" for row in rows for c in range(2) for node in ("Q", "QB")}
    expected |= {f"{row}_X{end}_{node}" for row in rows for end in ("endL", "endR") for node in ("DQ", "DQB")}
    print(f"li labels in {top.name}: {sorted(texts)}")
    assert texts == expected


def test_tap_strips_follow_the_pitch():
    for rows, pitch, strips in ((16, 8, 3), (16, 4, 5), (5, 2, 4), (1, 1, 2)):
        top = compile_array(rows, 2, pitch)
        names = [instance.name for instance in top.instances]
        found = sum(name.startswith("tap") for name in names)
        print(f"{rows} rows at pitch {pitch}: {found} tap strips, {names}")
        assert found == strips
        assert names[:2] == ["tapB", "dummyB"] and names[-2:] == ["dummyT", "tapT"]


def test_tap_distance_matches_a_hand_calculation():
    """By hand, for 32 rows at pitch 24: the bottom strip's p+ tap contact spans 0.535 to 0.705 um
    (contact centre 0.62 um up the strip). The next strip starts after the strip (1.58 um), the
    dummy row and 24 rows (25 x 1.12 um), at 29.58 um, so its contact spans 30.115 to 30.285 um.
    Midway, 15.410 um, lies in the n-diffusion, which runs on through every row boundary, 14.705 um
    from both. At pitch 25 the next contact starts at 31.235 um and midway is 15.265 um away.
    """
    frame = library().frame
    for pitch, expected in ((24, 14705), (25, 15265)):
        worst_n, worst_p = tap_distances(frame, 32, pitch)
        print(f"pitch {pitch}: n-diffusion {worst_n} nm, p-diffusion {worst_p} nm from a tap contact")
        assert worst_n == pytest.approx(expected, abs=1)
    assert max_pitch(frame, 32) == 24
    assert max_pitch(frame, 16) == 16
    assert max_pitch(frame, 2) == 2


def test_rows_share_every_edge_but_those_at_a_strip():
    """Neighbouring rows meet on like edges, and a tap strip ends the sharing of both rows beside it."""
    order = stack_order(4, 2)
    found = boundaries(order)
    print(" ".join(f"{name}:{found[name].tag or 'both'}" for name, kind, _flip in order if kind != "tap"))
    assert found["dummyB"] == Boundary(vss=False, bit_line=True)
    assert found["row0"] == Boundary(vss=True, bit_line=True)
    assert found["row1"] == found["row2"] == Boundary(vss=True, bit_line=False)
    assert found["row3"] == Boundary(vss=True, bit_line=True)
    assert found["dummyT"] == Boundary(vss=False, bit_line=True)
    for (_a, kind_a, flip_a), (_b, kind_b, flip_b) in zip(order, order[1:]):
        if "tap" not in (kind_a, kind_b):
            assert flip_a != flip_b


def test_boundary_mix_of_sram_16x16():
    """At pitch 16 only the dummy rows, 18 cells each, lose the sharing of their outer edge."""
    mix = boundary_mix(16, 16, 16)
    print(f"pitch 16: {mix}")
    assert mix == {Boundary(True, True): 16 * 18, Boundary(False, True): 2 * 18}
    mix = boundary_mix(16, 16, 8)
    print(f"pitch 8: {mix}")
    assert mix == {Boundary(True, True): 14 * 18, Boundary(False, True): 2 * 18, Boundary(True, False): 2 * 18}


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
