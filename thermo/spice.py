"""Interactive ngspice session."""

import os
import re
import subprocess
from pathlib import Path

# Lines of ngspice's output that make a result worthless
ERROR_PATTERN = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
    r"no such vector|measure .* failed|Segmentation fault|core dumped|No such file or directory|"
    r"is not available or has zero length")

# ngspice echoes each command after its prompt
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SpiceError(RuntimeError):
    """Raised when ngspice reports an error, stops or can't start."""


class Session:
    """One ngspice process in pipe mode, fed a command at a time.

    Every line that ngspice writes goes to the log. A command is followed by
    an echo of a marker, and its output is everything up to that marker.
    """

    def __init__(self, deck, log, cwd=None, program="ngspice"):
        self.deck = Path(deck)
        self.log_path = Path(log)
        self.marks = 0
        self.cpu_seconds = None
        if not self.deck.is_file():
            raise SpiceError(f"deck {self.deck} is missing")
        self._log = open(self.log_path, "w", encoding="utf-8")

        # Start ngspice with line-buffered output, so that each marker arrives at once
        command = ["stdbuf", "-oL", "-eL", program, "-p", str(self.deck)]
        try:
            self.process = subprocess.Popen(
                command, cwd=cwd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        except OSError as error:
            self._log.close()
            raise SpiceError(f"can't start {program}: {error}") from None

        # Read what loading the deck printed
        try:
            self.loading = self.command("echo loaded")
        except SpiceError:
            self.close()
            raise

    def _reap(self, block):
        """Collect the exit status and CPU time of a finished ngspice, and tell if it finished."""
        if self.cpu_seconds is not None:
            return True
        try:
            pid, status, usage = os.wait4(self.process.pid, 0 if block else os.WNOHANG)
        except ChildProcessError:
            self.cpu_seconds = float("nan")
            return True
        if pid == 0:
            return False
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        return True

    def _read_until(self, marker):
        lines = []
        while True:
            line = self.process.stdout.readline()
            if line == "":
                self.close()
                raise SpiceError(
                    f"ngspice stopped with exit code {self.process.returncode} "
                    f"before {marker!r}; see {self.log_path}")
            self._log.write(line)
            text = line.rstrip("\n")
            if text.strip() == marker:
                self._log.flush()
                return lines

            # Leave out the echoed commands
            if not PROMPT.match(text):
                lines.append(text)

    def command(self, text, check=True):
        """Run one or more lines and return their output lines.

        With check, a line that matches ERROR_PATTERN raises SpiceError.
        """
        if not self.running():
            self.close()
            raise SpiceError(f"ngspice has stopped; see {self.log_path}")
        self.marks += 1
        marker = f"end_of_command_{self.marks}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise SpiceError(f"ngspice has stopped; see {self.log_path}") from None
        lines = self._read_until(marker)
        if check:
            errors = [line for line in lines if ERROR_PATTERN.search(line)]
            if errors:
                raise SpiceError(f"ngspice reported '{errors[0].strip()}' on "
                                 f"'{text.splitlines()[0]}'; see {self.log_path}")
        return lines

    def running(self):
        return not self._reap(block=False)

    def values(self, names):
        """Print vectors or expressions and return their values as floats."""
        found = {}
        for name in names:
            lines = self.command(f"print {name}")
            number = None
            for line in lines:
                match = re.match(r"^\s*(.+?)\s*=\s*(\S+)\s*$", line)
                if match and match[1].replace(" ", "") == name.replace(" ", ""):
                    number = match[2]
            try:
                found[name] = float(number)
            except (TypeError, ValueError):
                raise SpiceError(f"ngspice printed no number for {name}: {lines}") from None
        return found

    def close(self):
        """Quit ngspice, wait for it and return the CPU seconds it used."""
        if self.running():
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass

        # Keep the last lines, then collect the exit status
        if not self._log.closed:
            for line in self.process.stdout:
                self._log.write(line)
            self._log.close()
        self._reap(block=True)
        return self.cpu_seconds

    def cpu_so_far(self):
        """Return the CPU seconds that the running process has used."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return float("nan")
        ticks = os.sysconf("SC_CLK_TCK")
        return (int(fields[11]) + int(fields[12])) / ticks

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
