import pytest

from valence import offset_contrib as contrib

DECK = """* two levels
.subckt half vdd vss in out
XMa out in vss vss sg13_lv_nmos w=10u l=1u ng=2
+ ad=3.4p as=3.4p pd=21.36u ps=21.36u
XCc out vss cap_cmim w=5u l=5u
.ends

.subckt amp vdd vss inp inn outp outn
Xleft vdd vss inp outp half
Xright vdd vss inn outn half
XMt mid inp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "amp.spice"
    path.write_text(DECK)
    return contrib.read_cells(path)


def test_flatten_names_every_device_by_its_path(cells):
    devices, others = contrib.flatten(cells, "amp", ["vdd", "0", "a", "b", "c", "d"])
    assert [(path, nodes) for path, _, nodes, _ in devices] == [
        ("left.XMa", ["c", "a", "0", "0"]), ("right.XMa", ["d", "b", "0", "0"]), ("XMt", ["mid", "a", "vdd", "vdd"])]
    assert devices[0][3] == ["w=10u", "l=1u", "ng=2", "ad=3.4p", "as=3.4p", "pd=21.36u", "ps=21.36u"]
    assert [(path, nodes) for path, _, nodes, _ in others] == [("left.XCc", ["c", "0"]), ("right.XCc", ["d", "0"])]


def test_inner_nodes_of_each_copy_stay_apart(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(".subckt leaf a\nXM1 a x 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n"
                    ".subckt top p q\nX1 p leaf\nX2 q leaf\n.ends\n")
    devices, _ = contrib.flatten(contrib.read_cells(path), "top", ["p", "q"])
    assert [nodes[1] for _, _, nodes, _ in devices] == ["1_x", "2_x"]


def test_each_gate_is_reached_through_its_own_source(cells):
    devices, others = contrib.flatten(cells, "amp", ["vdd", "0", "a", "b", "c", "d"])
    lines = contrib.netlist(devices, others).splitlines()
    assert "vleft_xma a g_left_xma dc 0" in lines
    assert any(line.startswith("xleft_xma c g_left_xma 0 0 sg13_lv_nmos w=10u") for line in lines)
    assert "xright_xcc d 0 cap_cmim w=5u l=5u" in lines


@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_every_amplifier_device_has_a_group(cell):
    cells = contrib.read_cells(contrib.ROOT / "spice" / f"{cell}.spice")
    devices, _ = contrib.flatten(cells, cell, contrib.PINS)
    groups = {path: contrib.group_of(path) for path, _, _, _ in devices}
    assert groups["core.XMinp"] == "input pair"
    assert groups["bpn.XNb"] == "pmos booster mirrors"
    assert groups["bnp.XMca"] == "nmos booster mirrors"
    assert sum(group == "cmfb sinks" for group in groups.values()) == 2
    assert len(devices) == 65


def test_sizes_read_with_their_unit():
    assert contrib.parse_size("0.5u") == pytest.approx(0.5e-6)
    assert contrib.parse_size("240u") == pytest.approx(240e-6)
    assert contrib.parse_size("2e-6") == pytest.approx(2e-6)
