# ------------------------------------------------------------------------------
# datasheet.py   Datasheet tables from a sign-off run
# ------------------------------------------------------------------------------

import csv
import json
import statistics
import sys
from pathlib import Path

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.mismatch import expected_pct, pair_offset_sigma_mv, read_row
from raptil.analysis.offset import offsets_mv
from raptil.primitives.mirror import ratio
from raptil.benches import comparator_noise, comparator_offset
from raptil.benches import mim_tile as mim_tile_bench
from raptil.benches import mirror as mirror_bench
from raptil.benches import pair as pair_bench
from raptil.benches import switch as switch_bench
from raptil.kits import get_kit
from raptil.sizes import ROOT, load_sizes

CORNERS = ("tt", "slow_hot", "fast_cold")
SAMPLES = 40


def mim_tile_table(run_dir):
    """Figures of every tile at every corner, read again from the bench's own
    record so that the datasheet and the sign-off share one calculation."""
    cells = {size["cell"]: size["rows"] * size["columns"] for size in load_sizes("sky130", "mim_tile")}
    rows = []
    for corner in CORNERS:
        record = Path(run_dir) / "spec" / "mim_tile" / corner / mim_tile_bench.RECORD
        if not record.is_file():
            raise MeasurementError(f"{record}: missing, so the bench did not run at {corner}")
        for cell, figures in mim_tile_bench.figures_by_cell(record.read_text(), cells).items():
            rows.append((cell, corner, figures.unit_ff, figures.spread_pct, figures.top_parasitic_pct))
    rows.sort(key=lambda row: (row[0], CORNERS.index(row[1])))
    return rows


def cell_checks(run_dir):
    """Area and the drawn checks of every cell, from the run's report."""
    report = Path(run_dir) / "report.json"
    if not report.is_file():
        raise MeasurementError(f"{report}: missing, so signoff has not run whole")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{report}: not JSON ({error})") from error
    cells = {}
    for check in ("drc", "lvs", "pex"):
        items = data.get("checks", {}).get(check, {}).get("items")
        if not items:
            raise MeasurementError(f"{report}: no {check} items")
        for item in items:
            cell = item["name"].split("/")[0]
            entry = cells.setdefault(cell, {})
            entry[check] = "fail" if item["status"] != "pass" or entry.get(check) == "fail" else "pass"
    for name, value in data.get("figures", {}).items():
        if name.endswith(".area_um2"):
            cells.setdefault(name[: -len(".area_um2")], {})["area_um2"] = value
    return cells


def guard_ring_table(run_dir):
    checks = cell_checks(run_dir)
    rows = []
    for size in load_sizes("sky130", "guard_ring"):
        cell = size["cell"]
        entry = checks.get(cell)
        if entry is None or "area_um2" not in entry or not {"drc", "lvs", "pex"} <= set(entry):
            raise MeasurementError(f"{cell}: not in the run's report")
        if size["tap"] == "p":
            device = f"nfet W={size['device_w']:g} L={size['device_l']:g}"
        else:
            device = f"``{size['inner_cell']}``"
        rows.append((cell, size["tap"], f"{size['inner_width']:g} x {size['inner_height']:g}",
                     f"{size['ring_width']:g}", device, entry["area_um2"],
                     " ".join(f"{check} {entry[check]}" for check in ("drc", "lvs", "pex"))))
    return rows


def pair_records(run_dir, folders):
    """Signed offset in mV of every pair size in each run folder, read again
    from the bench's own record."""
    cells = [size["cell"] for size in load_sizes("sky130", "pair")]
    found = {}
    for folder in folders:
        record = Path(run_dir) / "spec" / "pair" / folder / pair_bench.RECORD
        if not record.is_file():
            raise MeasurementError(f"{record}: missing, so the pair bench did not run at {folder}")
        found[folder] = offsets_mv(record.read_text(), cells)
    return found


def pair_corner_table(run_dir):
    records = pair_records(run_dir, CORNERS)
    rows = []
    for size in load_sizes("sky130", "pair"):
        rows += [(size["cell"], corner, records[corner][size["cell"]]) for corner in CORNERS]
    return rows


def pair_sigmas(run_dir, samples=SAMPLES):
    """Offset sigma of every pair size over the mismatch samples at tt,
    with its hand value."""
    records = pair_records(run_dir, [f"tt_sample_{index}" for index in range(1, samples + 1)])
    kit = get_kit("sky130")
    rows = []
    for size in load_sizes("sky130", "pair"):
        draws = [record[size["cell"]] for record in records.values()]
        rows.append((size, statistics.stdev(draws), pair_offset_sigma_mv(kit, size)))
    return rows


def mirror_table(run_dir):
    """(cell, corner, Iout in uA, error in %, rout in Mohm, V(IN) in V) of
    every mirror size, read again from the bench's own record."""
    sizes = load_sizes("sky130", "mirror")
    records = {}
    for corner in CORNERS:
        record = Path(run_dir) / "spec" / "mirror" / corner / mirror_bench.RECORD
        if not record.is_file():
            raise MeasurementError(f"{record}: missing, so the mirror bench did not run at {corner}")
        records[corner] = mirror_bench.read_record(record.read_text())
    rows = []
    for size in sizes:
        for corner in CORNERS:
            if size["cell"] not in records[corner]:
                raise MeasurementError(f"the mirror record at {corner} holds nothing for {size['cell']}")
            iout, gout, vin, _ = records[corner][size["cell"]]
            error_pct, rout_kohm = mirror_bench.figures(iout, gout, ratio(size))
            rows.append((size["cell"], corner, iout * 1e6, error_pct, rout_kohm / 1e3, vin))
    return rows


def switch_table(run_dir):
    """(cell, leg, {corner: (ron in ohm, settling in ps)}) of every switch
    size, read again from the bench's own record."""
    cells = {size["cell"]: size["units"] for size in load_sizes("sky130", "switch")}
    by_leg = {}
    for corner in CORNERS:
        record = Path(run_dir) / "spec" / "switch" / corner / switch_bench.RECORD
        if not record.is_file():
            raise MeasurementError(f"{record}: missing, so the switch bench did not run at {corner}")
        for cell, leg, ohms, settle_ps in switch_bench.figures(record.read_text(), cells):
            by_leg.setdefault((cell, leg), {})[corner] = (ohms, settle_ps)
    return [(cell, leg, corners) for (cell, leg), corners in by_leg.items()]


def value_lines(run_dir):
    """(line number, row, place, value) of every line of the run's
    values.csv, after its header."""
    path = Path(run_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing, so signoff has not run the benches")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise MeasurementError(f"{path}: no header line row,where,value")
    found = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            found.append((number, fields[0], fields[1], float(fields[2])))
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: not understood: {','.join(fields)!r}") from None
    return found


def row_values(run_dir):
    """{row: {corner: [values]}} from the run's values.csv, samples of a
    corner gathered in one list. A statistic's row holds one value a
    corner, whose place reads "tt, sigma of 40 samples"."""
    rows = {}
    for _, row, where, value in value_lines(run_dir):
        corner = where.replace(",", " ").split()[0] if where else ""
        rows.setdefault(row, {}).setdefault(corner, []).append(value)
    return rows


def corner_values(rows, row, count=None):
    """Values of one row at every corner, with the expected sample count."""
    if row not in rows:
        raise MeasurementError(f"the run has no row {row}")
    values = {}
    for corner in CORNERS:
        found = rows[row].get(corner, [])
        if not found or (count is not None and len(found) != count):
            raise MeasurementError(f"row {row} has {len(found)} values at {corner}, "
                                   f"not {count or 'any'}")
        values[corner] = found
    return values


def cdac_table(run_dir):
    rows = row_values(run_dir)
    dnl = corner_values(rows, "dnl", SAMPLES)
    inl = corner_values(rows, "inl", SAMPLES)
    gain = corner_values(rows, "array_gain", SAMPLES)
    older = corner_values(rows, "dnl_older_mim_model", SAMPLES)
    sndr = corner_values(rows, "sndr", 1)
    reduction = corner_values(rows, "cm_swing_reduction", 1)
    table = []
    for corner in CORNERS:
        table.append((corner, f"{max(dnl[corner]):.3f}", f"{max(inl[corner]):.3f}",
                      f"{min(gain[corner]):.4f} to {max(gain[corner]):.4f}", f"{max(older[corner]):.3f}",
                      f"{sndr[corner][0]:.2f}", f"{reduction[corner][0]:.2f}"))
    return table


def sampler_table(run_dir):
    rows = row_values(run_dir)
    margin = corner_values(rows, "sampler_stress", 1)
    sndr = corner_values(rows, "sampler_sndr", 1)
    return [(corner, f"{margin[corner][0]:.3f}", f"{sndr[corner][0]:.1f}") for corner in CORNERS]


# Rows of the tracking bench, in table order, with their number format
TRACKING_ROWS = (("sampler_tracking", "{:.3f}"), ("sampler_gate_rise", "{:.2f}"), ("sampler_gate_before", "{:.3f}"),
                 ("sampler_boost_rise", "{:.2f}"), ("sampler_lift", "{:.3f}"))
TRACKING_TEMPS = (-40, 27, 125)


def tracking_table(run_dir):
    """(corner, temperature, figures...) of the tracking bench at every
    corner and temperature of its rows, one value a point."""
    found = {}
    for number, row, where, value in value_lines(run_dir):
        if row not in dict(TRACKING_ROWS):
            continue
        if (row, where) in found:
            raise MeasurementError(f"values.csv:{number}: row {row} at {where} appears twice")
        found[(row, where)] = value
    table = []
    for corner in CORNERS:
        for temp in TRACKING_TEMPS:
            where = f"{corner} temp={temp}"
            missing = [row for row, _ in TRACKING_ROWS if (row, where) not in found]
            if missing:
                raise MeasurementError(f"the run has no value of {missing[0]} at {where}")
            table.append((corner, str(temp), *(form.format(found[(row, where)]) for row, form in TRACKING_ROWS)))
    return table


def sim_folder(run_dir, bench):
    """Folder that signoff sim CONFIG BENCH leaves beside the run's own."""
    return Path(f"{run_dir}.sim.{bench}")


def comparator_samples(run_dir):
    """{figure: {corner: [values]}} of every mismatch sample of the offset
    bench, read again from the bench's own records."""
    folder = sim_folder(run_dir, "comparator_offset") / "spec" / "comparator_offset"
    found = {}
    for corner in CORNERS:
        for sample in range(1, SAMPLES + 1):
            record = folder / f"{corner}_sample_{sample}" / comparator_offset.RECORD
            if not record.is_file():
                raise MeasurementError(f"{record}: missing, so the offset bench did not run there")
            for line in comparator_offset.report(record.read_text()).splitlines():
                if " = " in line:
                    name, value = line.split(" = ")
                    found.setdefault(name, {}).setdefault(corner, []).append(float(value))
    return found


def comparator_table(run_dir):
    samples = comparator_samples(run_dir)
    noise = corner_values(row_values(sim_folder(run_dir, "comparator_noise")), "comparator_noise", 1)
    table = []
    for corner in CORNERS:
        offset = samples["offset_mv"][corner]
        low = samples["offset_low_cm_mv"][corner]
        table.append((corner, f"{statistics.stdev(offset):.3f}", f"{statistics.mean(offset):+.3f}",
                      f"{statistics.stdev(low):.3f}", f"{statistics.mean(low):+.3f}",
                      f"{max(samples['decision_ns'][corner]):.3f}", f"{noise[corner][0]:.3f}",
                      f"{max(samples['input_ff'][corner]):.1f}"))
    return table


BUFFER_ROWS = ("buffer_phase_margin", "buffer_gain_margin", "buffer_unity_gain", "buffer_psrr",
               "buffer_miller_psrr", "buffer_offset", "buffer_step_droop", "buffer_step_overshoot",
               "buffer_step_recovery")


def buffer_table(run_dir):
    rows = row_values(run_dir)
    values = {row: corner_values(rows, row, 1) for row in BUFFER_ROWS}
    return [(corner, *(f"{values[row][corner][0]:.{2 if row == 'buffer_offset' else 1}f}" for row in BUFFER_ROWS))
            for corner in CORNERS]


def buffer_methods(run_dir):
    """Difference of the two loop-gain methods at tt, in deg."""
    found = row_values(run_dir).get("buffer_methods", {}).get("tt")
    if not found or len(found) != 1:
        raise MeasurementError("the run has no buffer_methods value at tt")
    return found[0]


def header(config, part):
    return [
        f".. Generated by python3 -m raptil.datasheet {config} {part} from the run",
        f"   signoff run signoff/{config}.toml. Edits here are lost.",
        "",
    ]


def list_table(title, headers, rows):
    """Lines of an RST list-table whose first column holds cell names."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", f"   * - {headers[0]}"]
    lines += [f"     - {text}" for text in headers[1:]]
    for first, *rest in rows:
        lines.append(f"   * - ``{first}``")
        lines += [f"     - {text}" for text in rest]
    return lines


def render_mim_tile(config, run_dir):
    kit = get_kit("sky130")
    rows = [(cell, corner, f"{unit:.3f}", f"{spread:.3f}", f"{parasitic:.2f}")
            for cell, corner, unit, spread, parasitic in mim_tile_table(run_dir)]
    measured = read_row(Path(run_dir) / "spec" / "values.csv")
    hand = expected_pct(kit)
    lines = header(config, "mim_tile") + [
        f"The table below holds the MIM tile figures of ``signoff run signoff/{config}.toml``",
        "on the extracted netlists.",
        "",
        *list_table("MIM tile figures by corner",
                    ["Cell", "Corner", "Unit (fF)", "Spread (%)", "Top-plate parasitic (%)"], rows),
        "",
        f"The mismatch sigma of unit B5 of ``mim_tile_2p5_4x4`` over 40 samples at tt is {measured:.3f} %.",
        f"The hand value for a deviation from the mean of 16 units is {hand:.3f} %",
        "(0.47 % um over the 2.65 um side that the model uses, times the square root of 15/16).",
    ]
    return "\n".join(lines) + "\n"


def render_guard_ring(config, run_dir):
    rows = [(cell, tap, opening, ring, device, f"{area:.1f}", checks)
            for cell, tap, opening, ring, device, area, checks in guard_ring_table(run_dir)]
    lines = header(config, "guard_ring") + [
        f"The guard-ring cells of ``signoff run signoff/{config}.toml`` are listed below",
        "with their areas and drawn checks.",
        "",
        *list_table("Guard-ring cells",
                    ["Cell", "Tap", "Opening (um)", "Ring (um)", "Guarded", "Area (um2)", "Checks"], rows),
    ]
    return "\n".join(lines) + "\n"


def render_pair(config, run_dir):
    by_cell = {}
    for cell, corner, offset in pair_corner_table(run_dir):
        by_cell.setdefault(cell, {})[corner] = offset
    offsets = [(cell, *[f"{values[corner] * 1e3:.2f}" for corner in CORNERS]) for cell, values in by_cell.items()]
    sigmas = []
    for size, sigma, hand in pair_sigmas(run_dir):
        area = size["w"] * size["l"] * size["fingers"]
        sigmas.append((size["cell"], f"{area:g}", f"{sigma:.3f}", f"{hand:.3f}", f"{sigma / hand:.3f}"))
    lines = header(config, "pair") + [
        f"The systematic offsets of ``signoff run signoff/{config}.toml`` are listed below",
        "by corner, as G2 - G1 at equal drain currents on the netlists extracted with wire",
        "resistance.",
        "",
        *list_table("Matched pair systematic offset (uV)", ["Cell", *CORNERS], offsets),
        "",
        f"The offset sigma of every size over the {SAMPLES} mismatch samples at tt of the same run",
        "is listed below against the hand value from the kit's threshold slope. The rows",
        "``pair_mismatch_n`` and ``pair_mismatch_p`` take the medium sizes.",
        "",
        *list_table("Matched pair offset sigma at tt",
                    ["Cell", "Area a device (um2)", "Sigma (mV)", "Hand value (mV)", "Ratio"], sigmas),
    ]
    return "\n".join(lines) + "\n"


def render_mirror(config, run_dir):
    rows = [(cell, corner, f"{iout:.4f}", f"{error:.3f}", f"{rout:.1f}", f"{vin:.3f}")
            for cell, corner, iout, error, rout, vin in mirror_table(run_dir)]
    lines = header(config, "mirror") + [
        f"The mirror figures of ``signoff run signoff/{config}.toml`` are listed below, on the",
        f"netlists extracted with wire resistance, with 10 uA into IN and OUT held at "
        f"{mirror_bench.VOUT:g} V.",
        "",
        *list_table("Cascode mirror figures by corner",
                    ["Cell", "Corner", "Iout (uA)", "Copy error (%)", "Output resistance (Mohm)",
                     "V(IN) (V)"], rows),
    ]
    return "\n".join(lines) + "\n"


def render_switch(config, run_dir):
    rows = [(cell, leg, *[f"{corners[corner][0]:.4g} / {corners[corner][1]:.0f}" for corner in CORNERS])
            for cell, leg, corners in switch_table(run_dir)]
    lines = header(config, "switch") + [
        f"The switch figures of ``signoff run signoff/{config}.toml`` are listed below, on the",
        "netlists extracted with wire resistance. Each cell gives the on-resistance and the",
        "settling time to 0.1 LSB of its reference (PMOS) and ground (NMOS) leg at every corner.",
        "",
        *list_table("Bottom-plate switch on-resistance (ohm) and settling (ps)",
                    ["Cell", "Leg", *CORNERS], rows),
    ]
    return "\n".join(lines) + "\n"


def render_cdac(config, run_dir):
    lines = header(config, "cdac") + [
        f"The converter figures of ``signoff run signoff/{config}.toml`` are listed below,",
        f"from the extracted ``sar_cdac`` with the extracted comparator in reset on its top plates.",
        f"DNL, INL, the array gain and the older-model DNL are the worst of {SAMPLES} mismatch",
        "samples at each corner, and the SNDR comes from the nominal array.",
        "",
        *list_table("Capacitor DAC figures by corner",
                    ["Corner", "DNL (LSB)", "INL (LSB)", "Array gain", "DNL, older MIM model (LSB)",
                     "SNDR (dB)", "CM swing reduction (%)"], cdac_table(run_dir)),
        "",
        "The sampler figures of the same run are listed below. The margin is the corner's",
        "AVDD less the largest gate-source, gate-drain or drain-source voltage of any device",
        "of either sampler, and the SNDR is that of the held samples of a full-scale tone near",
        "Nyquist.",
        "",
        *list_table("Sampler figures by corner", ["Corner", "Stress margin (V)", "Held-sample SNDR (dB)"],
                    sampler_table(run_dir)),
        "",
        "The tracking figures of the same run are listed below, at each corner's process and",
        "supply and at three temperatures. The error is the worst of five frames whose",
        "differential input steps by up to full scale, the gate times run from the control's",
        "edge at the driver strip's input, and the lift is the gate over its input at the",
        "sampling edge.",
        "",
        *list_table("Sampler tracking by corner and temperature",
                    ["Corner", "Temperature (C)", "Error (mV)", "Gate at half supply (ns)", "Gate at BOOST (V)",
                     "90 % of the lift (ns)", "Least lift (V)"], tracking_table(run_dir)),
    ]
    return "\n".join(lines) + "\n"


def render_comparator(config, run_dir):
    rows = row_values(sim_folder(run_dir, "comparator_noise_calibration"))
    calibration = rows.get("noise_calibration", {}).get("tt")
    if not calibration:
        raise MeasurementError("the run has no noise_calibration value at tt")
    lines = [
        f".. Generated by python3 -m raptil.datasheet {config} comparator from the runs",
        f"   signoff sim signoff/{config}.toml BENCH of make comparator-figures.",
        "   Edits here are lost.",
        "",
        f"The comparator figures of ``signoff sim signoff/{config}.toml`` with the benches",
        "``comparator_offset``, ``comparator_noise`` and ``comparator_noise_calibration`` at",
        f"each corner are listed below, from the extracted ``sar_comparator``. Offsets are",
        f"the sigma and the mean of {SAMPLES} mismatch",
        "samples at VCM and at VCM - 130 mV, the decision time is the slowest sample for a",
        "quarter-LSB input at VCM - 130 mV, the noise comes from the nominal cell, and the input",
        "capacitance is the larger pin's in the reset state.",
        "",
        *list_table("Comparator figures by corner",
                    ["Corner", "Offset sigma (mV)", "Offset mean (mV)", "Sigma at VCM - 130 mV (mV)",
                     "Mean at VCM - 130 mV (mV)", "Decision time (ns)", "Noise (mV rms)",
                     "Input capacitance (fF)"], comparator_table(run_dir)),
        "",
        "With the device sources off, the same pipeline read a held Gaussian input of",
        f"{comparator_noise.CALIBRATION_SIGMA * 1e3:g} mV to within {calibration[0]:.1f} % at tt.",
    ]
    return "\n".join(lines) + "\n"


def render_ref_buffer(config, run_dir):
    lines = header(config, "ref_buffer") + [
        f"The buffer figures of ``signoff run signoff/{config}.toml`` are listed below, from the",
        "extracted ``ref_buffer``. The loop and supply benches hang the extracted ``sar_cdac`` in its",
        "reset state on VREFP, and the load step is the run of ``sar_loop``, in which the array's",
        "1.3 pC is drawn in 0.5 ns. Phase margin is the least over every unity crossing.",
        "",
        *list_table("Reference buffer figures by corner",
                    ["Corner", "Phase margin (deg)", "Gain margin (dB)", "fu (MHz)", "PSRR at 1 MHz (dB)",
                     "Plain Miller hand figure (dB)", "VREFP - VREF_IN (mV)", "Step droop (mV)",
                     "Step overshoot (mV)", "Recovery to 0.1 LSB (ns)"], buffer_table(run_dir)),
        "",
        "At tt the broken loop with a large inductor and capacitor gives a least phase margin",
        f"within {buffer_methods(run_dir):.3f} deg of Tian's probe.",
    ]
    return "\n".join(lines) + "\n"


PARTS = {
    "mim_tile": render_mim_tile,
    "guard_ring": render_guard_ring,
    "pair": render_pair,
    "mirror": render_mirror,
    "switch": render_switch,
    "cdac": render_cdac,
    "comparator": render_comparator,
    "ref_buffer": render_ref_buffer,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[1] not in PARTS:
        print(f"usage: python3 -m raptil.datasheet CONFIG {'|'.join(PARTS)}", file=sys.stderr)
        return 2
    config, part = argv
    try:
        print(PARTS[part](config, ROOT / "build" / "signoff" / config), end="")
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
