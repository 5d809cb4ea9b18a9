import re
from pathlib import Path

import pytest

from tools import sweep_figures as sf

CASE = Path(__file__).parent / "cases" / "sweep_known.log"


def known():
    return CASE.read_text()


def test_known_answers():
    got = sf.figures(known(), 1e8)
    # second enable at 160 us, first code at 355 us; second +0.5 code 414 - 355 us
    assert got["first_code_us"] == pytest.approx(195.0, abs=1e-9)
    assert got["conv_us"] == pytest.approx(59.0, abs=1e-9)
    # span 820 - (-818); offsets 3 and 18 codes; raw span 736 + 700
    assert got["fs_codes"] == 1638
    assert got["offset_cal_pct_fs"] == pytest.approx(100 * 3 / 1638, rel=1e-9)
    assert got["offset_uncal_pct_fs"] == pytest.approx(100 * 18 / 1436, rel=1e-9)
    # line through (-0.5, -818) and (+0.5, 820): -408.5 at -0.25, the largest miss, 3.5 codes
    assert got["inl_pct_fs"] == pytest.approx(100 * 3.5 / 1638, rel=1e-9)
    # ideal code 1638.4 x: the largest miss is -405 against -409.6
    assert got["code_err_pct_fs"] == pytest.approx(100 * 4.6 / 1638.4, rel=1e-9)
    # cal 1: tA = 4602 hp, tB = 4578 hp (5 ns each); cal 2: T0 = 1220 hp
    assert got["ta_ns"] == pytest.approx(23010.0)
    assert got["delta_ns"] == pytest.approx(120.0)
    assert got["t0_ns"] == pytest.approx(6100.0)
    assert got["t0_over_ta_pct"] == pytest.approx(100 * 6100 / 23010, rel=1e-9)


def test_offsets_before_rounding_from_the_stored_counts():
    got = sf.figures(known(), 1e8)
    # x = 0: t1 = 1530, t2 = 1503 hp; delta = 24 hp (2 delta = 20 + 28), T0 = 1220 hp
    assert got["offset_cal_fine_lsb"] == pytest.approx(2048 * 3 / 1813, rel=1e-9)
    assert got["offset_cal_fine_pct_fs"] == pytest.approx(100 * 2048 * 3 / 1813 / 1638, rel=1e-9)
    assert got["offset_uncal_fine_pct_fs"] == pytest.approx(100 * 2048 * 27 / 3033 / 1436, rel=1e-9)


def test_signed_offset_keeps_its_sign():
    assert sf.figures(known(), 1e8)["offset_cal_signed_pct_fs"] == pytest.approx(
        100 * 2048 * 3 / 1813 / 1638, rel=1e-9)
    # x = 0 with t1 = 1500 and t2 = 1533 hp: 2048 (-33 - 24) / 1813 = -64.4, raw -22.3
    text = known()
    for old, new in (("path=A hp=1530", "path=A hp=1500"), ("path=B hp=1503", "path=B hp=1533"),
                     ("xq=0 code=3 raw=18", "xq=0 code=-64 raw=-22")):
        assert old in text
        text = text.replace(old, new, 1)
    got = sf.figures(text, 1e8)
    assert got["offset_cal_signed_pct_fs"] == pytest.approx(-100 * 2048 * 57 / 1813 / 1638, rel=1e-9)
    assert got["offset_cal_fine_pct_fs"] == pytest.approx(100 * 2048 * 57 / 1813 / 1638, rel=1e-9)


@pytest.mark.parametrize("changes", [
    [("path=A hp=1530", "path=A hp=x"), ("path=B hp=1503", "path=B hp=1530"),
     ("path=A hp=x", "path=A hp=1503")],                                   # t1 and t2 swapped
    [("t_ns=590000.000 phase=2 path=B", "t_ns=590000.000 phase=2 path=A")],  # two A crossings
    [("phase=2 path=B hp=1503", "phase=1 path=B hp=1503")],                # not a conversion
    [("hp=4604", "hp=4664")],                                               # another delta
])
def test_counts_that_do_not_give_the_code_fail(changes):
    text = known()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    with pytest.raises(sf.SweepError):
        sf.figures(text, 1e8)


def test_missing_crossings_at_zero_fail():
    text = "\n".join(line for line in known().split("\n") if "hp=1503" not in line)
    with pytest.raises(sf.SweepError, match="x = 0"):
        sf.figures(text, 1e8)


def test_rewinds_are_counted():
    assert sf.figures(known(), 1e8)["cosim_rewinds"] == 0
    warning = "Instance: actrl   Message: XSPICE time is behind vtime:\n"
    text = known().replace("fincat_bench: code k=2", warning + "fincat_bench: code k=2")
    text = text.replace("fincat_bench: done", warning + "fincat_bench: done")
    assert sf.figures(text, 1e8)["cosim_rewinds"] == 2


def test_half_period_follows_the_clock():
    assert sf.figures(known(), 5e7)["t0_ns"] == pytest.approx(12200.0)


def test_ideal_n_counts_the_pads():
    assert sf.ideal_n(0.5) == pytest.approx(0.4)
    assert sf.ideal_n(-0.25) == pytest.approx(-0.2)
    assert sf.ideal_fs_codes() == pytest.approx(1638.4)


def _with_codes(text, codes):
    """The known log with the codes at k = 3, 4, 5 replaced."""
    for k, code in codes.items():
        text = re.sub(rf"(code k={k} .* code=)-?\d+", rf"\g<1>{code}", text)
    return text


@pytest.mark.parametrize("codes, worst, at", [
    ({3: -404, 4: 3, 5: 410}, 4.5, "x=-0.25"),   # the largest INL miss first
    ({3: -409, 4: 3, 5: 415}, 4.5, "x=+0.25"),   # the same size, last
])
def test_inl_takes_the_worst_in_either_order(codes, worst, at):
    got = sf.figures(_with_codes(known(), codes), 1e8)
    assert got["inl_pct_fs"] == pytest.approx(100 * worst / 1638, rel=1e-9), at


@pytest.mark.parametrize("codes, worst", [
    ({3: -400, 4: 3, 5: 410}, 9.6),    # the worst code error first
    ({3: -410, 4: 3, 5: 419}, 9.4),    # and last
])
def test_code_error_takes_the_worst_in_either_order(codes, worst):
    got = sf.figures(_with_codes(known(), codes), 1e8)
    assert got["code_err_pct_fs"] == pytest.approx(100 * worst / 1638.4, rel=1e-9)


def test_a_sign_slip_fails():
    flipped = re.sub(r"code=(-?)(\d+)", lambda m: f"code={'' if m[1] else '-'}{m[2]}", known())
    with pytest.raises(sf.SweepError, match="do not rise"):
        sf.figures(flipped, 1e8)


def test_swapped_enable_and_abort_fail():
    text = known().replace("abort t_ns=150000.000", "XX").replace("enable t_ns=160000.000", "abort t_ns=160000.000")
    text = text.replace("XX", "enable t_ns=150000.000")
    with pytest.raises(sf.SweepError, match="in that order"):
        sf.figures(text, 1e8)


@pytest.mark.parametrize("cut", ["code k=4", "enable t_ns=160000", "phase=1 path=B", "code k=1"])
def test_a_missing_event_fails(cut):
    text = "\n".join(line for line in known().split("\n") if cut not in line)
    with pytest.raises(sf.SweepError):
        sf.figures(text, 1e8)


@pytest.mark.parametrize("garble", [
    ("code=412", "code=4l2"),
    ("path=B hp=620", "path=C hp=620"),
    ("hp=600 timeout=0", "hp=600"),
    ("fincat_bench: done", "fincat_bench: finished"),
    ("err=0 cal_done=1\nfincat_bench: done", "err=1 cal_done=1\nfincat_bench: done"),
])
def test_a_garbled_line_fails(garble):
    with pytest.raises(sf.SweepError):
        sf.figures(known().replace(*garble, 1), 1e8)


def test_an_empty_or_missing_log_fails(tmp_path, capsys):
    empty = tmp_path / "run.log"
    empty.write_text("")
    assert sf.main([str(empty)]) == 1
    assert sf.main([str(tmp_path / "none.log")]) == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_name_value_lines(capsys):
    assert sf.main([str(CASE), "--fclk", "1e8"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert "first_code_us = 195" in lines
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)


VERNIER = Path(__file__).parent / "cases" / "sweep_vernier_known.log"


def vernier_known():
    return VERNIER.read_text()


def test_vernier_known_answers():
    got = sf.figures(vernier_known(), 1e8, vernier=True)
    # the counts are the half-period case's times 8 (K = 16: 5 ns is 8 units), so the times
    # and the offsets before rounding are the same
    assert got["ta_ns"] == pytest.approx(23010.0)
    assert got["t0_ns"] == pytest.approx(6100.0)
    assert got["offset_cal_fine_lsb"] == pytest.approx(2048 * 3 / 1813, rel=1e-9)
    assert got["k"] == 16 and got["trim"] == 5
    # fine span 13125 - (-13088); fine code 54 at x = 0; the largest miss from the fine line,
    # 54.75 at x = -0.25
    assert got["fs_fine"] == 26213
    assert got["offset_fine_code_pct_fs"] == pytest.approx(100 * 54 / 26213, rel=1e-9)
    assert got["inl_fine_pct_fs"] == pytest.approx(100 * 54.75 / 26213, rel=1e-9)


def test_vernier_counts_replace_the_half_periods():
    # the x = 0 A crossing 32 units (4 half periods) earlier: 2048 (1526 - 1503 - 24) / 1809,
    # so code -1, raw 2048 x 23 / 3029 = 15.6 and fine -18.1
    text = vernier_known().replace("path=A vt=12240", "path=A vt=12208", 1)
    text = text.replace("xq=0 code=3 raw=18 fine=54", "xq=0 code=-1 raw=16 fine=-18", 1)
    got = sf.figures(text, 1e8, vernier=True)
    assert got["offset_cal_signed_pct_fs"] == pytest.approx(-100 * 2048 / 1809 / 1638, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("path=A vt=12240 k=16 ok=1", "path=B vt=12240 k=16 ok=1"),   # residue on the other path
    ("path=A vt=12240 k=16 ok=1", "path=A vt=12240 k=17 ok=1"),   # another K
    ("path=A vt=12240 k=16 ok=1", "path=A vt=12240 k=16 ok=0"),   # residue lost
    ("trim=5 k=16", "trim=5 k=70"),                               # K outside 8..64
    ("xq=0 code=3 raw=18 fine=54", "xq=0 code=3 raw=18 fine=45"), # fine code not the counts'
    ("xq=0 code=3 raw=18 fine=54", "xq=0 code=3 raw=18"),         # no fine code
])
def test_vernier_logs_that_do_not_add_up_fail(old, new):
    text = vernier_known()
    assert old in text
    with pytest.raises(sf.SweepError):
        sf.figures(text.replace(old, new, 1), 1e8, vernier=True)


def test_vernier_residue_missing_fails():
    text = "\n".join(line for line in vernier_known().split("\n") if "vt=12240" not in line)
    with pytest.raises(sf.SweepError, match="residue"):
        sf.figures(text, 1e8, vernier=True)


def test_vernier_needs_one_cal0():
    text = vernier_known()
    line = next(l for l in text.split("\n") if l.startswith("fincat_bench: cal0"))
    with pytest.raises(sf.SweepError, match="cal 0"):
        sf.figures(text.replace(line, line + "\n" + line), 1e8, vernier=True)
    with pytest.raises(sf.SweepError, match="cal 0"):
        sf.figures(text.replace(line + "\n", ""), 1e8, vernier=True)


def test_vernier_log_read_in_todays_mode_fails():
    with pytest.raises(sf.SweepError):
        sf.figures(vernier_known(), 1e8)
