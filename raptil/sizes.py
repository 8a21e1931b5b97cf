# ------------------------------------------------------------------------------
# sizes.py   Size tables of the primitives
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES_DIR = ROOT / "sizes"

# Each key: (type, required)
SCHEMAS = {
    "mim_tile": {
        "cell":       (str, True),
        "unit":       (float, True),
        "rows":       (int, True),
        "columns":    (int, True),
        "dummy_ring": (bool, True),
        "shield":     (bool, True),
        "rail_width": (float, True),
        "trunk_width": (float, True),
        "flank_gap":  (float, True),
        "trunk_length": (float, True),
    },
    "guard_ring": {
        "cell":         (str, True),
        "tap":          (str, True),
        "inner_width":  (float, True),
        "inner_height": (float, True),
        "ring_width":   (float, True),
        "device_w":     (float, False),
        "device_l":     (float, False),
        "inner_cell":   (str, False),
    },
    "pair": {
        "cell":       (str, True),
        "kind":       (str, True),
        "w":          (float, True),
        "l":          (float, True),
        "fingers":    (int, True),
        "ring_width": (float, True),
    },
    "mirror": {
        "cell":         (str, True),
        "ratio":        (str, True),
        "input_units":  (int, True),
        "output_units": (int, True),
        "mirror_w":     (float, True),
        "mirror_l":     (float, True),
        "cascode_w":    (float, True),
        "cascode_l":    (float, True),
        "ring_width":   (float, True),
    },
    "switch": {
        "cell":        (str, True),
        "units":       (int, True),
        "p_w":         (float, True),
        "p_fingers":   (int, True),
        "n_w":         (float, True),
        "n_fingers":   (int, True),
        "l":           (float, True),
        "ring_width":  (float, True),
        "track_width": (float, True),
    },
    "latch_pair": {
        "cell":        (str, True),
        "kind":        (str, True),
        "w":           (float, True),
        "l":           (float, True),
        "fingers":     (int, True),
        "ring_width":  (float, True),
        "track_width": (float, True),
    },
    "clocked_switch": {
        "cell":        (str, True),
        "kind":        (str, True),
        "w":           (float, True),
        "l":           (float, True),
        "fingers":     (int, True),
        "drains":      (int, True),
        "ring_width":  (float, True),
        "track_width": (float, True),
    },
    "logic_gate": {
        "cell":        (str, True),
        "function":    (str, True),
        "p_w":         (float, True),
        "n_w":         (float, True),
        "p_fingers":   (int, False),
        "n_fingers":   (int, False),
        "l":           (float, True),
        "ring_width":  (float, True),
        "track_width": (float, True),
    },
    "sampler": {
        "cell":                  (str, True),
        "l":                     (float, True),
        "switch_w":              (float, True),
        "finger_w":              (float, True),
        "narrow_w":              (float, True),
        "drive_w":               (float, True),
        "switch_fingers":        (int, True),
        "top_charge_fingers":    (int, True),
        "bottom_reset_fingers":  (int, True),
        "bottom_pass_n_fingers": (int, True),
        "bottom_pass_p_fingers": (int, True),
        "gate_pass_fingers":     (int, True),
        "gate_reset_fingers":    (int, True),
        "inverter_n_fingers":    (int, True),
        "inverter_p_fingers":    (int, True),
        "node_drive_l":          (float, True),
        "node_keep_l":           (float, True),
        "boost_w":               (float, True),
        "boost_l":               (float, True),
        "damping_w":             (float, True),
        "damping_l":             (float, True),
        "node_kick_side":        (float, True),
        "load_side":             (float, True),
        "pass_load_side":        (float, True),
        "node_follow_fingers":   (int, True),
        "ring_width":            (float, True),
        "track_width":           (float, True),
    },
    "decap": {
        "cell":        (str, True),
        "unit":        (float, True),
        "rows":        (int, True),
        "columns":     (int, True),
        "mos_w":       (float, True),
        "mos_l":       (float, True),
        "fingers":     (int, True),
        "pairs":       (int, True),
        "ring_width":  (float, True),
        "track_width": (float, True),
    },
}

CELL_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class SizeTableError(ValueError):
    pass


def table_path(kit_name, primitive):
    return SIZES_DIR / kit_name / f"{primitive}.toml"


def read_sections(path, sections):
    """A block's table as parsed TOML, after checking that it exists, that
    it parses and that it holds no section outside sections."""
    if not path.is_file():
        raise SizeTableError(f"{path}: table not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeTableError(f"{path}: not valid TOML ({error})") from error
    unknown = set(data) - set(sections)
    if unknown:
        raise SizeTableError(f"{path}: unknown sections {sorted(unknown)}")
    return data


def load_sizes(kit_name, primitive, path=None):
    """Sizes of one primitive as a list of dicts, checked against its schema."""
    if primitive not in SCHEMAS:
        raise SizeTableError(f"no schema for primitive '{primitive}'")
    path = Path(path) if path else table_path(kit_name, primitive)
    if not path.is_file():
        raise SizeTableError(f"{path}: size table not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeTableError(f"{path}: not valid TOML ({error})") from error

    sizes = data.get("size")
    if not isinstance(sizes, list) or not sizes:
        raise SizeTableError(f"{path}: no [[size]] entries")
    unknown = set(data) - {"size", "defaults"}
    if unknown:
        raise SizeTableError(f"{path}: unknown top-level keys {sorted(unknown)}")
    defaults = data.get("defaults", {})
    if not isinstance(defaults, dict):
        raise SizeTableError(f"{path}: [defaults] must be a table")

    schema = SCHEMAS[primitive]
    seen = set()
    checked = []
    for index, size in enumerate(sizes):
        where = f"{path}: size {index + 1}"
        size = {**defaults, **size}
        extra = set(size) - set(schema)
        if extra:
            raise SizeTableError(f"{where}: unknown keys {sorted(extra)}")
        entry = {}
        for key, (kind, required) in schema.items():
            if key not in size:
                if required:
                    raise SizeTableError(f"{where}: missing key '{key}'")
                continue
            entry[key] = _typed(size[key], kind, f"{where}, key '{key}'")
        if not CELL_NAME.match(entry["cell"]):
            raise SizeTableError(f"{where}: cell name '{entry['cell']}' is not a plain lower-case name")
        if entry["cell"] in seen:
            raise SizeTableError(f"{where}: cell '{entry['cell']}' appears twice")
        seen.add(entry["cell"])
        for key, value in entry.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool) and value <= 0:
                raise SizeTableError(f"{where}: key '{key}' must be positive, not {value}")
        checked.append(entry)
    return checked


def _typed(value, kind, where):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizeTableError(f"{where}: expected a number, not {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizeTableError(f"{where}: expected a whole number, not {value!r}")
        return value
    if not isinstance(value, kind):
        raise SizeTableError(f"{where}: expected {kind.__name__}, not {value!r}")
    return value
