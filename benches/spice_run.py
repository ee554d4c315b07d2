"""Running ngspice in batch mode and reading back what a deck wrote."""

import contextlib
import fcntl
import heapq
import itertools
import os
import threading
import time
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

FAILURES = re.compile(r"(?im)^\s*(error\b.*|fatal.*|.*timestep too small.*|.*simulation\(s\) aborted.*|"
                      r".*could not find a valid modelname.*|.*unknown subckt.*|.*no such vector.*)$")


class SimulationFailed(RuntimeError):
    pass


# ngspice runs under a small Python parent of its own, which writes the CPU time of its one child: the
# children's usage of the calling process would also count every other deck that a thread pool ran and
# finished meanwhile
TIMED = ("import resource, subprocess, sys\n"
         "done = subprocess.run(sys.argv[2:], stdin=subprocess.DEVNULL)\n"
         "usage = resource.getrusage(resource.RUSAGE_CHILDREN)\n"
         "open(sys.argv[1], 'w').write(f'{usage.ru_utime + usage.ru_stime:.3f}\\n')\n"
         "sys.exit(done.returncode)\n")


class SlotPool:
    """At most count slots taken at once across every process that names the same folder: a deck holds as
    many of count lock files as its weight while it runs. The lane's decks take over 1 GB each, and the six
    model and lane benches of a sign-off run start together beside the others, so their decks together would
    outgrow the memory.

    A deck that waits announces its rank (lower goes first) in a marker file that it holds locked, and no
    deck takes a free slot while a waiter of a lower rank is alive. A marker whose lock can be taken
    belongs to a process that has ended, and is removed."""

    def __init__(self, folder, count, poll=0.5):
        if count < 1:
            raise ValueError("a slot pool needs at least one slot")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count, self.poll = count, poll
        self.held = threading.local()
        self.tickets = itertools.count()

    def _announce(self, rank):
        partial = self.folder / f"rank{rank}-{os.getpid()}-{threading.get_ident()}-{next(self.tickets)}.part"
        marker = open(partial, "w")
        fcntl.flock(marker, fcntl.LOCK_EX)
        # renamed only once locked, so that no other waiter takes it for an ended process's marker
        visible = partial.with_suffix(".wait")
        partial.replace(visible)
        return marker, visible

    def _ahead(self, rank, own):
        """Whether a live waiter of a lower rank than this one exists."""
        for marker in self.folder.glob("rank*.wait"):
            if marker == own:
                continue
            try:
                other = int(marker.name[4:].split("-")[0])
            except ValueError:
                continue
            if other >= rank:
                continue
            try:
                handle = open(marker)
            except FileNotFoundError:
                continue
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            finally:
                handle.close()
            marker.unlink(missing_ok=True)
        return False

    def acquire(self, rank=0, weight=1):
        """Take weight slots together (a deck's memory in the pool's units), or none."""
        if not 1 <= weight <= self.count:
            raise ValueError(f"a deck of {weight} slots cannot fit a pool of {self.count}")
        marker, visible = self._announce(rank)
        try:
            while True:
                if not self._ahead(rank, visible):
                    handles = []
                    for slot in range(self.count):
                        handle = open(self.folder / f"slot{slot}.lock", "w")
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            handle.close()
                            continue
                        handles.append(handle)
                        if len(handles) == weight:
                            self.held.handles = handles
                            return self
                    self._unlock(handles)
                time.sleep(self.poll)
        finally:
            visible.unlink(missing_ok=True)
            marker.close()

    @staticmethod
    def _unlock(handles):
        for handle in handles:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()

    def release(self):
        handles, self.held.handles = self.held.handles, None
        self._unlock(handles)

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()
        return False


class Slots:
    """A bench's own bound on its decks at once, inside an optional pool shared with other benches, both
    counted in slots: a deck takes as many slots as weights gives the first prefix of its name that matches
    (one slot if none does), so that a bound in slots is a bound on memory. Decks waiting for slots take them
    in the order of their rank (lower first, then in the order they asked): ranks pairs a deck name's prefix
    with its rank, the first that matches; other decks rank after all of them."""

    def __init__(self, own, pool=None, ranks=(), weights=()):
        if own < 1:
            raise ValueError("a bench needs at least one deck at once")
        self.own = own
        self.free = own
        self.pool = pool
        self.ranks = tuple(ranks)
        self.weights = tuple(weights)
        self.condition = threading.Condition()
        self.queue = []
        self.tickets = itertools.count()
        self.taken = threading.local()

    def rank(self, name):
        for prefix, rank in self.ranks:
            if name.startswith(prefix):
                return rank
        return max((rank for _, rank in self.ranks), default=0) + 1

    def weight(self, name):
        for prefix, weight in self.weights:
            if name.startswith(prefix):
                return weight
        return 1

    def acquire(self, rank=0, weight=1):
        if not 1 <= weight <= self.own:
            raise ValueError(f"a deck of {weight} slots cannot fit a bench bound of {self.own}")
        ticket = (rank, next(self.tickets))
        with self.condition:
            heapq.heappush(self.queue, ticket)
            self.condition.wait_for(lambda: self.free >= weight and self.queue[0] == ticket)
            heapq.heappop(self.queue)
            self.free -= weight
            self.condition.notify_all()
        self.taken.weight = weight
        if self.pool is not None:
            try:
                self.pool.acquire(rank, weight)
            except BaseException:
                self._give_back(weight)
                raise
        return self

    def _give_back(self, weight):
        with self.condition:
            self.free += weight
            self.condition.notify_all()

    def release(self):
        weight = self.taken.weight
        try:
            if self.pool is not None:
                self.pool.release()
        finally:
            self._give_back(weight)

    @contextlib.contextmanager
    def hold(self, name):
        self.acquire(self.rank(name), self.weight(name))
        try:
            yield self
        finally:
            self.release()

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()
        return False


# CPU seconds of each deck this process ran, by name
spent = {}
# ngspice runs of this process at once: None for no bound, or Slots set by a bench that runs decks from several
# threads
slots = None


def run(deck_text, folder, name, reuse=False):
    """Run one deck in folder; returns (log text, CPU seconds). Raises SimulationFailed on any ngspice error.

    No run has a wall-clock limit of its own, since a loaded machine stretches it: the bench's time-out
    under the sign-off command bounds the whole command. reuse (design runs only) takes an earlier run of
    the very same deck from the folder instead.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    cpu_file = folder / f"{name}.cpu"
    if reuse and deck.exists() and deck.read_text() == deck_text and cpu_file.exists() and log.exists():
        spent[name] = float(cpu_file.read_text())
        return log.read_text(), spent[name]
    deck.write_text(deck_text)
    cpu_file.unlink(missing_ok=True)
    with slots.hold(name) if slots is not None else contextlib.nullcontext():
        done = subprocess.run([sys.executable, "-c", TIMED, cpu_file.name, "ngspice", "-b", deck.name], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line.strip() for line in FAILURES.findall(text)]
    if done.returncode != 0 or problems:
        first = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationFailed(f"ngspice failed on {deck.name}: {first[:200]} (log {log})")
    if not cpu_file.exists():
        raise SimulationFailed(f"no CPU time was written for {deck.name}")
    cpu = float(cpu_file.read_text())
    spent[name] = cpu
    return text, cpu


def read_table(path, bare=False):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}; bare drops v(...) from names."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationFailed(f"ngspice wrote no data to {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationFailed(f"{path}: {data.shape[1]} columns under {len(names)} names, {data.shape[0]} rows")
    return {(re.sub(r"^v\((.*)\)$", r"\1", name.lower()) if bare else name.lower()): data[:, n]
            for n, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level in the given direction, by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])
