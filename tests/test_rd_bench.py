# ==============================================================================
# test_rd_bench.py  the Rd matching bench on stand-in resistors
# ==============================================================================

import shutil

import pytest

from conftest import CASES, ROOT, printed, run_ngspice

BENCH = ROOT / "benches" / "rd_match.sp"


def bench_with(tmp_path, include: str | None, params: str = "") -> str:
    title, body = BENCH.read_text().split("\n", 1)
    lines = [title]
    if include:
        shutil.copy(CASES / include, tmp_path / include)
        lines.append(f".include {include}")
    lines += [params, body]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines))
    return run_ngspice(deck)


def test_equal_resistors_read_zero(tmp_path):
    output = bench_with(tmp_path, "rd_stub.spice")
    assert printed(output, "mismatch_pct") == pytest.approx(0, abs=1e-9)
    assert printed(output, "rp_kohm") == pytest.approx(24, rel=1e-6)


@pytest.mark.parametrize("rp, rn, sign", [("24k", "24.12k", 1), ("24.12k", "24k", -1)])
def test_sign_follows_the_smaller_resistor(tmp_path, rp, rn, sign):
    output = bench_with(tmp_path, "rd_stub.spice", f".param rp = {rp}\n.param rn = {rn}")
    expected = 100 * 0.005 / 1.0025
    assert printed(output, "mismatch_pct") == pytest.approx(sign * expected, rel=1e-4)
    assert printed(output, "rp_kohm") == pytest.approx(float(rp[:-1]), rel=1e-6)
    assert printed(output, "rn_kohm") == pytest.approx(float(rn[:-1]), rel=1e-6)


def test_missing_cell_gives_no_figure(tmp_path):
    output = bench_with(tmp_path, None)
    with pytest.raises(AssertionError, match="printed no mismatch_pct"):
        printed(output, "mismatch_pct")


def test_garbled_cell_gives_no_figure(tmp_path):
    output = bench_with(tmp_path, "rd_garbled.spice")
    with pytest.raises(AssertionError, match="printed no mismatch_pct"):
        printed(output, "mismatch_pct")
