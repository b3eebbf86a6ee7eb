import numpy as np
import pytest

import posts
from test_raw import write_raw

VDD = 1.8
VREF = 0.6
START = 5e-6
PULSE = 4.001e-3


def gate(time, low_from, high_from):
    """A switch line, low from low_from until it rises at high_from."""
    return np.where((time >= low_from) & (time < high_from), 0.0, VDD)


def records(first=50e-6, gap=20e-6, follow=3e-3, offset=-2e-3, vd_tau=5e-6, vd_residual=1e-3, step_end=5.4e-3):
    """The three cases' runs with known answers.

    In the step case IN rises by 50 mV at 1 ms and keeps 47 mV after the pulse, and OUT
    ends follow above it. The offset case's OUT - IN ends offset away from the level
    case's. V_D starts 0.7 V high at EN rising and falls with vd_tau to vd_residual above
    its later level, which it takes when S_set opens.
    """
    runs = {}
    for case, (edge, duration) in {"step": (PULSE, step_end), "offset": (START, 1.4e-3),
                                   "level": (START, 1.4e-3)}.items():
        time = np.unique(np.concatenate([np.linspace(0.0, duration, int(duration / 1e-7) + 1),
                                         edge + np.linspace(0.0, 200e-6, 4001)]))
        time = time[time <= duration]
        release = edge + first
        low_from = edge - 1e-6 if case == "step" else 0.0
        run = {"time": time, "v(vdd)": np.full(time.shape, VDD), "v(vref)": np.full(time.shape, VREF),
               "v(xdut.setb_in)": gate(time, low_from, release), "v(xdut.setb)": gate(time, low_from, release + gap)}
        if case == "step":
            run["v(in)"] = np.where(time < 1e-3, VREF, VREF + 0.05)
            run["v(in)"] = np.where(time >= PULSE, VREF + 0.047, run["v(in)"])
            run["v(out)"] = np.where(time < 1e-3, VREF + 1e-3, VREF + 0.5)
            run["v(out)"] = np.where(time >= PULSE, VREF + 0.047 + 1e-3 + follow, run["v(out)"])
        elif case == "offset":
            run["v(in)"] = np.full(time.shape, VREF - 0.047)
            run["v(out)"] = np.full(time.shape, VREF - 0.047 + 0.5e-3 + offset)
        else:
            run["v(in)"] = np.full(time.shape, VREF)
            run["v(out)"] = np.full(time.shape, VREF + 0.5e-3)
        late = 1.05
        settling = late + vd_residual + 0.7 * np.exp(-np.clip(time - edge, 0.0, None) / vd_tau)
        run["v(xdut.vd)"] = np.where(time < release + gap, settling, late)
        runs[case] = run
    return runs


def run(tmp_path, runs):
    for case, vectors in runs.items():
        write_raw(tmp_path / f"reset_{case}.raw", vectors)
    return posts.run_post("clavarn.post_reset", tmp_path)


def test_known_answers(tmp_path):
    result = run(tmp_path, records())
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["start_first_us"] == pytest.approx(50.0, abs=0.1)
    assert printed["start_gap_us"] == pytest.approx(20.0, abs=0.1)
    assert printed["pulse_first_us"] == pytest.approx(50.0, abs=0.1)
    assert printed["pulse_gap_us"] == pytest.approx(20.0, abs=0.1)
    assert printed["follow_mv"] == pytest.approx(3.0, abs=0.05)
    assert printed["offset_mv"] == pytest.approx(-2.0, abs=0.05)
    assert printed["in_offset_mv"] == pytest.approx(-47.0, abs=0.05)
    assert printed["vd_release_mv"] == pytest.approx(1.0, abs=0.05)
    # 0.7 V falls to the 1 mV above the band's edge: 1 mV residual plus 2 mV band
    assert printed["vd_settle_us"] == pytest.approx(5.0 * np.log(0.7 / 1e-3), abs=0.1)
    assert printed["vd_margin_us"] == pytest.approx(50.0 - 5.0 * np.log(0.7 / 1e-3), abs=0.1)


def test_signs_follow_the_circuit(tmp_path):
    result = run(tmp_path, records(follow=-4e-3, offset=3e-3, vd_residual=-1.5e-3))
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["follow_mv"] == pytest.approx(-4.0, abs=0.05)
    assert printed["offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert printed["vd_release_mv"] == pytest.approx(-1.5, abs=0.05)


def test_phases_of_unequal_length(tmp_path):
    result = run(tmp_path, records(first=30e-6, gap=12e-6, vd_tau=3e-6))
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["start_first_us"] == pytest.approx(30.0, abs=0.1)
    assert printed["pulse_gap_us"] == pytest.approx(12.0, abs=0.1)
    assert printed["vd_settle_us"] == pytest.approx(3.0 * np.log(0.7 / 1e-3), abs=0.1)


def test_unsettled_vd_counts_to_the_release(tmp_path):
    result = run(tmp_path, records(first=30e-6, vd_tau=40e-6))
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["vd_settle_us"] == pytest.approx(29.5, abs=0.1)
    assert printed["vd_margin_us"] == pytest.approx(0.5, abs=0.1)


def test_swapped_releases_fail(tmp_path):
    runs = records()
    level = runs["level"]
    level["v(xdut.setb_in)"], level["v(xdut.setb)"] = level["v(xdut.setb)"], level["v(xdut.setb_in)"]
    posts.assert_refused(run(tmp_path, runs), "not after S_in")


def test_short_record_fails(tmp_path):
    posts.assert_refused(run(tmp_path, records(step_end=5.0e-3)), "misses")


def test_missing_vector_fails(tmp_path):
    runs = records()
    del runs["level"]["v(xdut.vd)"]
    posts.assert_refused(run(tmp_path, runs), "v(xdut.vd)")


def test_missing_file_fails(tmp_path):
    runs = records()
    del runs["offset"]
    posts.assert_refused(run(tmp_path, runs), "reset_offset.raw")
