# ---------------------------------------------------------------------------
# search.py      bracketed secant search for constraints and limits
# ---------------------------------------------------------------------------

import math


class NotBracketed(Exception):
    def __init__(self, message, end, runs=0):
        super().__init__(message)
        self.end = end      # "passing" or "failing"
        self.runs = runs


class NotConverged(Exception):
    pass


def boundary(probe, passing, failing, resolution=1e-12, limit=30, guess=None, spread=20e-12):
    """The last passing point between the two fixed ends of a bracket.

    probe(t) returns a score: negative or zero passes, positive fails, and
    None fails with no size (a wrong value). With no guess, both ends are
    probed first. With a guess (a neighbour's result), the search starts
    there and steps towards the end it has not yet found, doubling the step
    from spread, and never beyond the bracket. Then the next point is the
    secant (Illinois) point where both sides have a score, else the
    midpoint. Returns (t, runs); t lies within resolution of a failing point.
    """
    runs = 0
    direction = math.copysign(1.0, failing - passing)

    def score(t):
        nonlocal runs
        if runs >= limit:
            raise NotConverged(f"{runs} runs, no boundary found")
        runs += 1
        value = probe(t)
        if value is not None and math.isnan(value):
            raise NotConverged(f"probe gave nan at {t!r}")
        return value

    def passes(value):
        return value is not None and value <= 0

    def inside(t):
        return (t - passing) * direction > 0 and (failing - t) * direction > 0

    # bracket
    if guess is None or not inside(guess):
        a, fa = passing, score(passing)
        if not passes(fa):
            raise NotBracketed(f"the passing end {passing!r} fails", "passing", runs)
        b, fb = failing, score(failing)
        if passes(fb):
            raise NotBracketed(f"the failing end {failing!r} passes", "failing", runs)
    else:
        first = score(guess)
        step = spread
        if passes(first):
            a, fa = guess, first
            while True:
                t = a + direction * step
                if not inside(t):
                    b, fb = failing, score(failing)
                    if passes(fb):
                        raise NotBracketed(f"the failing end {failing!r} passes", "failing", runs)
                    break
                value = score(t)
                if not passes(value):
                    b, fb = t, value
                    break
                a, fa, step = t, value, 2 * step
        else:
            b, fb = guess, first
            while True:
                t = b - direction * step
                if not inside(t):
                    a, fa = passing, score(passing)
                    if not passes(fa):
                        raise NotBracketed(f"the passing end {passing!r} fails", "passing", runs)
                    break
                value = score(t)
                if passes(value):
                    a, fa = t, value
                    break
                b, fb, step = t, value, 2 * step

    # narrow
    kept = None
    while abs(b - a) > resolution:
        if fb is not None and fb != fa:
            t = b - fb * (b - a) / (fb - fa)
            edge = resolution / 2
            t = min(max(t, min(a, b) + edge), max(a, b) - edge)
        else:
            t = (a + b) / 2
        value = score(t)
        if passes(value):
            a, fa = t, value
            if kept == "failing" and fb is not None:
                fb /= 2
            kept = "failing"
        else:
            b, fb = t, value
            if kept == "passing":
                fa /= 2
            kept = "passing"
    return a, runs


def boundary_of_all(probes, passing, failing, resolution=1e-12, limit=30, guess=None, spread=20e-12,
                    open_failing=False):
    """The last point that every probe passes: the boundary of the first
    probe, moved towards the passing end by each further probe that fails
    there. Each probe must pass everywhere between its boundary and the
    passing end. With open_failing, a probe that passes even at the failing
    end has that end as its boundary. Each search has its own run limit.
    Returns (t, runs)."""
    t, runs = None, 0
    for probe in probes:
        if t is not None:
            runs += 1
            value = probe(t)
            if value is not None and math.isnan(value):
                raise NotConverged(f"probe gave nan at {t!r}")
            if value is not None and value <= 0:
                continue
            guess = t
        try:
            t, more = boundary(probe, passing, failing, resolution, limit, guess, spread)
        except NotBracketed as error:
            if not (open_failing and error.end == "failing"):
                raise
            t, more = failing, error.runs
        runs += more
    return t, runs
