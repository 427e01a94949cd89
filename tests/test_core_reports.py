# ---------------------------------------------------------------------------
# test_core_reports.py    the tables and plots of make fft and make energy
# ---------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc" / "core_study"))
import energy_table  # noqa: E402
import fft  # noqa: E402
import fft_model  # noqa: E402
import fft_table  # noqa: E402
import plots  # noqa: E402


def fft_run(folder, codes, printed=None):
    folder.mkdir(parents=True)
    fft.write_codes(folder / fft.CODES_FILE, codes)
    figures = fft.figures(codes, 64, 29)
    figures.update({"points": 64, "cycles": 29, "restart_changes": 0})
    figures.update(printed or {})
    (folder / fft.FIGURES_FILE).write_text("".join(f"{k} = {v:.6g}\n" for k, v in figures.items()))


def ideal_codes():
    return list(np.clip(np.ceil(256 * fft_model.sine()) - 1, 0, 255).astype(int))


def test_fft_table_reads_the_runs(tmp_path, capsys):
    fft_run(tmp_path / "fft" / "fft" / "tt_1v80_27c", ideal_codes())
    model = tmp_path / "model" / "fft_model" / "tt_1v80_27c"
    model.mkdir(parents=True)
    (model / "fft_model_effects.txt").write_text(
        "enob_ideal = 8.1\nenob_weights = 8.1\nenob_model = 8.07\nattenuation = 0.84\n")
    assert fft_table.main([str(tmp_path / "fft"), str(tmp_path / "model"), "test run"]) == 0
    out = capsys.readouterr().out
    assert "From test run." in out
    assert "| tt_1v80_27c | 8.0" in out or "| tt_1v80_27c | 8.1" in out


# A printed figure that the codes do not give (a factor of two here) fails.
def test_fft_table_rejects_figures_that_the_codes_do_not_give(tmp_path):
    codes = ideal_codes()
    enob = fft.figures(codes, 64, 29)["enob"]
    fft_run(tmp_path / "fft" / "fft" / "tt_1v80_27c", codes, {"enob": enob / 2})
    with pytest.raises(fft.BenchError, match="enob is"):
        fft_table.fft_rows(tmp_path / "fft")


def test_fft_table_of_no_runs_fails(tmp_path):
    assert fft_table.main([str(tmp_path / "a"), str(tmp_path / "b"), "x"]) == 1


# --------------------------------------------------------------- energy ---

def energy_codes_text(rows=(128,), solved=256, extra=""):
    lines = ["# code mode total_pj acquisition_pj msb_pj model_total_pj model_acquisition_pj model_msb_pj"]
    for code in rows:
        lines.append(f"{code} split 10.0 3.0 2.5 9.5 3.1 2.4")
        lines.append(f"{code} conventional 14.0 4.0 2.6 13.5 3.2 2.4")
    lines.append("# model code split_pj conventional_pj")
    lines += [f"model {code} 9.0 13.0" for code in range(solved)]
    return "\n".join(lines) + "\n" + extra


def test_energy_codes_are_read(tmp_path):
    path = tmp_path / "energy_codes.txt"
    path.write_text(energy_codes_text())
    run, solved = energy_table.read_codes(path)
    assert run[128, "conventional"] == [14.0, 4.0, 2.6, 13.5, 3.2, 2.4]
    assert len(solved) == 256


@pytest.mark.parametrize("text, message", [
    (energy_codes_text(solved=255), "255 solved codes"),
    (energy_codes_text(extra="128 split 1.0\n"), "unparsed line"),
    (energy_codes_text(extra="model 3 x 1.0\n"), "unparsed line"),
])
def test_garbled_energy_codes_fail(tmp_path, text, message):
    path = tmp_path / "energy_codes.txt"
    path.write_text(text)
    with pytest.raises(energy_table.BenchError, match=message):
        energy_table.read_codes(path)


# Ca VREF^2 / 4 at mid-scale whatever the attenuation; 2.56 pF at 1.8 V is
# 2.0736 pJ. Below mid-scale a smaller attenuation costs more.
def test_msb_test_by_hand():
    assert energy_table.msb_by_hand(2.56, 0.85, 1.8, 127.5) == pytest.approx(2.56 * 1.8 ** 2 / 4)
    low = energy_table.msb_by_hand(2.56, 0.85, 1.8, 40)
    assert low > energy_table.msb_by_hand(2.56, 1.0, 1.8, 40)


# --------------------------------------------------------------- plots ---

# With no bottom-plate capacitance the second hand figure is the first.
def test_msb_with_bottoms_by_hand():
    figures = {"msb_top_pf": 1.28, "attenuation": 0.85, "msb_still_pf": 0.0, "msb_main_pf": 0.0}
    assert energy_table.msb_with_bottoms(figures, 1.8, 40) == pytest.approx(
        energy_table.msb_by_hand(2.56, 0.85, 1.8, 40))
    figures.update(msb_still_pf=0.5, msb_main_pf=0.2)
    vin = 40.5 / 256 * 1.8
    assert energy_table.msb_with_bottoms(figures, 1.8, 40) == pytest.approx(
        energy_table.msb_by_hand(2.56, 0.85, 1.8, 40) + 1.8 * (0.5 * (1.8 - vin) + 0.2 * 1.8))


def test_plots_are_written(tmp_path):
    folder = tmp_path / "tt_1v80_27c"
    fft_run(folder, ideal_codes())
    (folder / "energy_codes.txt").write_text(energy_codes_text())
    for kind in ("fft", "energy"):
        out = tmp_path / f"{kind}.png"
        assert plots.main([kind, str(folder), "test run", str(out)]) == 0
        assert out.read_bytes()[:4] == b"\x89PNG"


def test_plot_of_a_missing_record_fails(tmp_path):
    assert plots.main(["fft", str(tmp_path), "test run", str(tmp_path / "x.png")]) == 1


# A record sampled 200 ns late reads a lag of 200 ns; one sampled early, a
# negative lag.
@pytest.mark.parametrize("delay_ns", [200.0, -150.0])
def test_lag_of_a_delayed_record(delay_ns):
    n = np.arange(4096)
    rate, cycles = 10e3, 1021
    phase = 2 * np.pi * cycles / 4096 * (n - delay_ns * 1e-9 * rate)
    codes = np.floor(128 + 120 * np.sin(phase))
    assert fft_table.lag_ns(codes, 4096, cycles) == pytest.approx(delay_ns, abs=2.0)
