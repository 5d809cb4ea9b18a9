import math

import numpy as np
import pytest
from scipy.integrate import quad

from tools import noise_estimate as ne

F = np.geomspace(1.0, 1e9, 400)


def white(level):
    return F, np.full_like(F, level)


def flicker(k):
    """density^2 = k / f"""
    return F, np.sqrt(k / F)


def test_one_window_of_white_current_is_s_t_over_2():
    # the charge of a white current over t seconds: variance S t / 2 (S one-sided)
    s, t = 1e-26, 38e-6
    assert ne.ramp_power(*white(math.sqrt(s)), [(1, 0.0, t)]) == pytest.approx(s * t / 2, rel=0.01)


def test_one_window_scales_with_t_and_catches_a_factor_of_two():
    s = 1e-26
    short = ne.ramp_power(*white(math.sqrt(s)), [(1, 0.0, 19e-6)])
    long = ne.ramp_power(*white(math.sqrt(s)), [(1, 0.0, 38e-6)])
    assert long / short == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("weights", [(1, -1), (-1, 1), (1, 1)])
def test_two_disjoint_windows_of_white_current_add(weights):
    # var(Q1 -+ Q2) = S t: white noise in disjoint windows neither cancels nor adds up coherently
    s, t = 1e-26, 28e-6
    windows = [(weights[0], 0.0, t), (weights[1], t + 1.4e-6, t)]
    assert ne.ramp_power(*white(math.sqrt(s)), windows) == pytest.approx(s * t, rel=0.01)


def difference_by_quad(k, t, gap):
    """integral of k/f t^2 sinc^2(f t) 4 sin^2(pi f (t + gap)), flicker through Q1 - Q2"""
    def integrand(u):
        f = math.exp(u)  # df / f = du
        return k * t * t * np.sinc(f * t) ** 2 * 4 * math.sin(math.pi * f * (t + gap)) ** 2
    return quad(integrand, math.log(1e-2), math.log(40 / t), limit=2000)[0]


def test_flicker_current_through_the_difference_of_two_windows():
    k, t, gap = 1e-22, 28e-6, 1.4e-6
    got = ne.ramp_power(*flicker(k), [(1, 0.0, t), (-1, t + gap, t)])
    tail = k * 2 / (2 * math.pi ** 2) * (t / 40) ** 2 / 2  # integral of k/f 2/(2 pi^2 f^2) beyond 40/t
    assert got == pytest.approx(difference_by_quad(k, t, gap) + tail, rel=0.02)


def test_windows_of_unequal_length_in_either_order():
    s = 1e-26
    one = ne.ramp_power(*white(math.sqrt(s)), [(0.6, 0.0, 30e-6), (-1.4, 31e-6, 10e-6)])
    other = ne.ramp_power(*white(math.sqrt(s)), [(1.4, 0.0, 10e-6), (-0.6, 11e-6, 30e-6)])
    expected = s * (0.6 ** 2 * 30e-6 + 1.4 ** 2 * 10e-6) / 2
    assert one == pytest.approx(expected, rel=0.01)
    assert other == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sign", [-1, 1])
def test_white_voltage_at_two_crossings(sign):
    # integral to f_hi of S |1 + sign exp(-j 2 pi f tau)|^2 = S (2 f_hi + sign sin(2 pi f_hi tau) / (pi tau))
    v_n, tau, f_hi = 20e-9, 29.3e-6, 2e6 + 3e3
    got = ne.crossing_power(*white(v_n), [(1.0, 0.0), (float(sign), tau)], f_hi)
    expected = v_n ** 2 * (2 * f_hi + sign * math.sin(2 * math.pi * f_hi * tau) / (math.pi * tau))
    assert got == pytest.approx(expected, rel=0.01)


def test_flicker_voltage_at_one_crossing_in_a_band():
    k = 1e-12
    got = ne.crossing_power(*flicker(k), [(1.0, 5e-6)], 1e6)
    # the band starts at f_hi / 1e6 = 1 Hz: k ln(1e6)
    assert got == pytest.approx(k * math.log(1e6), rel=0.01)


def test_bad_windows_and_bands_fail():
    with pytest.raises(ne.NoiseError):
        ne.ramp_power(*white(1e-13), [])
    with pytest.raises(ne.NoiseError):
        ne.ramp_power(*white(1e-13), [(1, 0.0, 0.0)])
    with pytest.raises(ne.NoiseError):
        ne.crossing_power(*white(1e-9), [(1.0, 0.0)], 0.0)


def op():
    return {"i_ramp": 40e-9, "cp": 0.3e-12, "td": 0.25e-6, "vr": 0.4}


QUIET = (F, np.full_like(F, 1e-15))   # a comparator far below the mirror


def test_white_current_through_two_windows_gives_s_t_over_i_squared():
    # x = 0: both ramps 2.8 pF, t = 28 us, D = 2 t - T0 = 50 us. White current noise in two
    # disjoint windows doesn't cancel: var(t1 - t2) = 2 (S t / 2) / I^2 = S t / I^2.
    s, t, d = 1e-26, 28e-6, 50e-6
    got = ne.estimate(white(math.sqrt(s)), QUIET, op())
    sigma_n = math.sqrt(s * t) / 40e-9 / d
    assert got["noise_x0_pct_fs"] == pytest.approx(100 * sigma_n / 0.8, rel=0.02)
    assert got["sigma_t_mirror_x0_ns"] == pytest.approx(1e9 * math.sqrt(s * t / 2) / 40e-9, rel=0.02)


def test_current_far_slower_than_the_ramps_cancels():
    # 1e-12 A/rtHz below 10 Hz, 1e-18 above 20 Hz: uncancelled, one 28 us window would move
    # by about 2.2 ns; moved alike in t1 and t2 it leaves far less than 1 % of that.
    density = np.where(F <= 10, 1e-12, 1e-18)
    got = ne.estimate((F, density), QUIET, op())
    alone = 100 * math.sqrt(1e-24 * 10) * 28e-6 / 40e-9 / 50e-6 / 0.8
    assert alone > 1e-3
    assert got["noise_x0_pct_fs"] < 0.01 * alone


def test_estimate_of_white_mirror_and_comparator_by_hand():
    s_i, v_n = 1e-26, 20e-9
    got = ne.estimate(white(math.sqrt(s_i)), white(v_n), op())
    # x = 0: t = 28 us, D = 50 us, slope I / 2.8 pF; crossings 28 us + td + 1 us apart
    t, d, slope, f_hi = 28e-6, 50e-6, 40e-9 / 2.8e-12, 2e6
    tau = t + 0.25e-6 + 1e-6
    var_m = s_i * t / 40e-9 ** 2
    var_k = v_n ** 2 * (2 * f_hi - math.sin(2 * math.pi * f_hi * tau) / (math.pi * tau)) / slope ** 2
    assert got["noise_x0_pct_fs"] == pytest.approx(100 * math.sqrt(var_m + var_k) / d / 0.8, rel=0.02)
    assert got["noise_x0_cmp_pct_fs"] == pytest.approx(100 * math.sqrt(var_k) / d / 0.8, rel=0.02)
    assert got["noise_pct_fs"] == max(got["noise_x0_pct_fs"], got["noise_x05_pct_fs"])
    # cal 1: Cc + Cp = 2.3 pF, 23 us ramps; delta = mean of two tA - tB: the current's
    # variance is one window's, S t / 2 / I^2; the comparator's, white too, is one crossing's
    tc, slope_c = 23e-6, 40e-9 / 2.3e-12
    var_c = s_i * tc / 2 / 40e-9 ** 2 + v_n ** 2 * f_hi / slope_c ** 2
    assert got["sigma_delta_ns"] == pytest.approx(1e9 * math.sqrt(var_c), rel=0.02)
    assert got["cal_noise_pct_fs"] == pytest.approx(100 * math.sqrt(var_c) / d / 0.8, rel=0.02)


def test_estimate_of_an_unequal_pair_at_x05():
    s_i = 1e-26
    got = ne.estimate(white(math.sqrt(s_i)), QUIET, op())
    # x = +0.5: 3.8 and 1.8 pF, 38 and 18 us, N = 2 / 5.6; D = 56 - 6 us
    n, t1, t2, d = 2 / 5.6, 38e-6, 18e-6, 50e-6
    var_m = s_i * ((1 - n) ** 2 * t1 + (1 + n) ** 2 * t2) / 2 / 40e-9 ** 2
    assert got["noise_x05_mirror_pct_fs"] == pytest.approx(100 * math.sqrt(var_m) / d / 0.8, rel=0.02)


@pytest.mark.parametrize("figures, expected", [
    ({"noise_x0_pct_fs": 0.04, "noise_x05_pct_fs": 0.03}, ("noise_x0_pct_fs", 0.04)),
    ({"noise_x0_pct_fs": 0.03, "noise_x05_pct_fs": 0.04}, ("noise_x05_pct_fs", 0.04)),
])
def test_worst_case_in_either_order(figures, expected):
    assert ne.worst_case(figures) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ne.NoiseError):
        ne.worst_case({})


LOG = "Circuit: noise\nnoise_i_ramp = 4e-08\nnoise_cp = 3e-13\nnoise_td = 2.5e-07\nnoise_vr = 0.4\n"


def test_read_op_takes_the_last_value(tmp_path):
    (tmp_path / "run.log").write_text(LOG + "noise_cp = 4e-13\n")
    assert ne.read_op(tmp_path / "run.log") == {"i_ramp": 4e-08, "cp": 4e-13, "td": 2.5e-07, "vr": 0.4}


def write(folder, name, f, density):
    np.savetxt(folder / name, np.column_stack([f, density]))


def test_main_on_files(tmp_path, capsys):
    write(tmp_path, "ramp_noise.txt", *white(1e-13))
    write(tmp_path, "cmp_noise.txt", *white(20e-9))
    (tmp_path / "run.log").write_text(LOG)
    assert ne.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "an estimate from .noise" in out
    assert "noise_pct_fs = " in out and "cal_noise_pct_fs = " in out


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "falling", "op_missing", "op_garbled", "op_zero"])
def test_bad_input_fails(tmp_path, damage, capsys):
    write(tmp_path, "ramp_noise.txt", *white(1e-13))
    write(tmp_path, "cmp_noise.txt", *white(20e-9))
    (tmp_path / "run.log").write_text(LOG)
    if damage == "missing":
        (tmp_path / "cmp_noise.txt").unlink()
    elif damage == "garbled":
        (tmp_path / "ramp_noise.txt").write_text("1 2\nthree four\n" * 10)
    elif damage == "short":
        write(tmp_path, "ramp_noise.txt", F[:5], F[:5] * 0 + 1e-13)
    elif damage == "falling":
        write(tmp_path, "cmp_noise.txt", F[::-1], F * 0 + 1e-9)
    elif damage == "op_missing":
        (tmp_path / "run.log").write_text(LOG.replace("noise_td = 2.5e-07\n", ""))
    elif damage == "op_garbled":
        (tmp_path / "run.log").write_text(LOG.replace("noise_cp = 3e-13", "noise_cp = 3e-13 F"))
    else:
        (tmp_path / "run.log").write_text(LOG.replace("noise_i_ramp = 4e-08", "noise_i_ramp = 0"))
    assert ne.main([str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
