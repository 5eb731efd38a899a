"""Shared command-line plumbing: input paths, figure lines and failure exits."""
import math
import os
import sys

from gisanode.errors import MeasureError


def resolve(path):
    """Relative paths name files in $SIGNOFF_DIR when it is set, else in the working directory."""
    if os.path.isabs(path):
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return path
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR={folder} is not a directory")
    return os.path.join(folder, path)


def number_list(text):
    """Parse a comma-separated list of numbers such as 0.25,0.5,1."""
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"not a comma-separated list of numbers: {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite number in {text!r}")
    return values


def format_figures(figures):
    """Lines `name = number`; refuses a figure that is not a finite number."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value!r}")
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


FALLBACK = "Transient op started"
SET_ASIDE = "op: set aside an op from ngspice's transient op"


def check_fallbacks(text, path):
    """Refuse a log in which an op came from ngspice's transient fallback and the deck did not set it aside.

    The operating point search (benches/operating_point.spice) sets aside every op of its own that comes
    from the fallback and says so once for each; any fallback beyond those is the op that the analyses start
    from. More set-aside lines than fallbacks mean a garbled log.
    """
    fallbacks = text.count(FALLBACK)
    set_aside = text.count(SET_ASIDE)
    if fallbacks > set_aside:
        raise MeasureError(f"{path}: the operating point came from the transient fallback, not from Newton")
    if set_aside > fallbacks:
        raise MeasureError(f"{path}: {set_aside} ops were set aside but ngspice reports {fallbacks} transient ops")


def check_run_log():
    """Inside a sign-off run, refuse an operating point that came from ngspice's transient fallback.

    Every deck searches its operating point and solves it by Newton (benches/operating_point.spice); a
    transient from power-on would leave the slow gate filter short of its value.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the simulator log {path}: {error}") from None
    check_fallbacks(text, path)


def run(prog, measure, argv=None):
    """Call measure(argv) -> figures (or finished text), print them; exit 1 with a message on stderr on failure."""
    try:
        check_run_log()
        result = measure(argv)
        text = result if isinstance(result, str) else format_figures(result)
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.stdout.write(text)
