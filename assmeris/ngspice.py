import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from . import kit


# Log lines that void a run of one of our decks: an error, a failed measure or analysis, a step or a matrix that
# the solver gave up on, a node or vector that does not exist.
VOID = re.compile(r"error|failed|timestep too small|singular matrix|non-existent|no such vector|unknown",
                  re.IGNORECASE)


def void_lines(log):
    return [line for line in log.splitlines() if VOID.search(line)]


def run(folder, name, deck, kit_init=True):
    """Write deck as folder/name and run it in batch ngspice with one thread; returns the log and exit status.

    The log is also kept as folder/ngspice.log.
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
