# ==============================================================================
# jobs.py   ngspice jobs, one run folder each, in a worker pool
# ==============================================================================

import os
import shutil
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from . import spice
from .cache import job_key
from .errors import InputError

DEFAULT_WORKERS = 2
DEFAULT_OPTIONS = "method=gear reltol=1e-4"


@dataclass
class Job:
    name: str
    deck: str
    values: dict
    corner: object
    netlist: Path
    tables: dict = field(default_factory=dict)
    measures: tuple = ()
    temp: float = None

    @property
    def outputs(self):
        return list(self.tables) + ([spice.MEASURES] if self.measures else [])


@dataclass
class Result:
    job: Job
    folder: Path
    tables: dict
    measures: dict
    cpu: float = 0.0
    cached: bool = False


@dataclass
class Tally:
    run: int = 0
    cached: int = 0
    cpu: float = 0.0


def make_executor(spec, workers):
    """A concurrent.futures executor: local threads, or a Dask cluster for dask:ADDRESS."""
    if not spec:
        return ThreadPoolExecutor(max_workers=workers)
    if not spec.startswith("dask:"):
        raise InputError(f"unknown executor {spec}; use dask:ADDRESS")
    address = spec[len("dask:"):]
    try:
        from distributed import Client
    except ImportError:
        raise InputError("--executor dask needs the package distributed (pip install '.[dask]')") from None
    try:
        client = Client(address, timeout="10s", set_as_default=False)
    except (OSError, TimeoutError) as error:
        raise InputError(f"Dask scheduler {address} cannot be reached: {error}") from None
    return client.get_executor()


def close_executor(executor):
    """Shut a pool down, and close the Dask client behind it if there is one."""
    executor.shutdown(wait=True)
    client = getattr(executor, "_client", None)
    if client is not None:
        client.close()


class Runner:
    """Fills and runs jobs below root/jobs; a failed job stops the batch."""

    def __init__(self, root, spiceinit, workers=DEFAULT_WORKERS, options=DEFAULT_OPTIONS,
                 cache=None, kit_root=None, version=None, executor=None, progress=False):
        self.root = Path(root).resolve()
        self.spiceinit = Path(spiceinit)
        self.workers = workers
        self.options = options
        self.cache = cache
        self.kit_root = kit_root
        self.version = version
        self.executor = executor
        self.progress = progress
        self.tally = Tally()
        if cache is not None and (kit_root is None or version is None):
            raise ValueError("a cached runner needs the kit root and the ngspice version")

    def __getstate__(self):
        # a Dask worker gets the runner without the pool that sent it
        state = dict(self.__dict__)
        state["executor"] = None
        return state

    def prepare(self, job):
        folder = self.root / "jobs" / job.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        corner = job.corner
        temp = corner.temp if job.temp is None else job.temp
        (folder / "corner.sp").write_text(spice.fill("corner.sp", {
            "corner": corner.name, "mos": corner.mos, "res": corner.res, "cap": corner.cap,
            "dio": corner.dio, "temp": float(temp), "options": self.options}))
        values = dict(job.values)
        values["netlist"] = os.path.relpath(Path(job.netlist).resolve(), folder)
        (folder / "deck.sp").write_text(spice.fill(job.deck, values))
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")
        return folder

    def run_one(self, job):
        folder = self.prepare(job)
        deck = folder / "deck.sp"
        key = None
        cpu, cached = 0.0, False
        if self.cache is not None:
            key = job_key(folder, "deck.sp", folder / ".spiceinit", self.kit_root, self.options, self.version)
            cached = self.cache.load(key, job.outputs, folder)
        if not cached:
            _, cpu = spice.run_deck(folder)
        tables = {name: spice.read_table(deck, folder / name, rows) for name, rows in job.tables.items()}
        measures = spice.read_measures(deck, folder / spice.MEASURES, job.measures) if job.measures else {}
        if key is not None and not cached:
            self.cache.store(key, job.outputs, folder)
        return Result(job, folder, tables, measures, cpu, cached)

    def run(self, jobs):
        """Run every job and return results by name, or raise the first failure."""
        names = [j.name for j in jobs]
        if len(set(names)) != len(names):
            raise ValueError("job names must be unique")
        results = {}
        pool = self.executor or ThreadPoolExecutor(max_workers=self.workers)
        bar = progress_bar(len(jobs)) if self.progress else None
        try:
            futures = {pool.submit(self.run_one, job): job for job in jobs}
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_EXCEPTION)
                failed = [f for f in done if f.exception() is not None]
                if failed:
                    for future in pending:
                        future.cancel()
                    wait(pending)
                    raise failed[0].exception()
                for future in done:
                    result = future.result()
                    results[futures[future].name] = result
                    self.tally.cached += result.cached
                    self.tally.run += not result.cached
                    self.tally.cpu += result.cpu
                if bar is not None:
                    bar.set_postfix(run=self.tally.run, cached=self.tally.cached, refresh=False)
                    bar.update(len(done))
        finally:
            if bar is not None:
                bar.close()
            if self.executor is None:
                pool.shutdown(wait=True)
        return results


def progress_bar(total):
    """Jobs done of a batch on a terminal; a log that is no terminal gets no control characters."""
    if not sys.stderr.isatty():
        return None
    return tqdm(total=total, unit="job", desc="ngspice", file=sys.stderr, leave=False,
                dynamic_ncols=True)
