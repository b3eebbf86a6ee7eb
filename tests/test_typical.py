import pytest

from clavarn.datasheet import Row
from clavarn.typical import HEADER, TypicalError, main, merged, read_table

ROWS = [
    Row(name="zin_1k", figure="zin.zin_gohm", about="|Zin| at 1 kHz", unit="GOhm", low=1.0),
    Row(name="inj_in_dc", figure="inject.in_error_mv", about="DC of IN with 34 fA", unit="mV", low=-5, high=5),
    Row(name="dc_x", figure="zin.x_error_mv", about="DC of X", unit="mV", low=-5, high=5),
]
PENDING = {"clavarn:spec:inj_in_dc": "52 mV at tt; three attempts recorded"}


def table(*lines):
    return "\n".join([HEADER, "|---" * 8 + "|", *lines]) + "\n"


def write_bench(folder, bench, text):
    path = folder / f"clavarn.sim.{bench}" / "spec" / "table.md"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_missed_row_carries_its_pending_reason(tmp_path):
    zin = write_bench(tmp_path, "zin", table(
        r"| \|Zin\| at 1 kHz | at least 1 | 5.6 | GOhm | tt | 5.6 | 5.6 | met |",
        "| DC of X | at least -5, at most 5 | -7.1 | mV | tt | -7.1 | -7.1 | missed |"))
    inject = write_bench(tmp_path, "inject", table(
        "| DC of IN with 34 fA | at least -5, at most 5 | -52.4 | mV | tt inj_in=-3.4e-14 | -52.4 | 51.9 | missed |"))
    lines, missed = merged([("zin", read_table(zin)), ("inject", read_table(inject))], ROWS, PENDING)
    assert lines[0].endswith("| Status | Pending |")
    assert lines[2].startswith(r"| zin_1k: \|Zin\| at 1 kHz |") and lines[2].endswith("| met |  |")
    assert lines[3].endswith("| missed |  |")
    assert lines[4].endswith("| missed | 52 mV at tt; three attempts recorded |")
    assert missed == ["dc_x", "inj_in_dc"]


def test_main_prints_table_and_counts_unlisted_misses(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, "inject", table(
        "| DC of IN with 34 fA | at least -5, at most 5 | -52.4 | mV | tt | -52.4 | 51.9 | missed |"))
    monkeypatch.setattr("clavarn.typical.read_configuration", lambda path: ([], ROWS))
    monkeypatch.setattr("clavarn.typical.read_pending", lambda path: {})
    assert main([str(tmp_path), "inject"]) == 0
    out = capsys.readouterr().out
    assert "1 missed, 1 of them not in signoff/pending" in out
    assert "not pending: inj_in_dc" in out


def test_garbled_row_fails(tmp_path):
    path = write_bench(tmp_path, "zin", table("| DC of X | at least -5 | -7.1 | mV | tt | missed |"))
    with pytest.raises(TypicalError, match="6 cells"):
        read_table(path)


def test_unmeasured_row_fails_unless_pending(tmp_path):
    path = write_bench(tmp_path, "inject", table(
        "| DC of IN with 34 fA | at least -5, at most 5 |  | mV |  |  |  | not measured |"))
    lines, missed = merged([("inject", read_table(path))], ROWS, PENDING)
    assert lines[2].endswith("| not measured | 52 mV at tt; three attempts recorded |")
    assert missed == []
    with pytest.raises(TypicalError, match="inj_in_dc was not measured"):
        merged([("inject", read_table(path))], ROWS, {})


def test_missing_table_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("clavarn.typical.read_configuration", lambda path: ([], ROWS))
    assert main([str(tmp_path), "zin"]) == 1
    assert "did not run" in capsys.readouterr().err


def test_row_that_no_configuration_prints_fails(tmp_path):
    path = write_bench(tmp_path, "zin", table("| DC of Y | at least -5 | 1 | mV | tt | 1 | 1 | met |"))
    with pytest.raises(TypicalError, match="DC of Y"):
        merged([("zin", read_table(path))], ROWS, {})


def test_rows_with_the_same_words_are_taken_in_order(tmp_path):
    rows = [Row(name="function_typical", figure="tran.gain_db", about="1 kHz gain", unit="dB", low=19, high=21),
            Row(name="function", figure="tran.gain_db", about="1 kHz gain", unit="dB", low=19, high=21)]
    path = write_bench(tmp_path, "tran", table("| 1 kHz gain | at least 19, at most 21 | 19.9 | dB | tt | 19.9 | 19.9 | met |",
                                               "| 1 kHz gain | at least 19, at most 21 | 18.2 | dB | tt | 18.2 | 18.2 | missed |"))
    lines, missed = merged([("tran", read_table(path))], rows, {"clavarn:spec:function": "low"})
    assert lines[2].startswith("| function_typical: ")
    assert lines[3].startswith("| function: ") and lines[3].endswith("| missed | low |")
    assert missed == ["function"]
