import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ties", ROOT / "layout" / "ties.py")
ties = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ties)


def drawn(path, shapes):
    """A one-cell GDS of (layer, datatype, x0, y0, x1, y1) boxes in um."""
    cell = gdstk.Cell("block")
    for layer, datatype, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return str(path)


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


def nplus(x, y, w=1, h=1):
    return [(1, 0, x, y, x + w, y + h)]


def test_distance_along_x(tmp_path):
    # tie edge at x = 1, far edge of the active at x = 27: 26 um
    distance, _ = ties.farthest(drawn(tmp_path / "a.gds", tie(0, 0) + nplus(26, 0)))
    assert distance == pytest.approx(26.0, abs=0.1)


def test_distance_is_euclidean_on_a_diagonal(tmp_path):
    # 15 um in x and in y from the tie's corner: 21.2 um, which fails although each axis is under 20
    gds = drawn(tmp_path / "d.gds", tie(0, 0) + nplus(15, 15))
    distance, _ = ties.farthest(gds)
    assert distance == pytest.approx(15 * 2 ** 0.5, abs=0.1)
    assert ties.main(["ties.py", gds]) == 1


def test_each_part_of_a_long_active_counts(tmp_path):
    # one active strip from 2 to 41 um: its near end touches the reach, its far end lies 40 um off
    distance, place = ties.farthest(drawn(tmp_path / "l.gds", tie(0, 0) + nplus(2, 0, w=39)))
    assert distance == pytest.approx(40.0, abs=0.1)
    assert place[0] > 30


def test_a_near_block_passes(tmp_path):
    gds = drawn(tmp_path / "n.gds", tie(0, 0) + nplus(10, 0))
    distance, _ = ties.farthest(gds)
    assert distance == pytest.approx(10.0, abs=0.1)
    assert ties.main(["ties.py", gds]) == 0


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_the_worst_active_is_taken_in_either_order(tmp_path, order):
    near, far = nplus(5, 0), nplus(0, 17)        # 5 um and 17 um from the tie
    shapes = tie(0, 0) + (near + far if order == "near first" else far + near)
    distance, place = ties.farthest(drawn(tmp_path / "o.gds", shapes))
    assert distance == pytest.approx(17.0, abs=0.1)
    assert place[1] > 10


def test_a_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    shapes = tie(0, 0) + [(31, 0, -1, -1, 2, 2)] + nplus(5, 0)
    distance, _ = ties.farthest(drawn(tmp_path / "w.gds", shapes))
    assert distance == float("inf")


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    # an n-tap in its well, 30 um off, is no n-channel active; the other active is 5 um off
    shapes = tie(0, 0) + nplus(5, 0) + nplus(30, 0) + [(31, 0, 29, -1, 32, 2)]
    distance, _ = ties.farthest(drawn(tmp_path / "t.gds", shapes))
    assert distance == pytest.approx(5.0, abs=0.1)


def test_no_tie_at_all_fails(tmp_path):
    gds = drawn(tmp_path / "none.gds", nplus(0, 0))
    assert ties.farthest(gds)[0] == float("inf")
    assert ties.main(["ties.py", gds]) == 1


def test_nothing_to_judge_fails(tmp_path):
    with pytest.raises(ValueError):
        ties.farthest(drawn(tmp_path / "empty.gds", tie(0, 0)))


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        ties.farthest(str(tmp_path / "missing.gds"))


def test_a_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(Exception):
        ties.farthest(str(garbled))


def test_the_planted_short_taps_fail(tmp_path):
    """The core drawn from a copy of layout/mdac1.py with tests/faults/mdac1_short_substrate_taps.patch."""
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "mdac1.py", tmp_path / "layout" / "mdac1.py")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "mdac1_short_substrate_taps.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    gds = tmp_path / "mdac1.gds"
    drawn_core = subprocess.run([sys.executable, "layout/mdac1.py", str(gds)], cwd=tmp_path, capture_output=True, text=True)
    assert drawn_core.returncode == 0, drawn_core.stderr
    distance, _ = ties.farthest(str(gds))
    assert distance > ties.LIMIT
    assert ties.main(["ties.py", str(gds)]) == 1
