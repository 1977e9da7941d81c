import pytest

import offset_trim_records


def sample(top, temp, index, text):
    folder = top / f"ss_temp_{temp}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_bench_residuals_in_sample_order(tmp_path):
    for index, value in ((1, 12.5), (2, -40.0), (10, 7.0)):
        sample(tmp_path, "-40", index, f"end_fine = 14\nresid_pct = {value}\n")
    assert offset_trim_records.bench_residuals(tmp_path, "-40") == [12.5, -40.0, 7.0]


@pytest.mark.parametrize("text", ["end_fine = 14\n", "resid_pct = 1\nresid_pct = 2\n", "resid_pct = inf\n"])
def test_a_sample_without_one_finite_residual_fails(tmp_path, text):
    sample(tmp_path, "85", 1, text)
    with pytest.raises(ValueError):
        offset_trim_records.bench_residuals(tmp_path, "85")


def test_missing_samples_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset_trim_records.bench_residuals(tmp_path, "85")
    (tmp_path / "ss_temp_85_sample_1").mkdir()
    with pytest.raises(FileNotFoundError):
        offset_trim_records.bench_residuals(tmp_path, "85")


def test_record_lists_each_sample_and_both_summaries():
    text = offset_trim_records.record("255 votes", "cmd", "abc", {"-40": [10.0, -10.0, 30.0], "85": [1.0, 2.0, 3.0]},
                                      255, 1.0)
    lines = text.splitlines()
    assert lines[0] == "offset_trim attempt: 255 votes" and "Command: cmd" in lines and "Commit: abc" in lines
    assert any(line.split() == ["3", "30.0", "3.0"] for line in lines)
    assert "votes 255, noise x1, -40 C, 3 samples: mean 10.0%, sigma 20.0%, mean-3sigma -50.0%, mean+3sigma 70.0% (model)" in lines
    with pytest.raises(ValueError):
        offset_trim_records.record("t", "c", "x", {"-40": [1.0, 2.0], "85": [1.0]}, 63, 1.0)


def test_record_names_the_make_target_that_made_it():
    default = offset_trim_records.record("t", "c", "x", {"-40": [1.0, 2.0], "85": [1.0, 3.0]}, 63, 1.0)
    fourth = offset_trim_records.record("t", "c", "x", {"-40": [1.0, 2.0], "85": [1.0, 3.0]}, 63, 1.0,
                                        target="offset_trim_record4")
    assert "(make offset_trim_records)." in default.splitlines()[1]
    assert "(make offset_trim_record4)." in fourth.splitlines()[1]
