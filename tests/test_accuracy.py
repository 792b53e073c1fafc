import pytest

from accuracy.compare import CompareError, compare, main, read_figures, records


def write_run(folder, corner, sample, sndr_db, extra=""):
    log = folder / corner / "spec" / "sndr" / corner / sample / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"sndr: running record\nsignal_dbfs = -0.3\nsndr_db = {sndr_db}\ngain_mismatch_pct = 0.05\n{extra}")


def test_reads_known_figures(tmp_path):
    write_run(tmp_path, "tt", "nominal", 48.25, "gear_runs = 1\n")
    found = records(tmp_path)
    assert found == {"tt/tt/nominal": {"sndr_db": 48.25, "gain_mismatch_pct": 0.05, "gear_runs": 1.0}}


def test_difference_has_the_candidate_first(tmp_path):
    write_run(tmp_path / "candidate", "tt", "nominal", 46.0)
    write_run(tmp_path / "fine", "tt", "nominal", 49.25)
    rows = compare(records(tmp_path / "candidate"), records(tmp_path / "fine"))
    assert rows == [("tt/tt/nominal", 46.0, 49.25, pytest.approx(-3.25))]


def test_verdict_follows_the_worst_record_in_either_order(tmp_path, capsys):
    for order in ((48.0, 45.0), (45.0, 48.0)):
        candidate, fine = tmp_path / f"c{order[0]}", tmp_path / f"f{order[0]}"
        write_run(candidate, "tt", "nominal", 48.1)
        write_run(fine, "tt", "nominal", 48.0)
        write_run(candidate, "ss_cold", "sample2", order[0])
        write_run(fine, "ss_cold", "sample2", order[1])
        assert main(candidate, fine) == 1
    assert "worst_difference_db = 3.000" in capsys.readouterr().out


def test_converged_within_tolerance(tmp_path, capsys):
    write_run(tmp_path / "c", "tt", "nominal", 48.2)
    write_run(tmp_path / "f", "tt", "nominal", 48.0)
    assert main(tmp_path / "c", tmp_path / "f") == 0
    assert "converged" in capsys.readouterr().out


def test_missing_fine_record_fails(tmp_path):
    write_run(tmp_path / "c", "tt", "nominal", 48.2)
    write_run(tmp_path / "c", "ss_cold", "sample1", 45.0)
    write_run(tmp_path / "f", "tt", "nominal", 48.0)
    with pytest.raises(CompareError, match="ss_cold"):
        compare(records(tmp_path / "c"), records(tmp_path / "f"))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(CompareError, match="no sndr run"):
        records(tmp_path)


def test_garbled_and_missing_figures_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 4x.2\n")
    with pytest.raises(CompareError, match="not a number"):
        read_figures(log)
    log.write_text("signal_dbfs = -0.3\n")
    with pytest.raises(CompareError, match="no sndr_db"):
        read_figures(log)
