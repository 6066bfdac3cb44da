import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet_run"

sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402


def generate(run, tmp_path):
    out = tmp_path / "datasheet.md"
    result = subprocess.run([sys.executable, str(ROOT / "tools/datasheet.py"), str(run), "--out", str(out)],
                            capture_output=True, text=True)
    return result, out


def table_line(text, first):
    """A markdown table line by its first cell, as {header: cell}."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            start = index
            while lines[start - 1].startswith("|"):
                start -= 1
            header = [cell.strip() for cell in lines[start].strip("|").split("|")]
            return dict(zip(header, cells))
    raise AssertionError(f"no table line {first}")


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    result, out = generate(RUN, tmp_path_factory.mktemp("sheet"))
    assert result.returncode == 0, result.stderr
    return out.read_text()


def test_row_appears_with_its_value_at_its_corner(sheet):
    line = table_line(sheet, "hr_pout")
    assert line["tt"] == "11.04"
    assert line["ss_hot"] == "9.6"
    assert line["ss_cold"] == "not run"
    assert line["view"] == "extracted"
    assert line["status"] == "met on the extracted core"


def test_status_names_the_view(sheet):
    assert table_line(sheet, "env_noload_pm")["status"] == "unmet on the schematic"
    assert "met on the schematic" not in table_line(sheet, "hr_drain_eff")["status"]
    assert table_line(sheet, "acpr1")["status"].endswith("on the model")


def test_row_absent_from_values_reads_not_run(sheet):
    line = table_line(sheet, "env_bw")
    assert [line[corner] for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")] == ["not run"] * 4
    assert line["status"] == "not run"
    assert table_line(sheet, "drive_power")["ss_hot"] == "-"  # judged at tt alone


def test_unmet_row_with_its_worst_figure(sheet):
    unmet = sheet.split("## Unmet rows")[1]
    line = table_line(unmet, "env_noload_pm")
    assert line["worst figure"] == "33.1 deg at ff_cold"
    assert line["missed at"] == "ff_cold, tt"
    assert line["status"] == "unmet on the schematic; not run at ss_hot, ss_cold"
    assert table_line(unmet, "acpr2")["worst figure"] == "not run"


def test_unmet_row_names_its_open_item(tmp_path):
    out = tmp_path / "datasheet.md"
    result = subprocess.run([sys.executable, str(ROOT / "tools/datasheet.py"), str(RUN), "--out", str(out),
                             "--pending", str(CASES / "datasheet_pending")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    unmet = out.read_text().split("## Unmet rows")[1]
    assert table_line(unmet, "env_noload_pm")["open item"] == "open under its signoff item"
    assert table_line(unmet, "acpr2")["open item"] == "open under its bare row name"


def test_power_over_all_rails(sheet):
    rails = sheet.split("## Output power over all rails")[1]
    line = table_line(rails.split("| high | 0.5")[0], "high")
    assert line["over all rails (%)"] == "18.8"  # 12.59 mW over 8.4 + 0.9 + 57.6 mW
    assert line["drain eff. (%)"] == "49.6"
    assert "3 mA bleed" in rails
    low = next(line for line in rails.splitlines() if line.startswith("| low | 0.2 |"))
    assert low.rstrip(" |").endswith("| 1.3")  # 0.129 mW over 3.0 + 0.9 + 6.2 mW
    assert "| low | 1.0" not in rails


def test_bench_figures_and_absent_bench(sheet):
    assert table_line(sheet, "second harmonic (dBc)")["tt"] == "-21.5"
    assert table_line(sheet, "third harmonic (dBc)")["ss_hot"] == "not run"
    assert "range_change: not run." in sheet
    assert table_line(sheet, "op-amp input offset (mV)")["value"] == "4.6 at tt"
    assert table_line(sheet, "crest factor, peak over rms (dB)")["tt"] == "5.28"


def test_predistortion_table(sheet):
    section = sheet.split("## Predistortion")[1].split("## ")[0]
    assert table_line(section, "ACPR1 without predistortion (dBc)")["tt"] == "38.2"
    assert table_line(section, "ACPR1 with both paths (dBc)")["tt"] == "52.1"
    assert table_line(section, "EVM with both paths (%)")["tt"] == "0.24"
    assert table_line(section, "ACPR2 without predistortion (dBc)")["tt"] == "not run"
    assert table_line(section, "ACPR2 with both paths (dBc)")["ss_hot"] == "not run"


def test_missing_values_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec/values.csv").unlink()
    result, out = generate(run, tmp_path)
    assert result.returncode != 0
    assert "values.csv" in result.stderr
    assert not out.exists()


def test_garbled_values_fail(tmp_path):
    result, out = generate(CASES / "datasheet_garbled", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not out.exists()


def test_data_file_of_another_corner_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copytree(run / "spec/model/tt", run / "spec/model/ss_hot")
    with pytest.raises(datasheet.DatasheetError, match="does not name corner ss_hot"):
        datasheet.read_data(run, "ss_hot", "staircase")


def test_plots_are_small_and_replace_stale_ones(tmp_path):
    (tmp_path / "spectrum.png").write_text("stale")
    result = subprocess.run([sys.executable, str(ROOT / "tools/plots.py"), str(RUN), "--doc", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("pout_eff.png", "am_pm.png", "env_response.png", "spectrum.png", "spectrum_pd.png", "vdrain_z.png"):
        path = tmp_path / name
        assert path.read_bytes()[:4] == b"\x89PNG"
        assert path.stat().st_size < 80_000


@pytest.mark.parametrize("name", ["spectrum", "spectrum_pd"])
def test_plots_fail_without_data(tmp_path, name):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / f"spec/model/tt/{name}.csv").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "tools/plots.py"), str(run), "--doc", str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{name}.csv" in result.stderr
    assert not (tmp_path / f"doc/{name}.png").exists()


def test_impedance_plot_fails_without_its_data(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec/vdrain_z/tt/vdrain_z.csv").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "tools/plots.py"), str(run), "--doc", str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "vdrain_z.csv" in result.stderr
    assert not (tmp_path / "doc/vdrain_z.png").exists()
    assert (tmp_path / "doc/spectrum.png").exists()


def test_impedance_data_must_name_its_corner(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copytree(run / "spec/vdrain_z/tt", run / "spec/vdrain_z/ss_hot")
    with pytest.raises(datasheet.DatasheetError, match="does not name corner ss_hot"):
        datasheet.read_data(run, "ss_hot", "vdrain_z", bench="vdrain_z")
