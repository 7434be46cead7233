# ------------------------------------------------------------------------------
# spice.py  ngspice decks and runs for the benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, NamedTuple

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/dline.sp", "spice/lf.sp", "spice/pi.sp", "spice/retime_tap.sp")

# ngspice prints these and may still exit 0, so the log decides
FATAL = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|"
                   r".*no such vector.*|.*unable to open.*|.*undefined parameter.*|"
                   r"too (few|many) parameters.*|.*could not find.*subckt.*)$")
FAILED_MEASURE = re.compile(r"(?im)^\s*(\S+)\s*=?\s*failed!|^\s*error: measure\s+(\S+)")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner as signoff hands it to a command bench
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SimulationError("not started by a signoff bench: " + ", ".join(missing) + " unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return corner


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(corner, title, body, levels=LEVELS):
    includes = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    includes += [f'.include "{ROOT / level}"' for level in levels]
    # rshunt gives the floating band-load nodes a DC path; without it and KLU the operating point fails at ff
    return "\n".join([f"* {title}", *includes, ".options method=trap rshunt=1e12 klu", body, ".end", ""])


def values(log):
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def kit_file(relative):
    """A file of the ASAP7 kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is unset, so the ASAP7 models cannot be found")
    path = Path(root) / "asap7" / relative
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path


def spiceinit(folder):
    """A run folder whose .spiceinit loads the FinFET model and keeps ngspice to one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_file("models/osdi/bsimcmg.osdi")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    return folder


def run(corner, name, text):
    return run_in(corner.folder / name, name, text)


class Log(str):
    """An ngspice log, with the CPU seconds of its run."""
    cpu_s = 0.0


def run_in(folder, name, text):
    """ngspice in batch on folder/name.sp; the log is checked, since a failed run can exit 0.

    A deck ends at its own stop time. There is no wall-clock deadline here: a run's
    wall time follows the machine and how many runs share its cores, and the
    sign-off command's time-out of each bench ends a run that hangs.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"

    # wait4 gives this run's own CPU, which a shared RUSAGE_CHILDREN cannot while runs go in threads
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = Log(log_path.read_text(errors="replace"))
    log.cpu_s = usage.ru_utime + usage.ru_stime
    problem = None
    if fatal := FATAL.search(log):
        problem = fatal.group(0).strip()
    elif process.returncode != 0:
        problem = f"ngspice exit code {process.returncode}"
    elif failed := FAILED_MEASURE.search(log):
        problem = f"measure {failed.group(1) or failed.group(2)} failed"
    if problem:
        error = SimulationError(f"{name}: {problem}; see {folder}/{name}.log")
        error.cpu_s = log.cpu_s
        raise error
    return log


def cpu_seconds(logs):
    """CPU seconds of the runs behind some logs of run_in."""
    return sum(log.cpu_s for log in logs)


def run_first(corner, name, make_deck, settings):
    """The first solver setting whose deck runs: (setting, folder name, log).

    make_deck(setting) gives the deck for one setting. The first setting runs in
    folder name and the later ones in name_s1, name_s2, ..., so the log of every
    failed attempt is kept; a line names the attempts that failed before the one
    that ran, and if none runs the error lists them all.
    """
    failures, spent = [], 0.0
    for index, setting in enumerate(settings):
        folder = name + (f"_s{index}" if index else "")
        try:
            log = run(corner, folder, make_deck(setting))
        except SimulationError as error:
            failures.append(f"{setting}: {error}")
            spent += getattr(error, "cpu_s", 0.0)
            continue
        if failures:
            print(f"# {name}: solved with {setting!r} after: " + "; ".join(failures))
        if spent:
            cpu_s = getattr(log, "cpu_s", 0.0) + spent
            log = Log(log)
            log.cpu_s = cpu_s
        return setting, folder, log
    raise SimulationError(f"{name}: no solver setting finds the operating point: " + "; ".join(failures))


class Attempts(NamedTuple):
    """A deck for each solver setting, tried in order by run_all as run_first does."""
    make_deck: Callable
    settings: tuple


class After(NamedTuple):
    """A job built from the log of an earlier job of the same run_all, once that one has run."""
    first: str
    make_job: Callable


def run_all(corner, jobs, workers=4):
    """jobs: {name: deck text, Attempts or After}. Each ngspice run takes one thread.

    Jobs start in their order, so a job that waits for an earlier one never
    holds the thread that the earlier one needs.
    """
    names = list(jobs)
    for position, (name, job) in enumerate(jobs.items()):
        if isinstance(job, After) and job.first not in names[:position]:
            raise ValueError(f"{name} waits for {job.first}, which is not an earlier job")
    futures = {}

    def one(name, job):
        if isinstance(job, After):
            job = job.make_job(futures[job.first].result())
        if isinstance(job, Attempts):
            return run_first(corner, name, job.make_deck, job.settings)[2]
        return run(corner, name, job)

    with ThreadPoolExecutor(workers) as pool:
        for name, job in jobs.items():
            futures[name] = pool.submit(one, name, job)
        return {name: future.result() for name, future in futures.items()}


def usage(log):
    """CPU seconds and accepted time points of one run, from ngspice's rusage."""
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.search(r"Accepted timepoints = (\d+)", log)
    if not seconds or not points:
        raise SimulationError("the run printed no rusage figures")
    return float(seconds.group(1)), int(points.group(1))


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def bench(name, main):
    """Run a command bench: its figures, then the CPU of all its ngspice runs; any failure exits 1."""
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {total.ru_utime + total.ru_stime:.1f}")
