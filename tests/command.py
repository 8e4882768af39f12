"""Run a measurement's command line as a bench's post would"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_module(module, arguments, env=None):
    """Return (exit code, printed figures, stderr) of python -m module with the arguments."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    done = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    print(done.stderr, end="")
    return done.returncode, figures, done.stderr
