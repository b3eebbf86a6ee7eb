import numpy as np
import pytest

import posts
from test_raw import write_raw

F0 = 1e3


def record(gain_en, gain_test, duration=7.3e-3):
    """Tone of 5 mV through a gain that steps at 3.5 ms, between the two windows."""
    time = np.linspace(0.0, duration, int(duration * 200 * F0) + 1)
    source = 0.6 + 5e-3 * np.sin(2 * np.pi * F0 * time)
    gain = np.where(time < 3.5e-3, 10 ** (gain_en / 20), 10 ** (gain_test / 20))
    output = 0.6 - gain * (source - 0.6) + 2e-3 * time / duration  # inverted, with a small drift
    return {"time": time, "v(src)": source, "v(out)": output}


def run_post(directory):
    return posts.run_post("clavarn.post_capsource", directory)


def test_gains_of_both_windows(tmp_path):
    write_raw(tmp_path / "capsource.raw", record(19.5, 20.5))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["gain_en_db"] == pytest.approx(19.5, abs=0.02)
    assert printed["gain_test_db"] == pytest.approx(20.5, abs=0.02)


def test_windows_are_not_swapped(tmp_path):
    write_raw(tmp_path / "capsource.raw", record(20.5, 19.5))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gain_en_db = 20.5" in result.stdout


def test_short_record_fails(tmp_path):
    write_raw(tmp_path / "capsource.raw", record(20.0, 20.0, duration=6e-3))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    posts.assert_refused(result, "capsource.raw")
