import math
import re

import pytest

import budget
import offset


def test_kit_vt_scale_known_answer():
    # nfet delvto factor at w = 1, l = 0.15: 1.41867 * 1.21 * 1.37233
    assert offset.kit_vt_scale("nfet", 1.0, 0.15) == pytest.approx(2.3557, rel=1e-4)
    assert offset.kit_vt_scale("pfet", 1.0, 0.15) == 1.0


def test_sigma_vt_follows_area_and_mult():
    nfet = {"kind": "nfet", "w": 1.0, "l": 0.15, "mult": 18}
    assert offset.sigma_vt(nfet) == pytest.approx(3.4e-3 * 2.3557 / math.sqrt(2.7), rel=1e-4)
    pfet = {"kind": "pfet", "w": 4.0, "l": 1.0, "mult": 1}
    assert offset.sigma_vt(pfet) == pytest.approx(2.95e-3)
    assert offset.sigma_vt(dict(pfet, mult=4)) == pytest.approx(2.95e-3 / 2)


def uniform_squarer():
    devices = {name: {"kind": "pfet", "w": 4.0, "l": 1.0, "m": 1, "mult": 1} for name in offset.DEVICES}
    points = {name: {"id": 1e-4, "gm": 1e-3, "gds": 1e-4} for name in offset.DEVICES}
    return devices, points


def test_pelgrom_offset_known_answer():
    devices, points = uniform_squarer()
    contributions, groups, total = offset.pelgrom(devices, points, 37e3, budget.signal_vod(52.7))
    # 1 mS times 2.95 mV is 2.95 uA into one output; half of it is differential across 37 kohm,
    # 54.6 mV against S = 52.7 * 0.03^2 * 1.712 ns / 32 ns = 2.538 mV of static Vod
    assert budget.signal_vod(52.7) == pytest.approx(2.538e-3, rel=1e-3)
    one = contributions["XMn1"]
    assert one == pytest.approx(21.5, rel=0.01)
    assert groups["NMOS pair"] == pytest.approx(math.sqrt(2) * one)
    assert groups["PMOS copy load"] == pytest.approx(one)
    # cascodes act through gds: two pair cascodes over two devices, four over one
    assert contributions["XMnc"] == pytest.approx(0.2 * one)
    assert contributions["XMlnc"] == pytest.approx(0.1 * one)
    assert groups["cascodes"] == pytest.approx(math.sqrt(0.12) * one)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in groups.values())))


def test_pelgrom_offset_needs_every_operating_point():
    devices, points = uniform_squarer()
    del points["XMsn"]
    with pytest.raises(KeyError):
        offset.pelgrom(devices, points, 37e3, budget.signal_vod(52.7))


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_monte_carlo_sigma_reads_the_typical_corner(tmp_path, order):
    rows = ['sq_offset_sigma,"ss, sigma of 30 samples",93.0,,schematic',
            'sq_offset_sigma,"tt, sigma of 30 samples",101.18,,schematic',
            "sq_gain,tt,8.41,dB,schematic"][::order]
    values = write_values(tmp_path / "values.csv", rows)
    assert offset.monte_carlo_sigma(values, {"sq_offset_sigma"}) == (101.18, "tt, sigma of 30 samples")
    assert offset.monte_carlo_sigma(values, {"sq_offset_sigma"}, corner="ss")[0] == 93.0


def test_monte_carlo_sigma_absent_is_none(tmp_path):
    assert offset.monte_carlo_sigma(tmp_path / "absent.csv", {"sq_offset_sigma"}) is None
    values = write_values(tmp_path / "values.csv", ["sq_gain,tt,8.41,dB,schematic"])
    assert offset.monte_carlo_sigma(values, {"sq_offset_sigma"}) is None


@pytest.mark.parametrize("value", ["abc", "", "0", "nan"])
def test_monte_carlo_sigma_garbled_fails(tmp_path, value):
    values = write_values(tmp_path / "values.csv", [f'sq_offset_sigma,"tt, sigma of 30 samples",{value},,schematic'])
    with pytest.raises(ValueError):
        offset.monte_carlo_sigma(values, {"sq_offset_sigma"})


def test_monte_carlo_rows_follow_figure_and_statistic(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/limits.toml").write_text(
        '[[spec]]\nname = "locked_sigma"\nfigure = "sqoff.offset_s"\nsamples = 30\nstatistic = "sigma"\n')
    config = tmp_path / "signoff/project.toml"
    config.write_text('include = "signoff/limits.toml"\n\n'
                      '[[spec]]\nname = "sq_offset_sigma"\nfigure = "sqoff.offset_s"\nsamples = 30\nstatistic = "sigma"\n\n'
                      '[[spec]]\nname = "sq_offset_mean"\nfigure = "sqoff.offset_s"\nsamples = 30\nstatistic = "mean"\n\n'
                      '[[spec]]\nname = "gain"\nfigure = "sqgain.gain_db"\nmin = 0\n')
    assert offset.monte_carlo_rows(config, "sqoff.offset_s") == {"sq_offset_sigma", "locked_sigma"}
    assert offset.monte_carlo_rows(config, "sqoff.vcm_mv") == set()


def test_squarer_netlist_holds_every_device_of_the_estimate():
    devices = offset.read_squarer()
    assert set(devices) == set(offset.DEVICES)


def test_unmatched_halves_fail(tmp_path):
    text = offset.SQUARER.read_text()
    original = next(line for line in text.splitlines() if line.startswith("XMn2 "))
    units = int(re.search(r" m=(\d+) ", original).group(1))
    halved = original.replace(f"m={units} mult={units}", f"m={units // 2} mult={units // 2}")
    assert halved != original
    changed = tmp_path / "sq.spice"
    changed.write_text(text.replace(original, halved))
    with pytest.raises(ValueError, match="XMn1 and XMn2"):
        offset.read_squarer(changed)
