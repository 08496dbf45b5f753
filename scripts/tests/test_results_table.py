import pytest

import results_table


def test_worst_picks_the_far_side_either_order():
    row = {"name": "gain", "min": 60.0}
    assert results_table.worst(row, [72.0, 61.5]) == 61.5
    assert results_table.worst(row, [61.5, 72.0]) == 61.5
    row = {"name": "settle", "max": 45.0}
    assert results_table.worst(row, [30.0, 44.0]) == 44.0
    assert results_table.worst(row, [44.0, 30.0]) == 44.0


def test_worst_of_a_window_is_farthest_from_its_middle():
    row = {"name": "ratio", "min": -1.0, "max": 1.0}
    assert results_table.worst(row, [0.2, -0.7, 0.5]) == -0.7


def test_sigma_over_samples():
    row = {"name": "fpn", "max": 1.0, "samples": 30, "statistic": "sigma"}
    assert results_table.worst(row, [16.0, 18.0]) == pytest.approx(2 ** 0.5)


def test_values_reads_corners(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettling,tt temp=-20,30,ns,schematic\nsettling,tt temp=85,41,ns,schematic\n")
    figures, netlists = results_table.values(path)
    assert figures == {"settling": {"tt": [30.0, 41.0]}}
    assert netlists["settling"] == "schematic"


def test_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettling,tt,fast,ns,schematic\n")
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.values(path)


def test_values_missing(tmp_path):
    with pytest.raises(results_table.TableError, match="no such file"):
        results_table.values(tmp_path / "absent.csv")


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nigula:spec:noise   estimate over budget\nmodel   not built\n")
    assert results_table.pending(path) == {"noise": "estimate over budget"}


def test_bench_times_from_run_folders(tmp_path):
    import os
    folder = tmp_path / "settle" / "tt_temp_85"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    (folder / "run.log").write_text("")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + 180, 1000 + 180))
    assert results_table.bench_times(tmp_path) == {"settle": (1, 3.0, 3.0)}
    assert "| settle | 1 | 3.0 | 3.0 |" in results_table.time_table(results_table.bench_times(tmp_path))
