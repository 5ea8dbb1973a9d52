"""Running one deck in its own folder and reading back its measures."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from . import CharError

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*error|\bfailed!?\s*$|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def kit_ngspice() -> Path:
    """The kit's ngspice folder, under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "") / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not root or not folder.is_dir():
        raise CharError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return folder


def spiceinit() -> str:
    kit = kit_ngspice() / ".spiceinit"
    if not kit.is_file():
        raise CharError(f"no {kit}")
    return kit.read_text() + "\n* one thread for each ngspice run\nset num_threads=1\n"


def read_measures(text: str, names: list[str]) -> dict[str, float]:
    """Values of the named measures; a failed, missing, repeated or unreadable one is an error."""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise CharError("ngspice reported: " + "; ".join(failures[:3]))
    wanted = set(names)
    values: dict[str, float] = {}
    for line in text.splitlines():
        found = VALUE.match(line)
        if not found or found.group(1) not in wanted:
            continue
        name = found.group(1)
        if "nan" in line.lower().split():
            raise CharError(f"measure {name}: {line.strip()}")
        if name in values:
            raise CharError(f"measure {name} printed twice")
        try:
            value = float(found.group(2))
        except ValueError:
            raise CharError(f"measure {name}: cannot read {found.group(2)!r}") from None
        if not math.isfinite(value):
            raise CharError(f"measure {name} is {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CharError(f"{len(missing)} measures missing, first {missing[0]}")
    return values


def read_waves(path: Path, names: list[str]) -> dict:
    """Columns of a file that `wrdata` wrote with one time scale and vector names, by name,
    with the time under "time"."""
    if not path.is_file():
        raise CharError(f"no {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0][:1] != ["time"]:
        raise CharError(f"{path}: no header of vector names")
    header = lines[0]
    if missing := [name for name in names if name not in header]:
        raise CharError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 3:
        raise CharError(f"{path}: no waveform")
    if any(len(row) != len(header) for row in lines[1:]):
        raise CharError(f"{path}: a row does not fit the {len(header)} names")
    try:
        table = numpy.array(lines[1:], dtype=float)
    except ValueError:
        raise CharError(f"{path}: a value is not a number") from None
    if not numpy.isfinite(table).all():
        raise CharError(f"{path}: a value is not finite")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if (numpy.diff(columns["time"]) < 0).any():
        raise CharError(f"{path}: time runs backwards")
    return {name: columns[name] for name in ["time", *names]}


def readable_values(text: str) -> dict[str, float]:
    """Every finite value printed, with no judgement on the rest of the output."""
    values = {}
    for line in text.splitlines():
        found = VALUE.match(line)
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                values[found.group(1)] = value
    return values


def prepare(text: str, folder: Path) -> str:
    """A fresh run folder with the deck and its .spiceinit; the path of ngspice."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CharError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit())
    return ngspice


def run_deck(text: str, folder: Path, names: list[str]) -> tuple[dict[str, float], float]:
    """Measures and CPU seconds of one ngspice run in `folder`."""
    ngspice = prepare(text, folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "deck.out", "w") as output:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    printed = (folder / "deck.out").read_text(errors="replace")
    if process.returncode != 0:
        raise CharError(f"{folder}: ngspice exited with {process.returncode}")
    try:
        return read_measures(printed, names), seconds
    except CharError as error:
        raise CharError(f"{folder}: {error}") from None


PROMPT = re.compile(r"^ngspice \d+ -> ")


class StepError(CharError):
    pass


class Session:
    """One ngspice process in pipe mode, so that a search can run many transients on one deck
    and choose each next one from the last."""

    def __init__(self, text: str, folder: Path):
        ngspice = prepare(text, folder)
        self.folder = folder
        self.log = open(folder / "deck.out", "w")
        self.batches = 0
        self.transients = 0
        self.seconds = 0.0
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([ngspice, "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=environment,
                                        text=True, errors="replace")
        self.send([])

    def send(self, commands: list[str]) -> str:
        """What ngspice printed for the commands, up to a marker echoed after them."""
        self.batches += 1
        marker = f"@@batch{self.batches}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharError(f"{self.folder}: ngspice has exited") from None
        lines = []
        for line in self.process.stdout:
            line = PROMPT.sub("", line.rstrip("\n"))
            self.log.write(line + "\n")
            if line.strip() == marker:
                return "\n".join(lines)
            lines.append(line)
        self.log.flush()
        raise CharError(f"{self.folder}: ngspice exited before {commands[:1]}")

    def transient(self, parameters: dict[str, float], stop: float, step: float, measures: list[str],
                  vectors: list[str] = ()) -> tuple[dict, dict]:
        """Measures of one transient after setting the parameters, and the waveforms of the
        vectors named, with their time."""
        commands = [f"alterparam {name}={value:.9g}" for name, value in parameters.items()]
        commands += ["reset", f"tran {step:.6g} {stop:.9g} 0 {step:.6g}"]
        commands += measures
        written = self.folder / "wave.data"
        if vectors:
            written.unlink(missing_ok=True)
            commands += ["set wr_singlescale", "set wr_vecnames", f"wrdata {written.name} {' '.join(vectors)}"]
        commands += ["destroy all"]
        self.transients += 1
        printed = self.send(commands)
        if "timestep too small" in printed.lower():
            raise StepError(f"{self.folder}, transient {self.transients}: timestep too small")
        names = [measure.split()[2] for measure in measures]
        try:
            values = read_measures(printed, names)
            waves = read_waves(written, list(vectors)) if vectors else {}
        except CharError as error:
            raise CharError(f"{self.folder}, transient {self.transients}: {error}") from None
        return values, waves

    def close(self) -> float:
        """CPU seconds of the process."""
        if self.process.returncode is not None:
            return self.seconds
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(PROMPT.sub("", line))
        # wait4 rather than wait, because only it gives the child's CPU time
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        self.seconds = usage.ru_utime + usage.ru_stime
        return self.seconds

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
