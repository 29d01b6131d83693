"""ngspice in batch mode for the command benches, and the checks on what it writes."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"\berror\b|aborted|fatal|no such vector|not found|cannot", re.IGNORECASE)


class SimulationError(Exception):
    pass


def check_log(path):
    """The log's lines, once no line of it reports a failure."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise SimulationError(f"cannot read {path}: {exc.strerror or exc}") from None
    for number, line in enumerate(lines, 1):
        if FAILURE.search(line) and not line.startswith("Warning: redefinition of .subckt"):
            raise SimulationError(f"{path}:{number}: {line.strip()}")
    return lines


def run(deck_path, log_path):
    # Notes go to stderr unbuffered, so they get their own file to keep the
    # printed values whole, and both files are searched for failures.
    messages = log_path.with_suffix(".err")
    with open(log_path, "w") as log, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log, stderr=errors)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")
    check_log(messages)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value
