# ---------------------------------------------------------------------------
# check.py      scstick check: layout checks through signoff
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys

from scstick import table

CONFIG = "signoff/scstick.toml"
GROUPS = "drc,lvs,abutment,spec"


def main(argv):
    if argv != ["all"]:
        print("usage: scstick check all", file=sys.stderr)
        return 2
    if shutil.which("signoff") is None:
        print("scstick check: signoff is not on PATH", file=sys.stderr)
        return 1

    result = subprocess.run(["signoff", "run", CONFIG, "--only", GROUPS],
                            cwd=table.ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    print("\n".join(lines))
    verdict = next((line for line in reversed(lines) if line.startswith("SIGNOFF ")), None)
    if verdict is None:
        print("scstick check: signoff printed no verdict", file=sys.stderr)
        return 1
    return result.returncode
