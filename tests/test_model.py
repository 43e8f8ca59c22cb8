import numpy as np
import pytest

from valence import model
from valence.pipeline import LSB, VREF, code_centre


def stage(nominal=2.0, **changes):
    gain = nominal
    curve = np.linspace(-0.35, 0.35, 15)
    params = {"gain": gain, "dac_step_v": VREF * (gain - 1), "offset_v": 0.0, "settle_error": 0.0,
              "threshold_high_v": VREF / 4, "threshold_low_v": -VREF / 4,
              "curve_in_v": list(curve), "curve_out_v": list(gain * curve)}
    params.update(changes)
    return params


def params(first_gain=2.0, **first):
    return {"first": stage(first_gain, **first), "cell": stage(),
            "trim_gains": {8: first_gain - 8 * 0.0015, 24: first_gain + 8 * 0.0015},
            "flash_v": [-VREF / 2, 0.0, VREF / 2]}


def test_ideal_pipeline_gives_every_code_at_its_centre():
    converter = model.Converter.from_params(params())
    codes = converter.convert(np.array([code_centre(code) for code in range(256)]))
    assert list(codes) == list(range(256))


def test_ideal_pipeline_has_flat_density_and_quantisation_sndr():
    figures = model.figures(model.Converter.from_params(params()))
    assert figures["dnl_lsb"] < 0.02
    # 6.02 N + 1.76 at -0.5 dBFS
    assert figures["sndr_db"] == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.5)


@pytest.mark.parametrize("error, missing", [(-1 / 32, 2), (+1 / 32, 0)])
def test_stage1_ratio_error_leaves_its_code_gap(error, missing):
    # Cs/Cf = 1 - 1/32 makes the code jump by 2 at each stage-1 decision point, which skips one
    # code there; 1 + 1/32 steps 2 codes back instead, so that two codes are hit twice as often
    converter = model.Converter.from_params(params(first_gain=2 + error))
    count = 256 * 64
    ramp = -VREF + 2 * VREF * (np.arange(count) + 0.5) / count
    codes = converter.convert(ramp)
    counts = np.bincount(codes, minlength=256)[1:255]
    assert int(np.sum(counts == 0)) == missing
    assert model.dnl(codes) == pytest.approx(1.0, abs=0.05)
    assert model.figures(converter)["sndr_db"] < model.figures(model.Converter.from_params(params()))["sndr_db"] - 1


def test_trim_on_the_model_finds_the_balancing_word():
    # +0.6% on Cs/Cf at word 16; each step takes 0.15% off, so word 20 balances
    gains = {8: 2.006 + 8 * 0.0015, 24: 2.006 - 8 * 0.0015}
    values = params(first_gain=2.006)
    values["trim_gains"] = gains
    result = model.find_word(model.Converter.from_params(values))
    assert result.word == 20
    assert result.gap_per_step < 0


def test_trim_ratio_is_linear_between_the_words():
    trim = model.Trim.from_gains({24: 1.99, 8: 2.01})
    assert trim.ratio(16) == pytest.approx(1.0)
    assert trim.ratio(0) == pytest.approx(1.02)
    with pytest.raises(model.ModelError):
        trim.ratio(32)


def test_bend_reproduces_the_measured_curve_and_compresses():
    curve = np.linspace(-0.35, 0.35, 15)
    bent = 2 * curve - 0.5 * curve ** 3
    first = model.StageModel.from_params(stage(curve_out_v=list(bent), settle_error=0.01))
    high, low = np.zeros(15, int), np.ones(15, int)
    assert np.allclose(first.residue(curve, high, low), bent)
    # at D = +1 the same bend is met one DAC step lower
    assert first.residue(np.array([0.3]), np.array([1]), np.array([1]))[0] == pytest.approx(
        (1 - 0.01) * first.bend(np.array([0.2]))[0])


def test_ramp_worst_against_the_end_line_in_both_directions():
    assert model.ramp_worst([0, 1, 2, 3, 4]) == 0
    assert model.ramp_worst([0, 1, 4, 3, 4]) == pytest.approx(2)
    assert model.ramp_worst([0, 1, 0, 3, 4]) == pytest.approx(2)
    with pytest.raises(model.ModelError):
        model.ramp_worst([4, 3])


def test_ramp_inputs_follow_the_transistor_ramp():
    values = model.ramp_inputs(-0.4, 0.4, 4, 16, 4)
    assert len(values) == 64
    assert values[0] == pytest.approx(-0.4 + 0.2 * 49.5 / 1600, abs=1e-9)
    assert np.all(np.diff(values) > 0)
    assert values[-1] < 0.4


@pytest.mark.parametrize("change", [{"gain": float("nan")}, {"gain": 4.0}, {"dac_step_v": 1.5}, {"dac_step_v": "0.4"},
                                    {"curve_out_v": [0.1] * 15}, {"curve_in_v": [0.0, 0.1]}])
def test_garbled_stage_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.Converter.from_params(params(**change))


def test_missing_parameters_fail():
    values = params()
    del values["first"]["offset_v"]
    with pytest.raises(model.ModelError):
        model.Converter.from_params(values)
    values = params()
    del values["flash_v"]
    with pytest.raises(model.ModelError):
        model.Converter.from_params(values)


def test_noise_lowers_the_sndr_by_its_known_amount():
    # 1 LSB rms of input noise over 0.29 LSB rms of quantisation: about 11 dB lower
    values = params()
    values["noise"] = {"first": {"ktc_v_rms": LSB}}
    noisy = model.figures(model.Converter.from_params(values))["sndr_db"]
    clean = model.figures(model.Converter.from_params(params()))["sndr_db"]
    assert clean - noisy == pytest.approx(10 * np.log10((1 + 1 / 12) / (1 / 12)), abs=1.5)


def test_sndr_of_a_pure_tone_and_of_a_bad_record():
    n = 4096
    tone = 100 * np.sin(2 * np.pi * 2047 * np.arange(n) / n) + 0.1 * np.sin(2 * np.pi * 5 * np.arange(n) / n)
    assert model.sndr_db(tone) == pytest.approx(60, abs=0.1)
    with pytest.raises(model.ModelError):
        model.sndr_db(tone[:10])


def test_single_input_gives_plain_bits_as_the_pipeline_does():
    from valence.pipeline import Pipeline
    converter = model.Converter.from_params(params())
    for vin in (-0.3, 0.0123, 0.25):
        assert converter.decisions(vin) == Pipeline().decisions(vin)


def test_trim_measured_at_one_word_holds_that_word_only():
    trim = model.Trim.from_gains({"19": 2.004})
    assert trim.ratio(19) == pytest.approx(1.004)
    with pytest.raises(model.ModelError):
        trim.ratio(18)
    with pytest.raises(model.ModelError):
        model.Trim.from_gains({8: 2.0, 16: 2.0, 24: 2.0})


def test_borrowed_curve_keeps_its_own_gain():
    curve = np.linspace(-0.35, 0.35, 15)
    bent = 2 * curve - 0.5 * curve ** 3
    native = model.StageModel.from_params(stage(2.01, curve_out_v=list(2.01 / 2 * bent)))
    borrowed = model.StageModel.from_params(stage(2.01, curve_out_v=list(bent), curve_gain=2.0))
    ideal = np.linspace(-0.6, 0.6, 7)
    assert np.allclose(native.bend(ideal), borrowed.bend(ideal), atol=2e-3)
    assert borrowed.bend(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-12)
