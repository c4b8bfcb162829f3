import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit


# Log lines that void a run of one of our decks: an error, a failed measure or analysis, a step or a matrix that
# the solver gave up on, a node, vector or model that does not exist.
VOID = re.compile(r"error|failed|timestep too small|singular matrix|non-existent|no such vector|unknown",
                  re.IGNORECASE)
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SINGULAR = re.compile(r"warning: singular matrix", re.IGNORECASE)
GMIN_STEPPED = "Dynamic gmin stepping completed"


class SimulationError(RuntimeError):
    """A run that its log, its exit status or a missing waveform file voids."""


def void_lines(log):
    return [line.strip() for line in log.splitlines() if VOID.search(line)]


def outputs(deck):
    """The files that the deck's control script writes with wrdata or write, in its order."""
    return list(dict.fromkeys(OUTPUT.findall(deck)))


def stepped_lines(log):
    """The singular-matrix warnings of a log when ngspice's gmin stepping completed once for each, else none."""
    singular = [line.strip() for line in log.splitlines() if SINGULAR.search(line)]
    return singular if log.count(GMIN_STEPPED) >= len(singular) else []


def simulate(folder, deck, name="deck.sp", kit_init=True, gmin_stepping=False):
    """Write deck as folder/name, run it in batch ngspice with one thread and return the log.

    The waveform files that the deck writes (wrdata and write) are removed first, so a file left by an earlier run is never read.
    Raises SimulationError on any void line of the log, a non-zero exit or a waveform file that the run did not
    write. With gmin_stepping, singular-matrix warnings that ngspice's own gmin stepping resolved are let through
    (stepped_lines lists them); the published circuit without M4 needs this at its first operating point.
    """
    folder = Path(folder)
    files = outputs(deck)
    for file in files:
        (folder / file).unlink(missing_ok=True)
    log, status = run(folder, name, deck, kit_init)

    void = void_lines(log)
    if gmin_stepping:
        resolved = stepped_lines(log)
        void = [line for line in void if line not in resolved]
    problems = void + ([f"ngspice exited with {status}"] if status != 0 else [])
    problems += [f"{file} was not written" for file in files if not (folder / file).is_file()]
    if problems:
        raise SimulationError(f"{folder}: " + "; ".join(problems[:3]))
    return log


def run(folder, name, deck, kit_init=True):
    """Write deck as folder/name and run it in batch ngspice with one thread; returns the log and exit status.

    The log is also kept as folder/ngspice.log. simulate is the checked path; this one judges nothing.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    if kit_init:
        # ngspice reads .spiceinit from its working folder; the kit's sets the HSPICE compatibility its models need.
        (folder / ".spiceinit").write_text((kit.kit_path("sky130") / "libs.tech" / "ngspice" / "spinit").read_text())
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    return log, result.returncode


def run_jobs(jobs, workers, errors):
    """Run each job, a (function, *arguments) tuple by key, on a pool of workers, in the order of jobs.

    Returns the results and the caught errors, each by key. An error of a type outside errors propagates.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(*job) for key, job in jobs.items()}
    results, failures = {}, {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except errors as error:
            failures[key] = error
    return results, failures
