"""Lane code table tests."""

import pytest

import lane


def test_codes_round_trip_and_keep_other_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "CODES", tmp_path / "lane_codes.txt")
    lane.write_codes("ss_cold", 0, 90, 3, 1.0012e9)
    lane.write_codes("tt", 0, 231, 2, 0.9977e9)
    lane.write_codes("tt", 0, 230, 2, 0.9990e9)
    text = lane.CODES.read_text()
    print(text)
    assert text.startswith("# Lane codes")
    assert lane.read_codes("tt") == (0, 230, 2, 0.999)
    assert lane.read_codes("ss_cold") == (0, 90, 3, 1.0012)
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert [line.split()[0] for line in lines] == ["tt", "ss_cold"]


def test_a_corner_without_codes_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "CODES", tmp_path / "lane_codes.txt")
    lane.write_codes("tt", 0, 231, 2, 0.9977e9)
    with pytest.raises(RuntimeError, match="no codes for ff_cold"):
        lane.read_codes("ff_cold")
