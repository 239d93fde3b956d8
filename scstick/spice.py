# ---------------------------------------------------------------------------
# spice.py      ngspice sessions in pipe mode, one thread each
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

# model sections of cornerMOSlv.lib
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "fs": "mos_fs", "sf": "mos_sf"}

# corner: process, VDD, temperature (the locked limits file holds tt and ss;
# ff is the fast corner of the routed block, as the kit's fast Liberty)
CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125), "ff": ("ff", 1.32, -40)}

END = "@@end"

# Lines of ngspice output that void a run. A failed .meas is not among them:
# the caller decides which measurements may fail.
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
                   r"could not find|unknown (parameter|subckt|model)|aborted",
                   re.IGNORECASE)
NOT_FATAL = re.compile(r"^\s*error: measure\b|measure .* failed|no\. of data rows",
                       re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)", re.IGNORECASE)


class SpiceError(Exception):
    pass


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    return pdk_root() / "ihp-sg13g2"


def header(process, vdd, temp):
    """Model section, temperature and supply of a corner, as deck lines."""
    if process not in SECTIONS:
        raise SpiceError(f"no model section for process {process!r}")
    return (f".lib cornerMOSlv.lib {SECTIONS[process]}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n")


def values(text):
    """The 'name = number' lines of ngspice output, names in lower case."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unreadable value: {line.strip()}")
    return found


def fatal_lines(text):
    return [line for line in text.splitlines()
            if FATAL.search(line) and not NOT_FATAL.search(line)]


class Session:
    """One ngspice process reading commands from a pipe. The deck is sourced
    once, so the models are read once; points are stepped with alter,
    alterparam and reset."""

    def __init__(self, folder, deck):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", self.folder / ".spiceinit")
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "session.txt", "w")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.core_seconds = 0.0
        self.runs = 0
        self.command("set num_threads=1\nsource deck.sp")

    def command(self, text):
        """Send lines, return what ngspice printed; a fatal line raises."""
        if self.process.poll() is not None:
            raise SpiceError(f"{self.folder}: ngspice has exited")
        self.log.write(text + "\n")
        self.process.stdin.write(text + f"\necho {END}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.startswith(END):
                break
            lines.append(line)
        else:
            raise SpiceError(f"{self.folder}: ngspice stopped after: {text.splitlines()[-1]}")
        output = "".join(lines)
        self.log.write(output)
        bad = fatal_lines(output)
        if bad:
            raise SpiceError(f"{self.folder}: {bad[0].strip()}")
        return output

    def measure(self, text, names, may_fail=()):
        """Run lines that end in .meas commands; returns the named values.
        A missing value is None where may_fail lists it, else an error."""
        self.runs += 1
        found = values(self.command(text + "\ndestroy all"))
        result = {}
        for name in names:
            if name in found:
                result[name] = found[name]
            elif name in may_fail:
                result[name] = None
            else:
                raise SpiceError(f"{self.folder}: no value of {name} (run {self.runs})")
        return result

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.core_seconds = usage.ru_utime + usage.ru_stime
        self.process.stdout.close()
        self.log.close()
        return self.core_seconds

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        try:
            self.close()
        except ChildProcessError:
            pass
        return False
