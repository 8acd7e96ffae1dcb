import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import schwa_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# KNOWN ANSWERS

def test_two_stages_give_80_db():
    assert model.dc_gain_db((1e-3, 100e3), (4e-3, 25e3)) == pytest.approx(80.0, abs=0.01)


def test_two_stages_order_and_factor():
    assert model.dc_gain_db((4e-3, 25e3), (1e-3, 100e3)) == pytest.approx(80.0, abs=0.01)
    assert model.dc_gain_db((2e-3, 100e3), (4e-3, 25e3)) == pytest.approx(86.02, abs=0.01)


def test_gbw_of_1_ma_per_v_into_1_pf():
    assert model.gbw_hz(1e-3, 1e-12) / 1e6 == pytest.approx(159.15, abs=0.01)


def test_phase_margin_49_4_degrees():
    assert model.phase_margin_deg(1e-3, 4e-3, 1e-12, 2e-12) == pytest.approx(49.40, abs=0.01)


def test_phase_margin_arguments_not_swapped():
    # gm1 and gm2 swapped give 90 - 82.9 - 76.0, Cc and CL swapped give 90 - 7.1 - 14.0
    assert model.phase_margin_deg(4e-3, 1e-3, 1e-12, 2e-12) < 0
    assert model.phase_margin_deg(1e-3, 4e-3, 2e-12, 1e-12) == pytest.approx(68.84, abs=0.01)


def test_weak_inversion_clamp():
    gm, acted = model.clamp_gm(0.6e-3, 20e-6, 1.5, 300.0)
    assert acted
    assert gm * 1e3 == pytest.approx(0.516, abs=0.001)


def test_clamp_leaves_a_lower_gm():
    gm, acted = model.clamp_gm(0.4e-3, 20e-6, 1.5, 300.0)
    assert not acted
    assert gm == 0.4e-3


def test_clamp_follows_temperature():
    gm, _ = model.clamp_gm(1e-3, 20e-6, 1.5, 600.0)
    assert gm * 1e3 == pytest.approx(0.258, abs=0.001)


def test_slew_rate():
    assert model.slew_rate(1e-6, 1e-12) == pytest.approx(1e6)


def test_gain_error_from_loop_gain():
    # gain 16 with 80 dB of open-loop gain: 1/(1 + 10000/16)
    assert model.gain_error_pct(1e4, 16) == pytest.approx(-0.1597, abs=1e-4)


def test_stacked_devices_reduce_to_the_bottom_one():
    # a bottom device with no output conductance sets the current alone
    top = {"gm": 50e-6, "gmb": 5e-6, "gds": 1e-6}
    bottom = {"gm": 20e-6, "gmb": 2e-6, "gds": 0.0}
    assert model.stacked_gm(top, bottom) == pytest.approx(20e-6)
    assert model.stacked_gds(top, bottom) == 0.0


def test_search_rounds_to_the_nearest_code():
    step = 0.4e-3
    trim = [(31.5 - code) * step for code in range(64)]
    for offset in (-12e-3, -3.3e-3, 0.0, 0.15e-3, 5.01e-3, 12.5e-3):
        code, residual = model.search(offset, trim, step / 2)
        assert abs(residual) <= step / 2 + 1e-12
        assert code == min(range(64), key=lambda c: abs(offset + trim[c]))


def test_trim_groups_follow_the_drawn_steering():
    import offset_record
    import numpy as np
    steering = offset_record.steering(np.array([15, 16, 31, 32, 47, 48]))
    assert (steering @ offset_record.WEIGHTS).tolist() == [15, 16, 31, 32, 47, 48]
    # a major step moves one 16-unit segment against the 15 lower units
    assert steering[1, 4:].tolist() == [1, 0, 0] and steering[3, 4:].tolist() == [1, 1, 0]
    assert steering[5, 4:].tolist() == [1, 1, 1] and steering[4, :4].tolist() == [1, 1, 1, 1]


# OPERATING-POINT FILES

def test_reads_an_operating_point():
    scalars, devices = model.read_operating_point(CASES / "op_tt.txt")
    assert scalars["cc"] == pytest.approx(4.62e-13, rel=0.01)
    assert {d["role"] for d in devices} >= set(model.REQUIRED_ROLES)
    figures, clamps = model.evaluate(scalars, devices)
    assert figures["gm_ratio"] > 10
    assert figures["gbw_mhz"] == pytest.approx(1.67, rel=0.02)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(model.OperatingPointError, match="no operating-point file"):
        model.read_operating_point(tmp_path / "op.txt")


def test_garbled_file_fails_clearly():
    with pytest.raises(model.OperatingPointError, match=r"op_garbled.txt:\d+: not a scalar or a device line"):
        model.read_operating_point(CASES / "op_garbled.txt")


def test_file_without_second_stage_fails(tmp_path):
    text = (CASES / "op_tt.txt").read_text()
    cut = "\n".join(line for line in text.splitlines() if "stage2_top" not in line)
    (tmp_path / "op.txt").write_text(cut)
    with pytest.raises(model.OperatingPointError, match="missing stage2_top"):
        model.read_operating_point(tmp_path / "op.txt")


def test_ceiling_is_i_over_n_ut():
    ut = model.thermal_voltage(300.0)
    assert ut == pytest.approx(0.025852, abs=1e-6)
    assert model.gm_ceiling(20e-6, 1.5, 300.0) == pytest.approx(20e-6 / (1.5 * ut))
    assert math.isclose(model.slope_factor(10e-6, 2e-6), 1.2)


# MODEL TESTBENCH

def run_bench(tmp_path, **settings):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), **settings)
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env,
                          capture_output=True, text=True, timeout=300)


def test_bench_without_netlists_fails(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_bench_with_a_failing_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include no_such_models.lib\n")
    result = run_bench(tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / "core_stub.spice"))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_clamp_counted_once_a_device():
    scalars, devices = model.read_operating_point(CASES / "op_tt.txt")
    fingers = [d for d in devices if d["role"] == "pair_inp"]
    for finger in fingers:
        finger["gm"] *= 2
    figures, clamps = model.evaluate(scalars, devices)
    assert figures["clamped"] == len(fingers) == len(clamps)
    assert {path for path, *_ in clamps} == {f["path"] for f in fingers}
