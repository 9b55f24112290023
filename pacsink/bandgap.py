"""Hand calculation of the Brokaw bandgap voltage of the Vbias generator from the kit's npn13G2 card."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from pacsink import kit as kits

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HBT_LIBRARY = "sg13g2_hbt_mod.lib"
HBT_CORNERS = "cornerHBT.lib"
MODEL = "npn13G2_NX_vbic"
KEYS = ("is", "nf", "ver", "pe", "me")
ITERATIONS = 50


class BandgapError(Exception):
    pass


@dataclass(frozen=True)
class Npn:
    saturation_a: float  # IS of one device
    ideality: float  # NF
    reverse_early_v: float  # VER, which scales the base charge with the emitter depletion charge
    emitter_potential_v: float  # PE
    emitter_grading: float  # ME


def _section_params(path, section):
    text = Path(path).read_text(encoding="latin-1")
    found = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, flags=re.MULTILINE | re.DOTALL | re.I)
    if not found:
        raise BandgapError(f"{path}: no section {section}")
    pairs = re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", found.group(1), flags=re.MULTILINE | re.I)
    return {name.lower(): float(value) for name, value in pairs}


def read_npn(kit, extreme="typ", nx=1):
    """The parameters of npn13G2 that set its Vbe, at one library extreme and emitter count."""
    path = kit.models / HBT_LIBRARY
    if not path.is_file():
        raise BandgapError(f"{path}: no such model library")
    text = path.read_text(encoding="latin-1")
    block = re.search(rf"^\.model\s+{MODEL}\s.*\n((?:\+.*\n)*)", text, flags=re.MULTILINE | re.I)
    if not block:
        raise BandgapError(f"{path}: no model {MODEL}")
    raw = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", block.group(1))}
    names = _section_params(kit.models / HBT_CORNERS, f"hbt_{extreme}")
    names["nx"] = float(nx)
    values = {}
    for key in KEYS:
        if key not in raw:
            raise BandgapError(f"{path}: {MODEL} has no {key}")
        try:
            values[key] = kits.evaluate(raw[key], names, f"{MODEL}.{key}")
        except kits.KitError as error:
            raise BandgapError(str(error)) from None
    return Npn(values["is"], values["nf"], values["ver"], values["pe"], values["me"])


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _depletion(npn, vbe):
    """Emitter depletion charge over capacitance, in volts, as the VBIC base charge uses it."""
    ratio = 1 - vbe / npn.emitter_potential_v
    if not ratio > 0:
        raise BandgapError(f"Vbe of {vbe:.4g} V is beyond the emitter potential")
    grading = 1 - npn.emitter_grading
    return npn.emitter_potential_v / grading * (1 - ratio ** grading)


def brokaw(npn, ratio, r_ptat, r_sum, temp_c=27.0, base_charge=True):
    """Base-node voltage of a Brokaw cell whose two npn run at equal collector currents.

    ratio is the emitter count of the big side over the small one, r_ptat the resistor that holds
    the delta Vbe and r_sum the one that carries both emitter currents. With base_charge, the
    VBIC base charge 1 + q_je / VER of each side enters its Vbe, which the first-order form leaves out."""
    for name, value in (("ratio", ratio), ("r_ptat", r_ptat), ("r_sum", r_sum)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BandgapError(f"{name} = {value!r} is not a positive number")
    if not ratio > 1:
        raise BandgapError(f"an emitter ratio of {ratio} gives no delta Vbe")
    vt = npn.ideality * thermal_voltage(temp_c)

    def vbe(current, area, charge):
        return vt * math.log(current * charge / (npn.saturation_a * area))

    delta = vt * math.log(ratio)
    current = delta / r_ptat
    small = vbe(current, 1, 1)
    if base_charge:
        for _ in range(ITERATIONS):
            charge_small = 1 + _depletion(npn, small) / npn.reverse_early_v
            charge_big = 1 + _depletion(npn, small - delta) / npn.reverse_early_v
            delta = vt * math.log(ratio * charge_small / charge_big)
            current = delta / r_ptat
            small = vbe(current, 1, charge_small)
    return {"vbg_v": small + 2 * r_sum / r_ptat * delta, "vbe_v": small, "delta_vbe_v": delta,
            "collector_a": current}
