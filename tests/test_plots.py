# ----------------------------------------------------------------------------
# test_plots.py  Records that the plot scripts read and the runs they name
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from selvedge.runs import run_label

from modules import load

ROOT = Path(__file__).resolve().parent.parent


plot_lock = load("scripts/plot_lock.py", "plot_lock")
plot_noise = load("scripts/plot_noise.py", "plot_noise")


# ----------------------------------------------------------------------------
# Run names
# ----------------------------------------------------------------------------
def test_signoff_run_is_named_by_configuration_bench_and_corner():
    assert run_label("signoff, build/signoff/pll/spec/lock/ss", "ss", "48178f8") == \
        "signoff run signoff/pll.toml, bench lock, corner ss, commit 48178f8"
    assert run_label("signoff, build/signoff/pll.sim.noise/spec/noise/tt", "tt", "48178f8") == \
        "signoff sim signoff/pll.toml, bench noise, corner tt, commit 48178f8"


def test_run_outside_signoff_keeps_its_command():
    assert run_label("outside signoff: benches/lock.py --corner ff", "ff", "abc") == \
        "outside signoff: benches/lock.py --corner ff, corner ff, commit abc"


@pytest.mark.parametrize("run", ["signoff, folder /tmp/x", "signoff, /work/main/build/signoff/pll/spec/lock/tt",
                                 "outside signoff: benches/lock.py --out /home/user/lock"])
def test_absolute_path_in_a_run_is_refused(run):
    with pytest.raises(ValueError, match="absolute path"):
        run_label(run, "tt", "abc")


# ----------------------------------------------------------------------------
# Lock plot
# ----------------------------------------------------------------------------
def write_cycles(path, header):
    rows = "cycle,ref_edge_ns,phase_error_ps,vctrl_mid_cycle_v,flag_next\n0,20.1,-730.0,0.64,1\n1,26.8,-650.0,0.64,1\n"
    path.write_text(header + rows)


def test_lock_plot_reads_its_run_from_the_record(tmp_path):
    write_cycles(tmp_path / "cycles.csv", "# cycles.csv  Lock bench record\n"
                                          "# run: signoff, build/signoff/pll/spec/lock/ss\n"
                                          "# corner: ss\n# commit: 48178f8\n")
    facts, rows = plot_lock.read_cycles(tmp_path / "cycles.csv")
    assert facts["label"] == "signoff run signoff/pll.toml, bench lock, corner ss, commit 48178f8"
    assert [row["phase_error_ps"] for row in rows] == ["-730.0", "-650.0"]


def test_lock_plot_draws_the_run_in_its_footer(tmp_path):
    write_cycles(tmp_path / "cycles.csv", "# run: signoff, build/signoff/pll/spec/lock/tt\n# corner: tt\n"
                                          "# commit: 48178f8\n")
    plot_lock.main(tmp_path / "cycles.csv", tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000


@pytest.mark.parametrize("header", ["# corner: tt\n# commit: 48178f8\n",
                                    "# run: signoff, folder /tmp/x\n# corner: tt\n# commit: 48178f8\n"])
def test_lock_plot_of_a_record_without_a_plain_run_fails(tmp_path, header):
    write_cycles(tmp_path / "cycles.csv", header)
    with pytest.raises(SystemExit):
        plot_lock.read_cycles(tmp_path / "cycles.csv")


# ----------------------------------------------------------------------------
# Phase noise plot
# ----------------------------------------------------------------------------
def write_noise(path, header):
    rows = ["frequency_hz,vco,pump,total,vco_free_running"]
    rows += [f"{10 ** (4 + step / 2):.6e},1e-14,2e-14,3e-14,5e-13" for step in range(12)]
    path.write_text(header + "\n".join(rows) + "\n")


def test_noise_plot_names_its_run(tmp_path):
    write_noise(tmp_path / "phase_noise.csv", "# run: signoff, build/signoff/pll/spec/noise/tt\n# corner: tt\n"
                                               "# commit: 48178f8\n# i_clock_hz: 2.4e9\n")
    notes, _ = plot_noise.read(tmp_path / "phase_noise.csv")
    assert notes["label"] == "signoff run signoff/pll.toml, bench noise, corner tt, commit 48178f8"
    plot_noise.main(tmp_path / "phase_noise.csv", tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000


@pytest.mark.parametrize("header", ["# run: signoff, build/signoff/pll/spec/noise/tt\n# corner: tt\n# i_clock_hz: 2.4e9\n",
                                    "# run: signoff, folder /work/x\n# corner: tt\n# commit: a\n# i_clock_hz: 2.4e9\n"])
def test_noise_plot_of_a_record_without_a_plain_run_fails(tmp_path, header):
    write_noise(tmp_path / "phase_noise.csv", header)
    with pytest.raises(SystemExit):
        plot_noise.read(tmp_path / "phase_noise.csv")
