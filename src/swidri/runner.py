"""ngspice runs, one folder and one thread each, side by side on the machine's cores."""

import functools
import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .kit import ROOT, Kit, KitError, load_template

RUNS = ROOT / "build" / "runs"
TIMEOUT_S = 900

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILURE = re.compile(r"failed!|^\s*error\b|no such vector|simulation\(s\) aborted|singular matrix|"
                     r"timestep too small|can't find|could not find|unknown subckt", re.I)


class RunError(Exception):
    pass


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def kit():
    """Name and folder of the process kit that the template names."""
    try:
        name = load_template()["kit"]
        return name, Kit(name).root
    except KitError as error:
        raise RunError(str(error)) from None


def spiceinit():
    """The kit's .spiceinit, with ngspice held to one thread."""
    source = kit()[1] / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise RunError(f"{source} is missing")
    return source.read_text() + "\nset num_threads=1\n"


def prepare(name, files, runs=RUNS):
    """An empty run folder holding the .spiceinit and the given {file name: text}."""
    folder = Path(runs) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    return folder


def run_deck(folder, deck, timeout=TIMEOUT_S):
    """Run one deck in batch mode and return what ngspice printed. Any failure raises."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RunError("ngspice is not on PATH")
    env = dict(os.environ, PDK=kit()[0], OMP_NUM_THREADS="1")
    try:
        run = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True,
                             timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder.name}/{deck}: ngspice did not finish within {timeout} s") from None
    text = run.stdout + "\n" + run.stderr
    (Path(folder) / (Path(deck).stem + ".out")).write_text(text)
    if run.returncode != 0:
        raise RunError(f"{folder.name}/{deck}: ngspice exited {run.returncode}: {last_lines(text)}")
    check_output(text, f"{folder.name}/{deck}")
    return text


def check_output(text, where):
    """Raise on the first line where ngspice reports a failed measure or analysis."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise RunError(f"{where}: {line.strip()}")


def last_lines(text, count=3):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


def measurements(text, names):
    """The named values printed as 'name = value', each exactly once and a finite number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise RunError(f"{name} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite: {line.strip()!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"not printed: {', '.join(missing)}")
    return found


@functools.cache
def simulator():
    """ngspice's version and the size and time of every file of the kit's ngspice setup and models."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RunError("ngspice is not on PATH")
    version = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60).stdout
    models = kit()[1] / "libs.tech" / "ngspice"
    files = sorted(f"{path.relative_to(models)} {path.stat().st_size} {path.stat().st_mtime_ns}"
                   for path in models.rglob("*") if path.is_file())
    return hashlib.sha256("\n".join([version, *files]).encode()).hexdigest()


class WorkerFolders:
    """One run folder a worker: a job borrows a free folder and gives it back when it ends.

    Every finished run is kept in root/cache under a hash of its deck, its files, the .spiceinit and
    the simulator, and a run whose hash is there is not simulated again. A characterisation then
    repeats only the runs whose inputs changed."""

    def __init__(self, root, count):
        self.free = queue.Queue()
        self.cache = Path(root) / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        for index in range(count):
            folder = Path(root) / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(spiceinit())
            self.free.put(folder)

    def key(self, files, deck, outputs):
        inputs = {"deck": deck, "files": dict(sorted(files.items())), "outputs": list(outputs),
                  "spiceinit": spiceinit(), "simulator": simulator()}
        return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()

    def kept(self, path, outputs):
        """A kept run, or None where there is none or it cannot be read."""
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError):
            return None
        if not isinstance(data, dict) or not isinstance(data.get("text"), str):
            return None
        written = data.get("outputs")
        if not isinstance(written, dict) or sorted(written) != sorted(outputs):
            return None
        return data["text"], written

    def run(self, files, deck, outputs=()):
        """What ngspice printed, or with outputs, (printed text, {file name: text}) of files the deck wrote."""
        path = self.cache / f"{self.key(files, deck, outputs)}.json"
        found = self.kept(path, outputs)
        if found is None:
            found = self.simulate(files, deck, outputs)
            partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
            partial.write_text(json.dumps({"text": found[0], "outputs": found[1]}))
            partial.replace(path)
        text, written = found
        return (text, written) if outputs else text

    def simulate(self, files, deck, outputs):
        folder = self.free.get()
        try:
            for name in os.listdir(folder):
                if name != ".spiceinit":
                    (folder / name).unlink()
            for name, text in files.items():
                (folder / name).write_text(text)
            text = run_deck(folder, deck)
            missing = [name for name in outputs if not (folder / name).is_file()]
            if missing:
                raise RunError(f"{folder.name}/{deck} wrote no {', '.join(missing)}")
            return text, {name: (folder / name).read_text() for name in outputs}
        finally:
            self.free.put(folder)


def run_all(jobs, parallel=None, progress=None):
    """Run [(name, callable), ...] side by side, one per core; results by name.

    progress(done, total, name, error) is called as each job ends, in the order they end. Every job
    runs to its end, and the failures are raised together after all have finished."""
    parallel = parallel or workers()
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {pool.submit(job): name for name, job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            name = futures[future]
            try:
                results[name] = future.result()
                error = None
            except Exception as failure:
                error = failure
                errors.append(f"{name}: {failure}")
            if progress:
                progress(done, len(futures), name, error)
    if errors:
        more = f" (and {len(errors) - 3} more failed)" if len(errors) > 3 else ""
        raise RunError("; ".join(errors[:3]) + more)
    return results
