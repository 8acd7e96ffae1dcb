import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("calibration_figures", ROOT / "bench" / "calibration_figures.py")
cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal)

VDD = 1.2
VCM = 0.4
T_EN = 20e-6
T_CAL = 185e-6
T_DONE = 2.025e-3
T_SIN = 2.25e-3
T_G1 = 2.40e-3
T_G2 = 2.50e-3
T_G4 = 2.60e-3
T_G8 = 2.70e-3
T_STOP = 2.80e-3


def run(offset_v=0.3e-3, pretrim_v=2.5e-3, tau=3e-6, code=37, gain_error=0.0, swap_taps=False,
        current=4.8e-6, done=True):
    """A synthetic calibration record with known figures."""
    time = np.arange(0, T_STOP, 0.1e-6)
    gain_code = np.select([time < T_G1, time < T_G2, time < T_G4, time < T_G8], [4, 0, 1, 2], 3)
    gains = np.array(cal.GAINS)[gain_code]
    if swap_taps:
        gains = np.where(gains == 2, 8, np.where(gains == 8, 2, gains))
    sin = VCM + np.where((time >= T_SIN) & (time < T_G1), 0.0, 0.02)
    target = VCM + gains * (1 + gain_error) * ((sin - VCM) + offset_v)
    out = np.full_like(time, VCM + pretrim_v)
    out[(time > T_CAL)] = 0.9
    settle = time >= T_DONE
    start_level = 0.9
    out[settle] = target[settle]
    first = settle & (time < T_SIN)
    out[first] = target[first] + (start_level - target[first]) * np.exp(-(time[first] - T_DONE) / tau)
    digital = lambda high: np.where(high, VDD, 0.0)
    waves = {
        "time": time,
        "v(out)": out,
        "v(vcm)": np.full_like(time, VCM),
        "v(sin)": sin,
        "v(vdd)": np.full_like(time, VDD),
        "v(en)": digital(time >= T_EN),
        "v(done)": digital((time >= T_DONE) & done),
        "v(gain2)": digital((gain_code >> 2) & 1),
        "v(gain1)": digital((gain_code >> 1) & 1),
        "v(gain0)": digital(gain_code & 1),
        "i(vdd)": np.full_like(time, -current),
        "v(xdut.cal)": digital((time >= T_CAL) & (time < T_DONE)),
    }
    trial = np.where(time < T_DONE, 32, code)
    for bit in range(6):
        waves[f"v(xdut.t{bit})"] = digital((trial >> bit) & 1)
    return waves


def as_dict(results):
    table = {}
    for name, value in results:
        table.setdefault(name, []).append(value)
    return table


def ready_time_ms(tau, offset_v=0.0):
    signal = 16 * (0.02 + offset_v)
    start = 0.9 - (VCM + signal)
    return (T_DONE + tau * np.log(abs(start) / (1e-3 * 16 * 0.02)) - T_EN) * 1e3


def test_known_figures():
    results, notes = cal.figures(run())
    figures = as_dict(results)
    assert figures["offset_mv"][0] == pytest.approx(0.3, abs=1e-3)
    assert figures["pretrim_mv"][0] == pytest.approx(2.5, abs=1e-3)
    assert figures["final_code"] == [37]
    assert figures["t_done_ms"][0] == pytest.approx((T_DONE - T_EN) * 1e3, abs=1e-3)
    assert figures["t_ready_ms"][0] == pytest.approx(ready_time_ms(3e-6, 0.3e-3), abs=2e-4)
    assert figures["power_uw"] == pytest.approx([1.2 * 4.8] * 5, rel=1e-6)
    assert figures["gains_not_delivered"] == [0]
    assert notes == []


def test_gain_error_takes_the_offset_out():
    for gain_error, offset_v in ((0.008, 0.5e-3), (-0.008, -0.5e-3), (0.002, -0.9e-3)):
        figures = as_dict(cal.figures(run(gain_error=gain_error, offset_v=offset_v))[0])
        assert figures["gain_error_pct"][0] == pytest.approx(100 * gain_error, abs=1e-4)


def test_gain_error_needs_the_offset_window():
    waves = run()
    keep = waves["time"] < T_SIN
    waves = {name: wave[keep] for name, wave in waves.items()}
    results, notes = cal.figures(waves)
    assert "gain_error_pct" not in as_dict(results)
    assert any("no gain_error_pct" in note for note in notes)


def test_ready_time_scales_with_settling():
    slow = as_dict(cal.figures(run(tau=6e-6))[0])["t_ready_ms"][0]
    fast = as_dict(cal.figures(run(tau=3e-6))[0])["t_ready_ms"][0]
    assert slow - (T_DONE - T_EN) * 1e3 == pytest.approx(2 * (fast - (T_DONE - T_EN) * 1e3), rel=0.02)


def test_offset_sign_follows_output():
    assert as_dict(cal.figures(run(offset_v=-0.4e-3))[0])["offset_mv"][0] == pytest.approx(-0.4, abs=1e-3)
    assert as_dict(cal.figures(run(offset_v=0.4e-3))[0])["offset_mv"][0] == pytest.approx(0.4, abs=1e-3)


def test_late_excursion_sets_ready_in_either_order():
    for first, second in ((0.5e-3, 5e-3), (5e-3, 0.5e-3)):
        waves = run()
        time = waves["time"]
        final = waves["v(out)"][np.searchsorted(time, T_SIN) - 1]
        for instant, step in ((2.10e-3, first), (2.15e-3, second)):
            index = np.argmin(abs(time - instant))
            waves["v(out)"][index] = final + step
        t_ready = as_dict(cal.figures(waves)[0])["t_ready_ms"][0]
        t_en = time[np.argmax(waves["v(en)"] > 0.5 * VDD)]
        assert t_ready == pytest.approx((time[index + 1] - t_en) * 1e3, abs=1e-9)


def test_swapped_taps_print_no_power_for_the_wrong_gains():
    results, notes = cal.figures(run(swap_taps=True))
    figures = as_dict(results)
    assert len(figures["power_uw"]) == 3
    assert figures["gains_not_delivered"] == [2]
    assert any("gain 2" in note for note in notes) and any("gain 8" in note for note in notes)


def test_missing_gain_window_counts_as_not_delivered():
    waves = run()
    keep = waves["time"] < T_G8
    waves = {name: wave[keep] for name, wave in waves.items()}
    figures = as_dict(cal.figures(waves)[0])
    assert figures["gains_not_delivered"] == [1]
    assert len(figures["power_uw"]) == 4


def test_gain_error_beyond_window_prints_no_ready_time():
    results, notes = cal.figures(run(gain_error=0.1))
    assert "t_ready_ms" not in as_dict(results)
    assert any("no t_ready_ms" in note for note in notes)


def test_no_done_prints_no_calibrated_figures():
    results, notes = cal.figures(run(done=False))
    figures = as_dict(results)
    for name in ("t_ready_ms", "offset_mv", "power_uw", "final_code"):
        assert name not in figures
    assert any("done never rose" in note for note in notes)


def test_power_doubles_with_current():
    low = as_dict(cal.figures(run(current=3e-6))[0])["power_uw"]
    high = as_dict(cal.figures(run(current=6e-6))[0])["power_uw"]
    assert high == pytest.approx([2 * value for value in low], rel=1e-9)


def write(path, waves, columns=cal.COLUMNS):
    table = np.column_stack([waves[name] for name in columns])
    np.savetxt(path, table, header=" ".join(columns), comments="")


def test_file_round_trip(tmp_path, capsys):
    write(tmp_path / "calibration.dat", run())
    (tmp_path / "rusage.txt").write_text("Total analysis time (seconds) = 61.5\n")
    assert cal.main(["calibration_figures", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "analysis_s = 61.5" in printed
    assert "offset_mv = 0.3" in printed


def test_missing_analysis_time_fails(tmp_path):
    write(tmp_path / "calibration.dat", run())
    assert cal.main(["calibration_figures", str(tmp_path)]) == 1
    (tmp_path / "rusage.txt").write_text("Total analysis time (seconds) = soon\n")
    with pytest.raises(cal.BenchError, match="no analysis time"):
        cal.analysis_seconds(tmp_path / "rusage.txt")


def test_missing_file_fails(tmp_path):
    assert cal.main(["calibration_figures", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    write(tmp_path / "calibration.dat", run(), columns=cal.COLUMNS[:-1])
    with pytest.raises(cal.BenchError, match="columns missing"):
        cal.load(tmp_path / "calibration.dat")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "calibration.dat"
    write(path, run())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cal.BenchError):
        cal.load(path)


def test_enable_that_never_rises_fails():
    waves = run()
    waves["v(en)"] = np.zeros_like(waves["time"])
    with pytest.raises(cal.BenchError, match="en never rose"):
        cal.figures(waves)
