# ---------------------------------------------------------------------------
# spec.py      template numbers read from doc/spec.rst
# ---------------------------------------------------------------------------

import functools
import pathlib
import re

from scstick import table


class SpecError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def template(root=table.ROOT):
    path = pathlib.Path(root) / "doc" / "spec.rst"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file")

    start = None
    for number, line in enumerate(lines):
        if line.strip() == ":name: template":
            start = number
            break
    if start is None:
        raise SpecError(f"{path}: no table named template")

    # simple table: rule, header, rule, rows, rule
    rules = [n for n in range(start, len(lines)) if re.fullmatch(r"\s*=+(\s+=+)*\s*", lines[n])]
    if len(rules) < 3:
        raise SpecError(f"{path}: template table is not closed")

    values = {}
    for number in range(rules[1] + 1, rules[2]):
        line = lines[number]
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < 3:
            raise SpecError(f"{path}:{number + 1}: template row has no value")
        key, value = fields[0], fields[1]
        try:
            values[key] = float(value)
        except ValueError:
            raise SpecError(f"{path}:{number + 1}: {key} has no number but '{value}'")
    return values
