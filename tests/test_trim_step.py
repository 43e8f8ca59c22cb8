import pytest

from valence import trim_step

CS = 410.0e-15
CF16 = 410.0e-15


def residues(step_below, step_above, offset=0.012, vin=trim_step.INPUT_V, cs=CS):
    """Residues of a flip-around stage whose Cf moves by the given fractions of Cf at word 16."""
    cf = {15: CF16 * (1 - step_below), 16: CF16, 17: CF16 * (1 + step_above)}
    gain = {word: 1 + cs / value for word, value in cf.items()}
    return {
        "w16p": gain[16] * vin + offset,
        "w16n": -gain[16] * vin + offset,
        "w15p": gain[15] * vin + offset,
        "w17p": gain[17] * vin + offset,
    }


def log_of(values):
    return "\n".join(f"residue_{name}_mv = {value * 1000:.6f}" for name, value in values.items())


def test_known_steps():
    below, above, gain, offset = trim_step.steps(residues(0.0015, 0.0015))
    assert below == pytest.approx(0.15, rel=1e-3)
    assert above == pytest.approx(0.15, rel=1e-3)
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert offset == pytest.approx(0.012, rel=1e-6)


def test_offset_is_taken_off():
    # with a 12 mV offset left in, G - 1 reads 15% high and the steps far off
    clean = trim_step.steps(residues(0.0015, 0.0015, offset=0.0))
    shifted = trim_step.steps(residues(0.0015, 0.0015, offset=0.012))
    assert shifted[0] == pytest.approx(clean[0], rel=1e-6)
    assert shifted[1] == pytest.approx(clean[1], rel=1e-6)


def test_unequal_cs_and_cf():
    # Cs 5% above Cf: the residue moves more per step, the step in Cf stays the same
    below, above, gain, _ = trim_step.steps(residues(0.001, 0.002, cs=1.05 * CF16))
    assert below == pytest.approx(0.1, rel=1e-3)
    assert above == pytest.approx(0.2, rel=1e-3)
    assert gain == pytest.approx(2.05, rel=1e-6)


@pytest.mark.parametrize("below, above", [(0.001, 0.002), (0.002, 0.001)])
def test_unequal_steps_in_both_orders(below, above):
    result = trim_step.steps(residues(below, above))
    assert result[0] == pytest.approx(below * 100, rel=1e-3)
    assert result[1] == pytest.approx(above * 100, rel=1e-3)


def test_swapped_words_read_negative():
    values = residues(0.0015, 0.0015)
    values["w15p"], values["w17p"] = values["w17p"], values["w15p"]
    below, above, _, _ = trim_step.steps(values)
    assert below < 0 and above < 0


def test_swapped_input_sign_fails():
    values = residues(0.0015, 0.0015)
    values["w16p"], values["w16n"] = values["w16n"], values["w16p"]
    with pytest.raises(trim_step.MeasureError):
        trim_step.steps(values)


def test_reads_the_log():
    values = residues(0.0015, 0.0015)
    read = trim_step.read_residues("Circuit: trimstep\n" + log_of(values) + "\nNote: done\n")
    assert read == pytest.approx(values, rel=1e-6)


def test_missing_residue_fails():
    values = residues(0.0015, 0.0015)
    del values["w17p"]
    with pytest.raises(trim_step.MeasureError, match="w17p"):
        trim_step.read_residues(log_of(values))


def test_garbled_residue_fails():
    text = log_of(residues(0.0015, 0.0015)).replace("residue_w15p_mv = ", "residue_w15p_mv = nan")
    with pytest.raises(trim_step.MeasureError):
        trim_step.read_residues(text)


def test_failed_measure_fails():
    text = log_of(residues(0.0015, 0.0015)) + "\nres4 failed!\n"
    with pytest.raises(trim_step.MeasureError, match="failures"):
        trim_step.read_residues(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(trim_step.MeasureError, match="no run log"):
        trim_step.main(tmp_path)


def test_main_prints_both_steps(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_of(residues(0.001, 0.002)))
    assert trim_step.main(tmp_path) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("step_pct = ")]
    assert [float(line.split("=")[1]) for line in printed] == pytest.approx([0.1, 0.2], rel=1e-3)
