# ----------------------------------------------------------------------------
#  test_cpu_table.py    CPU minutes of a sign-off run
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import cpu_table  # noqa: E402


def write(root, path, text):
    log = root / path / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_sums_samples_and_keeps_corners_and_faults_apart(tmp_path):
    write(tmp_path, "spec/blocks/tt", "vco_cpu_s = 5\nbench_cpu_s = 600\n")
    write(tmp_path, "spec/blocks/ff_cold", "bench_cpu_s = 1200\n")
    write(tmp_path, "spec/pfd_cp/tt_sample_1", "progress: 1.0 s  x started\nbench_cpu_s = 60\n")
    write(tmp_path, "spec/pfd_cp/tt_sample_2", "bench_cpu_s = 90\n")
    write(tmp_path, "faults/replica_swap/spec/filter/tt", "bench_cpu_s = 30\n")
    table = cpu_table.collect(tmp_path)
    assert table[("spec", "blocks", "tt")] == (600.0, 1)
    assert table[("spec", "blocks", "ff_cold")] == (1200.0, 1)
    assert table[("spec", "pfd_cp", "tt")] == (150.0, 2)
    assert table[("faults/replica_swap", "filter", "tt")] == (30.0, 1)
    text = cpu_table.markdown(table, "run")
    assert "| spec | blocks | ff_cold | 1 | 20.0 |" in text
    assert "| spec | pfd_cp | tt | 2 | 2.5 |" in text
    assert text.splitlines()[-1] == "| all | | | 5 | 33.0 |"


def test_a_run_without_its_figure_fails(tmp_path):
    write(tmp_path, "spec/blocks/tt", "blocks bench failed: no operating point\n")
    with pytest.raises(cpu_table.TableError, match="0 bench_cpu_s"):
        cpu_table.collect(tmp_path)


def test_a_garbled_or_repeated_figure_fails(tmp_path):
    write(tmp_path, "spec/loop/tt", "bench_cpu_s = fast\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
    write(tmp_path, "spec/loop/tt", "bench_cpu_s = 1\nbench_cpu_s = 2\n")
    with pytest.raises(cpu_table.TableError, match="2 bench_cpu_s"):
        cpu_table.collect(tmp_path)


def test_a_folder_without_runs_or_out_of_place_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="no command.log"):
        cpu_table.collect(tmp_path)
    write(tmp_path, "blocks", "bench_cpu_s = 1\n")
    with pytest.raises(cpu_table.TableError, match="spec/BENCH/RUN"):
        cpu_table.collect(tmp_path)
