# ------------------------------------------------------------------------------
# test_datasheet.py   Datasheet tables from a run
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from raptil import datasheet
from raptil.analysis.capacitance import MeasurementError
from raptil.benches import comparator_offset
from raptil.sizes import load_sizes


def record(scale=1.0):
    lines = []
    for size in load_sizes("sky130", "mim_tile"):
        count = size["rows"] * size["columns"]
        units = [10e-15 * scale] * (count - 1) + [10.1e-15 * scale]
        lines.append(f"total {size['cell']} {sum(units) * 1.03:.6E}")
        lines += [f"unit {size['cell']} {index} {value:.6E}" for index, value in enumerate(units)]
    return "\n".join(lines + ["end"]) + "\n"


def write_corners(tmp_path, corners, text):
    for corner in corners:
        folder = tmp_path / "spec" / "mim_tile" / corner
        folder.mkdir(parents=True)
        (folder / "mim_tile.txt").write_text(text)


def test_missing_corner_fails(tmp_path):
    write_corners(tmp_path, ["tt"], record())
    with pytest.raises(MeasurementError, match="slow_hot"):
        datasheet.mim_tile_table(tmp_path)


def test_broken_record_fails(tmp_path):
    write_corners(tmp_path, datasheet.CORNERS, record().replace("end\n", ""))
    with pytest.raises(MeasurementError, match="no end line"):
        datasheet.mim_tile_table(tmp_path)


def test_rows_sorted_by_cell_then_corner(tmp_path):
    write_corners(tmp_path, datasheet.CORNERS, record())
    rows = datasheet.mim_tile_table(tmp_path)
    first = sorted(size["cell"] for size in load_sizes("sky130", "mim_tile"))[0]
    assert [row[:2] for row in rows[:3]] == [(first, "tt"), (first, "slow_hot"), (first, "fast_cold")]
    assert rows[0][2] == pytest.approx(10.1 / 16 + 10 * 15 / 16, rel=1e-5)


# ------------------------------------------------------------------------------
# Cell checks from the report
# ------------------------------------------------------------------------------

def report(tmp_path, checks, figures):
    data = {"checks": {name: {"items": items} for name, items in checks.items()}, "figures": figures}
    (tmp_path / "report.json").write_text(json.dumps(data))
    return tmp_path


def passing(*cells):
    return [{"name": cell, "status": "pass"} for cell in cells]


def test_cell_checks_keep_a_failure_in_either_order(tmp_path):
    for drc in ([{"name": "a/li.1", "status": "fail"}, {"name": "a", "status": "pass"}],
                [{"name": "a", "status": "pass"}, {"name": "a/li.1", "status": "fail"}]):
        run = report(tmp_path, {"drc": drc, "lvs": passing("a"), "pex": passing("a")}, {"a.area_um2": 12.5})
        cells = datasheet.cell_checks(run)
        assert cells["a"] == {"drc": "fail", "lvs": "pass", "pex": "pass", "area_um2": 12.5}


def test_cell_checks_need_every_check(tmp_path):
    run = report(tmp_path, {"drc": passing("a"), "lvs": passing("a")}, {})
    with pytest.raises(MeasurementError, match="no pex items"):
        datasheet.cell_checks(run)


def test_cell_checks_need_a_readable_report(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.cell_checks(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(MeasurementError, match="not JSON"):
        datasheet.cell_checks(tmp_path)


def test_guard_ring_missing_from_the_report_fails(tmp_path):
    run = report(tmp_path, {"drc": passing("a"), "lvs": passing("a"), "pex": passing("a")}, {"a.area_um2": 1})
    with pytest.raises(MeasurementError, match="guard_ring_p_3x3"):
        datasheet.guard_ring_table(run)


# ------------------------------------------------------------------------------
# Matched pair tables
# ------------------------------------------------------------------------------

PAIR_CELLS = [size["cell"] for size in load_sizes("sky130", "pair")]


def pair_record(offsets_mv):
    """A sweep table whose columns cross zero at the given offsets."""
    inputs = [index * 1e-3 for index in range(-5, 6)]
    lines = ["v-sweep " + " ".join(PAIR_CELLS)]
    for vin in inputs:
        lines.append(f"{vin:.6e} " + " ".join(f"{-(vin - offsets_mv[cell] / 1e3) * 1e-4:.9e}"
                                              for cell in PAIR_CELLS))
    return "\n".join(lines) + "\n"


def write_pair(tmp_path, folder, offsets_mv):
    path = tmp_path / "spec" / "pair" / folder
    path.mkdir(parents=True)
    (path / "pair.txt").write_text(pair_record(offsets_mv))


def test_pair_corner_table_reads_each_corner(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        write_pair(tmp_path, corner, {cell: 0.001 * (index + 1) for cell in PAIR_CELLS})
    rows = datasheet.pair_corner_table(tmp_path)
    assert rows[:3] == [(PAIR_CELLS[0], corner, pytest.approx(0.001 * (index + 1)))
                        for index, corner in enumerate(datasheet.CORNERS)]


def test_pair_corner_table_fails_on_a_missing_corner(tmp_path):
    write_pair(tmp_path, "tt", {cell: 0.0 for cell in PAIR_CELLS})
    with pytest.raises(MeasurementError, match="slow_hot"):
        datasheet.pair_corner_table(tmp_path)


def test_pair_sigmas_from_samples(tmp_path):
    draws = [1.0, -1.0, 2.0, -2.0]
    for index, value in enumerate(draws, 1):
        write_pair(tmp_path, f"tt_sample_{index}", {cell: value for cell in PAIR_CELLS})
    rows = datasheet.pair_sigmas(tmp_path, samples=len(draws))
    assert [size["cell"] for size, _, _ in rows] == PAIR_CELLS
    assert rows[0][1] == pytest.approx((10 / 3) ** 0.5, rel=1e-4)


def test_pair_sigmas_fail_on_a_missing_sample(tmp_path):
    write_pair(tmp_path, "tt_sample_1", {cell: 0.0 for cell in PAIR_CELLS})
    with pytest.raises(MeasurementError, match="tt_sample_2"):
        datasheet.pair_sigmas(tmp_path, samples=2)


def test_pair_sigma_plot_is_written(tmp_path):
    from raptil import plots
    for index in range(1, datasheet.SAMPLES + 1):
        write_pair(tmp_path, f"tt_sample_{index}", {cell: (-1) ** index * 0.5 for cell in PAIR_CELLS})
    points = plots.pair_sigma_points(tmp_path)
    assert sorted(points) == ["nfet", "pfet"]
    assert all([point[0] for point in values] == sorted(point[0] for point in values)
               for values in points.values())
    out = tmp_path / "pair_sigma.png"
    plots.plot_pair_sigma(tmp_path, out, "sky130_primitives")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_command_fails_without_a_run(tmp_path, capsys):
    from raptil import plots
    assert plots.main(["no_such_config", "pair_sigma", str(tmp_path / "out.png")]) == 1
    assert "missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Capacitor DAC table
# ------------------------------------------------------------------------------

def values_csv(tmp_path, samples=40, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for corner in datasheet.CORNERS:
        for row, value in (("sndr", 48.3), ("cm_swing_reduction", 72.44), ("sampler_stress", -0.157),
                           ("sampler_sndr", 70.8)):
            lines.append(f"{row},{corner},{value},dB,layout")
        for row, low, high in (("dnl", 0.02, 0.06), ("inl", 0.01, 0.05), ("array_gain", 0.951, 0.953),
                               ("dnl_older_mim_model", 0.3, 0.1)):
            for sample in range(1, samples + 1):
                if (row, corner, sample) == skip:
                    continue
                value = high if sample == 7 else low
                lines.append(f"{row},{corner} sample {sample},{value},LSB,layout")
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_cdac_table_takes_the_worst_sample(tmp_path):
    values_csv(tmp_path)
    table = datasheet.cdac_table(tmp_path)
    assert table[0] == ("tt", "0.060", "0.050", "0.9510 to 0.9530", "0.300", "48.30", "72.44")


def test_cdac_table_needs_every_sample(tmp_path):
    values_csv(tmp_path, skip=("inl", "slow_hot", 3))
    with pytest.raises(MeasurementError, match="inl has 39 values at slow_hot"):
        datasheet.cdac_table(tmp_path)


def test_cdac_table_fails_without_values(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.cdac_table(tmp_path)


def test_garbled_values_fail(tmp_path):
    values_csv(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text() + "dnl,tt sample 41,oops,LSB,layout\n")
    with pytest.raises(MeasurementError, match="not understood"):
        datasheet.cdac_table(tmp_path)


def test_sampler_table_reads_each_corner(tmp_path):
    values_csv(tmp_path)
    assert datasheet.sampler_table(tmp_path)[1] == ("slow_hot", "-0.157", "70.8")


def test_sampler_table_needs_its_rows(tmp_path):
    values_csv(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("sampler_sndr,fast_cold")) + "\n")
    with pytest.raises(MeasurementError, match="sampler_sndr has 0 values at fast_cold"):
        datasheet.sampler_table(tmp_path)


# ------------------------------------------------------------------------------
# Comparator table
# ------------------------------------------------------------------------------

def comparator_values(run_dir, skip=None):
    offset = Path(f"{run_dir}.sim.comparator_offset") / "spec"
    noise = Path(f"{run_dir}.sim.comparator_noise") / "spec"
    calibration = Path(f"{run_dir}.sim.comparator_noise_calibration") / "spec"
    for folder in (offset, noise, calibration):
        folder.mkdir(parents=True)
    for corner in datasheet.CORNERS:
        for sample in range(1, 41):
            if (corner, sample) == skip:
                continue
            sign = 1 if sample % 2 else -1
            folder = offset / "comparator_offset" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "comparator_offset.txt").write_text(search_record(
                sign * 1.5e-3, sign * 1.2e-3 + 0.5e-3, 0.9e-9 if sample == 3 else 0.7e-9,
                75e-15 if sample == 5 else 70e-15))
    (noise / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"comparator_noise,{corner},0.3,mV rms,layout\n" for corner in datasheet.CORNERS))
    (calibration / "values.csv").write_text("row,where,value,unit,netlist\nnoise_calibration,tt,4.5,%,layout\n")


def search_record(offset_v, low_v, delay_s, input_f):
    """An offset bench record whose searches end either side of the given
    thresholds, with both decisions taking delay_s."""
    lines = [f"capacitance vinp {input_f:g}", f"capacitance vinn {input_f * 0.99:g}"]
    for label, threshold in (("vcm", offset_v), ("low", low_v)):
        resolution = comparator_offset.resolution()
        lines += [f"step {label} 0 {threshold - resolution / 2:.9g} 0",
                  f"step {label} 1 {threshold + resolution / 2:.9g} 1"]
    lines += [f"decision rise 1e-7 {1e-7 + delay_s:g}", f"decision fall 2e-7 {2e-7 + delay_s:g}", "end"]
    return "\n".join(lines) + "\n"


def test_comparator_table_takes_sigma_mean_and_worst(tmp_path):
    run_dir = tmp_path / "sky130_slice"
    comparator_values(run_dir)
    table = datasheet.comparator_table(run_dir)
    assert table[0][0] == "tt"
    assert float(table[0][1]) == pytest.approx(1.519, abs=1e-3)
    assert table[0][2] == "+0.000"
    assert table[0][4] == "+0.500"
    assert table[0][5:] == ("0.900", "0.300", "75.0")
    assert "within 4.5 % at tt" in datasheet.render_comparator("sky130_slice", run_dir)


def test_comparator_table_needs_every_sample(tmp_path):
    run_dir = tmp_path / "sky130_slice"
    comparator_values(run_dir, skip=("fast_cold", 40))
    with pytest.raises(MeasurementError, match="fast_cold_sample_40"):
        datasheet.comparator_table(run_dir)


def test_comparator_table_fails_without_runs(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.comparator_table(tmp_path / "sky130_slice")


# ------------------------------------------------------------------------------
# Reference buffer table
# ------------------------------------------------------------------------------

def buffer_values(tmp_path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(datasheet.CORNERS):
        for number, row in enumerate(datasheet.BUFFER_ROWS):
            if (row, corner) != skip:
                lines.append(f"{row},{corner},{10 * number + index + 0.25},x,layout")
    if skip != ("buffer_methods", "tt"):
        lines.append("buffer_methods,tt,0.0184,deg,layout")
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_buffer_table_reads_each_corner(tmp_path):
    buffer_values(tmp_path)
    table = datasheet.buffer_table(tmp_path)
    assert [row[0] for row in table] == list(datasheet.CORNERS)
    assert table[1][1] == "1.2" and table[2][4] == "32.2" and table[0][6] == "50.25"
    assert datasheet.buffer_methods(tmp_path) == pytest.approx(0.0184)
    assert "within 0.018 deg" in datasheet.render_ref_buffer("sky130_slice", tmp_path)


@pytest.mark.parametrize("skip, message", [(("buffer_psrr", "slow_hot"), "buffer_psrr has 0 values at slow_hot"),
                                           (("buffer_methods", "tt"), "no buffer_methods value at tt")])
def test_buffer_table_needs_every_row(tmp_path, skip, message):
    buffer_values(tmp_path, skip=skip)
    with pytest.raises(MeasurementError, match=message):
        datasheet.render_ref_buffer("sky130_slice", tmp_path)


# ------------------------------------------------------------------------------
# Sampler tracking by point
# ------------------------------------------------------------------------------

def tracking_values(tmp_path, skip=None, garble=None):
    lines = ["row,where,value,unit,netlist"]
    for row, _ in datasheet.TRACKING_ROWS:
        for corner in datasheet.CORNERS:
            for temp in datasheet.TRACKING_TEMPS:
                where = f"{corner} temp={temp}"
                if (row, where) == skip:
                    continue
                value = "high" if (row, where) == garble else f"{temp / 100 + len(corner):g}"
                lines.append(f"{row},{where},{value},x,layout")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_tracking_table_by_corner_then_temperature(tmp_path):
    rows = datasheet.tracking_table(tracking_values(tmp_path))
    assert [row[:2] for row in rows[:4]] == [("tt", "-40"), ("tt", "27"), ("tt", "125"), ("slow_hot", "-40")]
    assert rows[3][2] == "7.600"


def test_tracking_table_needs_every_point(tmp_path):
    with pytest.raises(MeasurementError, match="no value of sampler_lift at fast_cold temp=125"):
        datasheet.tracking_table(tracking_values(tmp_path, skip=("sampler_lift", "fast_cold temp=125")))


def test_tracking_table_refuses_a_garbled_value(tmp_path):
    with pytest.raises(MeasurementError, match="not understood"):
        datasheet.tracking_table(tracking_values(tmp_path, garble=("sampler_tracking", "tt temp=27")))


def test_tracking_table_refuses_a_point_given_twice(tmp_path):
    run = tracking_values(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "sampler_lift,tt temp=27,1.2,V,layout\n")
    with pytest.raises(MeasurementError, match="appears twice"):
        datasheet.tracking_table(run)
