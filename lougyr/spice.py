"""Batch ngspice runs, one folder and one thread a run."""

import concurrent.futures
import os
import re
import shutil
import subprocess
from pathlib import Path

# Lines of ngspice 45 output that mean a run failed. Several of them leave the exit status at 0,
# so the output is read as well.
ERRORS = re.compile(r"(?im)^(?:\s*error\b.*|.*(?:\berror:|could not find a valid modelname|can't find model"
                    r"|no such vector|is not available or has zero length|not a valid .* line"
                    r"|doanalyses:|simulation\(s\) aborted|dc solution failed|timestep too small"
                    r"|fatal error|no simulations run).*)$")
# Where Newton, gmin and source stepping all fail, ngspice 45 falls back to 10 us of transient and
# takes its last point as the operating point. The gyrator's DC servo has not settled by then, and
# the same SG13G2 deck read 14.0 to 18.4 uA of supply current by this fallback under different
# options where its settled value is 15.9 uA, so the fallback is a failed run.
FALLBACK = re.compile(r"(?im)^.*transient op started.*$")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SpiceError(Exception):
    pass


def number(text):
    """A number with an optional SPICE scale suffix: 1meg, 5p, 0.2e-12."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\s*", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * (SUFFIXES[match[2].lower()] if match[2] else 1.0)


def run(kit, deck_text, folder, name):
    """Runs NAME.sp in folder with the kit's .spiceinit and returns what ngspice printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(kit.spiceinit())

    # a bare environment, so that no user .spiceinit or locale reaches the run
    environment = {"PATH": os.environ.get("PATH", ""), "LC_ALL": "C", "SPICE_USERINIT_DIR": str(folder), **kit.environment()}
    program = shutil.which("ngspice", path=environment["PATH"])
    if program is None:
        raise SpiceError("ngspice is not on the PATH")
    done = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)

    if done.returncode:
        error = ERRORS.search(text)
        reason = f": {error[0].strip()}" if error else ""
        raise SpiceError(f"ngspice exited {done.returncode} on {folder / name}.sp{reason}")
    check(text, folder / f"{name}.sp")
    return text


def check(text, deck):
    """Raises where ngspice's output holds an error line or its transient operating-point fallback."""
    error = ERRORS.search(text)
    if error:
        raise SpiceError(f"ngspice on {deck}: {error[0].strip()}")
    if FALLBACK.search(text):
        raise SpiceError(f"ngspice on {deck} found no operating point but by its transient fallback")


def run_many(jobs, workers=None):
    """Runs (kit, deck_text, folder, name) jobs side by side and returns their outputs in job order.

    A failure is raised once every job has stopped.
    """
    jobs = list(jobs)
    if not jobs:
        return []
    folders = [Path(job[2]).resolve() for job in jobs]
    if len(set(folders)) < len(folders):
        raise SpiceError("two jobs share a run folder")
    if workers is None:
        workers = os.cpu_count() or 1
    if workers < 1:
        raise SpiceError(f"{workers} workers can't run a job")
    workers = min(workers, len(jobs))

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        concurrent.futures.wait(futures)

    failures = [future.exception() for future in futures if future.exception() is not None]
    if failures:
        more = f" (and {len(failures) - 1} more failed)" if len(failures) > 1 else ""
        if isinstance(failures[0], SpiceError):
            raise SpiceError(f"{failures[0]}{more}") from failures[0]
        raise failures[0]
    return [future.result() for future in futures]
