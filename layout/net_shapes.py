"""Write the metal, via and contact shapes of named nets of the core's GDS as rectangles.

The nets, each found by a probe point on one layer, and the window come from the paths file
that the layout run writes (layout/return_paths.tcl). Connectivity runs from the contacts up
through the metal stack; diffusion joins nothing, so each contact belongs to its Metal1 net.
theta_tank/current_paths.py reads the output.
"""

import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each layer of the stack, from the bottom up
STACK = [("cont", (6, 0)), ("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)),
         ("via2", (29, 0)), ("metal3", (30, 0)), ("via3", (49, 0)), ("metal4", (50, 0)),
         ("via4", (66, 0)), ("metal5", (67, 0)), ("topvia1", (125, 0)), ("topmetal1", (126, 0)),
         ("topvia2", (133, 0)), ("topmetal2", (134, 0))]


class ShapesError(Exception):
    pass


def read_paths(path):
    """The window and the probe point of each net from a paths file."""
    window, nets = None, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "window":
                window = tuple(float(value) for value in fields[1:5])
            elif fields[0] == "net":
                nets[fields[1]] = (fields[2], float(fields[3]), float(fields[4]))
        except (IndexError, ValueError):
            raise ShapesError(f"{path}:{number}: unreadable line: {line}")
    if window is None or not nets:
        raise ShapesError(f"{path}: no window or no net")
    return window, nets


def net_shapes(gds, window, nets):
    """Rectangles in um of every layer of each net, clipped to the window."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(*number), name) for name, number in STACK}
    for name, _ in STACK:
        if not name.startswith(("cont", "via", "topvia")):
            extractor.connect(regions[name])
    for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    clip = db.Region(db.DBox(*window).to_itype(layout.dbu))
    shapes = {}
    for net_name, (layer, x, y) in nets.items():
        if layer not in regions:
            raise ShapesError(f"net {net_name}: no layer {layer}")
        net = extractor.probe_net(regions[layer], db.DPoint(x, y))
        if net is None:
            raise ShapesError(f"net {net_name}: nothing on {layer} at ({x}, {y})")
        for name, _ in STACK:
            region = (extractor.shapes_of_net(net, regions[name], True) & clip).merged()
            boxes = []
            for trapezoid in region.decompose_trapezoids_to_region().each():
                if not trapezoid.is_box():
                    raise ShapesError(f"net {net_name}: a shape on {name} that is not rectilinear")
                box = trapezoid.bbox().to_dtype(layout.dbu)
                boxes.append((box.left, box.bottom, box.right, box.top))
            shapes[(net_name, name)] = boxes
    return shapes


def main(arguments):
    if len(arguments) != 3:
        print("usage: net_shapes.py CORE.gds RETURN_PATHS.txt OUTPUT.txt", file=sys.stderr)
        return 2
    gds, paths, target = map(Path, arguments)
    try:
        for path in (gds, paths):
            if not path.is_file():
                raise ShapesError(f"{path}: no such file")
        window, nets = read_paths(paths)
        shapes = net_shapes(gds, window, nets)
    except ShapesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = ["# net layer x0 y0 x1 y1 in um, written by layout/net_shapes.py"]
    for (net, layer), boxes in shapes.items():
        lines += [f"{net} {layer} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}" for x0, y0, x1, y1 in boxes]
    partial = target.with_name(target.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(target)
    for net in nets:
        count = sum(len(boxes) for (name, _), boxes in shapes.items() if name == net)
        print(f"net {net}: {count} rectangles")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
