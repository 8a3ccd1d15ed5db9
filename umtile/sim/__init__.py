"""Simulation harness: runs ngspice decks from benches/ in batch.

A bench is an ngspice deck under benches/ with a header that names what it
needs and what it measures::

    * BENCH: one line saying what the figure is
    * PARAMS: W=1 L=0.15          (defaults; a run may override any of them)
    * MEASURES: vth ss_mvdec ioff  (each must be printed as 'name = value')
    * OPTIONAL: ss0_mvdec          (printed only where it can be resolved)
    * BATCH: yes                   (points that differ only in parameters may share one deck)

``* BATCH: yes`` is for benches whose parameters set sources, initial
conditions or times only, never a device's size: ngspice's ``reset`` after
``alterparam`` does not pick a binned model again (measured on
devices/nfet_idvg.sp at ff 85 C: L = 0.5 gave vth 0.572 V batched against
0.505 V alone), so a size swept in a batch would be silently wrong.

The harness writes a deck to build/sim/ that loads the project's one model
library (libs.tech/combined/sky130.lib.spice) at the chosen section, sets the
temperature, the Monte Carlo seed and the parameters (as .param and as
.csparam, so the .control block sees them too, with 'long' = 1 for the long
form), then the bench's text. Missing measures, convergence failures and
ngspice errors are failures that carry the deck name and ngspice's words;
they are never turned into numbers.
"""
from __future__ import annotations

import json
import math
import fcntl
import os
import re
import threading
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import asdict, dataclass, field
from pathlib import Path

from umtile import tech

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BUILD = Path(os.environ.get("UMTILE_BUILD", ROOT / "build"))
# the results the spec table reads; `make test` keeps its own (UMTILE_RESULTS)
# so that the suite's table check sees only what that run measured
RESULTS = Path(os.environ.get("UMTILE_RESULTS", BUILD / "results"))
SIMDIR = BUILD / "sim"

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS_RE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})\b")
_FATAL_RE = re.compile(
    r"(^\s*error\b|simulation\(s\) aborted|no simulations run|timestep too small|"
    r"singular matrix|gmin stepping failed|source stepping failed)", re.I)
_ERR_RE = re.compile(
    r"(error|failed|timestep too small|singular matrix|no convergence|"
    r"could not find|unknown subckt|not found)", re.I)


class SimError(RuntimeError):
    """A bench that did not produce its numbers."""


@dataclass
class Job:
    bench: str                      # path under benches/, e.g. devices/nfet_idvg.sp
    corner: str = "tt"              # a section of the model library
    temp: float = 27.0
    form: str = "short"             # short (CI) or long (make bank)
    seed: int | None = None         # Monte Carlo seed (.option seed)
    params: dict = field(default_factory=dict)
    tag: str = ""                   # free text to tell runs apart
    includes: list = field(default_factory=list)  # netlists (e.g. a cell, schematic or extracted)
    timeout: float | None = None    # s of wall time before the deck is a failure (None: run()'s default)

    def name(self) -> str:
        stem = Path(self.bench).with_suffix("").as_posix().replace("/", "__")
        parts = [stem, self.corner, f"{self.temp:g}C", self.form]
        if self.seed is not None:
            parts.append(f"s{self.seed}")
        if self.params:
            parts.append("_".join(f"{k}{v}" for k, v in sorted(self.params.items())))
        if self.tag:
            parts.append(self.tag)
        return re.sub(r"[^\w.+-]", "_", "-".join(parts))


@dataclass
class Result:
    job: Job
    ok: bool
    measures: dict
    error: str = ""
    deck: str = ""
    seconds: float = 0.0

    def value(self, name: str) -> float:
        if not self.ok:
            raise SimError(f"{self.deck}: {self.error}")
        if name not in self.measures:
            raise SimError(f"{self.deck}: measure '{name}' missing")
        return self.measures[name]


def parse_header(text: str) -> dict:
    hdr = {"bench": "", "params": {}, "measures": [], "optional": []}
    for line in text.splitlines():
        m = re.match(r"^\*\s*(BENCH|PARAMS|MEASURES|OPTIONAL):\s*(.*)$", line.strip())
        if not m:
            continue
        key, val = m.group(1), m.group(2).strip()
        if key == "BENCH":
            hdr["bench"] = val
        elif key == "MEASURES":
            hdr["measures"] += val.split()
        elif key == "OPTIONAL":
            hdr["optional"] += val.split()
        else:
            for tok in val.split():
                k, _, v = tok.partition("=")
                hdr["params"][k] = v
    return hdr


def bench_path(bench: str) -> Path:
    p = Path(bench)
    if not p.is_absolute():
        p = BENCHES / p
    if not p.is_file():
        raise SimError(f"bench not found: {p}")
    return p


def deck_params(job: Job, hdr: dict, src: Path) -> dict:
    """The bench's defaults overridden by the job's parameters, plus 'long' and 'tempc'."""
    unknown = set(job.params) - set(hdr["params"])
    if unknown:
        raise SimError(f"{src}: parameters {sorted(unknown)} not declared in '* PARAMS:'")
    params = dict(hdr["params"])
    params.update({k: str(v) for k, v in job.params.items()})
    params["long"] = "1" if job.form == "long" else "0"
    params["tempc"] = f"{job.temp:g}"
    return params


def write_deck(job: Job, points: list[Job] | None = None) -> tuple[Path, list[str]]:
    """Write the deck of one job. With ``points`` (jobs of a batch bench that
    differ from ``job`` only in their parameters, see ``run_many``), the
    deck's .control block is repeated once per point, each repetition preceded
    by ``destroy all`` (no vector of an earlier point survives to be printed
    again), ``alterparam`` and ``let`` of every parameter, ``reset`` and a
    marker line that the output is split at."""
    src = bench_path(job.bench)
    text = src.read_text()
    hdr = parse_header(text)
    if not hdr["measures"]:
        raise SimError(f"{src}: header has no '* MEASURES:' line")
    params = deck_params(job, hdr, src)
    corner_ok = job.corner in tech.CORNERS or job.corner in tech.MISMATCH.values() \
        or job.corner == "mc"
    if not corner_ok:
        raise SimError(f"unknown corner '{job.corner}'")
    body = [l for l in text.splitlines() if l.strip().lower() != ".end"]
    if points:
        body = _repeat_control(body, [deck_params(p, hdr, src) for p in points], src)
    d = SIMDIR / (job.name() + (f"-batch{len(points)}" if points else ""))
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "run.sp"
    plist = " ".join(f"{k}={v}" for k, v in params.items())
    lines = [
        f"* umtile bench {job.bench} corner={job.corner} temp={job.temp:g} form={job.form}",
        f'.lib "{tech.model_lib()}" {job.corner}',
        f".temp {job.temp:g}",
    ]
    if job.seed is not None:
        lines.append(f".option seed={int(job.seed)}")
    lines += [f".param {plist}", f".csparam {plist}"]
    for inc in job.includes:
        if not Path(inc).is_file():
            raise SimError(f"include not found: {inc}")
        lines.append(f'.include "{Path(inc).resolve()}"')
    lines += body[1:] if body and body[0].startswith("*") else body
    lines.append(".end")
    deck.write_text("\n".join(lines) + "\n")
    return deck, hdr["measures"], hdr["optional"]


POINT_MARK = "@@umtile-point"


def _repeat_control(body: list[str], plist: list[dict], src: Path) -> list[str]:
    low = [l.strip().lower() for l in body]
    try:
        a, b = low.index(".control"), low.index(".endc")
    except ValueError:
        raise SimError(f"{src}: a batch bench needs one .control ... .endc block")
    ctl = body[a + 1:b]
    out = body[:a + 1]
    for i, params in enumerate(plist):
        out.append("destroy all")
        out += [f"alterparam {k}={v}" for k, v in params.items()]
        out += [f"let {k} = {v}" for k, v in params.items()]
        out += ["reset", f"echo {POINT_MARK} {i}"]
        out += ctl
    return out + body[b:]


def _outcome(job: Job, out: str, err: str, rc: int, wanted, optional, deck: Path,
             t0: float) -> Result:
    meas = {}
    for line in out.splitlines():
        m = _MEAS_RE.match(line)
        if m and (m.group(1) in wanted or m.group(1) in optional):
            v = float(m.group(2))
            if math.isfinite(v):
                meas[m.group(1)] = v
    missing = [w for w in wanted if w not in meas]
    errors = [l.strip() for l in (out + "\n" + err).splitlines()
              if _ERR_RE.search(l) and "gmin" not in l.lower()]
    # a measure that does not trigger is judged by the missing-measure check, not here
    fatal = [l.strip() for l in (out + "\n" + err).splitlines()
             if _FATAL_RE.search(l) and "measure" not in l.lower()]
    ok = rc == 0 and not missing and not fatal
    msg = ""
    if not ok:
        msg = f"{deck}: " + (f"measures missing {missing}; " if missing else "") + \
              (f"exit {rc}; " if rc else "") + (f"fatal: {fatal[0]}; " if fatal else "") + ("ngspice said: " + " | ".join(errors[:6])
                                                 if errors else "no error text from ngspice")
    res = Result(job, ok, meas, msg, str(deck), time.time() - t0)
    save(f"runs/{job.name()}", {"job": asdict(job), "ok": ok, "measures": meas,
                                "error": msg, "deck": str(deck), "seconds": round(res.seconds, 2)})
    return res


THREADS_LINE = "set num_threads=1"
NGSPICE_ENV = {"OMP_WAIT_POLICY": "passive"}


def one_thread(d: Path) -> Path:
    """``d``/.spiceinit with ngspice's OpenMP model evaluation on one thread
    (any lines a bench wrote there, e.g. ``set ngbehavior=hs``, kept).

    ngspice here is built with OpenMP and starts two threads per deck
    whatever OMP_NUM_THREADS says; libgomp's threads spin while they wait, so
    two decks on two cores (a pytest-xdist worker each) ran 25x slower than
    alone: a 7 s refresh-trip batch took 182 s (hand_analysis.md section 29).
    The harness runs one deck per core instead (``workers``); OMP_WAIT_POLICY
    = passive (``NGSPICE_ENV``) guards any deck started with more threads."""
    f = d / ".spiceinit"
    lines = f.read_text().splitlines() if f.exists() else []
    if THREADS_LINE not in lines:
        f.write_text("\n".join([THREADS_LINE] + lines) + "\n")
    return f


def _ngspice(deck: Path, timeout: float) -> tuple[str, str, int] | str:
    one_thread(deck.parent)
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                           capture_output=True, text=True, timeout=timeout,
                           env={**os.environ, **NGSPICE_ENV})
    except subprocess.TimeoutExpired:
        return f"timed out after {timeout:g} s"
    (deck.parent / "ngspice.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    return p.stdout, p.stderr, p.returncode


def run_batch(jobs: list[Job], timeout: float = 900.0) -> list[Result]:
    """Jobs of one batch bench (``* BATCH: yes``) that differ only in their
    parameters, in one ngspice process: the model library is read once (about
    4 s of every deck) instead of once per point. Any error, a non-zero exit or
    a missing point marker sends every job of the group back to ``run`` one by
    one, so a batch never reports what a single deck would not."""
    if len(jobs) == 1:
        return [run(jobs[0], timeout)]
    t0 = time.time()
    try:
        deck, wanted, optional = write_deck(jobs[0], points=jobs)
    except SimError:
        return [run(j, timeout) for j in jobs]
    got = _ngspice(deck, (jobs[0].timeout or timeout) * len(jobs))
    if isinstance(got, str):
        return [run(j, timeout) for j in jobs]
    out, err, rc = got
    parts = re.split(rf"^{re.escape(POINT_MARK)} (\d+)\s*$", out, flags=re.M)
    seg = {int(parts[i]): parts[i + 1] for i in range(1, len(parts) - 1, 2)}
    fatal = [l for l in (out + "\n" + err).splitlines()
             if _FATAL_RE.search(l) and "measure" not in l.lower()]
    if rc != 0 or fatal or sorted(seg) != list(range(len(jobs))):
        return [run(j, timeout) for j in jobs]
    res = [_outcome(j, seg[i], "", 0, wanted, optional, deck, t0) for i, j in enumerate(jobs)]
    if not all(r.ok for r in res):
        return [r if r.ok else run(r.job, timeout) for r in res]
    return res


def is_batch(bench: str) -> bool:
    try:
        text = bench_path(bench).read_text()
    except SimError:
        return False
    return re.search(r"^\*\s*BATCH:\s*yes\b", text, re.M | re.I) is not None


def run(job: Job, timeout: float = 900.0) -> Result:
    t0 = time.time()
    timeout = job.timeout or timeout
    try:
        deck, wanted, optional = write_deck(job)
    except SimError as e:
        return Result(job, False, {}, str(e), "", 0.0)
    if shutil.which("ngspice") is None:
        return Result(job, False, {}, "ngspice is not on PATH", str(deck), 0.0)
    got = _ngspice(deck, timeout)
    if isinstance(got, str):
        return Result(job, False, {}, got, str(deck), time.time() - t0)
    out, err, rc = got
    return _outcome(job, out, err, rc, wanted, optional, deck, t0)


def workers() -> int:
    """Decks at once: the cores this process may use (UMTILE_JOBS overrides),
    shared out among pytest-xdist workers when the tests run in parallel."""
    if "UMTILE_JOBS" in os.environ:
        return max(1, int(os.environ["UMTILE_JOBS"]))
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    share = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1") or 1)
    return max(1, n // max(1, share))


def _batch_key(job: Job):
    return (job.bench, job.corner, job.temp, job.form, job.seed, tuple(job.includes), job.timeout)


def run_many(jobs: list[Job], nworkers: int | None = None) -> list[Result]:
    """Run independent decks in parallel (as many at once as there are cores).

    Jobs of a batch bench (header ``* BATCH: yes``) that share bench, corner,
    temperature, form, seed and includes run as one deck (``run_batch``),
    split into as many groups as there are workers so the cores stay busy.
    Results come back in the order of ``jobs``."""
    n = nworkers or workers()
    groups: dict = {}
    for i, j in enumerate(jobs):
        key = _batch_key(j) if is_batch(j.bench) else ("single", i)
        groups.setdefault(key, []).append(i)
    units = []
    for idx in groups.values():
        k = max(1, min(len(idx), -(-len(jobs) // n) if len(groups) < n else len(idx)))
        units += [idx[a:a + k] for a in range(0, len(idx), k)]
    with ThreadPoolExecutor(max_workers=n) as ex:
        outs = list(ex.map(lambda u: run_batch([jobs[i] for i in u]), units))
    res: list = [None] * len(jobs)
    for u, rs in zip(units, outs):
        for i, r in zip(u, rs):
            res[i] = r
    return res


@dataclass
class MCStats:
    measure: str
    n: int
    mean: float
    sigma: float
    worst: float
    worst_seed: int
    values: list
    failures: list

    def as_dict(self) -> dict:
        return asdict(self)


def monte_carlo(bench: str, measure: str, n: int, corner: str = "tt_mm",
                temp: float = 27.0, seed: int = 1, params: dict | None = None,
                form: str = "short", worst: str = "max", includes: list | None = None) -> MCStats:
    """Fixed-seed Monte Carlo: point k uses seed + k, so a run is repeatable.

    'corner' must be a mismatch (_mm) or 'mc' section. Failed points are
    listed with their errors and left out of the statistics.
    """
    if not (corner.endswith("_mm") or corner == "mc"):
        raise SimError(f"Monte Carlo needs a _mm or mc section, not '{corner}'")
    jobs = [Job(bench, corner, temp, form, seed + k, dict(params or {}), includes=list(includes or []))
            for k in range(n)]
    res = run_many(jobs)
    vals, seeds, fails = [], [], []
    for r in res:
        if r.ok and measure in r.measures:
            vals.append(r.measures[measure])
            seeds.append(r.job.seed)
        else:
            fails.append(r.error or f"{r.deck}: measure '{measure}' missing")
    if not vals:
        raise SimError(f"Monte Carlo of {bench}: no point succeeded: {fails[:3]}")
    mean = sum(vals) / len(vals)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in vals) / (len(vals) - 1)) if len(vals) > 1 else 0.0
    pick = max if worst == "max" else min
    w = pick(vals)
    return MCStats(measure, len(vals), mean, sigma, w, seeds[vals.index(w)], vals, fails)


def write_atomic(path, text: str) -> Path:
    """Write ``text`` to ``path`` through a temporary file in the same folder
    and a rename: a deck or a reader in another process (the tests run in
    pytest-xdist workers that share build/) never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


@contextmanager
def locked(name: str):
    """An exclusive lock (flock) on build/results/<name>.lock, held for a
    read-modify-write of that result across processes."""
    lk = RESULTS / f"{name}.lock"
    lk.parent.mkdir(parents=True, exist_ok=True)
    with open(lk, "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def save(name: str, payload: dict) -> Path:
    """Write a result under build/results/<name>.json (atomically)."""
    return write_atomic(RESULTS / f"{name}.json", json.dumps(payload, indent=1, sort_keys=True))


def merge_points(name: str, view: str, pts: list, extra: dict | None = None) -> Path:
    """Replace the points of one view (schematic or extracted) in
    build/results/<name>.json; several blocks merge into one result (e.g.
    bank/device_stress), so the read-modify-write holds the result's lock."""
    with locked(name):
        old = load(name) or {"points": []}
        keep = [p for p in old.get("points", []) if p.get("view") != view]
        doc = {"points": keep + pts}
        if extra:
            doc.update(extra)
        return save(name, doc)


def load(name: str) -> dict | None:
    p = RESULTS / f"{name}.json"
    if not p.is_file():
        return None
    return json.loads(p.read_text())
