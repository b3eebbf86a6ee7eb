import subprocess
from pathlib import Path

import numpy as np
import pytest

from clavarn.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases"


def write_raw(path, vectors, plotname="Transient Analysis", binary=True):
    """Write vectors (the first is the scale) in ngspice's raw layout."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name]) for name in names])
    is_complex = np.iscomplexobj(table)
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: test data",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    header = "\n".join(lines) + "\n"

    if binary:
        if is_complex:
            values = np.empty(table.shape + (2,))
            values[..., 0] = table.real
            values[..., 1] = table.imag
        else:
            values = table
        body = b"Binary:\n" + values.astype("<f8").tobytes()
    else:
        def text(value):
            if is_complex:
                return f"{value.real:.15e},{value.imag:.15e}"
            return f"{value:.15e}"

        rows = []
        for index, row in enumerate(table):
            rows.append(f" {index}\t{text(row[0])}\n")
            rows.extend(f"\t{text(value)}\n" for value in row[1:])
            rows.append("\n")
        body = ("Values:\n" + "".join(rows)).encode()

    with open(path, "ab") as handle:
        handle.write(header.encode() + body)
    return path


def sample_tran():
    time = np.linspace(0, 1e-3, 11)
    return {"time": time, "v(out)": np.sin(time * 1e3), "i(vdd)": -1e-6 * np.cos(time)}


def sample_ac():
    frequency = np.array([1e2, 1e3, 1e4])
    return {
        "frequency": frequency.astype(complex),
        "v(in)": np.array([1 + 0.5j, 0.3 - 2j, -1e-3 + 1e-9j]),
    }


# ROUND TRIP


@pytest.mark.parametrize("binary", [True, False])
def test_real_round_trip(tmp_path, binary):
    vectors = sample_tran()
    result = read_raw(write_raw(tmp_path / "tran.raw", vectors, binary=binary))
    assert list(result) == list(vectors)
    for name, values in vectors.items():
        np.testing.assert_allclose(result[name], values, rtol=1e-14, atol=0)


@pytest.mark.parametrize("binary", [True, False])
def test_complex_round_trip(tmp_path, binary):
    vectors = sample_ac()
    result = read_raw(write_raw(tmp_path / "ac.raw", vectors, "AC Analysis", binary))
    assert not np.iscomplexobj(result["frequency"])
    np.testing.assert_allclose(result["frequency"], [1e2, 1e3, 1e4], rtol=1e-14)
    np.testing.assert_allclose(result["v(in)"], vectors["v(in)"], rtol=1e-14)


def test_names_are_lower_case(tmp_path):
    path = write_raw(tmp_path / "tran.raw", {"time": [0.0, 1.0], "V(OUT)": [1.0, 2.0]})
    assert list(read_raw(path)) == ["time", "v(out)"]


def test_ngspice_binary_and_ascii_agree(tmp_path):
    subprocess.run(
        ["ngspice", "-b", str(CASES / "rc_admittance.sp")],
        cwd=tmp_path, check=True, capture_output=True,
    )
    binary = read_raw(tmp_path / "rc_admittance.raw")
    text = read_raw(tmp_path / "rc_admittance_ascii.raw")
    assert set(binary) == {"frequency", "v(in)", "i(vsense)"}
    assert binary["frequency"][0] == pytest.approx(1e3)
    for name in binary:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-14)


def test_plot_selection(tmp_path):
    path = tmp_path / "both.raw"
    write_raw(path, sample_tran())
    write_raw(path, sample_ac(), "AC Analysis")
    with pytest.raises(RawError, match="several plots"):
        read_raw(path)
    assert "frequency" in read_raw(path, plot="ac analysis")
    assert "time" in read_raw(path, plot="Transient Analysis")
    with pytest.raises(RawError):
        read_raw(path, plot="Noise Spectral Density Curves")


# FAILURES


def test_missing_file(tmp_path):
    with pytest.raises((FileNotFoundError, RawError)):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_truncated_binary(tmp_path, cut):
    path = write_raw(tmp_path / "tran.raw", sample_tran())
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawError):
        read_raw(path)


def test_truncated_header(tmp_path):
    path = write_raw(tmp_path / "tran.raw", sample_tran())
    data = path.read_bytes()
    path.write_bytes(data[: data.index(b"Variables:")])
    with pytest.raises(RawError):
        read_raw(path)


def test_bad_header(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"this is not a raw file\n\x00\x01\x02")
    with pytest.raises(RawError):
        read_raw(path)


def test_binary_garbage(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(np.random.default_rng(7).bytes(512))
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("declared", [b"No. Points: 10", b"No. Points: 12", b"No. Points: 0"])
def test_wrong_point_count(tmp_path, binary, declared):
    path = write_raw(tmp_path / "tran.raw", sample_tran(), binary=binary)
    data = path.read_bytes()
    assert b"No. Points: 11" in data
    path.write_bytes(data.replace(b"No. Points: 11", declared))
    with pytest.raises(RawError):
        read_raw(path)


def test_wrong_variable_count(tmp_path):
    path = write_raw(tmp_path / "tran.raw", sample_tran())
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 4"))
    with pytest.raises(RawError):
        read_raw(path)


def test_unknown_flags(tmp_path):
    path = write_raw(tmp_path / "tran.raw", sample_tran())
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: fuzzy"))
    with pytest.raises(RawError):
        read_raw(path)


def test_unreadable_ascii_value(tmp_path):
    path = write_raw(tmp_path / "tran.raw", sample_tran(), binary=False)
    text = path.read_text()
    path.write_text(text.replace("e-04", "x-04", 1))
    with pytest.raises(RawError):
        read_raw(path)


def test_short_ascii_data(tmp_path):
    path = write_raw(tmp_path / "tran.raw", sample_tran(), binary=False)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-3]))
    with pytest.raises(RawError):
        read_raw(path)
