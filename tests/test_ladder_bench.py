import pathlib

import pytest

from deck import figures_of

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOTAL = 7e6
PRINTED = ("r_mohm", "tap16_error_pct", "tap2_error_pct", "tap_ratio_error_pct")


def run_bench(tmp_path, tap16_error, tap2_error):
    """The ladder testbench on a stub ladder whose tap ratios are off by known amounts."""
    foot = TOTAL / 16 * (1 + tap16_error)
    middle = TOTAL / 2 * (1 + tap2_error) - foot
    top = TOTAL - foot - middle
    title, *body = (ROOT / "bench" / "ladder.sp").read_text().splitlines()
    deck = [title,
            ".param vdd = 1.2 vcm = 0.4",
            f".param r_top = {top} r_middle = {middle} r_foot = {foot}",
            (ROOT / "tests" / "cases" / "ladder_stub.spice").read_text(),
            *body]
    return figures_of(tmp_path, "ladder", deck, PRINTED)


@pytest.mark.parametrize("tap16, tap2, worst", [(0.003, -0.005, -0.5), (-0.005, 0.003, -0.5), (0.004, 0.001, 0.4)])
def test_worst_tap_error_in_either_order(tmp_path, tap16, tap2, worst):
    figures = run_bench(tmp_path, tap16, tap2)
    assert figures["tap16_error_pct"] == pytest.approx(100 * tap16, abs=1e-6)
    assert figures["tap2_error_pct"] == pytest.approx(100 * tap2, abs=1e-6)
    assert figures["tap_ratio_error_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["r_mohm"] == pytest.approx(TOTAL / 1e6, rel=1e-6)
