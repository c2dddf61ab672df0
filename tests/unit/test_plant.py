"""Logic testbench plant and PRBS reference tests."""

import copy
import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tb"))

from bench import PrbsSource, WordChecker, centre_of_longest, first_clean_run, pack  # noqa: E402
from benchlib import logic  # noqa: E402
from benchlib.prbs import prbs7, prbs31  # noqa: E402
from plant import Plant, PlantError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BANDS_HZ = {"0": [[0, 2.0e9], [255, 1.6e9]], "1": [[0, 1.8e9], [128, 1.6e9], [255, 1.4e9]],
            "2": [[0, 1.6e9], [255, 1.2e9]], "3": [[0, 1.4e9], [255, 1.0e9]]}

# Band and code that the search keeps on each recorded plant file
RECORDED = {"tt": (1, 193), "ss_hot": (0, 146), "ss_cold": (1, 170), "ff_cold": (2, 171)}


def plant_data(bands=None):
    clean = [-2.0, -30.0, -30.0, -2.0]
    return {
        "generated_by": "unit test",
        "corner": "tt",
        "ring": {"band_code_hz": copy.deepcopy(bands or BANDS_HZ), "vcc_pct_per_pct": 0.14,
                 "temp_pct_per_c": -0.02, "settle_ns": 30.0, "lock_pct": 3.8},
        "frontend": {"wake_ns": 20.0},
        "errors": {"freq_err_pct": [-2.0, -0.6, 0.6, 2.0],
                   "log10_ber": [clean if code in (1, 2, 3, 4) else [-3.0] * 4 for code in range(8)]},
    }


def test_known_frequency_of_each_band():
    plant = Plant(plant_data())
    print("band ends and the middle point of band 1")
    assert plant.frequency(0, 0) == pytest.approx(2.0e9, rel=1e-12)
    assert plant.frequency(0, 255) == pytest.approx(1.6e9, rel=1e-12)
    assert plant.frequency(1, 64) == pytest.approx(1.7e9, rel=1e-12)
    assert plant.frequency(1, 200) == pytest.approx(1.6e9 - 72 * 0.2e9 / 127, rel=1e-12)
    assert plant.frequency(3, 255) == pytest.approx(1.0e9, rel=1e-12)
    with pytest.raises(ValueError):
        plant.frequency(4, 0)


def test_recorded_plant_files_load():
    for corner in CORNERS:
        plant = Plant.load(ROOT / "tests" / "cases" / f"plant_{corner}.json")
        band, code = plant.tuning.code_for(1e9)
        print(f"{corner}: band {band} code {code} at {plant.frequency(band, code) / 1e9:.5f} GHz")
        assert plant.corner == corner
        assert (band, code) == RECORDED[corner]
        assert abs(plant.error_pct(plant.frequency(band, code))) < 0.1
        for each in range(4):
            assert plant.frequency(each, 0) > plant.frequency(each, 255)


def test_recorded_plant_files_name_the_model_bench():
    for corner in CORNERS:
        plant = Plant.load(ROOT / "tests" / "cases" / f"plant_{corner}.json")
        assert plant.generated_by.startswith(f"benches/lane.py model at {corner}")


def test_recorded_plant_files_match_their_sources():
    changed = logic.changed_plant_sources(ROOT)
    assert not changed, f"{changed} changed after the plant files were recorded: run make plants"


def copy_plant_sources(to):
    for name in list(logic.plant_source_digests(ROOT)) + [str(logic.PLANT_DIGESTS)] + [
            f"tests/cases/plant_{corner}.json" for corner in CORNERS]:
        (to / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, to / name)


def test_a_changed_source_refuses_the_plant_files(tmp_path):
    copy_plant_sources(tmp_path)
    path, plant = logic.recorded_plant("tt", tmp_path)
    assert plant["corner"] == "tt"
    stage = tmp_path / "circuits" / "ring_stage.sp"
    stage.write_text(stage.read_text() + "* a changed line\n")
    with pytest.raises(RuntimeError, match="circuits/ring_stage.sp changed"):
        logic.recorded_plant("tt", tmp_path)


def test_a_new_source_refuses_the_plant_files(tmp_path):
    copy_plant_sources(tmp_path)
    (tmp_path / "model" / "extra.py").write_text("# a new model part\n")
    with pytest.raises(RuntimeError, match="model/extra.py changed"):
        logic.recorded_plant("tt", tmp_path)


def test_digests_need_every_plant_file_newer_than_the_start(tmp_path):
    copy_plant_sources(tmp_path)
    started = tmp_path / "started"
    started.write_text("")
    for corner in CORNERS:
        plant = tmp_path / "tests" / "cases" / f"plant_{corner}.json"
        os.utime(plant, (started.stat().st_mtime - 60, started.stat().st_mtime - 60))
    before = (tmp_path / logic.PLANT_DIGESTS).read_text()
    with pytest.raises(RuntimeError, match="no plant file was recorded at tt, ss_hot, ss_cold, ff_cold"):
        logic.write_plant_digests(started, tmp_path)
    assert (tmp_path / logic.PLANT_DIGESTS).read_text() == before


def test_supply_and_temperature():
    plant = Plant(plant_data())
    base = plant.frequency(1, 100)
    print("5 % vcc and 50 C from the sensitivities")
    assert plant.frequency(1, 100, vcc_pct=5.0) == pytest.approx(base * 1.007)
    assert plant.frequency(1, 100, temp_c=50.0) == pytest.approx(base * 0.990)
    assert plant.frequency(1, 100, vcc_pct=5.0, temp_c=50.0) == pytest.approx(base * 1.007 * 0.990)


def test_lock_pull_both_sides():
    plant = Plant(plant_data())
    print("lock range of 3.8 % on either side")
    assert plant.locks(1.037e9) and plant.locks(0.963e9)
    assert not plant.locks(1.039e9) and not plant.locks(0.961e9)


def test_error_table():
    plant = Plant(plant_data())
    print("interpolating the error table and clamping outside it")
    assert plant.log10_ber(2, 0.0) == pytest.approx(-30.0)
    assert plant.log10_ber(2, 1.3) == pytest.approx(-16.0)
    assert plant.log10_ber(2, -1.3) == pytest.approx(-16.0)
    assert plant.log10_ber(2, 5.0) == pytest.approx(-2.0)
    assert plant.log10_ber(0, 0.0) == pytest.approx(-3.0)
    assert plant.ber(7, 0.0) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        plant.log10_ber(8, 0.0)


def test_scaled_plant():
    plant = Plant(plant_data())
    faster = plant.scaled(1.15)
    for band in range(4):
        assert faster.frequency(band, 10) == pytest.approx(plant.frequency(band, 10) * 1.15)
    assert plant.frequency(1, 10) == pytest.approx(Plant(plant_data()).frequency(1, 10))


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_plants_load(corner):
    plant = Plant.load(ROOT / "tests" / "cases" / f"plant_{corner}.json")
    assert plant.corner == corner
    assert plant.tuning.bands() == (0, 1, 2, 3)


def garble(change):
    data = copy.deepcopy(plant_data())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("ring"),
    lambda data: data.pop("generated_by"),
    lambda data: data["ring"].pop("lock_pct"),
    lambda data: data["ring"].pop("band_code_hz"),
    lambda data: data["ring"].update(fingers_hz=[[768, 1.3e9], [1533, 1.0e9]]) or data["ring"].pop("band_code_hz"),
    lambda data: data["ring"]["band_code_hz"].pop("3"),
    lambda data: data["ring"]["band_code_hz"].update({"4": [[0, 1.0e9], [255, 0.8e9]]}),
    lambda data: data["ring"]["band_code_hz"].update({"1": [[0, 1.8e9]]}),
    lambda data: data["ring"]["band_code_hz"].update({"1": [[255, 1.4e9], [0, 1.8e9]]}),
    lambda data: data["ring"]["band_code_hz"].update({"1": [[0, 1.4e9], [255, 1.8e9]]}),
    lambda data: data["ring"]["band_code_hz"].update({"2": [[0, -1.6e9], [255, 1.2e9]]}),
    lambda data: data["ring"]["band_code_hz"].update({"2": [[0, 1.6e9], [256, 1.2e9]]}),
    lambda data: data["ring"]["band_code_hz"].update({"2": [[0, "1.6e9"], [255, 1.2e9]]}),
    lambda data: data["ring"].update(settle_ns="30"),
    lambda data: data["ring"].update(vcc_pct_per_pct=float("nan")),
    lambda data: data["ring"].pop("temp_pct_per_c"),
    lambda data: data["frontend"].pop("wake_ns"),
    lambda data: data["errors"]["log10_ber"].pop(),
    lambda data: data["errors"]["log10_ber"][3].pop(),
    lambda data: data["errors"].update(freq_err_pct=[0.6, -0.6, 2.0, -2.0]),
])
def test_garbled_plant_fails(change):
    with pytest.raises(PlantError):
        Plant(garble(change))


def test_garbled_file_fails(tmp_path):
    broken = tmp_path / "plant.json"
    broken.write_text(json.dumps(plant_data())[:-20])
    with pytest.raises(PlantError):
        Plant.load(broken)
    with pytest.raises(PlantError):
        Plant.load(tmp_path / "missing.json")


def test_prbs_source_words():
    print("PRBS7 words across the wrap, PRBS31 words across a chunk")
    source = PrbsSource("prbs7")
    words = [source.next_word() for _ in range(300)]
    bits = prbs7(300 * 64)
    assert words == [pack(bits[64 * index:64 * index + 64]) for index in range(300)]
    source = PrbsSource("prbs31")
    words = [source.next_word() for _ in range(4100)]
    bits = prbs31(4100 * 64)
    assert words[4090:] == [pack(bits[64 * index:64 * index + 64]) for index in range(4090, 4100)]
    assert words[:3] == [pack(bits[64 * index:64 * index + 64]) for index in range(3)]


def test_pack_bit_order():
    assert pack([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 0b1000000001
    assert pack([0, 1]) == 2


@pytest.mark.parametrize("pattern, reference", [("prbs7", prbs7), ("prbs31", prbs31)])
def test_word_checker(pattern, reference):
    bits = reference(128 * 20)
    words = [pack(bits[128 * index:128 * index + 128]) for index in range(20)]
    checker = WordChecker(pattern)
    results = [checker.check(word) for word in words]
    assert results[0] is None and results[1:] == [0] * 19
    checker = WordChecker(pattern)
    results = [checker.check(word ^ (1 << 40 if index == 5 else 0)) for index, word in enumerate(words)]
    assert results[5] >= 1 and results[6:] == [0] * 14
    rng = np.random.default_rng(3)
    noise = [int.from_bytes(rng.bytes(16), "little") for _ in range(20)]
    checker = WordChecker(pattern)
    assert min(checker.check(word) or 64 for word in noise) > 30


@pytest.mark.parametrize("clean, centre", [
    (0b00011110, 2), (0b01111000, 4), (0b11110000, 5), (0b00001100, 2), (0b00000001, 0),
    (0b01110011, 5), (0b11001110, 2), (0b11100111, 1), (0b10000001, 0), (0b00000000, None),
])
def test_centre_of_longest(clean, centre):
    assert centre_of_longest(clean) == centre


def test_first_clean_run():
    records = [(index, 0 if 3 <= index < 70 else 5) for index in range(80)]
    assert first_clean_run(records, 64) == 3
    assert first_clean_run(records, 68) is None
