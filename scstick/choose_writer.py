# ---------------------------------------------------------------------------
# choose_writer.py      set-up choice of the netlist writer
# ---------------------------------------------------------------------------

# Run as "python3 -m scstick.choose_writer" from the repository root. The
# venv is made with the interpreter that runs this script.

import pathlib
import subprocess
import sys

from scstick.netlist import CHOICE_FILE, ROOT, VENV

PACKAGES = ("hdl21==7.0.0", "ihp-hdl21==7.0.0")
PROBE    = ("from importlib.metadata import version; "
            "import hdl21, ihp_hdl21; "
            "print(version('hdl21'), version('ihp-hdl21'))")


def run(command, root):
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode == 0:
        return None
    shown = " ".join(["python3" if word == sys.executable else word for word in command])
    tail = (result.stderr or result.stdout).strip().splitlines()
    return f"{shown} failed (exit {result.returncode})" + (f": {tail[-1]}" if tail else "")


def installed(python, root):
    if not python.exists():
        return False
    result = subprocess.run([str(python), "-c", PROBE], cwd=root, capture_output=True, text=True)
    return result.returncode == 0 and result.stdout.split() == ["7.0.0", "7.0.0"]


def build_venv(root):
    python = root / VENV / "bin" / "python"
    if installed(python, root):
        return None

    steps = [[sys.executable, "-m", "venv", VENV],
             [f"{VENV}/bin/python", "-m", "pip", "install", "--quiet", *PACKAGES]]
    for command in steps:
        failure = run(command, root)
        if failure:
            return failure

    if not installed(python, root):
        return f"{VENV} was built, but hdl21 and ihp-hdl21 7.0.0 do not import"
    return None


def choose(root=ROOT):
    root = pathlib.Path(root)
    failure = build_venv(root)
    if failure:
        text = f"plain\nreason: {failure}\n"
    else:
        text = "hdl21\n"
    (root / CHOICE_FILE).write_text(text)
    return text


def main(argv=None):
    text = choose()
    print(f"{CHOICE_FILE}: {text.strip()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
