import os

import pytest

from tools import model_figures
from tools.model_figures import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def model_log(fines_at, first=(6000, 4000, 0, 500)):
    """A model bench log: the point at x = +0.25, then 129 points whose t1 - t2 follows fines_at(x)."""
    lines = []

    def line(x, t1, t2, delta2, t0):
        fine = model_figures.fine_code(t1, t2, delta2, t0)
        lines.append(f"fincat_model: conv t_ns={len(lines) * 50000 + 180000} x={x:.6f} t1={t1} t2={t2} delta2={delta2} t0={t0} "
                     f"code={round(fine)} raw=0 err=0 ovr=0")

    line(0.25, *first)
    for k in range(129):
        x = -0.5 + k / 128
        # t1 + t2 = 10000 and T0 = 0, delta 0: code = 2048 (t1 - t2)/10000
        diff = round(fines_at(x) * 10000 / 2048)
        line(x, 5000 + diff // 2, 5000 - diff + diff // 2, 0, 0)
    lines.append("fincat_model: done t_ns=7000000")
    return "\n".join(lines) + "\n"


# ---- stored counts to code ----
def test_fine_code_known_answers():
    assert model_figures.fine_code(6000, 4000, 0, 0) == pytest.approx(409.6)
    # delta subtracted: a sign slip would give 430.08, delta taken twice 368.64
    assert model_figures.fine_code(6000, 4000, 200, 0) == pytest.approx(389.12)
    assert model_figures.fine_code(6000, 4000, 0, 500) == pytest.approx(2048 * 4000 / 19000)
    assert model_figures.fine_code(4000, 6000, 0, 0) == pytest.approx(-409.6)


def test_fine_code_needs_a_positive_denominator():
    with pytest.raises(ModelError):
        model_figures.fine_code(100, 100, 0, 200)


# ---- transistor point ----
def test_transistor_point_known_answer():
    point = model_figures.transistor_point(read_case("model_point_known.log"))
    assert point["delta2"] == 200
    assert point["t0"] == 500
    assert point["fine"] == pytest.approx(2048 * (4000 - 200) / (20000 - 1000))
    assert point["code"] == 410


def test_transistor_point_rejects_a_code_that_its_counts_do_not_give():
    text = read_case("model_point_known.log").replace("code=410", "code=431")
    with pytest.raises(ModelError):
        model_figures.transistor_point(text)


@pytest.mark.parametrize("change", [
    ("phase=1 path=B hp=250", "phase=1 path=B hp=2x0"),      # garbled number
    ("phase=2 path=A hp=6000 timeout=0", "phase=2 path=A hp=6000 timeout=1"),
    ("fincat_bench: ramp t_ns=181000 phase=2 path=B hp=4000 timeout=0\n", ""),  # missing ramp
    ("fincat_bench: code k=5 t_ns=181290 xq=1 code=410 raw=410 err=0 cal_done=1\n", ""),
    ("xq=1", "xq=2"),
    ("err=0", "err=1"),
])
def test_transistor_point_fails_on_a_bad_log(change):
    text = read_case("model_point_known.log")
    assert change[0] in text
    with pytest.raises(ModelError):
        model_figures.transistor_point(text.replace(change[0], change[1]))


# ---- end-point INL ----
def test_endpoint_inl_known_answer():
    assert model_figures.endpoint_inl([-0.5, 0.0, 0.5], [-800.0, 10.0, 800.0]) == pytest.approx(0.625)


def test_endpoint_inl_takes_the_worst_in_either_order():
    xs = [-0.5, -0.25, 0.25, 0.5]
    assert model_figures.endpoint_inl(xs, [-800, -396, 404, 800]) == pytest.approx(100 * 4 / 1600)
    assert model_figures.endpoint_inl(xs, [-800, -404, 396, 800]) == pytest.approx(100 * 4 / 1600)
    assert model_figures.endpoint_inl(xs, [-800, -398, 404, 800]) == pytest.approx(100 * 4 / 1600)
    assert model_figures.endpoint_inl(xs, [-800, -404, 398, 800]) == pytest.approx(100 * 4 / 1600)


def test_endpoint_inl_needs_its_ends_and_a_rising_span():
    with pytest.raises(ModelError):
        model_figures.endpoint_inl([-0.5, 0.0], [-800, 0])
    with pytest.raises(ModelError):
        model_figures.endpoint_inl([-0.5, 0.0, 0.5], [800, 0, -800])


# ---- whole figures ----
def test_figures_known_answer():
    text = model_log(lambda x: 1638.4 * x)
    found = model_figures.figures(read_case("model_point_known.log"), text)
    # model 2048 * 4000 / 19000 = 431.16 against transistor 2048 * 3800 / 19000 = 409.6
    assert found["model_err_pct_fs"] == pytest.approx(100 * 2048 * 200 / 19000 / 1638.4)
    assert found["model_points"] == 129
    assert found["model_inl_pct_fs"] < 0.05


def test_figures_sees_a_bow():
    text = model_log(lambda x: 1638.4 * x + 16.384 * (1 - 4 * x * x))
    found = model_figures.figures(read_case("model_point_known.log"), text)
    assert found["model_inl_pct_fs"] == pytest.approx(1.0, abs=0.02)


def test_figures_fail_on_a_short_or_garbled_model_log():
    good = model_log(lambda x: 1638.4 * x)
    point = read_case("model_point_known.log")
    lines = good.splitlines()
    with pytest.raises(ModelError):
        model_figures.figures(point, "\n".join(lines[:100]))
    with pytest.raises(ModelError):
        model_figures.figures(point, good.replace("t2=", "t2=x", 1))
    with pytest.raises(ModelError):
        model_figures.figures(point, good.replace("err=0", "err=1", 1))
    with pytest.raises(ModelError):
        model_figures.figures(point, "")
