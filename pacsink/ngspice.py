"""Batch ngspice runs, one folder and one thread each."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"
TIMEOUT_S = 300

# lines that ngspice prints when a deck or an analysis went wrong; it often exits 0 then
ERROR_LINES = re.compile(
    r"\berror\b|failed|not available|aborted|interrupted|too small|no simulations run"
    r"|unknown (subckt|model|parameter)|could not find|no such",
    re.IGNORECASE,
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class SimulationError(Exception):
    pass


@dataclass
class Job:
    name: str
    deck: str
    figures: tuple = ()
    folder: Path = None
    result: dict = field(default_factory=dict)


def environment(subfolder=None):
    path = TEMPLATES / subfolder if subfolder else TEMPLATES
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(path),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(template, subfolder=None, **values):
    return environment(subfolder).get_template(template).render(**values)


def binary():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH")
    return path


def parse(text, origin="ngspice"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINES.search(line) and not FIGURE_LINE.match(line)]


def run(deck, folder, kit, figures=(), timeout=TIMEOUT_S):
    """Run one deck in its own folder and return its figures as floats."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)

    # one thread for every deck, whatever the deck says
    spiceinit = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")

    env = dict(os.environ, **kit.environment, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(
            [binary(), "-b", "deck.sp"],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice did not finish within {timeout} s") from None
    (folder / "stdout.txt").write_text(process.stdout)
    (folder / "stderr.txt").write_text(process.stderr)

    if process.returncode != 0:
        tail = (process.stderr.strip() or process.stdout.strip()).splitlines()[-5:]
        raise SimulationError(f"{folder}: ngspice exited with {process.returncode}: " + " | ".join(tail))
    found = errors(process.stdout) + errors(process.stderr)
    if found:
        raise SimulationError(f"{folder}: ngspice reported: " + " | ".join(found[:5]))

    values = parse(process.stdout)
    result = {}
    for name in figures:
        if name not in values:
            raise SimulationError(f"{folder}: figure {name} missing from the ngspice output")
        value = values[name]
        if not isinstance(value, float) or not math.isfinite(value):
            raise SimulationError(f"{folder}: figure {name} = {value!r} is not a number")
        result[name] = value
    return result


def run_many(jobs, root, kit, workers=None):
    """Run jobs in parallel folders under root; any failure fails the lot."""
    workers = workers or os.cpu_count() or 1
    root = Path(root)

    def one(job):
        job.folder = root / job.name
        job.result = run(job.deck, job.folder, kit, job.figures)
        return job

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))
