"""Command bench plumbing"""

import os
import re

# ngspice log lines after which a run is not to be trusted
PROBLEM = re.compile(r"\berror\b|aborted|timestep too small|singular|not a valid|is not available",
                     re.I)


class BenchFailure(Exception):
    """A check that did not pass, or a run that did not complete."""


def signoff_settings(names):
    """The signoff variables a bench needs, with its header and netlist present as files."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailure(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in settings and not os.path.isfile(settings[name]):
            raise BenchFailure(f"{name} names no file: {settings[name]}")
    return settings


def log_problems(text):
    """The lines of an ngspice log that report an error, an abort or an ignored line."""
    return [line for line in text.splitlines() if PROBLEM.search(line)]
