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


def test_band_power_of_white_noise():
    assert ne.band_power(*white(1e-7), 1e4, 1e6) == pytest.approx(1e-14 * (1e6 - 1e4), rel=1e-3)


def test_band_power_of_flicker_noise():
    assert ne.band_power(*flicker(1e-12), 1e3, 1e6) == pytest.approx(1e-12 * math.log(1e3), rel=1e-3)


def test_window_of_white_current_is_s_t_over_2():
    # the charge of a white current over t seconds: variance S t / 2 (S one-sided)
    s, t = 1e-26, 38e-6
    assert ne.window_power(*white(math.sqrt(s)), t, 0.0) == pytest.approx(s * t / 2, rel=0.01)


def test_window_scales_with_t_and_catches_a_factor_of_two():
    s = 1e-26
    short = ne.window_power(*white(math.sqrt(s)), 19e-6, 0.0)
    long = ne.window_power(*white(math.sqrt(s)), 38e-6, 0.0)
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_window_of_flicker_current_grows_as_t_squared():
    k = 1e-22
    a = ne.window_power(*flicker(k), 10e-6, 1e3)
    b = ne.window_power(*flicker(k), 20e-6, 1e3 / 2)
    # k t^2 integral of sinc^2(u)/u du from f_lo t: the same lower limit in u gives t^2
    assert b / a == pytest.approx(4.0, rel=0.02)


def test_crossing_sigma_of_white_mirror_and_comparator():
    i, c, vr, td = 40e-9, 2.8e-12, 0.4, 0.25e-6
    s_i, v_n = 1e-26, 20e-9
    t = c * vr / i
    mirror, comparator = ne.crossing_sigma(white(math.sqrt(s_i)), white(v_n), i, c, vr, td, 1e-3 / t)
    assert mirror == pytest.approx(math.sqrt(s_i * t / 2) / i, rel=0.01)
    band = 1 / (2 * td) - 1e-3 / t
    assert comparator == pytest.approx(v_n * math.sqrt(band) / (i / c), rel=0.01)


def op():
    return {"i_ramp": 40e-9, "cp": 0.3e-12, "td": 0.25e-6, "vr": 0.4}


def below(u):
    """integral of sinc^2 from 0 to u (sinc(u) = sin(pi u)/(pi u)); the whole is 1/2"""
    return quad(lambda v: np.sinc(v) ** 2, 0, u)[0]


def test_estimate_of_white_mirror_noise_by_hand():
    s_i = 1e-26
    got = ne.estimate(white(math.sqrt(s_i)), white(1e-15), op())
    # x = 0: both ramps 2.8 pF, 28 us; D = 2 * 28 - 6 us; sigma_N = sqrt(2 s t / 2) / I / D
    t, d = 28e-6, 50e-6
    f_lo = 1 / (4 * t)
    var = s_i * t * (0.5 - below(f_lo * t))  # the window less its part below f_lo
    sigma_n = math.sqrt(2 * var) / 40e-9 / d
    assert got["noise_x0_pct_fs"] == pytest.approx(100 * sigma_n / 0.8, rel=0.02)
    assert got["noise_pct_fs"] == max(got["noise_x0_pct_fs"], got["noise_x05_pct_fs"])
    # cal: Cc + Cp = 2.3 pF, 23 us; sigma_delta = sigma_t; offset over D at x = 0
    tc = 23e-6
    var_c = s_i * tc * (0.5 - below(0.25))
    assert got["cal_noise_pct_fs"] == pytest.approx(100 * math.sqrt(var_c) / 40e-9 / d / 0.8, rel=0.02)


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
