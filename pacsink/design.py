"""Design point of the channel: read and write design/csdac8.toml."""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "design" / "csdac8.toml"
STARTPOINT_FILE = ROOT / "design" / "startpoint.toml"

# device groups of the unit cell and the kit model each one uses
ICELL_DEVICES = {
    "sink": "sg13_hv_nmos",
    "switch": "sg13_hv_nmos",
    "cascode": "sg13_hv_nmos",
    "cancel": "sg13_hv_nmos",
    "pullup": "sg13_lv_pmos",
    "logic_n": "sg13_lv_nmos",
    "logic_p": "sg13_lv_pmos",
}


class DesignError(Exception):
    pass


def load(path=DESIGN_FILE):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design point; run `make startpoint`")
    try:
        point = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML: {error}") from error
    check(point, path)
    return point


def check(point, origin="design point"):
    cell = point.get("icell")
    if not isinstance(cell, dict):
        raise DesignError(f"{origin}: no [icell] table")
    for name in ICELL_DEVICES:
        device = cell.get(name)
        if not isinstance(device, dict):
            raise DesignError(f"{origin}: no [icell.{name}] table")
        for key in ("w_um", "l_um", "ng"):
            value = device.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise DesignError(f"{origin}: icell.{name}.{key} is {value!r}, not a positive number")


def rounded(table):
    """A table of figures with every float cut to 6 significant digits, as the design point keeps them."""
    return {key: rounded(value) if isinstance(value, dict) else
            float(f"{value:.6g}") if isinstance(value, float) else value for key, value in table.items()}


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise DesignError(f"cannot write {value} to TOML")
        return repr(float(value))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise DesignError(f"cannot write {type(value).__name__} to TOML")


def _tables(table, prefix, lines):
    scalars = {k: v for k, v in table.items() if not isinstance(v, dict)}
    if scalars and prefix:
        lines.append(f"\n[{prefix}]")
    for key, value in scalars.items():
        lines.append(f"{key} = {_value(value)}")
    for key, value in table.items():
        if isinstance(value, dict):
            _tables(value, f"{prefix}.{key}" if prefix else key, lines)


def dumps(point, header):
    lines = [f"# {line}" for line in header.strip().splitlines()]
    _tables(point, "", lines)
    return "\n".join(lines) + "\n"


def save(point, header, path=DESIGN_FILE):
    check(point)
    text = dumps(point, header)
    if tomllib.loads(text) != point:
        raise DesignError("design point does not survive a write and read")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path


def relative(path):
    """A path as the project names it, from its root, where it lies inside the project."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)
