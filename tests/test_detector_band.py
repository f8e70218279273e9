import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "detector.spice"


def band_half(sink_mv, source_mv, tmp_path):
    """The detector bench's own narrower-side line, run by ngspice on two given edges."""
    lines = [line.strip() for line in DECK.read_text().splitlines() if line.strip().startswith("let band_half_mv = ")]
    assert len(lines) == 1, "the detector bench has no single band_half_mv line"
    deck = tmp_path / "band.sp"
    deck.write_text(f"* band check\n.control\nlet band_snk_mv = {sink_mv}\nlet band_src_mv = {source_mv}\n"
                    f"{lines[0]}\necho \"band_half_mv = $&band_half_mv\"\n.endc\n.end\n")
    assert shutil.which("ngspice"), "ngspice is missing"
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^band_half_mv = (\S+)$", result.stdout, flags=re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def test_narrower_side_in_both_orders(tmp_path):
    assert band_half(2.625, -2.125, tmp_path) == pytest.approx(2.125)
    assert band_half(2.125, -2.625, tmp_path) == pytest.approx(2.125)


def test_an_edge_on_the_wrong_side_of_vref_is_negative(tmp_path):
    assert band_half(-0.875, -2.375, tmp_path) == pytest.approx(-0.875)
    assert band_half(2.875, 0.375, tmp_path) == pytest.approx(-0.375)


def test_a_missing_edge_gives_no_figure(tmp_path):
    with pytest.raises(AssertionError):
        band_half("sink_edge_not_measured", -2.125, tmp_path)
