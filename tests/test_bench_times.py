import os

import pytest

import bench_times


def make_run(folder, start, end, names=("run.sp", "run.log.cmd", "run.log")):
    folder.mkdir(parents=True)
    for index, name in enumerate(names):
        path = folder / name
        path.write_text("x")
        stamp = start if index < len(names) - 1 else end
        os.utime(path, (stamp, stamp))
    return folder


def test_run_seconds_known_answer(tmp_path):
    folder = make_run(tmp_path / "spec" / "detect" / "tt", 1000.0, 1240.0)
    assert bench_times.run_seconds(folder) == pytest.approx(240.0)


def test_a_link_to_an_older_build_does_not_count(tmp_path):
    built = tmp_path / "controller"
    built.write_text("x")
    os.utime(built, (10.0, 10.0))
    folder = make_run(tmp_path / "spec" / "detect" / "tt", 1000.0, 1240.0)
    (folder / "cosim1").symlink_to(built)
    assert bench_times.run_seconds(folder) == pytest.approx(240.0)


def test_benches_are_summed_and_the_larger_comes_first_in_either_order(tmp_path):
    top = tmp_path / "jured"
    make_run(top / "spec" / "trim" / "ss_sample_1", 0.0, 60.0)
    make_run(top / "spec" / "trim" / "ss_sample_2", 0.0, 120.0)
    make_run(top / "spec" / "detect" / "tt", 0.0, 240.0)
    make_run(top / "faults" / "dac_bit3_weight" / "spec" / "dac" / "tt", 0.0, 30.0)
    rows = bench_times.table([top])
    assert rows[0] == ("jured:detect", 1, pytest.approx(4.0), pytest.approx(4.0))
    assert rows[1] == ("jured:trim", 2, pytest.approx(3.0), pytest.approx(2.0))
    assert ("jured:dac", 1, pytest.approx(0.5), pytest.approx(0.5)) in rows

    other = tmp_path / "other"
    make_run(other / "spec" / "trim" / "a", 0.0, 600.0)
    make_run(other / "spec" / "detect" / "a", 0.0, 60.0)
    assert [row[0] for row in bench_times.table([other])] == ["other:trim", "other:detect"]


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.table([tmp_path / "none"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError):
        bench_times.table([tmp_path / "empty"])
    lone = tmp_path / "lone" / "spec" / "cmp" / "tt"
    lone.mkdir(parents=True)
    (lone / "run.log.cmd").write_text("x")
    with pytest.raises(ValueError):
        bench_times.table([tmp_path / "lone"])
