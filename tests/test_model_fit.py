import math

import pytest

from shoal import model_fit, netlist


LIGHTS = (3e-11, 1e-10, 3e-10, 1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7)
KNOWN_LAW = {"pd_reference": 1.0, "pd_per_decade": 0.13, "slope_rise": 0.006,
             "specific_current": 3e-5}


def law_text(law=KNOWN_LAW, dark_current=2e-12, follower=(0.86, 0.026, -0.05),
             buffer=(0.98, 0.02, 0.07)):
    """A pixel on a known law, follower and buffer, with its dark pd where the law puts the dark
    current alone."""
    gain, gain_slope, gain_curvature = follower
    buffer_gain, bend, width = buffer

    def column(pd):
        offset = pd - law["pd_reference"]
        return 0.45 + offset * (gain + offset * (gain_slope / 2 + offset * gain_curvature / 3))

    def out(level):
        return (1.0 + buffer_gain * (level - 0.45)
                + bend * (math.exp(-level / width) - math.exp(-0.45 / width)))

    dark_pd = law["pd_reference"] - model_fit.load_drop(dark_current, law)
    # pd at 1 nA of light carries the dark current as well
    read_pd = law["pd_reference"] - model_fit.load_drop(1e-9 + dark_current, law)
    lines = ["reference_v = 0.45", "store_reference = 0.95", "calibrating_pd = 0.998",
             f"read_pd_stepped = {read_pd + 0.008:.9f}", f"dark_pd = {dark_pd:.9f}"]
    for light in LIGHTS:
        pd = law["pd_reference"] - model_fit.load_drop(light + dark_current, law)
        lines.append(f"law {light:g} {pd:.9f} {column(pd):.9f} {out(column(pd)):.9f}")
    for forced in (0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3):
        lines.append(f"transfer {forced} {column(forced):.9f} {out(column(forced)):.9f}")
    return "\n".join(lines)


def test_law_known_answer():
    law = model_fit.law_parameters(law_text())
    for name, value in KNOWN_LAW.items():
        assert law[name] == pytest.approx(value, rel=1e-3), name
    assert law["dark_current"] == pytest.approx(2e-12, rel=1e-3)
    assert law["column_reference"] == pytest.approx(0.45, abs=1e-6)
    assert law["column_per_pd"] == pytest.approx(0.86, rel=1e-4)
    assert law["follower_gain_slope"] == pytest.approx(0.026, abs=1e-4)
    assert law["follower_gain_curvature"] == pytest.approx(-0.05, abs=1e-3)
    assert law["buffer_offset"] == pytest.approx(0.55, abs=1e-6)
    assert law["buffer_gain"] == pytest.approx(0.98, rel=1e-4)
    assert law["buffer_bend"] == pytest.approx(0.02, rel=1e-3)
    assert law["buffer_bend_width"] == pytest.approx(0.07, rel=1e-3)
    assert law["pd_per_store"] == pytest.approx(0.8, rel=1e-6)
    assert law["calibration_shift"] == pytest.approx(-0.002, abs=1e-6)


def test_load_drop_known_answer():
    # Far below the specific current the law is a straight 130 mV a decade, steepening by 0.6% a
    # decade, so two decades up pd falls by 0.13 * (2 + 0.5 * 0.006 * 4).
    law = dict(KNOWN_LAW, specific_current=1e3)
    assert model_fit.load_drop(1e-7, law) == pytest.approx(0.13 * 2.012, rel=1e-5)
    assert model_fit.load_drop(1e-11, law) == pytest.approx(-0.13 * 1.988, rel=1e-5)
    # Strong inversion: 2 sqrt(I / Is) e-folds
    strong = dict(KNOWN_LAW, slope_rise=0.0, specific_current=1e-12)
    drop = model_fit.load_drop(1e-6, strong) - model_fit.load_drop(4e-6, strong)
    assert drop == pytest.approx(-0.13 / math.log(10) * 2 * 1000, rel=1e-6)


def test_straight_law_has_no_curvature():
    law = model_fit.law_parameters(law_text(dict(KNOWN_LAW, slope_rise=0.0, specific_current=1e-2)))
    assert law["pd_per_decade"] == pytest.approx(0.13, rel=1e-3)
    assert abs(law["slope_rise"]) < 1e-4
    assert law["specific_current"] > 1e-3


def test_law_slope_sign():
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text(dict(KNOWN_LAW, pd_per_decade=-0.13)))


def test_law_garbled_and_missing():
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text().replace("law 1e-09 ", "law 1e-09 x"))
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text().replace("law 1e-09 ", "law 2e-09 "))
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text().replace("dark_pd", "dim_pd"))
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(law_text().replace("transfer", "transform"))
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters("reference_v = 0.45")


def test_law_rejects_a_dark_level_below_the_reference():
    text = law_text()
    dark = next(line for line in text.splitlines() if line.startswith("dark_pd"))
    with pytest.raises(model_fit.FitError):
        model_fit.law_parameters(text.replace(dark, "dark_pd = 0.9"))


def test_buffer_wants_points_over_the_column():
    # Columns above 0.95 V alone leave the bend unknown.
    high = [(0.96 + 0.01 * step, 1.5 + 0.0098 * step) for step in range(10)]
    with pytest.raises(model_fit.FitError):
        model_fit.buffer_law(high, 0.45)


def test_follower_rejects_a_gain_through_zero():
    points = [(1.0 + offset, 0.45 + 0.86 * offset - 4.0 * offset ** 3) for offset in
              (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)]
    with pytest.raises(model_fit.FitError):
        model_fit.follower_law(points, 1.0)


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


def test_preset_speed_from_the_mirror_units(tmp_path):
    deck = tmp_path / "mirror.sp"
    deck.write_text("\n".join([".subckt ref_mirror vdd vss iref ref refpix tail preset_tail",
                               "Xsink vss iref ref ref_mirror_sink"]
                              + [f"Xtail{n} vdd turn tail ref_mirror_source" for n in range(8)]
                              + [f"Xpreset{n} vdd turn preset_tail ref_mirror_source"
                                 for n in range(12)] + [".ends ref_mirror"]) + "\n")
    assert model_fit.preset_speed(deck) == pytest.approx(2.5)
    assert model_fit.preset_speed() == pytest.approx(2.5)


def test_preset_speed_without_a_tail_fails(tmp_path):
    deck = tmp_path / "mirror.sp"
    deck.write_text(".subckt ref_mirror vdd tail preset_tail\n"
                    "Xpreset vdd turn preset_tail ref_mirror_source\n.ends ref_mirror\n")
    with pytest.raises(RuntimeError):
        model_fit.preset_speed(deck)
    with pytest.raises(netlist.NetlistError):
        model_fit.preset_speed(tmp_path / "absent.sp")
