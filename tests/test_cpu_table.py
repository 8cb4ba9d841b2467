# ============================================================================
# test_cpu_table.py   CPU-minutes per testbench from signoff's run folders
# ============================================================================
import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location("cpu_table", pathlib.Path(__file__).parent.parent / "scripts" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)


def make_run(root):
    """A run with a command testbench at two corners and a deck testbench at one."""
    for corner, seconds in (("typical", 120.0), ("slow_hot", 480.0)):
        folder = root / "spec" / "stage" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"peak_output_pct = 31.2\nsimulation_cpu_s = {seconds}\n")
    folder = root / "spec" / "powerdown" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("current_ua = 9.3\nTotal elapsed time (seconds) = 30.0 \n")
    return root


def test_minutes_add_up_per_testbench_and_in_all(tmp_path):
    found = cpu_table.benches(make_run(tmp_path / "hatvane"))
    assert found == {"powerdown": (1, 30.0), "stage": (2, 600.0)}
    text = cpu_table.table([tmp_path / "hatvane"])
    assert "| hatvane | stage | 2 | 10.0 |" in text
    assert "| hatvane | powerdown | 1 | 0.5 |" in text
    assert text.splitlines()[-1] == "| all | | | 10.5 |"


def test_the_last_cpu_line_of_a_command_counts(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "command.log").write_text("simulation_cpu_s = 5.0\nsimulation_cpu_s = 60.0\n")
    assert cpu_table.run_seconds(folder) == 60.0


def test_the_flow_counts_its_make_run(tmp_path):
    folder = tmp_path / "flow"
    folder.mkdir()
    (folder / "command.log").write_text("setup_slack_ns = 18.3\nflow_cpu_s = 264.0\n")
    assert cpu_table.run_seconds(folder) == 264.0
    (folder / "command.log").write_text("setup_slack_ns = 18.3\nflow_seconds = 264.0\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds(folder)


def test_a_run_without_its_figure_fails(tmp_path):
    run = make_run(tmp_path / "hatvane")
    (run / "spec" / "stage" / "typical" / "command.log").write_text("stage: ngspice failed\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.benches(run)
    folder = run / "spec" / "powerdown" / "fast_hot"
    (folder / "run.log").write_text("Total elapsed time (seconds) = garbled\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds(folder)


def test_a_missing_folder_or_empty_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.benches(tmp_path / "nowhere")
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(cpu_table.TableError):
        cpu_table.benches(tmp_path / "empty")
    with pytest.raises(SystemExit):
        cpu_table.main([])


def test_a_deck_run_without_its_total_takes_the_time_from_start_to_log(tmp_path):
    import os
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("startup_ns = 148.8\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1600.0, 1600.0))
    assert cpu_table.run_seconds(folder) == 600.0
    os.utime(folder / "run.log", (400.0, 400.0))
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds(folder)
    (folder / "run.log").unlink()
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds(folder)
