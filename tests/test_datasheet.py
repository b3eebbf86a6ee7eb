import hashlib
import subprocess
import sys
from pathlib import Path

import pytest

from clavarn.datasheet import (DatasheetError, Row, characteristics, dynamic_range, dynamic_range_summary,
                               number, read_pending, read_values, run_commit, settling, settling_summary)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"

ROWS = [
    Row("zin_1k", "zin.zin_gohm", "|Zin| at 1 kHz", "GOhm", low=1.0, locked=True),
    Row("gain_low", "gain.gain_min_db", "lowest gain", "dB", low=19.0, locked=True),
    Row("zin_mismatch", "zin.zin_gohm", "|Zin|, worst sample", "GOhm", low=0.5, locked=True),
    Row("bcn_gain_margin", "bcn_loop.gain_margin_db", "BCN gain margin", "dB", low=6.0,
        at={"rel": [1e4, 1e6]}, locked=True),
    Row("supply_current", "idd.idd_ua", "supply current", "uA", high=20.0, corners=["tt"], locked=True),
    Row("model_zin_agreement", "model.zin_error_pct", "model against transistors", "%", high=25.0,
        locked=True),
]
PENDING = {"clavarn:spec:model_zin_agreement": "the model is not built"}


def table(values):
    return {(entry.row.name, entry.condition): (entry.low, entry.typical, entry.high)
            for entry in characteristics(ROWS, values, PENDING)}


def reversed_copy(source, directory):
    lines = source.read_text().splitlines()
    path = directory / "values.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    return path


# MIN, TYP AND MAX

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_least_typical_greatest(order, tmp_path):
    path = CASES / "values.csv" if order == "as written" else reversed_copy(CASES / "values.csv", tmp_path)
    result = table(read_values(path))
    assert result["zin_1k", ""] == (5.2, 5.6, 6.1)
    assert result["zin_mismatch", "mismatch samples"] == (5.5, 5.6, 5.8)
    assert result["bcn_gain_margin", "rel = 10000"] == (12.2, 13.0, 13.5)
    assert result["bcn_gain_margin", "rel = 1e+06"] == (11.1, 12.0, 12.5)
    assert result["supply_current", ""] == (13.8, 13.8, 13.8)
    assert result["model_zin_agreement", ""] == (None, None, None)


def test_a_repeated_print_keeps_the_first_value():
    assert table(read_values(CASES / "values.csv"))["gain_low", ""] == (19.94, 19.96, 19.98)


def test_sources():
    sources = {row.name: row.source for row in ROWS}
    assert sources["zin_1k"] == "extracted"
    assert sources["bcn_gain_margin"] == "schematic"
    assert sources["model_zin_agreement"] == "model"


def test_numbers():
    assert number(19.9621) == "19.96"
    assert number(0.00124572) == "0.001246"
    assert number(-0.0003286) == "-0.0003286"
    assert number(-22483.0) == "-22483"
    assert number(1e12) == "1.000e+12"


# MISSING AND GARBLED INPUTS

def edited(tmp_path, old, new):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text().replace(old, new, 1))
    return path


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value", "row,place,value", "header"),
    ("zin_1k,tt,5.6,", "zin_1k,tt,five,", "not a number"),
    ("zin_1k,tt,5.6,", "zin_1k,tt,nan,", "not finite"),
    ("zin_1k,tt,5.6,GOhm,configured", "zin_1k,tt,5.6,GOhm", "fields"),
    ("zin_1k,ss_cold,", "zin_1k,sf_cold,", "unknown corner"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        read_values(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("zin_1k,ff_hot,6.1,GOhm,configured\n", "", "no value at ff_hot"),
    ("zin_1k,tt,5.6,GOhm", "zin_1k,tt,5.6,MOhm", "unit"),
    ("zin_1k,tt,5.6,GOhm,configured", "zin_1k,tt,5.6,GOhm,schematic", "schematic"),
    ("supply_current,", "supply_idle,", "not in the configuration"),
    ("supply_current,tt,13.8,uA,configured\n", "", "supply_current has no value"),
])
def test_values_that_do_not_fit_the_rows_fail(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        characteristics(ROWS, read_values(edited(tmp_path, old, new)), PENDING)


def test_pending_needs_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("datasheet   not written\nmodel\n")
    with pytest.raises(DatasheetError, match="no reason"):
        read_pending(path)


# MODEL RECORDS

def test_model_records():
    thd = dynamic_range(CASES / "dynamic_range.csv")
    assert thd["ss_cold"][0][0] == pytest.approx(0.001)
    assert thd["ss_cold"][1][-1] == pytest.approx(-19.0)
    assert dynamic_range_summary(CASES / "dynamic_range_summary.csv")["ff_hot"]["dynamic_range_db"] == 64.2
    curves = settling(CASES / "settling.csv")
    assert curves["step", "ff_hot"][1][0] == pytest.approx(10.0)
    assert curves["enable", "tt"][0][-1] == pytest.approx(2.0)


@pytest.mark.parametrize("name, reader", [("dynamic_range.csv", dynamic_range),
                                          ("dynamic_range_summary.csv", dynamic_range_summary),
                                          ("settling.csv", settling)])
def test_missing_model_records_fail(tmp_path, name, reader):
    with pytest.raises(DatasheetError, match="missing"):
        reader(tmp_path / name)


@pytest.mark.parametrize("name, reader, old, new, message", [
    ("dynamic_range.csv", dynamic_range, "amplitude_vpp", "amplitude", "header"),
    ("dynamic_range.csv", dynamic_range, "tt,0.003,", "tt,x,", "not a number"),
    ("dynamic_range.csv", dynamic_range, "ff_hot,", "ff_cold,", "unknown corner"),
    ("dynamic_range_summary.csv", dynamic_range_summary, "ss_cold,4.9,30.0,66.7\n", "", "no row for ss_cold"),
    ("settling.csv", settling, "tt,step,", "tt,pulse,", "unknown case"),
    ("settling.csv", settling, "tt,enable,0.1,", "tt,enable,0,", "repeated"),
])
def test_garbled_model_records_fail(tmp_path, name, reader, old, new, message):
    path = tmp_path / name
    path.write_text((CASES / name).read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        reader(path)


# COMMIT OF THE RUN

def git(directory, *arguments):
    return subprocess.run(["git", "-C", str(directory), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


def commit_file(directory, text, message):
    (directory / "deck.sp").write_text(text)
    git(directory, "add", "deck.sp")
    git(directory, "-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-q", "-m", message)
    return git(directory, "rev-parse", "HEAD")


def test_the_run_names_the_commit_that_brought_its_inputs(tmp_path):
    git(tmp_path, "init", "-q")
    first = commit_file(tmp_path, "first\n", "first")
    second = commit_file(tmp_path, "second\n", "second")
    (tmp_path / "note.md").write_text("later\n")
    git(tmp_path, "add", "note.md")
    git(tmp_path, "-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-q", "-m", "note")
    digest = {"deck.sp": hashlib.sha256(b"second\n").hexdigest(), "build/x.gds": "0"}
    assert run_commit(digest, tmp_path) == second
    assert run_commit({"deck.sp": hashlib.sha256(b"first\n").hexdigest()}, tmp_path) == first
    with pytest.raises(DatasheetError, match="match none"):
        run_commit({"deck.sp": hashlib.sha256(b"edited\n").hexdigest()}, tmp_path)
    included = {"benches/../deck.sp": hashlib.sha256(b"second\n").hexdigest(), "benches/../build/x.gds": "0"}
    assert run_commit(included, tmp_path) == second


def test_generator_without_a_run_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clavarn.datasheet", "--run", str(tmp_path / "none"),
                             "--model", str(CASES), "--out", str(tmp_path / "doc")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "values.csv is missing" in result.stderr
    assert not (tmp_path / "doc").exists()


# BASELINE

def test_settling_summary_keeps_a_recovery_beyond_the_run_as_none():
    summary = settling_summary(CASES / "settling_summary.csv")
    assert summary["tt"] == (pytest.approx(1.24e-3), pytest.approx(782))
    assert summary["ss_cold"] == (pytest.approx(3.79e-5), None)
    assert summary["ff_hot"][1] == pytest.approx(15.2)


@pytest.mark.parametrize("lines, mentioning", [
    (["tt,0.00124,782", "ss_cold,3.79e-05,"], "no row for ff_hot"),
    (["tt,0.00124,782", "ss_cold,0,", "ff_hot,0.128,15.2"], "not positive"),
    (["tt,0.00124,782", "ss_cold,3.79e-05,", "ff_hot,fast,15.2"], "not a number"),
])
def test_settling_summary_refuses_incomplete_records(tmp_path, lines, mentioning):
    path = tmp_path / "settling_summary.csv"
    path.write_text("\n".join(["corner,low_pole_hz,recovery_s", *lines]) + "\n")
    with pytest.raises(DatasheetError, match=mentioning):
        settling_summary(path)


def test_reset_text_names_both_phases_and_fails_without_its_rows():
    from clavarn.datasheet import Value, reset_text
    values = [Value(row, corner, "", number_, "us", "layout") for row, corner, number_ in (
        ("window_first_en", "tt", 51.9), ("window_first_en", "ff_hot", 41.1), ("window_gap_en", "tt", 17.3),
        ("window_gap_en", "ss_cold", 21.0), ("reset_follow", "tt", -0.9), ("reset_follow", "ss_cold", -3.8),
        ("reset_offset", "tt", 0.4))]
    text = reset_text(values)
    assert "41.1 to 51.9 us after EN rises" in text
    assert "17.3 to 21 us later" in text
    assert "-3.8 to -0.9 mV" in text
    with pytest.raises(DatasheetError, match="reset_offset"):
        reset_text(values[:-1])


# INPUT RANGE

def overload_values(order):
    from clavarn.datasheet import Value
    figures = {"tt": {-0.1: 0.02, -0.3: 0.03, -0.6: 0.04, 0.1: -0.3, 0.3: -1.2, 0.45: -3.5, 0.6: -159.0},
               "ss_cold": {-0.1: 0.01, -0.6: 0.01, 0.1: -0.3, 0.45: -0.5, 0.6: -25.7},
               "ff_hot": {-0.1: 1.5, -0.6: 1.9, 0.1: -1.0, 0.35: -4.6, 0.45: -64.2, 0.6: -494.0}}
    values = [Value("overload_wide" if abs(step) > 0.1 else "overload_out_in", corner, f"step={step}", figure,
                    "mV", "layout")
              for corner, steps in figures.items() for step, figure in steps.items()]
    return values if order == "as written" else list(reversed(values))


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_input_range_stops_at_the_first_step_that_misses(order):
    from clavarn.datasheet import input_range
    result = input_range(overload_values(order))
    assert result["tt"] == ((-600.0, True), (450.0, False))
    assert result["ss_cold"] == ((-600.0, True), (450.0, False))
    assert result["ff_hot"] == ((-600.0, True), (350.0, False))


def test_input_range_needs_both_signs_at_every_corner():
    from clavarn.datasheet import input_range
    values = [value for value in overload_values("as written") if not (value.corner == "ff_hot" and "step=-" in value.condition)]
    with pytest.raises(DatasheetError, match="ff_hot"):
        input_range(values)
    with pytest.raises(DatasheetError, match="ss_cold"):
        input_range([value for value in overload_values("as written") if value.corner != "ss_cold"])


def test_input_range_table_says_where_the_run_ends():
    from clavarn.datasheet import input_range_lines
    lines = input_range_lines(overload_values("as written"))
    assert "| tt | at least 600 | 450 |" in lines
    assert "| ff_hot | at least 600 | 350 |" in lines


# PINS AND CONDITIONS

def test_power_up_comes_from_the_readme_ports_section():
    from clavarn.datasheet import power_up
    text = (ROOT / "README.md").read_text()
    assert power_up(text).startswith("Power-up: hold EN low until VDD has settled")
    with pytest.raises(DatasheetError, match="power-up"):
        power_up(text.replace("Power-up: ", "Power up "))


def test_supply_rejection_rows_carry_the_bench_condition():
    from clavarn.datasheet import Characteristic, characteristic_table
    rows = [Row("psrr_10k", "psrr.psrr_10k_db", "rejection at 10 kHz", "dB", high=0.0, stretch=True),
            Row("zin_1k", "zin.zin_gohm", "|Zin| at 1 kHz", "GOhm", low=1.0, locked=True)]
    entries = [Characteristic(row, "", 1.0, 1.0, 1.0) for row in rows]
    lines = characteristic_table(entries, {"psrr_10k": "pass", "zin_1k": "pass"}, {})
    assert "IBIAS from an ideal current source" in lines[2]
    assert "ideal current source" not in lines[3]
