"""Raw file reader tests."""

import subprocess

import numpy as np
import pytest

from benchlib.rawfile import RawFileError, read

DECK = """raw reader check
vin in 0 pwl(0 0 1n 1 2n 1)
rload in 0 1k
rmid mid 0 1k
x1 in mid outer
.subckt outer a b
x2 a b inner
.ends
.subckt inner p q
r1 p n 1k
r2 n q 1k
.ends
.control
set appendwrite
op
write both.raw
tran 10p 2n
write both.raw
unset appendwrite
write run.raw
set filetype=ascii
write run_ascii.raw
.endc
.end
"""


def header(names, points, kind="Values:", flags="real"):
    lines = ["Title: hand made", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    return "\n".join(lines + [kind]) + "\n"


def ascii_raw(names, rows, points=None):
    text = header(names, len(rows) if points is None else points)
    for k, row in enumerate(rows):
        text += f" {k}\t{row[0]!r}\n" + "".join(f"\t{value!r}\n" for value in row[1:]) + "\n"
    return text


def binary_raw(names, rows):
    return header(names, len(rows), "Binary:").encode() + np.asarray(rows, dtype="<f8").tobytes()


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "run.sp").write_text(DECK)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice for the raw files")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder


@pytest.mark.parametrize("name", ["run.raw", "run_ascii.raw"])
def test_ngspice_file(ngspice_run, name):
    t, vectors = read(ngspice_run / name, ["in", "x1.x2.n", "vin#branch"])
    print(f"{name}: {len(t)} points, vectors {sorted(vectors)}")
    assert t[0] == 0 and t[-1] == pytest.approx(2e-9)
    assert np.interp(0.25e-9, t, vectors["in"]) == pytest.approx(0.25, rel=1e-6)
    assert np.interp(1.5e-9, t, vectors["v(mid)"]) == pytest.approx(1 / 3, rel=1e-6)

    # The source delivers power, so its current is negative
    assert np.interp(1.5e-9, t, vectors["i(vin)"]) == pytest.approx(-1e-3 - 1 / 3e3, rel=1e-6)
    assert np.interp(1.5e-9, t, vectors["x1.x2.n"]) == pytest.approx(2 / 3, rel=1e-6)


def test_binary_and_ascii_agree(ngspice_run):
    t_binary, binary = read(ngspice_run / "run.raw")
    t_ascii, text = read(ngspice_run / "run_ascii.raw")
    assert np.allclose(t_binary, t_ascii, rtol=1e-12, atol=0)
    assert all(np.allclose(binary[name], text[name], rtol=1e-12) for name in binary)


def test_transient_picked_from_several_plots(ngspice_run):
    t, vectors = read(ngspice_run / "both.raw")
    reference, _ = read(ngspice_run / "run.raw")
    assert np.array_equal(t, reference)
    assert vectors["in"][-1] == pytest.approx(1.0)


def test_hand_made_files(tmp_path):
    rows = [[0.0, 1.0, -2.0], [1e-12, 1.5, -2.5], [3e-12, 2.0, -3.0]]
    (tmp_path / "a.raw").write_text(ascii_raw(["time", "v(a)", "v(b)"], rows))
    (tmp_path / "b.raw").write_bytes(binary_raw(["time", "v(a)", "v(b)"], rows))
    for name in ("a.raw", "b.raw"):
        t, vectors = read(tmp_path / name)
        assert t.tolist() == [0.0, 1e-12, 3e-12]
        assert vectors["a"].tolist() == [1.0, 1.5, 2.0]
        assert vectors["v(b)"].tolist() == [-2.0, -2.5, -3.0]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.raw")


def test_unknown_vector(ngspice_run):
    with pytest.raises(KeyError):
        read(ngspice_run / "run.raw", ["out"])
    _, vectors = read(ngspice_run / "run.raw")
    with pytest.raises(KeyError):
        vectors["x1.n"]


@pytest.mark.parametrize("cut", [1, 8, 500])
def test_truncated_binary(ngspice_run, tmp_path, cut):
    data = (ngspice_run / "run.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-cut])
    with pytest.raises(RawFileError):
        read(tmp_path / "cut.raw")


def test_truncated_ascii(ngspice_run, tmp_path):
    lines = (ngspice_run / "run_ascii.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(RawFileError):
        read(tmp_path / "cut.raw")


def test_header_only(ngspice_run, tmp_path):
    data = (ngspice_run / "run.raw").read_bytes()
    (tmp_path / "head.raw").write_bytes(data[:data.index(b"Variables:")])
    with pytest.raises(RawFileError):
        read(tmp_path / "head.raw")


@pytest.mark.parametrize("rows", [
    [[0.0, 1.0], [1e-12, float("nan")], [2e-12, 1.0]],
    [[0.0, 1.0], [2e-12, 1.0], [1e-12, 1.0]],
    [[0.0, float("inf")], [1e-12, 1.0]],
    [[0.0, 1.0]],
])
def test_bad_values(tmp_path, rows):
    for name, data in (("a.raw", ascii_raw(["time", "v(a)"], rows).encode()),
                       ("b.raw", binary_raw(["time", "v(a)"], rows))):
        (tmp_path / name).write_bytes(data)
        with pytest.raises(RawFileError):
            read(tmp_path / name)


@pytest.mark.parametrize("text", [
    ascii_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]], points=3),
    ascii_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]]).replace("No. Points: 2", "No. Points: two"),
    ascii_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]]).replace("\t2.0", "\t2.0.1"),
    ascii_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]]).replace("\t1\tv(a)", "\t1"),
    ascii_raw(["v(a)", "time"], [[0.0, 1.0], [1e-12, 2.0]]),
    ascii_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]]).replace("Transient", "AC"),
    ascii_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]]) * 2,
    "garbage\n",
    "",
])
def test_garbled_files(tmp_path, text):
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(RawFileError):
        read(tmp_path / "bad.raw")
