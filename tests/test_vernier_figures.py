import subprocess
import sys
from pathlib import Path

import pytest

from tools import vernier_figures as vf

CASE = Path(__file__).parent / "cases" / "vernier_known.log"
SECOND = "fincat_vernier: edge n=2 t_ps=13500"
THIRD = "fincat_vernier: edge n=3 t_ps=24500"


def known():
    return CASE.read_text()


def test_known_answers():
    # T = 10 ns, T_S = 11 ns (K = 10), first CLK_S edge at 2 ns, first period 1.5 steps long
    got = vf.figures(known())
    assert got["d0_ns"] == pytest.approx(2.0, abs=0.002)
    assert got["dnl_max"] == pytest.approx(0.5, abs=0.002)
    assert got["inl_max"] == pytest.approx(0.5, abs=0.002)
    assert got["k_run"] == pytest.approx(10.0)


def test_sampling_offset_moves_d0():
    text = known().replace("ts_ps=0", "ts_ps=-300")
    assert vf.figures(text)["d0_ns"] == pytest.approx(1.7, abs=0.002)


@pytest.mark.parametrize("second, worst", [
    ("t_ps=13500", 0.5),     # the long code first
    ("t_ps=12700", 0.6875),  # a short code first, then a long one (step 1066.7 ps)
])
def test_the_worst_code_in_either_order(second, worst):
    text = known().replace(SECOND, f"fincat_vernier: edge n=2 {second}")
    assert vf.figures(text)["dnl_max"] == pytest.approx(worst, abs=0.002)


def test_a_short_code_later_is_the_worst():
    # third period 0.7 steps short of the steady one: code 2 is 0.3 steps wide
    text = known().replace(THIRD, "fincat_vernier: edge n=3 t_ps=23800")
    assert vf.figures(text)["dnl_max"] == pytest.approx(0.7, abs=0.002)


@pytest.mark.parametrize("change", [
    ("fincat_vernier: clock period_ps=10000\n", ""),          # no clock period
    ("fincat_vernier: offset ts_ps=0\n", ""),                 # no sampling offset
    (SECOND + "\n", ""),                                      # an edge missing
    (THIRD, "fincat_vernier: edge n=3 t_ps=12000"),           # an edge out of order
    ("ts_ps=0", "ts_ps=zero"),                                # garbled number
    ("clock period_ps", "clock periods"),                     # garbled field
])
def test_a_missing_or_garbled_input_fails(change):
    with pytest.raises(vf.VernierError):
        vf.figures(known().replace(*change))


def test_a_ring_no_slower_than_the_clock_fails():
    lines = ["fincat_vernier: clock period_ps=10000", "fincat_vernier: offset ts_ps=0"]
    lines += [f"fincat_vernier: edge n={n} t_ps={2000 + 9500 * (n - 1)}" for n in range(1, 15)]
    with pytest.raises(vf.VernierError):
        vf.figures("\n".join(lines))


def test_a_run_too_short_for_the_step_fails():
    text = "\n".join(line for line in known().splitlines()
                     if not any(f"n={n} " in line for n in range(6, 15)))
    with pytest.raises(vf.VernierError):
        vf.figures(text)


def test_the_command_exits_non_zero_on_a_missing_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tools.vernier_figures", str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "d0_ns" not in result.stdout
