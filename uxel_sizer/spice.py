# ----------------------------------------------------------------------------
# spice.py    ngspice job runner and corner table
# ----------------------------------------------------------------------------
"""One job is one cell at one corner, run in one ngspice process.

The kit's combined models take about 10 s to load, which is longer than most
transients, so a job loads them once and runs every analysis of its cell from
one .control block. Jobs run side by side in a pool of worker threads, each
waiting on its own ngspice process.
"""

import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = Path("signoff/uxel5v.limits.toml")
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Lines of an ngspice log that make a run worthless. A measure that fails is
# caught where its output file is read.
_FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|could not find a valid modelname|singular matrix|"
    r"too (few|many) parameters for subcircuit|undefined parameter|is not a valid .* line",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """Every [[corner]] of the locked limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SimulationError(f"{path}: corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise SimulationError(f"{path}: corner {entry['name']} has process {entry['process']!r}, "
                                  f"not one of {', '.join(PROCESSES)}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise SimulationError(f"{path} holds no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    known = ", ".join(each.name for each in corners(path))
    raise SimulationError(f"no corner {name!r} in {path} (known: {known})")


def model_lines(corner):
    """Models, temperature and supply of one corner, as deck lines."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(root) / MODELS
    if not models.is_file():
        raise SimulationError(f"no model library {models}")
    return [f".lib {models} {corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class Job:
    name: str
    folder: Path
    deck: str
    outputs: tuple = ()
    seconds: float = 0.0      # wall time of the ngspice process
    core_seconds: float = 0.0  # user and system time of the ngspice process
    costs: list = field(default_factory=list)  # (part, wall s) from the log's timing marks
    drive: object = None       # drive(session): commands sent to ngspice in pipe mode
    runs: int = 0              # analyses run, where the outputs do not count them

    @property
    def deck_path(self):
        return self.folder / "deck.sp"

    @property
    def log_path(self):
        return self.folder / "deck.log"


def fatal_lines(text):
    return [match.group(0).strip() for match in _FATAL.finditer(text)]


def _prepare(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    for name in job.outputs:
        (job.folder / name).unlink(missing_ok=True)
    (job.folder / ".spiceinit").write_text(SPICEINIT)
    return dict(os.environ, SPICE_USERINIT_DIR=str(job.folder.resolve()))


def _missing(job):
    missing = [name for name in job.outputs if not (job.folder / name).is_file()]
    return [f"no output {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else "")] if missing else []


def run(job):
    """Runs one deck in its own folder; stops on any error, naming the deck."""
    if job.drive is not None:
        return run_session(job)
    environment = _prepare(job)
    job.deck_path.write_text(timed(job.deck))
    started = time.monotonic()
    try:
        process = subprocess.Popen(["ngspice", "-b", job.deck_path.name], cwd=job.folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    with process:
        stdout = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    job.seconds = time.monotonic() - started
    job.core_seconds = usage.ru_utime + usage.ru_stime
    job.log_path.write_text(stdout)
    problems = fatal_lines(stdout)
    if process.returncode != 0:
        problems.insert(0, f"ngspice exited with {process.returncode}")
    problems += _missing(job)
    if not problems:
        try:
            job.costs = costs(stdout)
        except SimulationError as error:
            problems.append(str(error))
    if problems:
        raise SimulationError(f"{job.name}: deck {job.deck_path} failed: {'; '.join(problems[:4])} "
                              f"(log {job.log_path})")
    return job


# ----------------------------------------------------------------------------
# Pipe sessions
# ----------------------------------------------------------------------------
# A search decides each analysis from the last one, so its job keeps one
# ngspice process open in pipe mode. The deck holds the circuit alone; every
# command is followed by an echo of a mark, and its output is read up to that
# mark before the next command is sent.

class Session:
    def __init__(self, job, environment):
        self.job = job
        self.log = []
        self.count = 0
        self.analyses = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", job.deck_path.name], cwd=job.folder,
                                            env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None

    def command(self, *lines):
        """Sends lines, waits for them to finish and returns their output."""
        self.count += 1
        mark = f"@@done {self.count}"
        self.analyses += sum(1 for line in lines if line.split()[:1] and line.split()[0] in ANALYSES)
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise self.failure(lines, "ngspice stopped") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise self.failure(lines, "ngspice stopped")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.append(text)
        problems = fatal_lines(text)
        if problems:
            raise self.failure(lines, "; ".join(problems[:4]))
        return text

    def failure(self, lines, reason):
        self.close()
        return SimulationError(f"{self.job.name}: deck {self.job.deck_path} failed at "
                               f"{lines[0] if lines else 'start'!r}: {reason} (log {self.job.log_path})")

    def close(self):
        if self.process.returncode is not None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.log.append(self.process.stdout.read())
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.job.core_seconds = usage.ru_utime + usage.ru_stime
        self.job.log_path.write_text("".join(self.log))


def run_session(job):
    """Runs job.drive on one ngspice process in pipe mode; stops on any error, naming the deck."""
    environment = _prepare(job)
    job.deck_path.write_text(job.deck)
    started = time.monotonic()
    session = Session(job, environment)
    try:
        loaded = time.monotonic()
        session.command("echo loaded")
        job.costs = [("load", time.monotonic() - loaded)]
        job.drive(session)
    finally:
        session.close()
    job.seconds = time.monotonic() - started
    job.runs = session.analyses
    problems = ([f"ngspice exited with {session.process.returncode}"] if session.process.returncode else [])
    problems += _missing(job)
    if problems:
        raise SimulationError(f"{job.name}: deck {job.deck_path} failed: {'; '.join(problems)} "
                              f"(log {job.log_path})")
    return job


# ----------------------------------------------------------------------------
# Timing marks
# ----------------------------------------------------------------------------
# rusage totalcputime at the start of the .control block prints the time since
# ngspice started, which is the time to read the deck and load the models.
# After that, rusage cputime prints the wall time since its previous call (the
# first call prints nothing), so one after each analysis times that analysis.

ANALYSES = ("tran", "dc", "op")
MARK = "timing mark:"
_TOTAL = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
_SINCE = re.compile(r"^elapsed time since last call \(seconds\) = ([0-9.eE+-]+)")


def timed(deck):
    """The deck with a timing mark at the start of .control and after every analysis."""
    lines, inside = [], False
    for line in deck.splitlines():
        lines.append(line)
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".control":
            inside = True
            lines += ["rusage totalcputime", "rusage cputime"]
        elif words[0].lower() == ".endc":
            inside = False
        elif inside and words[0].lower() in ANALYSES:
            indent = line[:len(line) - len(line.lstrip())]
            lines += [f"{indent}echo \"{MARK} {words[0].lower()}\"", f"{indent}rusage cputime"]
    return "\n".join(lines) + ("\n" if deck.endswith("\n") else "")


def costs(log):
    """[(part, wall seconds)] of a timed deck's log: the model load, then each analysis."""
    found = _TOTAL.search(log)
    if not found:
        raise SimulationError("the log has no timing mark for the model load")
    parts = [("load", float(found.group(1)))]
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if not line.startswith(MARK):
            continue
        part = line[len(MARK):].strip()
        following = next((text for text in lines[number + 1:] if text.strip()), "")
        since = _SINCE.match(following)
        if not since:
            raise SimulationError(f"the timing mark of a {part} has no time after it")
        parts.append((part, float(since.group(1))))
    return parts


def workers(count=None):
    """JOBS=N overrides the number of cores."""
    if count:
        return count
    text = os.environ.get("JOBS", "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise SimulationError(f"JOBS={text!r} is not a positive whole number")
        return int(text)
    return len(os.sched_getaffinity(0))


def run_all(jobs, count=None, after=None):
    """Runs every job in a pool; after(job) reads each one's results.

    Every job is let finish, so each failure is named, and then the first
    failure stops the build.
    """
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers(count)) as pool:
        futures = [(job, pool.submit(_run_and_read, job, after)) for job in jobs]
        for job, future in futures:
            try:
                results[job.name] = future.result()
            except (SimulationError, ValueError) as error:
                failures.append(str(error))
    if failures:
        raise SimulationError("\n".join(failures))
    return results


def _run_and_read(job, after):
    run(job)
    return after(job) if after else None


# ----------------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The header must name exactly the expected vectors, and every row must hold
    one number for each. Returns {name: list of floats}.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no ngspice output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    wanted = [name.lower() for name in names]
    if header != wanted:
        raise SimulationError(f"{path}: header {' '.join(header)} is not {' '.join(wanted)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SimulationError(f"{path}:{number}: {len(words)} values where {len(names)} are expected")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise SimulationError(f"{path}:{number}: {word!r} is not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise SimulationError(f"{path}:{number}: {word!r} is not a finite number")
            column.append(value)
    if len(lines) < 3:
        raise SimulationError(f"{path} holds fewer than two rows")
    return dict(zip(names, columns))
