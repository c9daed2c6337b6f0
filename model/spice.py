"""Run ngspice decks and read what they write."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess


class SimulationError(Exception):
    pass


ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"cannot recover", re.IGNORECASE),
)


def run(deck_text, folder, name="run"):
    """Write a deck into its own folder, run ngspice there, and return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # wait for this child alone, so that its own CPU time can be kept
    with open(errors, "w") as error_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=env,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=error_file)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / f"{name}.cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    text = log.read_text() if log.exists() else ""
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {process.returncode}\n{errors.read_text()[-2000:]}")
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SimulationError(f"{deck}: {line.strip()}")
    if "model run done" not in text:
        raise SimulationError(f"{deck}: the deck did not reach its end")
    return text


def run_all(jobs, workers):
    """Run (deck_text, folder, name) jobs in parallel, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


# ngspice can stall on a source corner that lands next to a solver point
# ("Timestep too small"). A run that stalls is tried again with its sources'
# corners moved by a few ps, which the measurements read from the waveform.
SHIFTS = (0.0, 1.3e-12, 2.9e-12)
STALL = "timestep too small"


def run_shifted(make_deck, folder, name="run"):
    """Run the deck that make_deck(shift) writes, moving its corners after a stall.

    Returns the log text and the shift that ran.
    """
    for shift in SHIFTS:
        try:
            return run(make_deck(shift), folder, name), shift
        except SimulationError as error:
            if STALL not in str(error).lower() or shift == SHIFTS[-1]:
                raise


def run_all_shifted(jobs, workers):
    """Run (make_deck, folder, name) jobs in parallel with run_shifted."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_shifted, *job) for job in jobs]
        return [future.result() for future in futures]


def end_marker():
    """Control lines that every model deck ends with, checked by run()."""
    return 'echo "model run done"\nquit\n'


def read_table(path, required=()):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of column lists, keyed by the lower-case vector name.
    A missing file, a short or garbled row, or a value that is not finite fails.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise SimulationError(f"{path}: no data")
    names = [name.lower() for name in rows[0]]
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise SimulationError(f"{path}: header lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: expected {len(names)} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}:{number}: a value is not finite")

        # keep a repeated column once (wrdata repeats the scale of a noise plot)
        row = {}
        for key, value in zip(names, values):
            if key in row and row[key] != value:
                raise SimulationError(f"{path}:{number}: two columns named {key} differ")
            row[key] = value
        for key, value in row.items():
            columns[key].append(value)
    return columns


def read_figures(text, names):
    """Pick "name = number" lines that a deck echoed into its log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"{match.group(1)}: {match.group(2)} is not a number") from error
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"log lacks {', '.join(missing)}")
    return found
