import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

import posts
from clavarn.post_dc_sweep import crossings, current_at, level

GENERATOR = Path(__file__).parent / "cases" / "dc_sweep" / "generate.py"


@pytest.fixture
def cases(tmp_path):
    """The synthetic raw files, written by the generator for this test alone."""
    specification = importlib.util.spec_from_file_location("dc_sweep_generate", GENERATOR)
    generator = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(generator)
    directory = tmp_path / "cases"
    generator.generate(directory)
    return directory


@pytest.fixture
def run_case(cases, tmp_path):
    """The post on the one-state run, with one half swapped for a faulty one."""
    run = tmp_path / "run"
    run.mkdir()

    def run_post(replaced=None):
        for path in (cases / "one_state").iterdir():
            shutil.copy(path, run / path.name)
        if replaced:
            case, half = replaced
            shutil.copy(cases / case, run / f"dc_sweep_{half}.raw")
        return posts.run_post("clavarn.post_dc_sweep", run)

    run_post.directory = run
    return run_post


def test_one_state_on_every_node(run_case):
    result = run_case()
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["in_crossings"] == 1
    assert printed["inn_crossings"] == 1
    assert printed["x_crossings"] == 1
    assert printed["in_current_below_fa"] == pytest.approx(20, rel=1e-3)
    assert printed["in_current_above_fa"] == pytest.approx(-50, rel=1e-3)
    assert printed["inn_current_below_fa"] == pytest.approx(3e6, rel=1e-3)
    assert printed["inn_current_above_fa"] == pytest.approx(-7e8, rel=1e-3)


def test_level_off_the_grid_is_interpolated(run_case):
    printed = posts.printed_figures(run_case())
    assert printed["x_current_below_fa"] == pytest.approx(400, rel=0.01)
    assert printed["x_current_above_fa"] == pytest.approx(-1000, rel=0.01)


def test_three_crossings_are_counted(run_case):
    result = run_case(("x_up_three_crossings.raw", "x_up"))
    assert result.returncode == 0, result.stderr
    assert posts.printed_figures(result)["x_crossings"] == 3


def test_near_zero_values_are_no_crossing(run_case):
    result = run_case(("in_down_near_zero.raw", "in_down"))
    assert result.returncode == 0, result.stderr
    assert posts.printed_figures(result)["in_crossings"] == 1


@pytest.mark.parametrize("case, half, mentioning", [
    ("inn_up_short.raw", "inn_up", "not 0 to 1.8 V"),
    ("in_up_coarse.raw", "in_up", "step of 100 mV"),
    ("x_down_no_current.raw", "x_down", "i(vfx)"),
])
def test_incomplete_sweep_fails(run_case, case, half, mentioning):
    posts.assert_refused(run_case((case, half)), mentioning)


def test_level_never_met_fails(run_case, cases):
    run_case(("x_down_no_level.raw", "x_down"))
    shutil.copy(cases / "x_up_no_level.raw", run_case.directory / "dc_sweep_x_up.raw")
    result = posts.run_post("clavarn.post_dc_sweep", run_case.directory)
    posts.assert_refused(result, "meets its level 0 times")


def test_missing_half_fails(run_case):
    run_case()
    (run_case.directory / "dc_sweep_inn_down.raw").unlink()
    result = posts.run_post("clavarn.post_dc_sweep", run_case.directory)
    posts.assert_refused(result, "dc_sweep_inn_down.raw")


def test_crossings_skip_points_below_resolution():
    assert crossings(np.array([3e-15, 2e-17, -4e-17, 1e-15, -2e-15])) == 1
    assert crossings(np.array([-2e-15, 1e-15, -3e-15, 4e-15])) == 3
    assert crossings(np.array([5e-15, 0.0, 6e-15])) == 0


def test_level_is_interpolated_in_either_order():
    scale = np.array([0.0, 0.1, 0.2])
    assert level(scale, np.array([-0.3, -0.1, 0.3])) == pytest.approx(0.125)
    assert level(scale, np.array([-0.3, 0.1, 0.3])) == pytest.approx(0.075)


def test_level_met_more_than_once_is_the_meeting_nearest_the_start():
    scale = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    error = np.array([-0.3, 0.1, -0.1, -0.2, 0.1, 0.3])
    assert level(scale, error, 0.35) == pytest.approx(0.3 + 0.1 * 2 / 3)
    assert level(scale, error, 0.0) == pytest.approx(0.075)
    with pytest.raises(ValueError, match="meets its level 3 times"):
        level(scale, error)


def test_current_between_signs_is_linear_and_within_a_sign_logarithmic():
    scale = np.array([0.0, 0.1, 0.2])
    current = np.array([4e-15, -2e-15, -8e-15])
    assert current_at(scale, current, 0.05) == pytest.approx(1e-15)
    assert current_at(scale, current, 0.15) == pytest.approx(-4e-15)
    with pytest.raises(ValueError):
        current_at(scale, current, 0.25)
