"""Resistance and current density of the tail current's paths in the drawn core.

Each metal layer of a net is a resistive sheet on a rectilinear grid through the edges of its
shapes (cells no larger than STEP), joined to the layers above and below by one resistor per via
cut. The tail current enters vss at M3's source contacts, an equal share per contact, and leaves
at the vss ports, which are held at 0 V. On the tail net it enters at the pair's source contacts
and leaves at M3's drain contacts. The return resistance is the power-weighted drop over the
current squared, sum(I_k V_k) / I^2, so the current times it is the current-weighted mean drop.

The paths file (build/layout/return_paths.txt, written by layout/return_paths.tcl) holds:

    window X0 Y0 X1 Y1                  region of the solve, um
    current AMPERES                     tail current
    net NAME LAYER X Y                  probe point of a net (read by layout/net_shapes.py)
    source NET X0 Y0 X1 Y1              the net's contacts in the box take the current in
    sink NET X0 Y0 X1 Y1                the net's contacts in the box let it out
    port NET LAYER X0 Y0 X1 Y1          the net's cells on LAYER in the box are held at 0 V
    cut NET NAME LAYERS x X Y0 Y1       current across a line, per layer (LAYERS all or a,b)
    cut NET NAME LAYERS y Y X0 X1

The shapes file (layout/net_shapes.py) holds 'NET LAYER X0 Y0 X1 Y1' in um.

Sheet and via resistances are the typical and maximum values of the SG13G2 Process
Specification, sections 2.13 and 2.14; the limits are its maximum current densities, section
2.15 (11 years at 105 C).
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

USAGE = "usage: python3 -m theta_tank.current_paths RETURN_PATHS.txt SHAPES.txt"

NM = 1000  # grid units per um
STEP = 500  # largest cell side, nm
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5"), "topvia1": ("metal5", "topmetal1"),
        "topvia2": ("topmetal1", "topmetal2")}

# sheet resistance in ohm per square, typical and maximum (section 2.13)
SHEET = {"metal1": (0.110, 0.135), "metal2": (0.088, 0.103), "metal3": (0.088, 0.103),
         "metal4": (0.088, 0.103), "metal5": (0.088, 0.103), "topmetal1": (0.018, 0.021),
         "topmetal2": (0.011, 0.0145)}
# resistance per cut in ohm, typical and maximum (section 2.14)
CUT = {"via1": (9.0, 20.0), "via2": (9.0, 20.0), "via3": (9.0, 20.0), "via4": (9.0, 20.0),
       "topvia1": (2.2, 4.0), "topvia2": (1.1, 2.2)}
CONTACT_OHM = 17.0

# maximum current (section 2.15): lines up to the width take a current in mA, wider ones a
# density in mA/um; cuts take a current in mA
LINE_LIMIT = {"metal1": (0.36, 0.36, 1.0), "metal2": (0.3, 0.6, 2.0), "metal3": (0.3, 0.6, 2.0),
              "metal4": (0.3, 0.6, 2.0), "metal5": (0.3, 0.6, 2.0),
              "topmetal1": (0.0, 0.0, 15.0), "topmetal2": (0.0, 0.0, 16.0)}
CUT_LIMIT_MA = {"cont": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4,
                "topvia1": 1.4, "topvia2": 10.0}

RETURN_AIM_OHM = 1.0

# fields of each line of the paths file
FIELDS = {"window": 5, "current": 2, "net": 5, "source": 6, "sink": 6, "port": 7, "cut": 8}


class PathsError(Exception):
    pass


@dataclass
class Cut:
    net: str
    name: str
    layers: list
    axis: str      # 'x' for a vertical line at x = position, 'y' for a horizontal one
    position: int
    low: int
    high: int


@dataclass
class Paths:
    window: tuple = None
    current: float = None
    nets: list = field(default_factory=list)
    sources: dict = field(default_factory=dict)
    sinks: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    cuts: list = field(default_factory=list)


def nanometres(text):
    return int(round(float(text) * NM))


def read_paths(path):
    paths = Paths()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            kind = fields[0]
            if len(fields) != FIELDS.get(kind):
                raise ValueError(kind)
            if kind == "window":
                paths.window = tuple(nanometres(value) for value in fields[1:5])
            elif kind == "current":
                paths.current = float(fields[1])
            elif kind == "net":
                paths.nets.append(fields[1])
            elif kind in ("source", "sink"):
                target = paths.sources if kind == "source" else paths.sinks
                target.setdefault(fields[1], []).append(tuple(nanometres(v) for v in fields[2:6]))
            elif kind == "port":
                box = tuple(nanometres(v) for v in fields[3:7])
                paths.ports.setdefault(fields[1], []).append((fields[2], box))
            elif kind == "cut":
                net, name, layers, axis = fields[1:5]
                position, first, second = (nanometres(v) for v in fields[5:8])
                if axis not in ("x", "y"):
                    raise ValueError(axis)
                chosen = METALS if layers == "all" else layers.split(",")
                paths.cuts.append(Cut(net, name, chosen, axis, position, min(first, second),
                                      max(first, second)))
            else:
                raise ValueError(kind)
        except (IndexError, ValueError):
            raise PathsError(f"{path}:{number}: unreadable line: {line}")
    if paths.window is None or paths.current is None or not paths.nets:
        raise PathsError(f"{path}: no window, current or net")
    for group in (paths.sources, paths.sinks, paths.ports):
        for net in group:
            if net not in paths.nets:
                raise PathsError(f"{path}: net {net} is used but not named")
    return paths


def read_shapes(path):
    shapes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 6:
            raise PathsError(f"{path}:{number}: unreadable line: {line}")
        try:
            box = [nanometres(value) for value in fields[2:]]
        except ValueError:
            raise PathsError(f"{path}:{number}: unreadable line: {line}")
        shapes.setdefault((fields[0], fields[1]), []).append(box)
    return {key: np.array(boxes, dtype=np.int64) for key, boxes in shapes.items()}


def centres(boxes):
    return (boxes[:, 0] + boxes[:, 2]) // 2, (boxes[:, 1] + boxes[:, 3]) // 2


def inside(x, y, box):
    x0, y0, x1, y1 = box
    return (x >= x0) & (x <= x1) & (y >= y0) & (y <= y1)


def refined(coordinates):
    """Sorted unique coordinates with points added so that no step exceeds STEP."""
    values = np.unique(np.asarray(coordinates, dtype=np.int64))
    gaps = np.diff(values)
    extra = [values[k] + np.arange(1, math.ceil(gap / STEP)) * gap // math.ceil(gap / STEP)
             for k, gap in enumerate(gaps) if gap > STEP]
    return np.unique(np.concatenate([values] + extra)) if extra else values


class Sheet:
    """One metal layer of one net on its own rectilinear grid."""

    def __init__(self, layer, boxes, xs, ys, offset):
        self.layer = layer
        self.xs = refined(np.concatenate([boxes[:, 0], boxes[:, 2], xs]))
        self.ys = refined(np.concatenate([boxes[:, 1], boxes[:, 3], ys]))
        self.dx = np.diff(self.xs)
        self.dy = np.diff(self.ys)
        self.mask = np.zeros((len(self.dx), len(self.dy)), dtype=bool)
        for x0, y0, x1, y1 in boxes:
            i0, i1 = np.searchsorted(self.xs, [x0, x1])
            j0, j1 = np.searchsorted(self.ys, [y0, y1])
            self.mask[i0:i1, j0:j1] = True
        self.index = np.full(self.mask.shape, -1, dtype=np.int64)
        self.index[self.mask] = offset + np.arange(self.mask.sum())
        self.count = int(self.mask.sum())

    def node(self, x, y):
        """Node of the cell that holds each point, -1 where the sheet is absent."""
        i = np.searchsorted(self.xs, x, side="right") - 1
        j = np.searchsorted(self.ys, y, side="right") - 1
        valid = (i >= 0) & (i < len(self.dx)) & (j >= 0) & (j < len(self.dy))
        nodes = np.full(np.shape(x), -1, dtype=np.int64)
        nodes[valid] = self.index[i[valid], j[valid]]
        return nodes

    def links(self, sheet_ohm):
        """Node pairs and conductances between neighbouring cells."""
        m = self.mask
        i, j = np.nonzero(m[:-1, :] & m[1:, :])
        across = self.dy[j] / (sheet_ohm * (self.dx[i] + self.dx[i + 1]) / 2.0)
        k, l = np.nonzero(m[:, :-1] & m[:, 1:])
        along = self.dx[k] / (sheet_ohm * (self.dy[l] + self.dy[l + 1]) / 2.0)
        first = np.concatenate([self.index[i, j], self.index[k, l]])
        second = np.concatenate([self.index[i + 1, j], self.index[k, l + 1]])
        return first, second, np.concatenate([across, along])


@dataclass
class Solution:
    net: str
    sheets: dict
    voltage: np.ndarray
    resistance: float
    worst_drop: float
    cuts: dict      # via layer -> (cut currents in A)
    contacts: int
    contact_current: float


def build(net, paths, shapes):
    """Sheets, conductance links and via links of one net."""
    extra_x = [paths.window[0], paths.window[2]]
    extra_y = [paths.window[1], paths.window[3]]
    lines = {layer: ([], []) for layer in METALS}
    for via, (lower, upper) in VIAS.items():
        boxes = shapes.get((net, via))
        if boxes is None:
            continue
        for layer in (lower, upper):
            lines[layer][0].extend(boxes[:, [0, 2]].ravel())
            lines[layer][1].extend(boxes[:, [1, 3]].ravel())
    contacts = shapes.get((net, "cont"))
    if contacts is not None:
        lines["metal1"][0].extend(contacts[:, [0, 2]].ravel())
        lines["metal1"][1].extend(contacts[:, [1, 3]].ravel())
    for layer, box in paths.ports.get(net, []):
        lines[layer][0].extend([box[0], box[2]])
        lines[layer][1].extend([box[1], box[3]])
    for cut in paths.cuts:
        if cut.net == net:
            for layer in cut.layers:
                lines[layer][0 if cut.axis == "x" else 1].append(cut.position)

    sheets, offset = {}, 0
    for layer in METALS:
        boxes = shapes.get((net, layer))
        if boxes is None or not len(boxes):
            continue
        xs, ys = lines[layer]
        sheets[layer] = Sheet(layer, boxes, np.array(xs + extra_x, dtype=np.int64),
                              np.array(ys + extra_y, dtype=np.int64), offset)
        offset += sheets[layer].count
    if not sheets:
        raise PathsError(f"net {net}: no metal in the window")
    return sheets, offset


def contact_nodes(net, boxes, shapes, sheets):
    """Metal1 nodes of the net's contacts inside any of the boxes."""
    contacts = shapes.get((net, "cont"))
    if contacts is None or "metal1" not in sheets:
        raise PathsError(f"net {net}: no contacts")
    x, y = centres(contacts)
    chosen = np.zeros(len(x), dtype=bool)
    for box in boxes:
        chosen |= inside(x, y, box)
    if not chosen.any():
        raise PathsError(f"net {net}: no contact inside {boxes}")
    nodes = sheets["metal1"].node(x[chosen], y[chosen])
    if (nodes < 0).any():
        raise PathsError(f"net {net}: a contact without Metal1")
    return nodes


def solve(net, paths, shapes, corner=0):
    """Node voltages of a net with the tail current in and out; corner 0 typical, 1 maximum."""
    sheets, count = build(net, paths, shapes)
    first, second, conductance = [], [], []
    for layer, sheet in sheets.items():
        a, b, g = sheet.links(SHEET[layer][corner])
        first.append(a)
        second.append(b)
        conductance.append(g)
    via_links = {}
    for via, (lower, upper) in VIAS.items():
        boxes = shapes.get((net, via))
        if boxes is None or lower not in sheets or upper not in sheets:
            continue
        x, y = centres(boxes)
        a, b = sheets[lower].node(x, y), sheets[upper].node(x, y)
        joined = (a >= 0) & (b >= 0)
        if not joined.all():
            raise PathsError(f"net {net}: {int((~joined).sum())} {via} cuts miss {lower} or {upper}")
        via_links[via] = (a[joined], b[joined])
        first.append(a[joined])
        second.append(b[joined])
        conductance.append(np.full(joined.sum(), 1.0 / CUT[via][corner]))
    first, second = np.concatenate(first), np.concatenate(second)
    conductance = np.concatenate(conductance)

    injected = np.zeros(count)
    sources = contact_nodes(net, paths.sources.get(net, []), shapes, sheets)
    np.add.at(injected, sources, paths.current / len(sources))
    fixed = []
    for layer, box in paths.ports.get(net, []):
        sheet = sheets.get(layer)
        if sheet is None:
            raise PathsError(f"net {net}: no {layer} under its port")
        i0, i1 = np.searchsorted(sheet.xs, [box[0], box[2]])
        j0, j1 = np.searchsorted(sheet.ys, [box[1], box[3]])
        nodes = sheet.index[i0:i1, j0:j1]
        fixed.extend(nodes[nodes >= 0].tolist())
    if net in paths.sinks:
        sinks = contact_nodes(net, paths.sinks[net], shapes, sheets)
        np.add.at(injected, sinks, -paths.current / len(sinks))
        if not fixed:
            fixed = [int(sinks[0])]
    if not fixed:
        raise PathsError(f"net {net}: no port and no sink")
    fixed = np.unique(np.array(fixed, dtype=np.int64))

    matrix = coo_matrix((conductance, (first, second)), shape=(count, count)).tocsr()
    matrix = matrix + matrix.T
    _, component = connected_components(matrix, directed=False)
    grounded = np.isin(component, np.unique(component[fixed]))
    if not grounded[sources].all():
        raise PathsError(f"net {net}: a source contact is not joined to a port or sink")
    laplacian = -matrix
    laplacian.setdiag(np.asarray(matrix.sum(axis=1)).ravel())
    free = grounded.copy()
    free[fixed] = False
    voltage = np.full(count, np.nan)
    voltage[fixed] = 0.0
    voltage[free] = spsolve(laplacian[free][:, free].tocsc(), injected[free])
    if not np.isfinite(voltage[free]).all():
        raise PathsError(f"net {net}: the solve gave no finite voltage")

    power = float(np.nansum(injected * voltage))
    cut_currents = {via: np.abs(voltage[a] - voltage[b]) / CUT[via][corner]
                    for via, (a, b) in via_links.items()}
    return Solution(net, sheets, voltage, power / paths.current ** 2,
                    float(np.nanmax(voltage[sources])) - float(np.nanmin(voltage)),
                    cut_currents, len(sources), paths.current / len(sources))


def cut_pieces(solution, cut, corner=0):
    """Current, width and layer of every run of metal that crosses a cut line."""
    pieces = []
    for layer in cut.layers:
        sheet = solution.sheets.get(layer)
        if sheet is None:
            continue
        along, across = (sheet.xs, sheet.ys) if cut.axis == "x" else (sheet.ys, sheet.xs)
        k = np.searchsorted(along, cut.position)
        if k == 0 or k >= len(along) - 1 or along[k] != cut.position:
            continue
        middle = (across[:-1] + across[1:]) // 2
        rows = np.nonzero((middle >= cut.low) & (middle <= cut.high))[0]
        if cut.axis == "x":
            before, after = sheet.index[k - 1, rows], sheet.index[k, rows]
            widths = sheet.dy[rows]
            spans = (sheet.dx[k - 1] + sheet.dx[k]) / 2.0
        else:
            before, after = sheet.index[rows, k - 1], sheet.index[rows, k]
            widths = sheet.dx[rows]
            spans = (sheet.dy[k - 1] + sheet.dy[k]) / 2.0
        joined = (before >= 0) & (after >= 0)
        currents = np.zeros(len(rows))
        currents[joined] = ((solution.voltage[before[joined]] - solution.voltage[after[joined]])
                            * widths[joined] / (SHEET[layer][corner] * spans))
        currents = np.nan_to_num(currents)
        run = []
        for position, row in enumerate(rows):
            if joined[position]:
                run.append(position)
            if run and (not joined[position] or position == len(rows) - 1):
                width = widths[run].sum() / NM
                start, end = across[rows[run[0]]] / NM, across[rows[run[-1]] + 1] / NM
                pieces.append((layer, start, end, width, abs(currents[run].sum())))
                run = []
    return pieces


def line_limit(layer, width_um):
    """Largest current in mA of a line of this layer and width."""
    narrow, current, density = LINE_LIMIT[layer]
    return current if width_um <= narrow else density * width_um


def peak_density(solution, corner=0):
    """Largest current per width across any cell face, mA/um, with its place, per layer."""
    peaks = {}
    for layer, sheet in solution.sheets.items():
        m, v, rs = sheet.mask, solution.voltage, SHEET[layer][corner]
        i, j = np.nonzero(m[:-1, :] & m[1:, :])
        density = np.abs(v[sheet.index[i, j]] - v[sheet.index[i + 1, j]]) \
            / (rs * (sheet.dx[i] + sheet.dx[i + 1]) / 2.0) * NM
        k, l = np.nonzero(m[:, :-1] & m[:, 1:])
        other = np.abs(v[sheet.index[k, l]] - v[sheet.index[k, l + 1]]) \
            / (rs * (sheet.dy[l] + sheet.dy[l + 1]) / 2.0) * NM
        density = np.nan_to_num(np.concatenate([density, other]))
        if not len(density):
            continue
        where = int(np.argmax(density))
        if where < len(i):
            x, y = sheet.xs[i[where] + 1], (sheet.ys[j[where]] + sheet.ys[j[where] + 1]) / 2
        else:
            where -= len(i)
            x, y = (sheet.xs[k[where]] + sheet.xs[k[where] + 1]) / 2, sheet.ys[l[where] + 1]
        peaks[layer] = (float(density.max()) * 1e3, x / NM, y / NM)
    return peaks


def report(paths, shapes):
    """Printed lines of the record and the number of figures over their limit."""
    lines, over = [], 0
    current_ma = paths.current * 1e3
    for net in paths.nets:
        if net not in paths.sources:
            continue
        typical = solve(net, paths, shapes, 0)
        highest = solve(net, paths, shapes, 1)
        to = "the vss ports" if net in paths.ports else "M3's drain contacts"
        start = "M3's source contacts" if net in paths.ports else "the pair's source contacts"
        lines.append(f"net {net}: {current_ma:.2f} mA from {start} to {to}")
        lines.append(f"  resistance {typical.resistance:.3f} ohm typical, {highest.resistance:.3f} ohm "
                     f"at the maximum sheet and via resistance")
        lines.append(f"  drop at {current_ma:.2f} mA: {typical.resistance * paths.current * 1e3:.3f} mV "
                     f"mean, {typical.worst_drop * 1e3:.3f} mV at the worst contact "
                     f"({highest.resistance * paths.current * 1e3:.3f} mV mean at the maximum)")
        lines.append(f"  {typical.contacts} contacts of {typical.contact_current * 1e3:.4f} mA each "
                     f"(limit {CUT_LIMIT_MA['cont']} mA, {CONTACT_OHM:g} ohm each, "
                     f"{CONTACT_OHM / typical.contacts:.3f} ohm together, not in the resistance above)")
        if typical.contact_current * 1e3 > CUT_LIMIT_MA["cont"]:
            over += 1
        if net in paths.ports and typical.resistance > RETURN_AIM_OHM:
            lines.append(f"  OVER: return resistance above {RETURN_AIM_OHM} ohm")
            over += 1
        for via, currents in typical.cuts.items():
            busy = currents[currents > 1e-3 * paths.current]
            if not len(busy):
                continue
            worst = currents.max() * 1e3
            flag = "" if worst <= CUT_LIMIT_MA[via] else "  OVER"
            over += bool(flag)
            lines.append(f"  {via}: {len(busy)} cuts carry current, largest {worst:.4f} mA "
                         f"(limit {CUT_LIMIT_MA[via]} mA){flag}")
        for layer, (density, x, y) in peak_density(typical).items():
            limit = LINE_LIMIT[layer][2]
            flag = "" if density <= limit else "  OVER"
            over += bool(flag)
            lines.append(f"  {layer}: peak {density:.3f} mA/um at ({x:.2f}, {y:.2f}) "
                         f"(limit {limit:g} mA/um){flag}")
        over += cut_lines(paths, typical, net, lines)
    for net in paths.nets:
        if net in paths.sources:
            continue
        sheets, _ = build(net, paths, shapes)
        idle = Solution(net, sheets, np.zeros(sum(s.count for s in sheets.values())), 0.0, 0.0,
                        {}, 0, 0.0)
        lines.append(f"net {net}: no tail current, widths and limits only")
        cut_lines(paths, idle, net, lines, currents=False)
    return lines, over


def cut_lines(paths, solution, net, lines, currents=True):
    over = 0
    for cut in paths.cuts:
        if cut.net != net:
            continue
        pieces = cut_pieces(solution, cut)
        if not pieces:
            raise PathsError(f"cut {cut.name}: no {net} metal crosses it")
        for layer, start, end, width, current in pieces:
            limit = line_limit(layer, width)
            if currents:
                density = current * 1e3 / width
                flag = "" if current * 1e3 <= limit else "  OVER"
                over += bool(flag)
                lines.append(f"  {cut.name:24s} {layer:9s} {start:8.2f} to {end:8.2f}  w {width:6.2f} um  "
                             f"{current * 1e3:7.4f} mA  {density:7.4f} mA/um  limit {limit:.2f} mA "
                             f"({100 * current * 1e3 / limit:5.1f}%){flag}")
            else:
                lines.append(f"  {cut.name:24s} {layer:9s} {start:8.2f} to {end:8.2f}  w {width:6.2f} um  "
                             f"limit {limit:.2f} mA")
    return over


def main(arguments):
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        for path in arguments:
            if not Path(path).is_file():
                raise PathsError(f"{path}: no such file")
        paths = read_paths(arguments[0])
        shapes = read_shapes(arguments[1])
        lines, over = report(paths, shapes)
    except PathsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if over:
        print(f"{over} figures over their limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
