import math

import pytest

from shoal import model_fit


def law_text(decade=0.13, follower=0.86, dark_pd=1.5):
    """A pixel whose pd falls by `decade` per decade from 1.0 V at 1 nA."""
    lines = ["reference_v = 0.45", "store_reference = 0.95", "calibrating_pd = 0.998",
             "read_pd_stepped = 1.008", f"dark_pd = {dark_pd}"]
    for exponent in range(-11, -5):
        pd = 1.0 - decade * (exponent + 9)
        column = 0.45 + follower * (pd - 1.0)
        out = column + 0.55
        lines.append(f"law 1e{exponent} {pd} {column} {out}")
    return "\n".join(lines)


def test_law_known_answer():
    law = model_fit.law_parameters(law_text())
    assert law["pd_per_decade"] == pytest.approx(0.13)
    assert law["column_per_pd"] == pytest.approx(0.86)
    assert law["pd_per_store"] == pytest.approx(0.8)
    assert law["calibration_shift"] == pytest.approx(-0.002)
    assert law["buffer_offset"] == pytest.approx(0.55)
    assert law["buffer_gain"] == pytest.approx(1.0)
    # 0.5 V above pd at 1 nA is 0.5 / 0.13 decades less current
    assert law["dark_current"] == pytest.approx(1e-9 * 10 ** (-0.5 / 0.13))


def test_law_slope_sign():
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text(decade=-0.13))


def test_law_garbled_and_missing():
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text().replace("law 1e-9 ", "law 1e-9 x"))
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text().replace("dark_pd", "dim_pd"))
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters("reference_v = 0.45")


def hold_text(injection, rate, line_moved, line_idle, per_volt=0.0):
    """Two hold runs: the store steps by `injection` by 21 us, then slopes; microvolts from the
    level before the edge."""
    lines = []
    for tag, gap in (("moved", line_moved), ("idle", line_idle)):
        slope = rate + per_volt * gap
        settled = injection + slope * 20e-6
        start = settled + slope * 29e-6
        stop = start + slope * 450e-6
        lines.append(f"{tag} {1e6 * settled} {1e6 * start} {1e6 * stop} {gap}")
    return "\n".join(lines)


def test_hold_known_answer():
    text = hold_text(-2e-3, -1.0, 0.15, 0.001, per_volt=20.0)
    warm = hold_text(-2e-3, -2.0, 0.15, 0.001, per_volt=20.0)
    hold = model_fit.hold_parameters(text, warm)
    assert hold["injection"] == pytest.approx(-2e-3, rel=1e-6)
    assert hold["droop_rate"] == pytest.approx(-1.0, rel=1e-6)
    assert hold["droop_per_volt"] == pytest.approx(20.0, rel=1e-6)
    # Twice the droop 20 K warmer is one doubling in 20 K
    assert hold["droop_octaves_per_kelvin"] == pytest.approx(1 / 20.0, rel=1e-6)


def test_hold_droop_falling_with_temperature():
    hold = model_fit.hold_parameters(hold_text(-2e-3, -2.0, 0.15, 0.001),
                                     hold_text(-2e-3, -1.0, 0.15, 0.001))
    assert hold["droop_octaves_per_kelvin"] == pytest.approx(-1 / 20.0, rel=1e-6)


def test_hold_droop_below_resolution():
    # 1 mV/s moves the store 0.45 uV over the window
    hold = model_fit.hold_parameters(hold_text(-2e-3, -1e-3, 0.15, 0.0),
                                     hold_text(-2e-3, 1e-3, 0.15, 0.0))
    assert hold["droop_octaves_per_kelvin"] == 0.0


def test_hold_rejects_droop_changing_sign():
    with pytest.raises(model_fit.FitError):
        model_fit.hold_parameters(hold_text(-2e-3, -2.0, 0.15, 0.001),
                                  hold_text(-2e-3, 1.0, 0.15, 0.001))


def test_hold_rejects_a_line_that_did_not_move():
    text = hold_text(-2e-3, -1.0, 0.002, 0.001)
    with pytest.raises(model_fit.FitError):
        model_fit.hold_parameters(text, text)


def test_hold_garbled_line_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.hold_parameters(hold_text(-2e-3, -1.0, 0.15, 0.0).replace("idle", "idle x"),
                                  hold_text(-2e-3, -1.0, 0.15, 0.0))


def select_text(falling, rising, step=-0.04):
    """Settling times to 1 mV of steps of e^6 mV, so each time is six time constants."""
    size = math.exp(6) * 1e-3
    lines = ["kick_rise_v = 0.004", "kick_fall_v = -0.0039", f"charge_step_v = {step}"]
    for (column, out), sign in ((falling, -1), (rising, 1)):
        lines.append(f"settling {6 * column} {sign * size} {6 * out} {sign * size}")
    return "\n".join(lines)


def test_select_takes_slower_edge_either_way():
    for falling, rising in (((2e-9, 8e-9), (4e-9, 30e-9)), ((4e-9, 30e-9), (2e-9, 8e-9))):
        select = model_fit.select_parameters(select_text(falling, rising))
        assert select["column_tau"] == pytest.approx(4e-9)
        assert select["buffer_tau"] == pytest.approx(26e-9)
    # 1 fC lowers pd by 40 mV on 25 fF
    assert select["pd_capacitance"] == pytest.approx(25e-15)


def test_select_rejects_wrong_signs():
    with pytest.raises(model_fit.FitError):
        model_fit.select_parameters(select_text((2e-9, 8e-9), (4e-9, 30e-9), step=0.04))
    with pytest.raises(model_fit.FitError):
        model_fit.select_parameters(select_text((8e-9, 2e-9), (9e-9, 3e-9)))
    swapped = select_text((2e-9, 8e-9), (4e-9, 30e-9)).replace("settling", "settling", 1)
    lines = swapped.splitlines()
    lines[-2], lines[-1] = lines[-1], lines[-2]
    with pytest.raises(model_fit.FitError):
        model_fit.select_parameters("\n".join(lines))


def amplifier_text(gain=-500.0, bare=176.0, with_store=54.0):
    return "\n".join([
        "closed_vcorr = 0.96", "closed_column = 0.4499", "reference_v = 0.45",
        f"open_gain = {gain}", f"pole_with_store_hz = {with_store}", f"pole_bare_hz = {bare}",
        "slew_v_per_s = -13000", "preset_level = 0.95",
    ])


def test_amplifier_known_answer():
    amplifier = model_fit.amplifier_parameters(amplifier_text(), {"store_reference": 0.95})
    assert amplifier["amplifier_gain"] == pytest.approx(500.0)
    # -0.1 mV at the column, and 10 mV above the store reference over a gain of 500
    assert amplifier["amplifier_offset"] == pytest.approx(-1e-4 + 0.01 / 500)
    # poles 176 and 54 Hz: the line is 54 / 122 of a store
    assert amplifier["line_per_store"] == pytest.approx(54.0 / 122.0)
    assert amplifier["amplifier_slew"] == pytest.approx(13000)


def test_amplifier_rejects_swapped_poles_and_sign():
    with pytest.raises(model_fit.FitError):
        model_fit.amplifier_parameters(amplifier_text(bare=54.0, with_store=176.0),
                                       {"store_reference": 0.95})
    with pytest.raises(model_fit.FitError):
        model_fit.amplifier_parameters(amplifier_text(gain=500.0), {"store_reference": 0.95})


def test_figures_skip_words_and_read_numbers():
    found = model_fit.figures("a = 1.5\nb = 2e-3\nc = nan\nd = 4 mV\n")
    assert found == {"a": 1.5, "b": 2e-3}
    assert math.isclose(model_fit.slope([0, 1, 2], [1, 3, 5]), 2.0)


def reading_figures(dark, bright, prefix=""):
    return model_fit.figures(f"{prefix}dark_out_v = {dark}\n{prefix}bright_out_v = {bright}\n")


def test_reading_agreement_known_answer():
    # The model reads 1.5 mV above the transistors dark and 4 mV below them bright.
    model = reading_figures(1.3415, 0.7830, "model_")
    transistors = reading_figures(1.3400, 0.7870)
    agreement = model_fit.reading_agreement(model, transistors)
    assert agreement == pytest.approx({"agree_dark_mv": 1.5, "agree_bright_mv": 4.0}, abs=1e-9)


def test_reading_agreement_missing_or_garbled():
    model = reading_figures(1.3415, 0.7830, "model_")
    with pytest.raises(model_fit.FitError):
        model_fit.reading_agreement(model, model_fit.figures("dark_out_v = 1.34\n"))
    with pytest.raises(model_fit.FitError):
        model_fit.reading_agreement(model, model_fit.figures(
            "dark_out_v = 1.34x\nbright_out_v = 0.787\n"))
    # A column that rises with light is a broken deck, not a disagreement.
    with pytest.raises(model_fit.FitError):
        model_fit.reading_agreement(model, reading_figures(0.787, 1.34))
    with pytest.raises(model_fit.FitError):
        model_fit.reading_agreement(reading_figures(1.3415, 0.7830), reading_figures(1.34, 0.787))
