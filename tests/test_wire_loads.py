import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("wire_loads", Path(__file__).resolve().parent.parent / "layout/wire_loads.py")
wire_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_loads)


def test_couplings_kept_and_small_ones_split_to_ground(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\nC0 x_a vss 2e-15\nC1 x_a x_b 0.5e-15\nC2 x_b x_a 0.25e-15\nC3 x_a pre 0.1e-15\nX0 x_a g vss vss nmos\n")
    pairs = wire_loads.read(path)
    assert pairs[("x_a", "x_b")] == pytest.approx(0.75e-15)
    kept, to_ground = wire_loads.loads(pairs, "vss")
    assert kept == {("x_a", "x_b"): pytest.approx(0.75e-15)}
    assert to_ground["x_a"] == pytest.approx(2.05e-15)
    assert to_ground["pre"] == pytest.approx(0.05e-15)
    text = wire_loads.lines(kept, to_ground, "vss")
    assert "cw_x_a__x_b x_a x_b 0.75f" in text
    assert "cw_x_a x_a vss 2.05f" in text


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_loads.read(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no capacitors\nX0 a b c d nmos\n")
    with pytest.raises(ValueError):
        wire_loads.read(empty)
    short = tmp_path / "short.spice"
    short.write_text("C0 a 1e-15\n")
    with pytest.raises(ValueError):
        wire_loads.read(short)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C0 a b x\n")
    with pytest.raises(ValueError):
        wire_loads.read(garbled)
