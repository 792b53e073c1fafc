"""Cost report of the slice against a reference commit"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("cost_report", Path(__file__).resolve().parents[1] / "bench/cost/report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)


def write_log(folder, name, cpu="416.241", collapsed="0", extra=""):
    log = folder / name
    log.write_text(
        "Transient iterations = 39682\n"
        "Transient timepoints = 10593\n"
        "Accepted timepoints = 8437\n"
        "Rejected timepoints = 2156\n"
        f"Total analysis time (seconds) = {cpu}\n"
        f"collapsed_runs = {collapsed}\n" + extra
    )
    return log


def test_reads_known_figures(tmp_path):
    figures = report.read_cost(write_log(tmp_path, "run.log"))
    assert figures["cpu_s"] == pytest.approx(416.241)
    assert figures["points"] == 10593
    assert figures["rejected"] == 2156
    assert figures["iterations"] == 39682


def test_ratio_is_candidate_over_reference(tmp_path, capsys):
    reference = write_log(tmp_path, "reference.log", cpu="800")
    candidate = write_log(tmp_path, "candidate.log", cpu="200")
    report.main(reference, candidate)
    assert "cost_ratio = 0.250" in capsys.readouterr().out
    report.main(candidate, reference)
    assert "cost_ratio = 4.000" in capsys.readouterr().out


def test_collapsed_run_fails(tmp_path):
    with pytest.raises(report.CostError, match="collapsed"):
        report.read_cost(write_log(tmp_path, "run.log", collapsed="1"))


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(report.CostError, match="no such log"):
        report.read_cost(tmp_path / "absent.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("Total analysis time (seconds) = 12\n")
    with pytest.raises(report.CostError, match="0 lines for points"):
        report.read_cost(garbled)


def test_two_runs_in_one_log_fail(tmp_path):
    log = write_log(tmp_path, "run.log", extra="Total analysis time (seconds) = 3\n")
    with pytest.raises(report.CostError, match="2 lines for cpu_s"):
        report.read_cost(log)


def test_extraction_ratio_is_extracted_over_schematic(tmp_path, capsys):
    reference = write_log(tmp_path, "reference.log", cpu="800")
    schematic = write_log(tmp_path, "schematic.log", cpu="400")
    extracted = write_log(tmp_path, "extracted.log", cpu="500")
    report.main(reference, schematic, extracted)
    out = capsys.readouterr().out
    assert "cost_ratio = 0.500" in out
    assert "extraction_ratio = 1.250" in out
    report.main(reference, extracted, schematic)
    assert "extraction_ratio = 0.800" in capsys.readouterr().out


def test_missing_extracted_log_fails(tmp_path):
    reference = write_log(tmp_path, "reference.log", cpu="800")
    schematic = write_log(tmp_path, "schematic.log", cpu="400")
    with pytest.raises(report.CostError, match="no such log"):
        report.main(reference, schematic, tmp_path / "absent.log")
