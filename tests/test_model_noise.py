import math

import numpy as np
import pytest

from valence import model_noise
from valence.model_noise import MeasureError


# spectra

def test_one_pole_area():
    # 10 nV/rtHz through a 100 MHz pole: pi/2 * 100 MHz of noise bandwidth
    assert model_noise.one_pole_rms(10e-9, 100e6) == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * 100e6))
    assert model_noise.one_pole_rms(10e-9, 100e6, 1e9) == pytest.approx(10e-9 * math.sqrt(100e6 * math.atan(10)))


def test_table_of_one_pole_matches_its_area():
    frequency = np.logspace(3, 10, 7 * 40 + 1)
    density = 10e-9 / np.sqrt(1 + (frequency / 100e6) ** 2)
    expected = model_noise.one_pole_rms(10e-9, 100e6, 1e9)
    assert model_noise.integrate_rms(frequency, density, 1e9) == pytest.approx(expected, rel=2e-3)


def test_white_table():
    frequency = np.logspace(0, 6, 121)
    density = np.full_like(frequency, 4e-9)
    # 4 nV/rtHz over 1 MHz is 4 uV
    assert model_noise.integrate_rms(frequency, density) == pytest.approx(4e-6, rel=1e-3)
    assert model_noise.integrate_rms(frequency, density, 2.5e5) == pytest.approx(2e-6, rel=1e-3)


def test_integration_outside_the_table_fails():
    frequency = np.logspace(3, 6, 31)
    density = np.ones_like(frequency)
    with pytest.raises(MeasureError):
        model_noise.integrate_rms(frequency, density, 1e7)
    with pytest.raises(MeasureError):
        model_noise.integrate_rms(frequency, density, 100)


def test_band_of_one_pole():
    frequency = np.logspace(3, 10, 281)
    gain = 0.99 / np.sqrt(1 + (frequency / 70e6) ** 2)
    midband, band = model_noise.closed_loop_band(frequency, gain)
    assert midband == pytest.approx(0.99, rel=1e-3)
    assert band == pytest.approx(70e6, rel=0.01)


def test_band_after_a_high_pass():
    # the DC servos cut the response below 160 kHz: the band is the upper edge
    frequency = np.logspace(3, 10, 281)
    low = (frequency / 160e3) / np.sqrt(1 + (frequency / 160e3) ** 2)
    gain = low / np.sqrt(1 + (frequency / 60e6) ** 2)
    assert model_noise.closed_loop_band(frequency, gain)[1] == pytest.approx(60e6, rel=0.02)


def test_amplifier_noise_refers_over_twice_the_cs_gain():
    frequency = np.logspace(3, 10, 281)
    gain = 0.5 / np.sqrt(1 + (frequency / 50e6) ** 2)
    density = 20e-9 / np.sqrt(1 + (frequency / 50e6) ** 2)
    figures = model_noise.amplifier_noise(frequency, gain, frequency, density)
    assert figures["amp_out_v_rms"] == pytest.approx(model_noise.one_pole_rms(20e-9, 50e6, 500e6), rel=5e-3)
    assert figures["closed_gain"] == pytest.approx(1.0, rel=1e-3)
    assert figures["amp_in_v_rms"] == pytest.approx(figures["amp_out_v_rms"], rel=1e-3)


# kT/C

def test_ktc_of_stage1_at_125c():
    # 800 fF a side at 125 C: 117 uV differential
    assert model_noise.ktc_rms(800e-15, 125) == pytest.approx(117.2e-6, rel=2e-3)


def test_ktc_follows_temperature_and_capacitance():
    assert model_noise.ktc_rms(400e-15, 27) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 400e-15))
    assert model_noise.ktc_rms(400e-15, 27) > model_noise.ktc_rms(800e-15, 27)
    with pytest.raises(MeasureError):
        model_noise.ktc_rms(0, 27)


CORE = """\
.subckt core sa sb csa csb cfa cfb
X1 sa csa cap_cmim w=8.11u l=8.11u
X2 sa cfa cap_cmim l=8.11u w=8.11u
X3 sb csb cap_cmim w=8.11u l=8.11u
X4 sb cfb cap_cmim w=8.11u l=8.11u
X5 sa tfa cap_cmim w=4.42u l=4.42u
X6 vss vss cap_cmim w=8.11u l=8.11u
.ends
"""


def test_sampling_capacitance_counts_cs_and_cf():
    unit = 1.5e-15 * 8.11 ** 2 + 40e-18 * 4 * 8.11
    body = model_noise.subckt_body(CORE, "core")
    assert model_noise.sampling_capacitance(body, 1.5e-15) == pytest.approx(2 * unit)
    assert unit == pytest.approx(100e-15, rel=0.02)


def test_unequal_sides_add_in_power_and_no_capacitor_fails():
    unit = 1.5e-15 * 8.11 ** 2 + 40e-18 * 4 * 8.11
    body = model_noise.subckt_body(CORE.replace("X4 sb cfb", "X4 sb xfb"), "core")
    # one unit left on side b against two on side a: 1/(1/2 + 1/1) * 2 = 4/3 units
    assert model_noise.sampling_capacitance(body, 1.5e-15) == pytest.approx(4 / 3 * unit)
    with pytest.raises(MeasureError):
        model_noise.sampling_capacitance("R1 sa 0 1k\n", 1.5e-15)


def test_header_facts(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n")
    header = f".lib {library} cap_bcs\n.temp 125\n.param vdd=1.08\n"
    assert model_noise.header_temperature(header) == 125
    assert model_noise.header_cap_area(header) == pytest.approx(1.35e-15)
    with pytest.raises(MeasureError):
        model_noise.header_temperature(".param vdd=1.2\n")
    with pytest.raises(MeasureError):
        model_noise.header_cap_area(".temp 27\n")


def test_noise_deck_refuses_klu(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mdac1 a b\n.ends\n")
    assert "noise v(o1p,o1n) vdrive1" in model_noise.noise_deck(".temp 27\n", netlist)
    with pytest.raises(MeasureError):
        model_noise.noise_deck(".temp 27\n.option klu\n", netlist)


# log lines and tables

def test_read_value_and_garbled_lines():
    assert model_noise.read_value("ngspice_total1_v = 0.000372\n", "ngspice_total1_v") == pytest.approx(3.72e-4)
    with pytest.raises(MeasureError):
        model_noise.read_value("other = 1\n", "ngspice_total1_v")
    with pytest.raises(MeasureError):
        model_noise.read_value("ngspice_total1_v = nope\n", "ngspice_total1_v")


def test_tables(tmp_path):
    path = tmp_path / "spectrum.txt"
    frequency = np.logspace(3, 6, 31)
    np.savetxt(path, np.column_stack([frequency, np.ones_like(frequency)]))
    assert len(model_noise.read_table(path)[0]) == 31
    with pytest.raises(MeasureError):
        model_noise.read_table(tmp_path / "missing.txt")
    path.write_text("1e3 1e-9\n2e3 garbled\n")
    with pytest.raises(MeasureError):
        model_noise.read_table(path)
    np.savetxt(path, np.column_stack([frequency[::-1], np.ones_like(frequency)]))
    with pytest.raises(MeasureError):
        model_noise.read_table(path)


def sample_log(first, count, skip=None):
    lines = []
    for index in range(first, first + count):
        if index != skip:
            lines.append(f"sample {index} 50.25 50.8 51.56 52.78 0.1 0.001 0.09 0.015")
    return "\n".join(lines) + "\n"


def test_sample_lines():
    samples = model_noise.read_samples(sample_log(2, 10), 2, 10)
    assert [sample["index"] for sample in samples] == list(range(2, 12))
    assert samples[0]["early_ns"] == 50.8
    with pytest.raises(MeasureError):
        model_noise.read_samples(sample_log(2, 10, skip=5), 2, 10)
    with pytest.raises(MeasureError):
        model_noise.read_samples(sample_log(2, 10).replace("0.09", "nan"), 2, 10)
    with pytest.raises(MeasureError):
        model_noise.read_samples(sample_log(2, 10).replace("0.09", "x0.09"), 2, 10)


# sampling error

def spread_samples(count=10):
    instants = np.arange(2, 2 + count) * 100e-9 + 50.8e-9
    phase = 2 * math.pi * model_noise.SINE_HZ * instants
    return (model_noise.SINE_PEAK * np.sin(phase),
            model_noise.SINE_PEAK * 2 * math.pi * model_noise.SINE_HZ * np.cos(phase))


def test_fit_recovers_known_coefficients_and_signs():
    values, slopes = spread_samples()
    truth = {"a0": 0.5e-3, "a1": -4e-3, "b": -15e-12, "c": 8e-12}
    errors = [model_noise.apply_error(truth, value, slope) for value, slope in zip(values, slopes)]
    found = model_noise.fit_error(values, slopes, errors)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-15)
    assert found["residual_v_rms"] < 1e-9


def test_fit_takes_the_quadratic_only_where_needed():
    values, slopes = spread_samples(12)
    linear = {"a0": 0.0, "a1": 1e-3, "b": -5e-12, "c": 0.0}
    points = {"value": values, "slope": slopes,
              "error": np.array([model_noise.apply_error(linear, v, s) for v, s in zip(values, slopes)])}
    assert model_noise.fit_samples(points)["a2"] == 0.0
    bent = dict(linear, a2=0.02)
    points["error"] = np.array([model_noise.apply_error(bent, v, s) for v, s in zip(values, slopes)])
    assert model_noise.fit_samples(points)["a2"] == pytest.approx(0.02, rel=1e-6)


def test_fit_needs_spread_samples():
    with pytest.raises(MeasureError):
        model_noise.fit_error([0.1] * 3, [1e6] * 3, [0.0] * 3)
    with pytest.raises(MeasureError):
        model_noise.fit_error([0.1] * 8, [1e6] * 8, [0.0] * 8)


def synthetic_samples(delay, ratio=0.5):
    """Samples of a network that holds the input `delay` late, with a summing-node parasitic."""
    samples = []
    for index in range(2, 12):
        early = 50.8
        instant = index * 100e-9 + early * 1e-9
        held = model_noise.SINE_PEAK * math.sin(2 * math.pi * model_noise.SINE_HZ * (instant - delay))
        summing_open, summing_gap = 0.001 * (-1) ** index, 0.02 * (-1) ** index
        samples.append({"index": index, "clock_ns": 50.25, "early_ns": early,
                        "held_open": held + ratio * summing_open, "summing_open": summing_open,
                        "held_gap": held + ratio * summing_gap, "summing_gap": summing_gap})
    return samples


def test_late_sampling_gives_a_positive_aperture():
    samples = synthetic_samples(20e-12)
    points = model_noise.sample_errors(samples)
    assert points["parasitic_ratio"] == pytest.approx(0.5)
    found = model_noise.fit_samples(points)
    # error = v(t - 20 ps) - v(t), about -20 ps times dv/dt
    assert -found["b"] == pytest.approx(20e-12, rel=0.02)
    early = model_noise.fit_samples(model_noise.sample_errors(synthetic_samples(-20e-12)))
    assert -early["b"] == pytest.approx(-20e-12, rel=0.02)


def test_parasitic_ratio_needs_movement():
    samples = synthetic_samples(0)
    for sample in samples:
        sample["summing_gap"] = sample["summing_open"]
    with pytest.raises(MeasureError):
        model_noise.parasitic_ratio(samples)


def test_input_noise_weights_later_stages():
    stage1 = {"ktc_v_rms": 100e-6, "amp_in_v_rms": 0.0}
    stage = {"ktc_v_rms": 0.0, "amp_in_v_rms": 200e-6}
    # stage 2 counts over 2, stage 3 over 4 ...
    expected = math.sqrt(100e-6 ** 2 + sum((200e-6 / 2 ** k) ** 2 for k in range(1, 6)))
    assert model_noise.input_noise({"stage1": stage1, "stage": stage}) == pytest.approx(expected)
