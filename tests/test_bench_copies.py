"""Benches that copy the column's top level with a probe or a step must match it instance for instance."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_body(text, name):
    lines = logical_lines(text)
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
        end = next(i for i, line in enumerate(lines) if i > start and line.split()[0] == ".ends")
    except StopIteration:
        raise AssertionError(f"no subcircuit {name}") from None
    return lines[start + 1:end]


def test_calloop_ac_copy_matches_top():
    top = subcircuit_body((ROOT / "spice/shoal_column.sp").read_text(), "shoal_column")
    bench = logical_lines((ROOT / "benches/calloop_ac.sp").read_text())
    instances = {line.split()[0]: line for line in bench
                 if line.split()[0] in {"Xpixels", "Xvref", "Xota", "Xmirror", "Xsource", "Xbuffer"}}
    # the probe splits the correction line into 'line' (column side) and 'amplifier' (OTA side)
    expected = {}
    for line in top:
        name = line.split()[0]
        words = line.split()
        if name == "Xpixels":
            words = ["line" if word == "vcorr" else word for word in words]
        if name == "Xota":
            words = ["amplifier" if word == "vcorr" else word for word in words]
        expected[name] = " ".join(words)
    assert {name: " ".join(line.split()) for name, line in instances.items()} == expected


@pytest.mark.parametrize("deck", ["benches/droop.sp", "benches/model/column.sp"])
def test_stepped_copy_matches_top(deck):
    top = subcircuit_body((ROOT / "spice/shoal_column.sp").read_text(), "shoal_column")
    copy = subcircuit_body((ROOT / deck).read_text(), "stepped_column")
    # the step source sits between the generator's output ('generated') and vref
    steps = [line for line in copy if line.split()[0] == "Vstep"]
    assert len(steps) == 1 and steps[0].split()[1:3] == ["vref", "generated"]
    expected = [" ".join("generated" if word == "vref" and line.startswith("Xvref") else word
                         for word in line.split()) for line in top]
    assert [" ".join(line.split()) for line in copy if not line.startswith("Vstep")] == expected


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        subcircuit_body("* nothing here\n", "fvf_buffer")
