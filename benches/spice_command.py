"""Plumbing shared by the command benches that write and run their own decks."""
import os
import pathlib
import re
import subprocess
import time

SETTINGS = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]


class BenchError(Exception):
    """A simulation that failed or left no result."""


def environment():
    """The run's settings from signoff, with the seed as a whole number."""
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in SETTINGS}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(settings[name]).is_file():
            raise BenchError(f"{name} names no file: {settings[name]}")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a whole number: {seed}")
    settings["seed"] = int(seed)
    return settings


def run_ngspice(run, name, text, outputs, say):
    """Run deck `name` in `run`, and return its log once every output file is there."""
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log = run / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as target:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=target,
                                stderr=subprocess.STDOUT).returncode
    say(f"{name}.sp ran in {time.monotonic() - start:.0f} s, exit status {status}")
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    for output in outputs:
        if not (run / output).is_file() or (run / output).stat().st_size == 0:
            raise BenchError(f"{deck} wrote no {output}, see {log}")
    return text
