"""Channel model and SPICE ladder checks"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402


@pytest.fixture
def say(capsys):
    def say(message):
        with capsys.disabled():
            print(f"\n  {message}", end="", flush=True)
    return say


@pytest.fixture(scope="module")
def line():
    return channel.lane_channel()


@pytest.fixture(scope="module")
def corners():
    return channel.pulse_corners()


@pytest.fixture(scope="module")
def model_pulse(line, corners):
    return channel.model_pulse_response(line.s21, corners)


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    return channel.run_ac(tmp_path_factory.mktemp("channel_ac"))


@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory, corners):
    return channel.run_pulse(tmp_path_factory.mktemp("channel_pulse"), corners)


# Model

def test_model_loss_at_8ghz(line, say):
    loss = line.loss_db(channel.TARGET_FREQUENCY)
    say(f"model loss {loss:.3f} dB at 8 GHz, {line.length * 100:.2f} cm")
    assert loss == pytest.approx(15.0, abs=0.2)


def test_model_loss_rises_with_frequency(line, say):
    f = np.array([1e9, 4e9, 8e9, 16e9, 32e9])
    loss = line.loss_db(f)
    say("model loss " + ", ".join(f"{x:.1f}" for x in loss) + " dB at 1, 4, 8, 16, 32 GHz")
    assert np.all(np.diff(loss) > 0)


def test_model_pulse_is_causal(line, model_pulse, say):
    t, v = model_pulse
    before = np.abs(v[t < 1.5e-9]).max() / v.max()
    say(f"model pulse before 1.5 ns is {before:.1e} of its peak")
    assert before < 1e-3


# SPICE netlist

def test_netlist_header_and_ports(say):
    text = channel.NETLIST.read_text()
    first = text.splitlines()[0]
    say(f"netlist opens with: {first}")
    assert first.startswith("*") and "model/channel.py" in first
    assert ".subckt channel inp inn outp outn vss" in text
    elements = [row for row in text.splitlines() if row and row[0] in "rlct"]
    say(f"{len(elements)} elements for two sides")
    assert len(elements) <= 2 * 300


def test_spice_loss_at_8ghz(ac_run, line, say):
    _, (frequency, s21) = ac_run
    losses = dict(zip(np.round(frequency / 1e9), -channel.db(s21)))
    say(f"SPICE loss {losses[8]:.3f} dB at 8 GHz, {losses[16]:.3f} dB at 16 GHz "
        f"(model {line.loss_db(16e9):.3f} dB)")
    assert losses[8] == pytest.approx(15.0, abs=0.5)


def test_spice_sweep_follows_model(ac_run, line, say):
    (frequency, s21), _ = ac_run
    band = frequency <= 16e9
    error = np.abs(channel.db(s21[band]) - channel.db(line.s21(frequency[band])))
    say(f"SPICE sweep within {error.max():.2f} dB of the model up to 16 GHz")
    assert error.max() < 1.0


def test_spice_pulse_matches_model(pulse_run, model_pulse, say):
    comparison = channel.compare_pulses(*pulse_run, *model_pulse)
    say(f"pulse error {comparison.error * 100:.2f}% of peak, "
        f"peak shift {comparison.peak_shift * 1e12:.2f} ps")
    assert comparison.matches


# Comparator

def test_comparator_known_answers(model_pulse, say):
    t, v = model_pulse
    scaled = channel.compare_pulses(t, 1.03 * v, t, v)
    shifted = channel.compare_pulses(t + 3e-12, v, t, v)
    say(f"3% larger gives {scaled.error * 100:.2f}%, 3 ps later gives {shifted.peak_shift * 1e12:.2f} ps")
    assert scaled.error == pytest.approx(0.03, abs=1e-6) and scaled.matches
    assert shifted.peak_shift == pytest.approx(3e-12, abs=0.1e-12) and not shifted.matches


def test_comparator_rejects_twice_the_loss(line, corners, model_pulse, say):
    lossy = channel.model_pulse_response(line.scaled(2.0).s21, corners)
    forward = channel.compare_pulses(*lossy, *model_pulse)
    backward = channel.compare_pulses(*model_pulse, *lossy)
    say(f"twice the loss: error {forward.error * 100:.1f}% and {backward.error * 100:.1f}% of peak")
    assert not forward.matches and not backward.matches


def test_comparator_rejects_swapped_edges(line, corners, model_pulse, say):
    amplitude = max(v for _, v in corners)
    swapped = channel.model_pulse_response(line.s21, [(t, amplitude - v) for t, v in corners])
    inverted = channel.model_pulse_response(line.s21, [(t, -v) for t, v in corners])
    for name, pulse in (("swapped edges", swapped), ("inverted", inverted)):
        forward = channel.compare_pulses(*pulse, *model_pulse)
        backward = channel.compare_pulses(*model_pulse, *pulse)
        say(f"{name}: error {forward.error * 100:.0f}% and {backward.error * 100:.0f}% of peak")
        assert not forward.matches and not backward.matches


# Reader

def test_reader_raises_on_missing_file(tmp_path, say):
    say("missing wrdata file")
    with pytest.raises(FileNotFoundError):
        channel.read_wrdata(tmp_path / "absent.txt", ["time", "vout"])


@pytest.mark.parametrize("name, text", [
    ("empty", ""),
    ("header only", " time vout\n"),
    ("garbled row", " time vout\n0 0\n1e-12 0.1\n2e-12 nonsense\n"),
    ("short row", " time vout\n0 0\n1e-12\n2e-12 0.2\n"),
    ("wrong column", " time v(other)\n0 0\n1e-12 0.1\n"),
    ("not a number", " time vout\n0 0\n1e-12 nan\n"),
])
def test_reader_raises_on_garbled_file(tmp_path, name, text, say):
    say(f"garbled wrdata file: {name}")
    path = tmp_path / "pulse.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_wrdata(path, ["time", "vout"])


def test_reader_reads_good_file(tmp_path, say):
    path = tmp_path / "pulse.txt"
    path.write_text(" time                     vout\n 0.0 0.0\n 1e-12 0.5\n 2e-12 0.25\n")
    data = channel.read_wrdata(path, ["time", "vout"])
    say("good wrdata file read back")
    assert list(data["vout"]) == [0.0, 0.5, 0.25]
