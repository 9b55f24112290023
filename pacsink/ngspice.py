"""Batch ngspice runs, one folder and one thread each."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import threading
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
# A failed step of the operating-point homotopy hands over to the next method; only the last one's
# failure voids the run, and ngspice reports that with a line that ERROR_LINES catches.
HANDOVER_LINES = re.compile(r"^\s*Warning: (Dynamic|True) gmin stepping failed\s*$")
# ngspice's last method is a pseudo-transient, 10 us long by default, which stops long before the
# Vbias generator's slowest node (rep behind the replica filter, some 30 us) has settled, and then
# returns a point that breaks Kirchhoff's law at that node by millivolts. A deck that runs it for
# 2 ms with this control line gets a settled point, and for such a deck the hand-over from source
# stepping to it is no error.
SETTLED_TRANSIENT_OP = "optran 1 1 1 1u 2m 0"
SOURCE_HANDOVER = re.compile(r"^\s*Warning: source stepping failed\s*$")


class SimulationError(Exception):
    pass


@dataclass
class Job:
    name: str
    deck: str
    figures: tuple = ()
    post: object = None  # post(folder, figures) -> more figures, read from files the deck wrote
    post_name: str = ""  # names the post step in the cache key
    folder: Path = None
    result: dict = field(default_factory=dict)
    cached: bool = False


class Cache:
    """Figures of finished runs, keyed by the rendered deck, the figures asked for and the kit's set-up."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def key(self, job, kit):
        text = "\n".join([job.deck, ",".join(job.figures), job.post_name, kit.spiceinit.read_text()])
        return hashlib.sha256(text.encode()).hexdigest()

    def get(self, job, kit):
        path = self.folder / f"{self.key(job, kit)}.json"
        if not path.is_file():
            return None
        try:
            stored = json.loads(path.read_text())
        except json.JSONDecodeError:
            return None
        if stored.get("deck") != job.deck or not isinstance(stored.get("figures"), dict):
            return None
        return stored["figures"]

    def put(self, job, kit, figures):
        path = self.folder / f"{self.key(job, kit)}.json"
        partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(json.dumps({"name": job.name, "deck": job.deck, "figures": figures}))
        partial.replace(path)


def environment(subfolder=None):
    path = TEMPLATES / subfolder if subfolder else TEMPLATES
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(path),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(template, subfolder=None, **values):
    return environment(subfolder).get_template(template).render(**values)


def write_decks(decks, out):
    """Each deck as NAME.sp in out; the paths written."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in decks.items():
        path = out / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths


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


def errors(text, deck=""):
    settled = any(line.strip() == SETTLED_TRANSIENT_OP for line in deck.splitlines())
    return [line.strip() for line in text.splitlines()
            if ERROR_LINES.search(line) and not FIGURE_LINE.match(line) and not HANDOVER_LINES.match(line)
            and not (settled and SOURCE_HANDOVER.match(line))]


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
    found = errors(process.stdout, deck) + errors(process.stderr, deck)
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


def run_job(job, folder, kit):
    """Run one job in a fresh folder, then its post step; no cache."""
    job.folder = Path(folder)
    result = run(job.deck, job.folder, kit, job.figures)
    if job.post is not None:
        extra = job.post(job.folder, dict(result))
        for name, value in extra.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SimulationError(f"{job.folder}: post figure {name} = {value!r} is not a number")
        result.update(extra)
    job.result = result
    job.cached = False
    return job


def run_many(jobs, root, kit, workers=None, cache=None, progress=None):
    """Run jobs in parallel folders under root; any failure fails the lot.

    With a cache, a job whose deck ran before takes the stored figures. progress(done, total, cached)
    is called after every job."""
    workers = workers or os.cpu_count() or 1
    root = Path(root)
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SimulationError("two jobs of one batch share a run folder name")
    lock = threading.Lock()
    count = {"done": 0, "cached": 0}

    def one(job):
        stored = cache.get(job, kit) if cache is not None else None
        if stored is not None:
            job.result, job.cached, job.folder = stored, True, None
        else:
            run_job(job, root / job.name, kit)
            if cache is not None:
                cache.put(job, kit, job.result)
        with lock:
            count["done"] += 1
            count["cached"] += job.cached
            if progress is not None:
                progress(count["done"], len(jobs), count["cached"])
        return job

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def progress_printer(label, log=print, steps=10):
    """A progress callback that prints about `steps` lines a batch, for batches of 20 jobs or more."""

    def report(done, total, cached):
        if total < 20:
            return
        every = max(1, total // steps)
        if done % every == 0 or done == total:
            log(f"{label}: {done} of {total} runs done, {cached} from the cache")

    return report
