"""Paths, corner names, model parameters and mismatch coefficients of the IHP SG13G2 kit."""

import ast
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
HV_NMOS = "sg13_hv_nmos"
HV_NMOS_MODEL = "sg13g2_hv_nmos_psp"
EPSILON_0 = 8.8541878128e-12
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# libraries that set the MOS corner, by device family
CORNER_LIBRARIES = {"hv": "cornerMOShv.lib", "lv": "cornerMOSlv.lib"}

# libraries of the passive and bipolar devices, with the prefix of their sections
EXTREME_LIBRARIES = {"res": "cornerRES.lib", "cap": "cornerCAP.lib", "hbt": "cornerHBT.lib"}
EXTREMES = ("typ", "bcs", "wcs")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def ngspice(self):
        return self.root / "libs.tech" / "ngspice"

    @property
    def models(self):
        return self.ngspice / "models"

    @property
    def spiceinit(self):
        return self.ngspice / ".spiceinit"

    @property
    def environment(self):
        return {"PDK_ROOT": str(self.root.parent), "PDK": self.name}

    def mismatch_library(self, family="hv"):
        return self.models / f"sg13g2_mos{family}_mismatch.lib"

    def mismatch_model_library(self, family="hv"):
        return self.models / f"sg13g2_mos{family}_mod_mismatch.lib"

    def corner_library(self, family):
        if family not in CORNER_LIBRARIES:
            raise KitError(f"no MOS family {family!r}; known: {', '.join(CORNER_LIBRARIES)}")
        return self.models / CORNER_LIBRARIES[family]

    def corner_lines(self, process):
        """The .lib lines of both MOS families at one process corner."""
        lines = []
        for family in CORNER_LIBRARIES:
            sections = library_sections(self.corner_library(family))
            name = f"mos_{process}"
            if name not in sections:
                raise KitError(f"{self.corner_library(family)}: no section {name}")
            lines.append(f".lib {CORNER_LIBRARIES[family]} {name}")
        return lines

    def block_lines(self, process, extreme):
        """The .lib lines of a block with resistors, capacitors and bipolars: MOS at the process corner,
        and the others at one extreme."""
        if extreme not in EXTREMES:
            raise KitError(f"no library extreme {extreme!r}; known: {', '.join(EXTREMES)}")
        lines = self.corner_lines(process)
        for prefix, library in EXTREME_LIBRARIES.items():
            name = f"{prefix}_{extreme}"
            if name not in library_sections(self.models / library):
                raise KitError(f"{self.models / library}: no section {name}")
            lines.append(f".lib {library} {name}")
        return lines


def open_kit(name=KIT_NAME, pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
    if name != KIT_NAME:
        raise KitError(f"kit {name!r} is not supported; pacsink sizes for {KIT_NAME} only")
    root = Path(pdk_root) / name
    kit = Kit(name, root)
    for path in (kit.spiceinit, kit.models):
        if not path.exists():
            raise KitError(f"kit {name}: {path} is missing")
    return kit


def library_sections(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such library")
    return set(re.findall(r"^\.lib\s+(\w+)\s*$", path.read_text(), flags=re.MULTILINE | re.IGNORECASE))


def read_params(path):
    """Every `.param name = number` of a library, as floats."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such mismatch library")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.lower().startswith(".param"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line, flags=re.IGNORECASE)
        if not match:
            raise KitError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise KitError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        params[name.lower()] = value
    return params


# AGAUSS USE IN THE MODEL LIBRARY
# The model library applies the coefficients as
#   delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
#   w='agauss(w, sg13g2_hv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
# The third agauss argument is the number of sigmas that the deviation stands for, here 1,
# so each coefficient is one sigma, not three. w and l are in metres, so the 1e12 makes
# the divisor sqrt(area in um2): delvto_mm is A_VT in V um and factuo_mm the relative
# current-factor sigma in um. dw_mm and dl_mm are in metres and do not scale with area.
_SIGMAS = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*(?P<sigmas>[\d.]+)\s*\)"
_APPLIED = {
    "delvto": re.compile(rf"delvto='agauss\(\s*0\s*,\s*(?P<param>\w+)\s*/\s*sqrt\(m\*l\*w\*1e12\)\s*,\s*{_SIGMAS}\s*\)'"),
    "factuo": re.compile(rf"factuo='agauss\(\s*1\s*,\s*(?P<param>\w+)\s*/\s*sqrt\(m\*l\*w\*1e12\)\s*,\s*{_SIGMAS}\s*\)'"),
    "dw": re.compile(rf"(?<![\w])w='agauss\(\s*w\s*,\s*(?P<param>\w+)\s*,\s*{_SIGMAS}\s*\)'"),
    "dl": re.compile(rf"(?<![\w])l='agauss\(\s*l\s*,\s*(?P<param>\w+)\s*,\s*{_SIGMAS}\s*\)'"),
}
_KEYS = {"delvto": "delvto=", "factuo": "factuo=", "dw": " w=", "dl": " l="}


def applied_sigmas(path, device=HV_NMOS, prefix="sg13g2_hv_nmos"):
    """Number of sigmas that each mismatch coefficient stands for in the device's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such model library")
    text = path.read_text()
    block = re.search(rf"^\.subckt\s+{device}\b.*?\n(.*?)^\.ends", text, flags=re.MULTILINE | re.DOTALL)
    if not block:
        raise KitError(f"{path}: no subcircuit {device}")
    sigmas = {key: set() for key in _APPLIED}
    for line in block.group(1).splitlines():
        if "agauss" not in line:
            continue
        line = " " + line.lstrip("+").strip()
        for key, marker in _KEYS.items():
            if marker not in line:
                continue
            match = _APPLIED[key].search(line)
            if not match or match.group("param").lower() != f"{prefix}_{key}_mm":
                raise KitError(f"{path}: {device} applies {key} in an unexpected form: {line.strip()}")
            sigmas[key].add(float(match.group("sigmas")))
    for key, found in sigmas.items():
        if len(found) != 1:
            raise KitError(f"{path}: {device} has no single agauss form for {key}")
    return {key: found.pop() for key, found in sigmas.items()}


@dataclass(frozen=True)
class Mismatch:
    avt_mv_um: float  # threshold, one sigma
    abeta_pct_um: float  # current factor, one sigma
    dw_nm: float  # width, one sigma, not area-scaled
    dl_nm: float  # length, one sigma, not area-scaled


def read_mismatch(path, model_path, prefix="sg13g2_hv_nmos", device=HV_NMOS):
    params = read_params(path)
    values = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        name = f"{prefix}_{key}_mm"
        if name not in params:
            raise KitError(f"{path}: no parameter {name}")
        if not params[name] > 0:
            raise KitError(f"{path}: {name} = {params[name]} is not a positive sigma")
        values[key] = params[name]
    sigmas = applied_sigmas(model_path, device, prefix)
    return Mismatch(
        avt_mv_um=values["delvto"] / sigmas["delvto"] * 1e3,
        abeta_pct_um=values["factuo"] / sigmas["factuo"] * 1e2,
        dw_nm=values["dw"] / sigmas["dw"] * 1e9,
        dl_nm=values["dl"] / sigmas["dl"] * 1e9,
    )


def hv_nmos_mismatch(kit):
    return read_mismatch(kit.mismatch_library("hv"), kit.mismatch_model_library("hv"))


# MODEL PARAMETERS
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names, what):
    """A model-file expression of numbers and known parameter names, as a float."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise KitError(f"{what} = {text!r}: cannot evaluate {ast.dump(node)}")

    try:
        return walk(ast.parse(text.strip().strip("'"), mode="eval").body)
    except SyntaxError:
        raise KitError(f"{what} = {text!r} is not an expression") from None


def corner_params(path, process):
    """The .param values of one mos_PROCESS section of a corner library."""
    text = Path(path).read_text()
    section = re.search(rf"^\.lib\s+mos_{process}\s*$(.*?)^\.endl", text, flags=re.MULTILINE | re.DOTALL | re.I)
    if not section:
        raise KitError(f"{path}: no section mos_{process}")
    pairs = re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), flags=re.MULTILINE | re.I)
    return {name.lower(): float(value) for name, value in pairs}


def subcircuit_defaults(path, device=HV_NMOS):
    """The parameter defaults on the continuation lines of a device's .subckt header."""
    text = Path(path).read_text()
    header = re.search(rf"^\.subckt\s+{device}\b.*?\n((?:\+.*\n)*)", text, flags=re.MULTILINE | re.I)
    if not header:
        raise KitError(f"{path}: no subcircuit {device}")
    return {name.lower(): value for name, value in re.findall(r"(\w+)=(\S+)", header.group(1))}


def model_parameters(parm_path, corner_path, model_path, process, keys, ng=None, model=HV_NMOS_MODEL):
    """Parameters of a MOS model card, evaluated at one process corner (and finger count)."""
    text = Path(parm_path).read_text()
    block = re.search(rf"^\.model\s+{model}\s.*\n((?:\+.*\n)*)", text, flags=re.MULTILINE | re.I)
    if not block:
        raise KitError(f"{parm_path}: no model {model}")
    raw = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", block.group(1))}
    names = dict(corner_params(corner_path, process))
    names["pre_layout"] = evaluate(subcircuit_defaults(model_path)["pre_layout"], {}, "pre_layout")
    if ng is not None:
        names["ng"] = float(ng)
    values = {}
    for key in keys:
        if key not in raw:
            raise KitError(f"{parm_path}: {model} has no {key}")
        values[key] = evaluate(raw[key], names, f"{model}.{key}")
    return values


def oxide(parm_path, corner_path, model_path, process="tt"):
    """Gate and overlap oxide capacitance per area, and overlap length, of the hv NMOS."""
    values = model_parameters(parm_path, corner_path, model_path, process, ("toxo", "toxovo", "epsroxo", "lov"))
    permittivity = values["epsroxo"] * EPSILON_0
    return {"cox_f_m2": permittivity / values["toxo"], "cov_f_m2": permittivity / values["toxovo"],
            "lov_m": values["lov"], "toxo_m": values["toxo"]}
