from pathlib import Path

import pytest

from tools import clock_figures as cf

CASE = Path(__file__).parent / "cases" / "clock_known.log"


def known():
    return CASE.read_text()


def test_known_answers():
    got = cf.figures(known())
    # pairs: A 4097 against 4096, B 4093 against 4096; the third xs crossing has no twin yet
    assert got == {"clock_crossings": 2, "clock_moves_hp": 3, "clock_moved": 2, "cosim_rewinds": 0}


@pytest.mark.parametrize("first, second, worst", [
    ("hp=4097", "hp=4093", 3),     # the larger move last
    ("hp=4090", "hp=4095", 6),     # the larger move first
])
def test_the_worst_move_in_either_order(first, second, worst):
    text = known().replace("copy=an t_ns=54520 phase=0 path=A hp=4097", f"copy=an t_ns=54520 phase=0 path=A {first}")
    text = text.replace("copy=an t_ns=76010 phase=0 path=B hp=4093", f"copy=an t_ns=76010 phase=0 path=B {second}")
    assert cf.figures(text)["clock_moves_hp"] == worst


def test_equal_counts_move_nothing():
    text = known().replace("hp=4097", "hp=4096").replace("hp=4093", "hp=4096")
    got = cf.figures(text)
    assert (got["clock_moves_hp"], got["clock_moved"]) == (0, 0)


@pytest.mark.parametrize("change", [
    ("copy=an t_ns=76010 phase=0 path=B", "copy=an t_ns=76010 phase=0 path=A"),  # paths differ
    ("copy=an t_ns=76010 phase=0", "copy=an t_ns=76010 phase=1"),                # phases differ
    ("hp=4093 timeout=0", "hp=4093 timeout=1"),                                  # a time-out
    ("hp=4093", "hp=40x3"),                                                      # garbled
    ("copy=an t_ns=76010", "copy=ab t_ns=76010"),                                # unknown copy
    ("hp=4093 timeout=0", "hp=4093"),                                            # field missing
])
def test_a_bad_log_fails(change):
    assert change[0] in known()
    with pytest.raises(cf.ClockError):
        cf.figures(known().replace(*change, 1))


def test_too_few_crossings_fail():
    text = "\n".join(line for line in known().split("\n") if "copy=an t_ns=76010" not in line)
    with pytest.raises(cf.ClockError, match="two crossings"):
        cf.figures(text)


def test_an_empty_or_missing_log_fails(tmp_path, capsys):
    empty = tmp_path / "run.log"
    empty.write_text("")
    assert cf.main([str(empty)]) == 1
    assert cf.main([str(tmp_path / "none.log")]) == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_name_value_lines(capsys):
    assert cf.main([str(CASE)]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["clock_crossings = 2", "clock_moves_hp = 3"]
