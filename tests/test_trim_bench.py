import pathlib

import pytest

from deck import figures_of

ROOT = pathlib.Path(__file__).resolve().parents[1]
LSB = 0.4
HALF = 0.2
PRINTED = ("lsb_mv", "code_kept", "offset_kept_mv", "offset_cold_mv", "offset_room_mv", "offset_hot_mv",
           "drift_cold_mv", "drift_hot_mv", "drift_mv", "step_error_max", "step_error_code")


def run_bench(tmp_path, offset, cold, hot, bump_a=(1, 0.0), bump_b=(2, 0.0)):
    """The trim testbench on a stub core with a known offset, step, drift and two longer steps."""
    title, *body = (ROOT / "bench" / "trim.sp").read_text().splitlines()
    body = [line for line in body if not line.startswith(".include $ROOT")]
    deck = [title,
            ".param vdd = 1.2 vcm = 0.4 ibias = 1e-6",
            f".param offset_mv = {offset} cold_mv = {cold} hot_mv = {hot} lsb_mv = {LSB} half_mv = {HALF}",
            f".param bump_a_code = {bump_a[0]} bump_a_mv = {bump_a[1]} bump_b_code = {bump_b[0]} bump_b_mv = {bump_b[1]}",
            ".temp 27",
            (ROOT / "tests" / "cases" / "trim_stub.spice").read_text(),
            *body]
    return figures_of(tmp_path, "trim", deck, PRINTED)


def nearest_code(offset):
    return min(range(64), key=lambda code: abs(offset + LSB * (31.5 - code)))


@pytest.mark.parametrize("offset, cold, hot, worst", [(1.05, -0.3, 0.45, 0.45), (-2.3, -0.45, 0.3, 0.45),
                                                      (0.5, 0.12, -0.08, 0.12)])
def test_drift_at_the_kept_code_in_either_order(tmp_path, offset, cold, hot, worst):
    figures = run_bench(tmp_path, offset, cold, hot)
    code = nearest_code(offset)
    room = offset + LSB * (31.5 - code)
    assert figures["lsb_mv"] == pytest.approx(LSB, abs=1e-4)
    assert figures["code_kept"] == code
    assert figures["offset_kept_mv"] == pytest.approx(room, abs=1e-3)
    assert figures["offset_room_mv"] == pytest.approx(room, abs=1e-3)
    assert figures["offset_cold_mv"] == pytest.approx(room + cold, abs=1e-3)
    assert figures["offset_hot_mv"] == pytest.approx(room + hot, abs=1e-3)
    assert figures["drift_cold_mv"] == pytest.approx(cold, abs=1e-3)
    assert figures["drift_hot_mv"] == pytest.approx(hot, abs=1e-3)
    assert figures["drift_mv"] == pytest.approx(worst, abs=1e-3)


def test_search_rounds_with_the_half_step(tmp_path):
    # code 30 leaves +0.3 mV and code 31 leaves -0.1 mV, so a plain keep-or-clear
    # search would stop at 30
    figures = run_bench(tmp_path, -0.3, 0.0, 0.0)
    assert figures["code_kept"] == 31
    assert figures["offset_room_mv"] == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("bump_a, bump_b, code", [((16, 0.2), (32, 0.1), 16), ((32, 0.1), (48, -0.2), 48),
                                                  ((5, -0.16), (60, 0.12), 5)])
def test_largest_step_error_and_its_code_in_either_order(tmp_path, bump_a, bump_b, code):
    figures = run_bench(tmp_path, 0.5, 0.0, 0.0, bump_a, bump_b)
    lsb = LSB + (bump_a[1] + bump_b[1]) / 63
    worst = max(abs((LSB + bump) / lsb - 1) for bump in (0.0, bump_a[1], bump_b[1]))
    assert figures["lsb_mv"] == pytest.approx(lsb, abs=1e-4)
    assert figures["step_error_max"] == pytest.approx(worst, abs=2e-3)
    assert figures["step_error_code"] == code
