# ----------------------------------------------------------------------------
# test_model.py  known answers of the regulator model
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from citron import model
from citron import model_bench

FREQUENCY = np.logspace(0, 9, 2001)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def single_pole(gain, pole_hz):
    return gain / (1 + 1j * FREQUENCY / pole_hz)


def test_single_pole_margin():
    crossover, margin = model.margins(single_pole(1000, 1e3), FREQUENCY)
    expected = 1e3 * np.sqrt(1000**2 - 1)
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(expected / 1e3)), abs=0.2)


def test_two_pole_margin():
    gain = 1000 / ((1 + 1j * FREQUENCY / 1e3) * (1 + 1j * FREQUENCY / 1e6))
    crossover, margin = model.margins(gain, FREQUENCY)

    # |T| = 1 solved for two real poles
    square = FREQUENCY**2
    magnitude = 1000 / np.sqrt((1 + square / 1e6) * (1 + square / 1e12))
    expected = FREQUENCY[np.argmin(np.abs(magnitude - 1))]
    phase = np.degrees(np.arctan(expected / 1e3) + np.arctan(expected / 1e6))
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - phase, abs=0.5)
    assert 50 < margin < 55


def test_inverted_loop_has_no_margin():
    _, margin = model.margins(-single_pole(1000, 1e3), FREQUENCY)
    assert margin < 0


def test_second_crossing_sets_margin():
    # a resonance lifts the gain through 0 dB again at a worse phase
    s = 2j * np.pi * FREQUENCY
    resonance = 1 / (1 + s / (2 * np.pi * 5e6) / 20 + (s / (2 * np.pi * 5e6)) ** 2)
    gain = single_pole(1000, 1e3) * (1 + s / (2 * np.pi * 2e6)) ** -1 * resonance * 10
    crossover, margin = model.margins(gain, FREQUENCY)
    assert crossover > 3e6
    assert margin < 0


def test_loop_gain_of_the_stages():
    amp = model.Amplifier(gm=1e-4, ro=1e6, c1=1e-12, rd=1e5, cd=1e-12, isat=1e-5)
    buf = model.Buffer(gain=0.9, pole_hz=1e7, slew=1e7)
    out = model.Output(r=100, esr=0.01)
    loop = model.loop_gain(0.5, amp, buf, 0.2, out)
    assert abs(loop(0)) == pytest.approx(0.5 * 100 * 0.9 * 0.2 * 100, rel=1e-6)

    # far above its poles the output is the capacitor and its ESR
    assert abs(model.output_tf(out)(2j * np.pi * 1e5)) == pytest.approx(
        abs(0.01 + 1 / (2j * np.pi * 1e5 * 1e-6) + 2j * np.pi * 1e5 * 1e-9), rel=0.01)


def test_damper_fit_recovers_its_values():
    values = (4e5, 0.3e-12, 2.5e5, 2.2e-12)
    frequency = np.logspace(1, 6.5, 120)
    impedance = model.damped_node(2j * np.pi * frequency, *values)
    fitted = model.fit_damped_node(frequency, impedance, guess=(1e6, 1e-12, 1e5, 1e-12))
    assert fitted == pytest.approx(values, rel=0.01)


def test_damper_fit_refuses_another_shape():
    frequency = np.logspace(1, 6.5, 120)
    impedance = 1e5 / (1 + 1j * frequency / 1e3) ** 3
    with pytest.raises(model.ModelError):
        model.fit_damped_node(frequency, impedance)


def test_single_pole_fit():
    gain, pole = model.fit_single_pole(FREQUENCY, single_pole(0.95, 8e6))
    assert gain == pytest.approx(0.95, rel=1e-3)
    assert pole == pytest.approx(8e6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_single_pole(FREQUENCY, single_pole(0.95, 8e6) ** 3)


def test_mirror_pole_adds_its_lag():
    amp = model.Amplifier(gm=1e-4, ro=1e6, c1=1e-12, rd=1e5, cd=1e-12, isat=1e-5)
    lagging = model.Amplifier(gm=1e-4, ro=1e6, c1=1e-12, rd=1e5, cd=1e-12, isat=1e-5,
                              mirror_pole_hz=5e6)
    at = 2j * np.pi * 5e6
    lag = np.angle(model.amplifier_tf(lagging)(at) / model.amplifier_tf(amp)(at), deg=True)
    assert lag == pytest.approx(-45, abs=0.1)


def test_pole_from_phase():
    assert model.pole_from_phase(FREQUENCY, single_pole(0.9, 7e6)) == pytest.approx(7e6, rel=0.01)


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    figures = dict(list({"0": 89.5, "0.05": 47.2, "0.01": 61.4}.items())[::order])
    assert model.least(figures) == ("0.05", 47.2)
    assert model.greatest(figures) == ("0", 89.5)


def test_pick_from_nothing_fails():
    with pytest.raises(model.ModelError):
        model.least({})


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------
def linear_pass(gm_pass, idle=1e-3, gate_idle=1.0):
    gate = np.linspace(0, 2, 2001)
    return model.PassDevice(gate, idle + gm_pass * (gate_idle - gate) + 1.0)


def one_point(amp, buf, level=1.0):
    return model.Swing([level], [amp], [buf], level)


def test_single_pole_step():
    # fast amplifier and buffer: the output sees one pole, G / C
    amp = model.Amplifier(gm=1e-3, ro=1e5, c1=1e-15, rd=1e12, cd=1e-18, isat=1.0)
    buf = model.Buffer(gain=1.0, pole_hz=1e11, slew=1e12)
    out = model.Output(r=1e9, esl=0)
    conductance = 0.5 * 1e-3 * 1e5 * 1.0 * 0.1
    time, vout, drop = model.load_step(0.5, one_point(amp, buf), linear_pass(0.1), 1.0, out,
                                       step=0.05, edge=1e-9, span=20e-6)
    tau = out.c / conductance
    assert drop == pytest.approx(0.05 / conductance, rel=0.02)
    halfway = np.interp(tau, time, vout)
    assert halfway == pytest.approx(-0.05 / conductance * (1 - np.exp(-1)), rel=0.03)


def test_step_without_loop_discharges_the_capacitor():
    amp = model.Amplifier(gm=1e-12, ro=1e5, c1=1e-12, rd=1e5, cd=1e-12, isat=1e-6)
    buf = model.Buffer(gain=1.0, pole_hz=1e7, slew=1e7)
    out = model.Output(r=1e9, esr=0.01, esl=0)
    _, _, drop = model.load_step(0.5, one_point(amp, buf), linear_pass(0.1), 1.0, out,
                                 step=0.05, edge=100e-9, span=1e-6)
    assert drop == pytest.approx(0.05 * (1e-6 - 50e-9) / 1e-6 + 0.05 * 0.01, rel=0.01)


def test_pass_curve_must_fall():
    with pytest.raises(model.ModelError):
        model.PassDevice([0, 1, 2], [1e-3, 2e-3, 3e-3])


# ----------------------------------------------------------------------------
# Noise and errors
# ----------------------------------------------------------------------------
def test_white_noise_band():
    frequency = np.logspace(0, 6, 601)
    rms = model.integrated_rms(frequency, np.full_like(frequency, 100e-9))
    assert rms == pytest.approx(100e-9 * np.sqrt(100e3 - 10), rel=0.01)


def test_noise_band_must_be_covered():
    frequency = np.logspace(2, 6, 401)
    with pytest.raises(model.ModelError):
        model.integrated_rms(frequency, np.ones_like(frequency))


def test_load_regulation():
    amp = model.Amplifier(gm=2e-4, ro=5e5, c1=1e-12, rd=1e5, cd=1e-12, isat=1e-5)
    buf = model.Buffer(gain=0.9, pole_hz=1e7, slew=1e7)
    shift = model.load_regulation(0.5, one_point(amp, buf), linear_pass(0.2), 1.0, 0.05)
    assert shift == pytest.approx(-0.25 / (0.9 * 100 * 0.5), rel=1e-3)


def test_swing_interpolates_the_gain():
    # ro falls linearly to half, so the input shift is the log of its ratio
    # over gm and the slope of ro
    buf = model.Buffer(gain=1.0, pole_hz=1e7, slew=1e7)
    high = model.Amplifier(gm=1e-4, ro=1e6, c1=1e-12, rd=1e5, cd=1e-12, isat=1e-5)
    low = model.Amplifier(gm=1e-4, ro=5e5, c1=1e-12, rd=1e5, cd=1e-12, isat=1e-5)
    for order in (1, -1):
        swing = model.Swing([1.2, 0.7][::order], [high, low][::order], [buf, buf], 1.2)
        assert swing.input_shift(-0.5) == pytest.approx(-np.log(2) / (1e-4 * 1e6), rel=1e-3)
        assert swing.gate_shift(-0.5) == pytest.approx(-0.5, rel=1e-6)
        assert swing.value("ro", -0.25) == pytest.approx(7.5e5)


def test_output_band():
    offsets = np.array([-2e-3, 0, 2e-3, 0])
    ratios = np.full(4, 0.5)
    low, high, sigma = model.output_band(1.2, [-0.01, 0.005], offsets, ratios, 0.5)
    expected_sigma = np.std(offsets / 0.5, ddof=1)
    assert sigma == pytest.approx(expected_sigma)
    assert low == pytest.approx(1.2 - 0.01 - 3 * expected_sigma)
    assert high == pytest.approx(1.2 + 0.005 + 3 * expected_sigma)


def test_output_band_divider_error_sign():
    # a lower ratio raises the output
    low, high, _ = model.output_band(1.2, [0], [0, 0], [0.499, 0.497], 0.5)
    assert low > 1.2 - 0.02 and high > 1.2


# ----------------------------------------------------------------------------
# Bench input
# ----------------------------------------------------------------------------
def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_columns(tmp_path):
    rows = [[f, f * 2, 0.5, f, 3.0, -1.0] for f in (10.0, 20.0, 40.0)]
    write(tmp_path / "gains", rows)
    sweep, (first, second) = model_bench.read_columns(tmp_path / "gains", 2)
    assert list(sweep) == [10, 20, 40]
    assert second[0] == 3 - 1j
    assert first[2] == 80 + 0.5j


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(model_bench.RunError):
        model_bench.read_columns(tmp_path / "gains", 2)


@pytest.mark.parametrize("text", [
    "1 2 3\n2 nan 3\n3 4 5\n",
    "1 2 3\n2 x 3\n3 4 5\n",
    "1 2 3 4\n2 3 4 5\n3 4 5 6\n",
    "",
    "3 2 3\n2 2 3\n1 4 5\n",
])
def test_garbled_run_output_fails(tmp_path, text):
    (tmp_path / "noise").write_text(text)
    with pytest.raises(model_bench.RunError):
        model_bench.read_columns(tmp_path / "noise", 1)


def test_tagged_lines():
    log = "note\nop 0 1.2 0.6\nop 0.05 1.19 0.59\n"
    assert model_bench.read_tagged(log, "op", 3) == [[0, 1.2, 0.6], [0.05, 1.19, 0.59]]
    with pytest.raises(model_bench.RunError):
        model_bench.read_tagged(log, "sample", 3)
    with pytest.raises(model_bench.RunError):
        model_bench.read_tagged("op 0 1.2 x\n", "op", 3)


def test_transistor_undershoot():
    time = np.linspace(0, 16e-6, 3201)
    vout = 1.2 - 0.03 * np.sin(np.pi * np.clip(time - 10e-6, 0, 1e-6) / 1e-6) ** 2
    assert model_bench.undershoot(time, vout) == pytest.approx(0.03, rel=1e-3)

    drifting = vout + (time - 10e-6) * 1e3 * (time < 10e-6)
    with pytest.raises(model_bench.RunError):
        model_bench.undershoot(time, drifting)


def test_sample_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = model_bench.sample_header(header, tmp_path, 7).read_text()
    assert ".option seed=7" in text and "MC_MM_SWITCH=1" in text
    header.write_text(".temp 27\n")
    with pytest.raises(model_bench.RunError):
        model_bench.sample_header(header, tmp_path, 7)
