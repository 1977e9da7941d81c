import math

import numpy as np
import pytest

import sweep_tables

WRDATA = """ v-sweep         @m.xn0.msky130_fd_pr__nfet_01v8[id] @m.xn0.msky130_fd_pr__nfet_01v8[gm]
 0.00000000e+00  1.93616687e-12  4.72205846e-11
 3.00000000e-01  2.88940712e-09  7.01390234e-08
-6.00000000e-01  3.17781014e-06  6.66492007e-05
"""


def ekv_device(slope, specific, temp_c, reverse=False):
    """Drain current and gm/ID of an ideal EKV device over six decades of inversion."""
    ic = np.logspace(-4, 2, 200)
    ut = sweep_tables.thermal_voltage(temp_c)
    gm_id = 2 / (slope * ut * (1 + np.sqrt(1 + 4 * ic)))
    id_a = specific * ic
    return (id_a[::-1], gm_id[::-1]) if reverse else (id_a, gm_id)


def edge(time, at, rising, vdd, width=100e-12):
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return vdd * (ramp if rising else 1 - ramp)


# wrdata parsing

def test_wrdata_known(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text(WRDATA)
    data = sweep_tables.read_wrdata(path)
    assert list(data) == ["v-sweep", "@m.xn0.msky130_fd_pr__nfet_01v8[id]", "@m.xn0.msky130_fd_pr__nfet_01v8[gm]"]
    assert data["v-sweep"].tolist() == [0.0, 0.3, -0.6]
    assert data["@m.xn0.msky130_fd_pr__nfet_01v8[gm]"][2] == pytest.approx(6.66492007e-05, rel=1e-9)


@pytest.mark.parametrize("text", [
    WRDATA.replace("2.88940712e-09", "2.88940712e-O9"),
    WRDATA.replace(" 7.01390234e-08", ""),
    WRDATA.replace("1.93616687e-12", "nan"),
    WRDATA.splitlines()[0] + "\n",
    "",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(sweep_tables.SweepError):
        sweep_tables.read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep_tables.read_wrdata(tmp_path / "absent.txt")


# ngspice itself

def test_ngspice_output_known(tmp_path):
    deck = "\n".join(["divider", "vin in 0 0", "r1 in out 1k", "r2 out 0 3k", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", "dc vin 0 2 0.5", "wrdata out.txt v(out)", ".endc", ".end"])
    folder = sweep_tables.run_ngspice(tmp_path / "run", deck)
    data = sweep_tables.read_wrdata(folder / "out.txt")
    assert data["v(out)"] == pytest.approx(0.75 * data["v-sweep"], abs=1e-9)
    assert data["v(out)"][-1] == pytest.approx(1.5)


def test_ngspice_missing_include_fails(tmp_path):
    deck = "broken\n.include /no/such/models.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sweep_tables.SweepError):
        sweep_tables.run_ngspice(tmp_path / "run", deck)


@pytest.mark.parametrize("log, code", [("Error: unknown subckt: x1\n", 0), ("ok\n", 1),
                                       ("doAnalyses: TRAN:  Timestep too small\n", 0)])
def test_failed_log(log, code):
    with pytest.raises(sweep_tables.SweepError):
        sweep_tables.check_log(log, code)


def test_clean_log():
    sweep_tables.check_log("Note: Simulation executed from .control section\n", 0)


# device figures

def test_device_figures_known():
    vgs, id_a, gm_id, ft, gm_ro = sweep_tables.device_figures([-0.5], [-1e-4], [1e-3], [-1e-5], [1e-14])
    assert vgs[0] == 0.5
    assert gm_id[0] == pytest.approx(10)
    assert ft[0] == pytest.approx(1e-3 / (2 * math.pi * 1e-14))
    assert gm_ro[0] == pytest.approx(100)


def test_device_figures_zero_current():
    with pytest.raises(sweep_tables.SweepError):
        sweep_tables.device_figures([0.1, 0.2], [0.0, 1e-6], [1e-6, 1e-5], [1e-8, 1e-8], [1e-15, 1e-15])


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("slope, specific, temp_c", [(1.35, 2e-7, 27), (1.2, 5e-6, -40)])
def test_ekv_fit_known(slope, specific, temp_c, reverse):
    id_a, gm_id = ekv_device(slope, specific, temp_c, reverse)
    found = sweep_tables.slope_factor(gm_id, temp_c)
    assert found == pytest.approx(slope, rel=1e-3)
    assert sweep_tables.specific_current(id_a, gm_id, found, temp_c) == pytest.approx(specific, rel=1e-2)


def test_ekv_fit_needs_strong_inversion():
    id_a, gm_id = ekv_device(1.3, 1e-7, 27)
    weak = id_a < 1e-7
    with pytest.raises(sweep_tables.SweepError):
        sweep_tables.specific_current(id_a[weak], gm_id[weak], 1.3, 27)


def test_gmid_rows_scale_by_length():
    slope, per_square, temp_c = 1.3, 1e-7, 27
    data = {"v-sweep": np.linspace(0, 1.8, 200)}
    for index, length in enumerate(sweep_tables.LENGTHS_UM):
        id_a, gm_id = ekv_device(slope, per_square * sweep_tables.WIDTH_UM / length, temp_c)
        name = sweep_tables.device("nfet", index)
        values = {"id": id_a, "gm": gm_id * id_a, "gds": id_a / 10, "cgg": np.full(200, 1e-15),
                  "cgso": np.full(200, 2e-16), "cgdo": np.full(200, 3e-16)}
        data |= {f"{name}[{what}]": values[what] for what in sweep_tables.QUANTITIES}
    rows = sweep_tables.gmid_rows(data, "nfet", "tt", 1.8, temp_c)
    assert len(rows) == 200 * len(sweep_tables.LENGTHS_UM)
    columns = sweep_tables.GMID_COLUMNS
    for row in rows[::37]:
        record = dict(zip(columns, row))
        expected = record["id_a"] / (per_square * sweep_tables.WIDTH_UM / record["l_um"])
        assert record["ic"] == pytest.approx(expected, rel=1e-2)
        assert record["gm_ro"] == pytest.approx(10 * record["gm_id_per_v"])
        assert record["ft_hz"] == pytest.approx(record["gm_id_per_v"] * record["id_a"] / (2 * math.pi * 1.5e-15))


# inverter delay

@pytest.mark.parametrize("rise, fall", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_inverter_delays_known(rise, fall):
    vdd = 1.8
    time = np.arange(0, 3e-9, 1e-12)
    vin = np.where(time < 1.0e-9, edge(time, 0.5e-9, False, vdd), edge(time, 1.5e-9, True, vdd))
    vout = np.where(time < 1.0e-9, edge(time, 0.5e-9 + rise, True, vdd), edge(time, 1.5e-9 + fall, False, vdd))
    tplh, tphl = sweep_tables.inverter_delays(time, vin, vout, vdd)
    assert tplh == pytest.approx(rise, abs=0.5e-12)
    assert tphl == pytest.approx(fall, abs=0.5e-12)


def test_inverter_stuck_output():
    time = np.arange(0, 3e-9, 1e-12)
    vin = np.where(time < 1.0e-9, edge(time, 0.5e-9, False, 1.8), edge(time, 1.5e-9, True, 1.8))
    with pytest.raises(sweep_tables.SweepError):
        sweep_tables.inverter_delays(time, vin, np.full(len(time), 0.1), 1.8)


# output

def test_table_header(tmp_path):
    path = tmp_path / "delay_inv.csv"
    sweep_tables.write_table(path, sweep_tables.DELAY_COLUMNS, [("tt", 1.8, 27, 91.1, 67.6, 79.35)])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by budget/sweep_tables.py; do not edit"
    assert lines[1] == ",".join(sweep_tables.DELAY_COLUMNS)
    assert lines[2] == "tt,1.8,27,91.1,67.6,79.35"
