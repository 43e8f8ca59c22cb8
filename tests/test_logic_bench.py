import pytest

from valence import logic_bench

RUN = """samples = 256
failures = 3
rtl/correction_tb.sv:122: $finish called at 26300000 (1ps)
"""


def test_counts_read_from_the_testbench():
    assert logic_bench.read_check(RUN, 256) == 3
    assert logic_bench.read_check(RUN.replace("failures = 3", "failures = 30"), 256) == 30
    assert logic_bench.read_count("unknown_outputs = 4\n", "unknown_outputs") == 4


@pytest.mark.parametrize("text", [
    RUN.replace("failures = 3\n", ""),
    RUN + "failures = 0\n",
    RUN.replace("failures = 3", "failures = x"),
    RUN.replace("failures = 3", "failures = -1"),
])
def test_a_missing_doubled_or_garbled_count_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_check(text, 256)


def test_a_short_run_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_check(RUN, 1024)


def test_a_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.main()


def test_the_testbench_refuses_a_garbled_vector_file(tmp_path):
    image = tmp_path / "correction_tb.vvp"
    logic_bench.run(["iverilog", "-g2012", "-o", image, *logic_bench.SOURCES], tmp_path / "compile.log")
    rows = (logic_bench.FOLDER / logic_bench.FILES[0]).read_text().splitlines()
    rows[3] = rows[3][:14] + "x" + rows[3][15:]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(rows) + "\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["vvp", "-n", image, f"+vectors={garbled}"], tmp_path / "garbled.log")
