"""Record runs too long for CI in doc/records.md"""

import argparse
import datetime
import os
import re
import shlex
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "doc", "records.md")
HEADER = """# Records

Runs too long for CI, each written here by `records/record.py` from the make target named in
its heading, failures included. From the first record of 2026-12-23 on, the core (three stages,
the ring and three banks) is simulated from its extracted layout and every other block from its
schematic; each heading names the commit that was run.
"""
# lines of a signoff sim log worth keeping: each bench's figures, each row's verdict and
# the lines of a result table
KEPT = re.compile(r"^(\S+ \S+: |row |sample |\|)")


def say(message):
    print(f"record: {message}", flush=True)


def run(command):
    """Run one command; return its exit code and the lines worth keeping."""
    say(f"running {command}")
    done = subprocess.run(shlex.split(command), cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if KEPT.match(line)]
    if not lines:
        lines = (done.stdout + done.stderr).splitlines()[-5:]
    say(f"exit {done.returncode}, {len(lines)} lines kept")
    return done.returncode, lines


def main():
    parser = argparse.ArgumentParser(description="Run commands and append their results to doc/records.md.")
    parser.add_argument("target", help="the make target, for the heading")
    parser.add_argument("commands", nargs="+", help="each command, quoted")
    arguments = parser.parse_args()

    # name the commit before the run, since later commits may land while it runs
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "no commit"

    # run every command, even after a failure, so that the record is whole
    sections, failed = [], 0
    for command in arguments.commands:
        code, lines = run(command)
        failed += code != 0
        verdict = "finished" if code == 0 else f"FAILED (exit {code})"
        sections.append(f"`{command}`: {verdict}\n\n```\n" + "\n".join(lines) + "\n```\n")

    # append the record
    today = datetime.date.today().isoformat()
    text = open(RECORDS).read() if os.path.exists(RECORDS) else HEADER
    text += f"\n## make {arguments.target}, {today}, commit {commit}\n\n" + "\n".join(sections)
    with open(RECORDS, "w") as handle:
        handle.write(text)
    say(f"appended to {os.path.relpath(RECORDS, ROOT)}; {failed} of {len(arguments.commands)} commands failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
