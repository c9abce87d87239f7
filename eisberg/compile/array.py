"""Array compiler: bitcell rows, tap strips, a dummy ring and one dnwell under all of it.

From the bottom up the array holds a dummy row, a tap strip, the bitcell rows with a tap strip
after every `pitch` rows and after the last, and a dummy row. Each row holds an edge cell with its
word-line strap, the bitcells, and the edge cell mirrored. Columns alternate in x and rows in y.
"""
from dataclasses import dataclass

from eisberg.model import Cell
from eisberg.primitives.bitcell import HALF_LICON, Frame, Sizes, bitcell
from eisberg.primitives.periphery import OUTER_WIDTH, SUPPLY_TRACKS, TAP_HEIGHT, VNW_RAIL, VPW_RAIL, edge, tap, tap_end
from eisberg.primitives.dnwell import draw_dnwell

SUPPLIES = ["VDD", "VSS", "VPW", "VNW"]

# The kit's greatest distance from a diffusion to a tap of its own well (LU.2, LU.3), in nm
TAP_DISTANCE = 15000


@dataclass
class Library:
    """The primitive cells of one bitcell size."""
    frame: Frame
    bitcell: Cell
    edge: Cell
    edge_tie: Cell
    tap: Cell
    tap_end: Cell

    @property
    def wl_pad(self):
        """x of the word-line pad in the edge cell."""
        return self.edge.width - 240


def library(sizes=Sizes()):
    cell, frame = bitcell(sizes)
    return Library(frame, cell, edge(frame), edge(frame, tied=True), tap(frame), tap_end(frame))


def _columns(lib, columns):
    """x of each column's bitcell in a row, and the row's width."""
    first = lib.edge.width
    xs = [first + c * lib.frame.width for c in range(columns)]
    return xs, 2 * first + columns * lib.frame.width


def _bit_line_ports(columns):
    return [f"BL{c}" for c in range(columns)] + [f"BLB{c}" for c in range(columns)]


def _bit_line_tracks(lib, columns):
    """Each bit line's name and the x of its met2 track; odd columns are mirrored."""
    frame = lib.frame
    xs, _ = _columns(lib, columns)
    tracks = []
    for c, x in enumerate(xs):
        for net, local in ((f"BL{c}", frame.n_contact), (f"BLB{c}", frame.width - frame.n_contact)):
            tracks.append((net, x + (frame.width - local if c % 2 else local)))
    return tracks


def _row(lib, columns, kind):
    """A row cell: 'active' with its word line, 'dummy' with the word line tied to VSS, or 'tap'."""
    frame = lib.frame
    xs, width = _columns(lib, columns)
    height = TAP_HEIGHT if kind == "tap" else frame.height
    ports = (["WL"] if kind == "active" else []) + _bit_line_ports(columns) + SUPPLIES
    cell = Cell(f"sram_{kind}row{columns}{frame.sizes.tag()}", width, height, ports=ports)
    end, middle = {"active": (lib.edge, lib.bitcell), "dummy": (lib.edge_tie, lib.bitcell),
                   "tap": (lib.tap_end, lib.tap)}[kind]

    # Place both ends
    cell.add("endL", end, 0, 0, **{p: p for p in end.ports})
    cell.add("endR", end, width - end.width, 0, flip_x=True, **{p: p for p in end.ports})

    # Place the columns
    for c, x in enumerate(xs):
        nets = {p: p for p in middle.ports}
        nets.update(BL=f"BL{c}", BLB=f"BLB{c}")
        if kind != "tap":
            nets["WL"] = "WL" if kind == "active" else "VSS"
        cell.add(f"bit{c}", middle, x, 0, flip_x=bool(c % 2), **nets)

    # Label ports on metal, and each well piece
    if kind == "active":
        cell.label("met1", "WL", lib.wl_pad, frame.wl, pin=True)
    for net, x in _bit_line_tracks(lib, columns):
        cell.label("met2", net, x, height // 2, pin=True)
    for net, track in SUPPLY_TRACKS.items():
        cell.label("met2", net, track, height // 2, pin=True)
        cell.label("met2", net, width - track, height // 2, pin=True)
    if kind != "tap":
        for x in xs + [OUTER_WIDTH, width - OUTER_WIDTH - frame.width]:
            cell.label("nwell", "VNW", x + frame.width // 2, height - 100)
        cell.label("pwell", "VPW", xs[0] + frame.n0 - 60, height // 2)
    return cell


def nwell_columns(lib, columns):
    """x ranges of every n-well column of a row: the edge bodies' and each bitcell's."""
    frame = lib.frame
    xs, width = _columns(lib, columns)
    bodies = [OUTER_WIDTH] + xs + [width - OUTER_WIDTH - frame.width]
    return [(x + frame.nwell, x + frame.width - frame.nwell) for x in bodies]


def stack_order(rows, pitch):
    """Name, kind and y flip of each row of the array, bottom up."""
    order = [("dummyB", "dummy", False), ("tap0", "tap", False)]
    for r in range(rows):
        order.append((f"row{r}", "active", bool(r % 2)))
        if (r + 1) % pitch == 0 or r == rows - 1:
            order.append((f"tap{r + 1}", "tap", False))
    order.append(("dummyT", "dummy", True))
    return order


def tap_distances(frame, rows, pitch):
    """Greatest distance in nm from n-diffusion to a p+ tap contact and from p-diffusion to an n+ one.

    Magic's LU.2 and LU.3 reach out from the tap contacts. Every tap strip has contacts over the
    columns of its well, so the distance is vertical.
    """
    y, diffusions, taps = 0, {"n": [], "p": []}, {"n": [], "p": []}
    for _name, kind, flip in stack_order(rows, pitch):
        if kind == "tap":
            taps["p"].append((y + VPW_RAIL - HALF_LICON, y + VPW_RAIL + HALF_LICON))
            taps["n"].append((y + VNW_RAIL - HALF_LICON, y + VNW_RAIL + HALF_LICON))
            y += TAP_HEIGHT
            continue
        for well, (low, high) in (("n", (frame.diff_bottom, frame.diff_top)), ("p", (frame.diff_bottom, frame.p_top))):
            if flip:
                low, high = frame.height - high, frame.height - low
            diffusions[well].append((y + low, y + high))
        y += frame.height

    return farthest(diffusions["n"], taps["p"]), farthest(diffusions["p"], taps["n"])


def farthest(pieces, taps):
    """Greatest distance from any point of the pieces to the nearest tap, all as (low, high) intervals.

    The farthest point lies at a piece's end or midway between two neighbouring taps inside it.
    """
    if not pieces or not taps:
        raise ValueError("no diffusion or no tap to measure")
    taps = sorted(taps)
    middles = [(below[1] + above[0]) / 2 for below, above in zip(taps, taps[1:])]

    def distance(point):
        return min(max(0, low - point, point - high) for low, high in taps)

    return max(distance(point) for low, high in pieces
               for point in [low, high] + [middle for middle in middles if low <= middle <= high])


def max_pitch(frame, rows):
    """The longest tap pitch, up to the row count, that keeps every diffusion nearer than TAP_DISTANCE to a tap."""
    fitting = [pitch for pitch in range(1, rows + 1) if max(tap_distances(frame, rows, pitch)) < TAP_DISTANCE]
    return max(fitting) if fitting else 0


def compile_array(rows, columns, pitch, sizes=Sizes(), storage_labels=False):
    """The array sram_RxC. Returns its top cell. Inputs are checked by the CLI."""
    lib = library(sizes)
    frame = lib.frame
    active, dummy, taps = (_row(lib, columns, kind) for kind in ("active", "dummy", "tap"))
    name = f"sram_{rows}x{columns}{sizes.tag()}"
    ports = [f"WL{r}" for r in range(rows)] + _bit_line_ports(columns) + SUPPLIES
    width = active.width
    cell = Cell(name, width, 0, ports=ports)
    common = {net: net for net in _bit_line_ports(columns) + SUPPLIES}

    # Stack dummy row, tap strip, bitcell rows with tap strips, dummy row
    y, wl_places = 0, {}
    rows_of = {"active": active, "dummy": dummy, "tap": taps}
    stack = [(instance, rows_of[kind], flip) for instance, kind, flip in stack_order(rows, pitch)]
    for instance, row, flip in stack:
        nets = dict((p, common[p]) for p in row.ports if p != "WL")
        if row is active:
            r = int(instance.removeprefix("row"))
            nets["WL"] = f"WL{r}"
            wl_y = y + (row.height - frame.wl if flip else frame.wl)
            wl_places[r] = wl_y
        cell.add(instance, row, 0, y, flip_y=flip, **nets)
        y += row.height
    cell.height = y

    # Draw dnwell and its n-well ring on VNW
    draw_dnwell(cell, 0, 0, width, y, nwell_columns(lib, columns))

    # Label the ports on metal
    for r, wl_y in wl_places.items():
        cell.label("met1", f"WL{r}", lib.wl_pad, wl_y, pin=True)
    top = y - dummy.height - TAP_HEIGHT // 2
    for net, x in _bit_line_tracks(lib, columns):
        cell.label("met2", net, x, top, pin=True)
    for net, track in SUPPLY_TRACKS.items():
        cell.label("met2", net, track, top, pin=True)

    # Label the storage nodes with their schematic names
    if storage_labels:
        place_storage_labels(cell, lib, stack, columns)
    return cell


def place_storage_labels(cell, lib, stack, columns):
    """Plain li labels on Q and QB of every bitcell, named as in the flattened schematic."""
    frame = lib.frame
    xs, _ = _columns(lib, columns)
    points = {"Q": (frame.p_contact, frame.q), "QB": (frame.width - frame.p_contact, frame.q)}
    rows = {instance.name: instance for instance in cell.instances}
    for name, row, _flip in stack:
        if not name.startswith("row"):
            continue
        placed = rows[name]
        for c, x in enumerate(xs):
            for node, (px, py) in points.items():
                local_x = x + (frame.width - px if c % 2 else px)
                gx, gy = placed.place(local_x, py)
                cell.label("li", f"X{name}_Xbit{c}_{node}", gx, gy)
