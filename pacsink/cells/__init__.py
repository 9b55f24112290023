"""Cells of CSDAC8, each with its netlist template and its layout generator."""

import importlib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import jinja2

FOLDER = Path(__file__).resolve().parent
MODULES = ("icell", "vbias")


@dataclass(frozen=True)
class Cell:
    name: str
    render: Callable  # design point to the SPICE subcircuit
    draw: Callable  # klayout.db.Layout and design point to the top cell


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(FOLDER),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.filters["um"] = lambda value: f"{round(float(value), 4):g}"  # no digits lost below 0.1 nm
    return env


def registry():
    """Every cell by name, in build order."""
    # The cell modules draw with pacsink.layout, which imports this package, so they are loaded on first use.
    cells = {}
    for module in MODULES:
        for cell in importlib.import_module(f"pacsink.cells.{module}").CELLS:
            cells[cell.name] = cell
    return cells
