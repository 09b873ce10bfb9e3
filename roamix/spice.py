# =============================================================================
# spice.py
# ngspice runs and readers for its output
# =============================================================================

import os
import re
import select
import subprocess
import time
from pathlib import Path

import numpy as np

FAILURE_LINE = re.compile(
    r"\b(?:Error|ERROR|[Ff]atal)\b|[Tt]imestep too small|simulation\(s\) aborted")
LOG_TAIL_LINES = 25


# -----------------------------------------------------------------------------
# Vector files
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The result holds the scale column under its header name (time or
    frequency) and each requested vector under the name as given. Names
    match without regard to case. A complex vector is written as two
    columns under the same name (real, then imaginary) and is returned as
    one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: wrdata file not found")

    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            header = [field.lower() for field in fields]
            if _is_number(header[0]):
                raise ValueError(f"{path}:{number}: no header of vector names "
                                 "(write with wr_vecnames set)")
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns where the "
                             f"header names {len(header)}")
        if not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data rows")

    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        step = int(np.argmax(np.diff(scale) <= 0))
        raise ValueError(f"{path}: {header[0]} column does not increase at data "
                         f"row {step + 2} ({scale[step]:.6e} then {scale[step + 1]:.6e})")

    vectors = {header[0]: scale}
    for name in names:
        vectors[name] = _column(data, header, name.lower(), path)
    return vectors


def _column(data, header, name, path):
    where = [i for i, field in enumerate(header) if field == name]
    if len(where) == 1:
        return data[:, where[0]]
    if len(where) == 2 and where[1] == where[0] + 1:
        return data[:, where[0]] + 1j * data[:, where[1]]
    if not where:
        raise ValueError(f"{path}: vector {name!r} not in header {' '.join(header)}")
    raise ValueError(f"{path}: vector {name!r} appears {len(where)} times in the header")


def _is_number(text):
    try:
        return bool(np.isfinite(float(text)))
    except ValueError:
        return False


# -----------------------------------------------------------------------------
# Log values
# -----------------------------------------------------------------------------

def read_measures(log_text, names):
    """Return {name: value} from "name = number" lines of an ngspice log.

    Text after the number (such as the "at=" field of a meas line) is
    ignored. A name printed more than once must carry the same value each
    time, because a changed value means the caller cannot know which run
    it came from.
    """
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)",
                             re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(log_text)
        if not found:
            raise ValueError(f"measure {name!r} not found in the log")
        bad = [text for text in found if not _is_number(text)]
        if bad:
            raise ValueError(f"measure {name!r} reads {bad[0]!r}, not a finite number")
        distinct = sorted({float(text) for text in found})
        if len(distinct) > 1:
            raise ValueError(f"measure {name!r} has conflicting values {distinct}")
        values[name] = distinct[0]
    return values


def read_raw(path):
    """Vectors of a binary ngspice raw file holding one real plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip()
              for line in lines if ":" in line and not line.startswith("\t")}
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex plot where a transient was expected")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = lines.index("Variables:") + 1
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    # ngspice writes a saved device quantity as i(@...), so drop the wrapper
    names = [name[2:-1] if name.startswith("i(@") else name for name in names]
    if len(body) < 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data where {count} vectors "
                         f"of {points} points need {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Batch runs
# -----------------------------------------------------------------------------

def run_ngspice(deck, workdir, timeout_s):
    """Run "ngspice -b deck" in workdir and return the log text.

    The log (stdout and stderr) is written beside the deck with the suffix
    .log. OpenMP is held to one thread. A non-zero exit, a time-out or a
    log line reporting an error, a fatal condition, a too-small time step
    or an aborted simulation raises RuntimeError with the end of the log.
    """
    workdir = Path(workdir).resolve()
    deck_path = workdir / deck
    if not deck_path.is_file():
        raise ValueError(f"{deck_path}: deck not found")
    log_path = deck_path.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    problem = None
    with open(log_path, "w") as log:
        try:
            process = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                     stdin=subprocess.DEVNULL, stdout=log,
                                     stderr=subprocess.STDOUT, env=environment,
                                     timeout=timeout_s)
            if process.returncode != 0:
                problem = f"exit status {process.returncode}"
        except subprocess.TimeoutExpired:
            problem = f"no finish within {timeout_s} s, process killed"
        except FileNotFoundError:
            raise RuntimeError("ngspice is not on PATH") from None

    text = log_path.read_text(errors="replace")
    lines = text.splitlines()
    # The deck title is echoed as "Circuit: ..." and may itself name an error figure.
    failures = [line.strip() for line in lines
                if FAILURE_LINE.search(line) and not line.startswith("Circuit:")]
    if problem is None and failures:
        problem = f"log reports {failures[0]!r}"
    if problem is not None:
        tail = "\n".join(lines[-LOG_TAIL_LINES:])
        raise RuntimeError(f"ngspice {deck_path.name}: {problem}\n"
                           f"last lines of {log_path}:\n{tail}")
    return text


# -----------------------------------------------------------------------------
# Interactive session
# -----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, so that a run keeps its mismatch draw.

    Each command is followed by an echo of a marker, and its output is read
    up to that marker. Every line is copied to the log. A line reporting an
    error, a dead process or a command that outlasts its time-out raises
    RuntimeError and ends the process.
    """

    def __init__(self, deck, workdir, log_name="session.log"):
        workdir = Path(workdir).resolve()
        if not (workdir / deck).is_file():
            raise ValueError(f"{workdir / deck}: deck not found")
        self.log = open(workdir / log_name, "w", buffering=1)
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=0,
                                        env=environment)
        self.pending = b""

    def _line(self, deadline, text):
        # Reads the pipe's descriptor directly: a buffered reader would hide
        # complete lines from select() and hang on them.
        while b"\n" not in self.pending:
            left = deadline - time.monotonic()
            ready, _, _ = select.select([self.process.stdout], [], [], max(left, 0))
            if not ready:
                self.close()
                raise RuntimeError(f"ngspice command {text!r}: no answer in time")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.close()
                raise RuntimeError(f"ngspice ended during {text!r}")
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace")

    def command(self, text, timeout_s=600):
        """Run one ngspice command and return the lines it printed."""
        self.count += 1
        marker = f"@@end{self.count}@@"
        self.process.stdin.write(f"{text}\necho {marker}\n".encode())
        self.process.stdin.flush()
        deadline = time.monotonic() + timeout_s
        lines = []
        while True:
            line = self._line(deadline, text)
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            lines.append(line)
        failures = [line for line in lines
                    if FAILURE_LINE.search(line) and not line.startswith("Circuit:")]
        if failures:
            self.close()
            raise RuntimeError(f"ngspice command {text!r}: {failures[0].strip()}")
        return lines

    def measures(self, text, names, timeout_s=600):
        """Run a command and read "name = number" lines from what it printed."""
        return read_measures("\n".join(self.command(text, timeout_s)), names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        if not self.log.closed:
            self.log.close()
