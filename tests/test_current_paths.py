import pytest

from theta_tank import current_paths

PATHS = """window 0 -1 100 2
current 1e-3
net vss metal1 99.5 0.5
source vss 0 0 0.2 1
port vss {port}
cut vss bar metal1,metal2 x 50 -1 2
"""


def contacts():
    return [f"vss cont 0.020 {y:.3f} 0.180 {y + 0.16:.3f}" for y in (0.1, 0.42, 0.74)]


def write(tmp_path, shapes, port="metal1 99 0 100 1"):
    paths = tmp_path / "paths.txt"
    paths.write_text(PATHS.format(port=port))
    shape_file = tmp_path / "shapes.txt"
    shape_file.write_text("\n".join(shapes) + "\n")
    return current_paths.read_paths(paths), current_paths.read_shapes(shape_file)


def test_straight_bar_gives_its_squares(tmp_path):
    paths, shapes = write(tmp_path, ["vss metal1 0 0 100 1", *contacts()])
    solution = current_paths.solve("vss", paths, shapes)
    # 99 squares from the contacts at x = 0.1 to the port at x = 99, and a little spreading
    assert solution.resistance == pytest.approx(0.110 * 98.9, rel=0.01)
    (layer, start, end, width, current), = current_paths.cut_pieces(solution, paths.cuts[0])
    assert (layer, start, end, width) == ("metal1", 0.0, 1.0, 1.0)
    assert current == pytest.approx(1e-3)


def test_vias_add_their_cuts_in_parallel(tmp_path):
    shapes = ["vss metal1 0 0 1 1", *contacts(), "vss metal2 0 0 100 1"]
    shapes += [f"vss via1 0.5 {y:.3f} 0.69 {y + 0.19:.3f}" for y in (0.1, 0.4, 0.7)]
    paths, shapes = write(tmp_path, shapes, port="metal2 99 0 100 1")
    solution = current_paths.solve("vss", paths, shapes)
    assert solution.resistance == pytest.approx(9.0 / 3 + 0.088 * 98.4, rel=0.02)
    assert solution.cuts["via1"].sum() == pytest.approx(1e-3)


def test_source_away_from_the_port_fails(tmp_path):
    paths, shapes = write(tmp_path, ["vss metal1 0 0 40 1", "vss metal1 60 0 100 1", *contacts()])
    with pytest.raises(current_paths.PathsError, match="not joined"):
        current_paths.solve("vss", paths, shapes)


def test_garbled_paths_file_fails(tmp_path):
    paths = tmp_path / "paths.txt"
    paths.write_text("window 0 0 1\ncurrent 1e-3\nnet vss metal1 0 0\n")
    with pytest.raises(current_paths.PathsError, match="unreadable"):
        current_paths.read_paths(paths)
