import atexit
import shutil
import tempfile
from pathlib import Path

import numpy as np
import pytest

from tests.cases import model_cases
from tools import model_params as mp
from tools import spice_deck

# the synthetic waveforms are drawn afresh for each session
CASES = Path(tempfile.mkdtemp(prefix="fincat_model_cases_"))
atexit.register(shutil.rmtree, CASES, True)
model_cases.write_all(CASES)
CORE_VECTORS = ["v(c_rel)", "v(xcore.x)", "v(cmpb)"]
COMPARATOR_VECTORS = [name for k in range(1, 9) for name in (f"v(xc{k}.x)", f"v(cmpb{k})")]
VDD, VR, T0 = 1.2, 0.4, 1e-6
BENCH = {"cpin": 0.5e-12, "csen_lo": 1e-12, "csen_hi": 3e-12, "cx_add": 0.5e-12}

# The values from which tests/cases/model_cases.py draws the waveforms: straight ramps from -q/C at each release,
# CMP td(s) after the crossing of 0.4 V and a given fall after each reset.
KNOWN = {
    "i_a_cal1": 40.0e-9, "i_a_cal2": 40.2e-9, "i_a_conv": 40.4e-9,
    "i_b_cal1": 39.8e-9, "i_b_cal2": 40.0e-9, "i_b_conv": 40.1e-9,
    "cp_a_cal1": 45e-15, "cp_a_cal2": 50e-15, "cp_a_conv": 55e-15,   # cal 1: 2.05 pF - Cc
    "cp_b_cal1": 65e-15, "cp_b_cal2": 60e-15, "cp_b_conv": 48e-15,   # cal 1: 2.07 pF - Cc
    "q_a_cal1": 5e-15, "q_a_cal2": 1.4e-15, "q_a_conv": 3.5e-15,
    "q_b_cal1": 4e-15, "q_b_cal2": 1.2e-15, "q_b_conv": 3e-15,
    "cc": 2.005e-12,                                                  # mean of 2.00 and 2.01 pF
    "td0": 30e-9, "td1": 430e-9, "td2": -45e-9,
    "td_fall": 80e-9,             # path B's first ramp; path A's largest is its last, 75 ns
}


def core_case(path):
    data = mp.read_wrdata(CASES / f"model_core_{path}.txt", CORE_VECTORS)
    return mp.core_ramps(data, VDD, VR)


def comparator_case():
    data = mp.read_wrdata(CASES / "model_comparator.txt", COMPARATOR_VECTORS)
    return mp.comparator_points(data, VDD, VR, T0)


def tolerance(name):
    if name.startswith("i_"):
        return 1e-6 * 40e-9
    if name.startswith(("cp_", "cc")):
        return 0.01e-15
    if name.startswith("q_"):
        return 0.001e-15
    return 0.01e-9


# ---------------------------------------------------------------- KNOWN ANSWERS

def test_known_answers_from_the_case_files():
    core = {"a": core_case("a"), "b": core_case("b")}
    params, figures = mp.extract(core, comparator_case(), {"a": BENCH, "b": BENCH}, VR)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, abs=tolerance(name)), name
    assert figures["td_10mv_ns"] == pytest.approx(415.0, abs=0.01)
    assert figures["ramp_current_na"] == pytest.approx(40.25, abs=1e-4)
    assert figures["td_fall_ns"] == pytest.approx(80.0, abs=0.01)
    assert figures["td_fit_max_ns"] < 0.01
    assert figures["model_ramp_err_ns"] < 0.01


def test_paths_swapped_swap_their_values_and_keep_the_worst():
    core = {"a": core_case("b"), "b": core_case("a")}
    params, _ = mp.extract(core, comparator_case(), {"a": BENCH, "b": BENCH}, VR)
    for name, value in KNOWN.items():
        swapped = name.replace("_a_", "_x_").replace("_b_", "_a_").replace("_x_", "_b_")
        assert params[swapped] == pytest.approx(value, abs=tolerance(name)), name


@pytest.mark.parametrize("values, expected", [
    ([3.0, -7.0, 5.0], -7.0), ([5.0, -7.0, 3.0], -7.0), ([7.0, -3.0], 7.0), ([-3.0, 7.0], 7.0)])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert mp.worst(values) == expected


def test_case_ramps_are_read_with_their_edges():
    ramps = core_case("a")
    assert len(ramps) == 6
    # cal 2 of path A: 50 fF, 1.4 fC, 40.2 nA
    cal2 = ramps[2]
    assert cal2["t_x"] == pytest.approx((50e-15 * VR + 1.4e-15) / 40.2e-9, abs=1e-12)
    assert cal2["slope"] == pytest.approx(40.2e-9 / 50e-15, rel=1e-6)
    assert [r["fall"] for r in ramps] == pytest.approx([70e-9, 72e-9, 74e-9, 71e-9, 73e-9, 75e-9],
                                                        abs=1e-12)


# ---------------------------------------------------------------- WAVEFORMS

def triangle():
    t = np.linspace(0.0, 10.0, 41)
    y = np.interp(t, [0, 1, 3, 6, 8, 10], [0, 0, 1, 1, 0, 0])
    return t, y


def test_crossings_by_direction():
    t, y = triangle()
    assert mp.crossing(t, y, 0.4, 1) == pytest.approx(1.8)
    assert mp.crossing(t, y, 0.4, -1) == pytest.approx(7.2)
    assert list(mp.crossings(t, y, 0.4, 1)) == pytest.approx([1.8])


def test_crossing_inside_its_window_only():
    t, y = triangle()
    assert mp.crossing(t, y, 0.4, -1, after=2.0) == pytest.approx(7.2)
    with pytest.raises(mp.ExtractionError):
        mp.crossing(t, y, 0.4, 1, after=2.0)
    with pytest.raises(mp.ExtractionError):
        mp.crossing(t, y, 0.4, -1, before=7.0)
    with pytest.raises(mp.ExtractionError):
        mp.crossing(t, y, 1.5, 1)
    with pytest.raises(ValueError):
        mp.crossings(t, y, 0.4, 0)


def test_ramp_slope_over_the_last_40_mv():
    # 10 mV/us up to 0.39 V, then twice as steep (a kick near the crossing)
    s = 1e4
    t = np.linspace(0.0, 50e-6, 5001)
    y = np.where(t < 39e-6, s * t, 0.39 + 2 * s * (t - 39e-6))
    t_cross, slope = mp.ramp_slope(t, y, 0.4)
    assert t_cross == pytest.approx(39.5e-6, abs=1e-12)
    assert slope == pytest.approx(0.04 / (39.5e-6 - 36e-6), rel=1e-6)


# ---------------------------------------------------------------- FITS

def test_line_fit_known_answer_and_too_few_points():
    assert mp.line_fit([1, 2, 3], [5, 7, 9]) == pytest.approx((3.0, 2.0))
    with pytest.raises(mp.ExtractionError):
        mp.line_fit([1], [2])
    with pytest.raises(mp.ExtractionError):
        mp.line_fit([1, 1], [2, 3])


def test_node_fit_known_answer():
    current, c_node, q = 40e-9, 50e-15, 2e-15
    c = np.array([0.0, 0.5e-12])
    t_x = ((c + c_node) * VR + q) / current
    got = mp.node_fit(c, t_x, current / (c + c_node), VR)
    assert got == pytest.approx((current, c_node, q), rel=1e-9)
    # the added capacitor given in the wrong order
    with pytest.raises(mp.ExtractionError):
        mp.node_fit(c[::-1], t_x, current / (c + c_node), VR)
    with pytest.raises(mp.ExtractionError):
        mp.node_fit(c, t_x, -current / (c + c_node), VR)


def test_td_fit_known_answer():
    coeff = (25e-9, 400e-9, -30e-9)
    s = np.array([5e3, 1e4, 2e4, 1e5, 1e6])
    delays = mp.td_eval(coeff, s)
    assert mp.td_fit(s, delays) == pytest.approx(coeff, abs=1e-15)
    assert mp.td_eval(coeff, mp.S10)[0] == pytest.approx(395e-9)


@pytest.mark.parametrize("slopes", [[1e4, 2e4, 1e5], [1e4, 1e4, 2e4, 1e5], [0.0, 1e4, 2e4, 1e5]])
def test_td_fit_needs_four_positive_slopes(slopes):
    with pytest.raises(mp.ExtractionError):
        mp.td_fit(slopes, np.full(len(slopes), 1e-7))


# ---------------------------------------------------------------- FILES

def test_spice_numbers_and_params():
    assert mp.spice_number("0.5p") == pytest.approx(0.5e-12)
    assert mp.spice_number("1Meg") == pytest.approx(1e6)
    assert mp.spice_number("10k") == pytest.approx(1e4)
    assert mp.spice_number("40nA") == pytest.approx(40e-9)
    assert mp.spice_number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(mp.ExtractionError):
        mp.spice_number("p5")
    params = mp.spice_params(".param vdd=1.2\n.param a=2p b={a*2} c = 3u\nR1 a b 1k\n")
    assert params == pytest.approx({"vdd": 1.2, "a": 2e-12, "c": 3e-6})


def write_case_copy(tmp_path, edit):
    lines = (CASES / "model_core_a.txt").read_text().splitlines()
    path = tmp_path / "core.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:50] + [lines[50][:20]] + lines[51:],                 # cut line
    lambda lines: lines[:50] + [lines[50].replace("e-0", "x-0", 1)] + lines[51:],  # garbled number
    lambda lines: lines[:50] + [lines[50] + " nan"] + lines[51:],             # extra column
    lambda lines: [lines[0].replace("v(cmpb)", "v(cmp)")] + lines[1:],        # another vector
    lambda lines: lines[:1],                                                   # no samples
    lambda lines: [lines[0]] + lines[1:50][::-1] + lines[50:],                # time runs back
])
def test_garbled_data_fails(tmp_path, edit):
    with pytest.raises(mp.ExtractionError):
        mp.read_wrdata(write_case_copy(tmp_path, edit), CORE_VECTORS)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(mp.ExtractionError):
        mp.read_wrdata(tmp_path / "absent.txt", CORE_VECTORS)


def test_a_core_run_cut_short_fails(tmp_path):
    # the run stops at 90 us, before the conversions' releases
    def cut(lines):
        return [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 90e-6]
    data = mp.read_wrdata(write_case_copy(tmp_path, cut), CORE_VECTORS)
    with pytest.raises(mp.ExtractionError):
        mp.core_ramps(data, VDD, VR)


def test_the_deck_bodies_give_what_the_extraction_reads():
    for path in mp.PATHS:
        text = (mp.BODIES / f"core_{path}.sp").read_text()
        _, datafile, vectors = mp.body_run(text)
        assert datafile == f"core_{path}.txt"
        assert [v.lower() for v in vectors] == CORE_VECTORS
        assert {"cpin", "csen_lo", "csen_hi", "cx_add"} <= set(mp.spice_params(text))
    text = (mp.BODIES / "comparator.sp").read_text()
    _, _, vectors = mp.body_run(text)
    assert [v.lower() for v in vectors] == COMPARATOR_VECTORS
    assert mp.spice_params(text)["t0"] == pytest.approx(T0)


@pytest.mark.parametrize("returncode, output, failed", [
    (0, "Note: Starting dynamic gmin stepping\nTotal analysis time (seconds) = 10.1\n", False),
    (0, "Error on line 263 or its substitute:\n", True),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 3.1e-05\n", True),
    (0, "run simulation(s) aborted\n", True),
    (1, "Total analysis time (seconds) = 10.1\n", True),
])
def test_simulation_failures_are_seen(returncode, output, failed):
    assert spice_deck.simulation_failed(returncode, output) == failed


def test_plusargs_one_a_line():
    text = mp.plusargs({"i_a_conv": 40.5e-9, "td2": -4.7e-8})
    assert text == "+fincat_i_a_conv=4.05e-08\n+fincat_td2=-4.7e-08\n"


def test_missing_inputs_fail_before_any_run(tmp_path, capsys):
    status = mp.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(tmp_path / "n.spice"),
                      "--dir", str(tmp_path / "run")])
    assert status == 1
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "run" / "model.args").exists()
