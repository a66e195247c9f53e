# ----------------------------------------------------------------------------
# test_sweep_vco.py  Figures of the VCO tuning sweep
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sweep_vco  # noqa: E402

VDD = 1.2
STRESS = {"stress_varactor_v": 1.0, "stress_core_v": 1.1, "stress_switch_v": 1.2}


def straight(bands, slope=200.0, spacing=30.0, top=5000.0):
    """Straight tuning curves in MHz: band b at 0.6 V sits b spacings below the top."""
    rows = []
    for band in bands:
        for vctrl in sweep_vco.grid(VDD, 0.05):
            freq = top - band * spacing + slope * (vctrl - 0.6)
            rows.append({"corner": "tt", "band": band, "vctrl": vctrl, "freq_ghz": freq / 1e3, "swing": 1.0,
                         "vcm": 0.6, "tail_ma": 2.0, "power_mw": 2.5, "startup_ns": 1.0, **STRESS})
    return rows


def test_grid_reaches_both_edges_and_mid_rail():
    assert sweep_vco.grid(1.14, 0.05) == [0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.57, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84]


def test_straight_curves_give_known_figures():
    _, figures = sweep_vco.summary(straight(range(16)), VDD)
    assert figures["largest_spacing_mhz"] == pytest.approx(30.0)
    assert figures["least_tuning_mhz"] == pytest.approx(120.0)
    assert figures["least_overlap_pct"] == pytest.approx(75.0)
    assert figures["least_reach_mhz"] == pytest.approx(60.0)
    assert figures["search_miss_mhz"] == pytest.approx(15.0 + 9.4)
    assert figures["kvco_settled_min"] == pytest.approx(200.0)
    assert figures["kvco_settled_max"] == pytest.approx(200.0)
    assert figures["f_high_ghz"] == pytest.approx(5.06)


def test_settled_point_is_on_the_nearest_band():
    # Both bands 6 and 7 cross 4800 MHz; band 7 (4795 MHz at mid-rail) is the
    # nearer, and the loop settles on it at 0.625 V.
    text, _ = sweep_vco.summary(straight(range(16), spacing=20.0, top=4935.0), VDD)
    line = next(row for row in text.splitlines() if row.strip().startswith("4800 "))
    assert line.split()[1:3] == ["7", "0.625"]


@pytest.mark.parametrize("order", [1, -1], ids=["wide-first", "wide-last"])
def test_largest_spacing_and_least_overlap_found_in_either_order(order):
    rows = straight(range(3))
    # Move the last band (or the first) 20 MHz further away from its neighbour.
    moved = 2 if order == 1 else 0
    for row in rows:
        if row["band"] == moved:
            row["freq_ghz"] -= order * 0.02
    _, figures = sweep_vco.summary(rows, VDD)
    assert figures["largest_spacing_mhz"] == pytest.approx(50.0)
    assert figures["least_overlap_pct"] == pytest.approx(100 * 70 / 120)


def test_worst_stress_is_the_largest_in_either_order():
    rows = straight(range(2))
    rows[3]["stress_varactor_v"] = 1.3
    _, first = sweep_vco.summary(rows, VDD)
    rows[3]["stress_varactor_v"] = 1.0
    rows[-1]["stress_varactor_v"] = 1.3
    _, last = sweep_vco.summary(rows, VDD)
    assert first["stress_varactor_v"] == last["stress_varactor_v"] == 1.3


def test_missing_band_fails():
    rows = [row for row in straight(range(4)) if row["band"] != 2]
    with pytest.raises(ValueError):
        sweep_vco.summary(rows, VDD)


def test_curve_short_of_the_window_fails():
    rows = [row for row in straight(range(2)) if row["vctrl"] < 0.85]
    with pytest.raises(ValueError):
        sweep_vco.summary(rows, VDD)


def test_garbled_csv_fails(tmp_path):
    source = tmp_path / "tuning.csv"
    source.write_text("corner,band,vctrl,freq_ghz\ntt,0,0.3,not-a-number\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/sweep_vco.py"), "--summary", str(source)],
                          capture_output=True, text=True)
    assert done.returncode != 0
