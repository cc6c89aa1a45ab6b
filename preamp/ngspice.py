# ----------------------------------------------------------------------
# ngspice.py  interactive ngspice simulator for trim searches
# ----------------------------------------------------------------------

import queue
import re
import subprocess
import threading

MARK = "@@preamp-done"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a vector such as plate_error must not read as a failure
FAILURE = re.compile(r"\berror\b|no such command|simulation interrupted", re.IGNORECASE)


class SpiceError(Exception):
    """A simulation that failed, hung or printed something unreadable."""


def read_value(text, name):
    """The one value that `print NAME` left in text."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SpiceError(f"expected one value of {name}, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise SpiceError(f"value of {name} is not a number: {found[0]!r}")
    return float(found[0])


def run_batch(deck, cwd=None, timeout=600):
    """Run one deck in batch mode and return what it printed."""
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck} gave no answer in {timeout} s") from None
    errors = [line for line in done.stdout.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        shown = errors[:3] or done.stdout.splitlines()[-5:]
        raise SpiceError(f"{deck} failed (exit {done.returncode}): " + "; ".join(shown))
    return done.stdout


class Simulator:
    """One ngspice process in pipe mode, fed a command batch at a time."""

    def __init__(self, deck, cwd=None, timeout=300):
        self.timeout = timeout
        self.batches = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=cwd, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, bufsize=1)
        self.lines = queue.Queue()
        reader = threading.Thread(target=self._read, daemon=True)
        reader.start()
        try:
            self.run([])
        except SpiceError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        self.batches += 1
        mark = f"{MARK}{self.batches}"
        self.process.stdin.write("\n".join(list(commands) + [f"echo {mark}"]) + "\n")
        self.process.stdin.flush()

        text = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.close()
                raise SpiceError(f"ngspice gave no answer in {self.timeout} s")
            if line is None:
                raise SpiceError("ngspice ended early:\n" + "".join(text[-20:]))
            if line.strip() == mark:
                break
            text.append(line)

        text = "".join(text)
        errors = [line for line in text.splitlines() if FAILURE.search(line)]
        if errors:
            raise SpiceError("ngspice: " + "; ".join(errors[:3]))
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if self.process.stdin:
            self.process.stdin.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
