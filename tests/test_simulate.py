import pytest

import simulate


def test_printed_figures():
    log = "Note: something\nk_per_v = 52.6859\nrdiff_kohm = 37.033\nvod_off = 1e-6 from= 4e-8\n"
    assert simulate.printed(log, {"k_per_v", "rdiff_kohm"}) == {"k_per_v": 52.6859, "rdiff_kohm": 37.033}
    with pytest.raises(ValueError, match="gain_db"):
        simulate.printed(log, {"k_per_v", "gain_db"})
    with pytest.raises(ValueError):
        simulate.printed("k_per_v = nan-ish\n", {"k_per_v"})
    with pytest.raises(ValueError):
        simulate.printed("k_per_v = \n", {"k_per_v"})
    with pytest.raises(ValueError):
        simulate.printed("k_per_v = nan\n", {"k_per_v"})


def test_bench_deck_sets_the_corner_ahead_of_the_body(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff/project.toml"
    config.write_text('[library]\ncells = ["jured_sq"]\nschematic = "cells/{cell}.spice"\n\n'
                      '[spice]\noptions = "reltol=1e-4"\n')
    bench = tmp_path / "gain.sp"
    bench.write_text("* gain: title\nvsq vdd 0 {vdd}\n.end\n")
    lines = simulate.bench_deck(bench, ("slow", "ss", 1.62, -40), config, tmp_path).splitlines()
    assert lines[0] == "* gain: title"
    assert lines[1].endswith("sky130.lib.spice ss")
    assert str(tmp_path / "cells/jured_sq.spice") in lines[3]
    assert lines[4:7] == [".options reltol=1e-4", ".temp -40", ".param vdd=1.62"]
    assert lines[-2:] == ["vsq vdd 0 {vdd}", ".end"]
