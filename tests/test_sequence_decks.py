"""The core, darkcal, fpn and recovery decks are generated; the committed decks must be what the generator prints."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "scripts" / "sequence_decks.py"


@pytest.mark.parametrize("deck", ["core", "darkcal", "fpn", "recovery"])
def test_committed_deck_is_generated(deck):
    result = subprocess.run([sys.executable, str(GENERATOR), deck], capture_output=True,
                            text=True, check=True)
    assert (ROOT / "benches" / f"{deck}.sp").read_text() == result.stdout


def test_unknown_deck_fails():
    result = subprocess.run([sys.executable, str(GENERATOR), "nodeck"], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert result.stdout == ""
