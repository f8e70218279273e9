import pytest

from cupril import fine_record


def test_rows_reads_met_and_unmeasured_lines():
    text = """running
row re_ripple, met on the schematic: 0.918559 mV (at most 5) at typical
row loop_chatter, not measured: 1 of 1 runs gave no value: at slow_cold, ngspice stopped
Not a sign-off."""
    assert fine_record.rows(text) == [
        ("re_ripple", "met on the schematic", "0.918559 mV (at most 5) at typical"),
        ("loop_chatter", "not measured", "1 of 1 runs gave no value: at slow_cold, ngspice stopped"),
    ]


def test_rows_refuses_a_garbled_or_missing_row():
    with pytest.raises(fine_record.RecordError):
        fine_record.rows("row re_ripple met 0.9 mV\n")
    with pytest.raises(fine_record.RecordError):
        fine_record.rows("Not a sign-off.\n")


def test_fine_deck_refines_only_the_first_loop_transient():
    deck = "tran 0.5u 3.3m 0 1u\nrusage trantime\ntran 0.1u 3.3m 0 1u\n"
    assert fine_record.fine_deck(deck) == "tran 0.5u 3.3m 0 0.1u\nrusage trantime\ntran 0.1u 3.3m 0 1u\n"
    with pytest.raises(fine_record.RecordError):
        fine_record.fine_deck("tran 0.1u 7.2m 0 0.1u\n")


def test_allow_minutes_sets_or_replaces_the_time_out():
    config = '[[bench]]\nname = "wake"\ndeck = "benches/wake.spice"\npost = "x"\n'
    assert 'deck = "benches/wake.spice"\nminutes = 240\npost' in fine_record.allow_minutes(config, "wake", 240)
    config = '[[bench]]\nname = "loop"\ndeck = "benches/loop.spice"\nminutes = 110\n'
    assert fine_record.allow_minutes(config, "loop", 240).count("minutes") == 1
    assert "minutes = 240" in fine_record.allow_minutes(config, "loop", 240)
    with pytest.raises(fine_record.RecordError):
        fine_record.allow_minutes(config, "ripple", 240)
    config = '[[bench]]\nname = "loop_offset"\ndeck = "benches/offset_drawn.spice"\npost = "x"\n\n[[spec]]\n'
    assert 'deck = "benches/offset_drawn.spice"\nminutes = 90\npost = "x"\n\n[[spec]]' in fine_record.allow_minutes(config, "loop_offset", 90)


def test_write_table_keeps_every_row_and_reports_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(fine_record, "ROOT", tmp_path)
    results = [[("loop", "typical", "re_ripple", "met on the schematic", "0.9 mV")],
               [("loop", "slow_cold", "-", "run failed", "signoff sim printed no row")]]
    assert fine_record.write_table("record.csv", "# title", ["bench", "corner"], results, "test") == 1
    lines = (tmp_path / "record.csv").read_text().splitlines()
    assert lines[:2] == ["# title", "bench,corner,row,verdict,figure"]
    assert lines[2:] == ["loop,typical,re_ripple,met on the schematic,0.9 mV", "loop,slow_cold,-,run failed,signoff sim printed no row"]
    assert fine_record.write_table("record.csv", "# title", ["bench", "corner"], results[:1], "test") == 0
