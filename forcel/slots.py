"""Slots for the ngspice runs that the command benches start beside signoff's own:
each run holds one of SLOTS lock files while it lives, so that the benches' runs
at every corner stay within the machine's memory (about 1.7 GB a whole-filter run
on the extracted pole; with signoff's seven, twelve at most)."""
from __future__ import annotations

import fcntl
import os
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

SLOTS = int(os.environ.get("FORCEL_NGSPICE_SLOTS", "5"))
DIR = Path(os.environ.get("FORCEL_SLOTS_DIR", Path(tempfile.gettempdir()) / "forcel-ngspice-slots"))


def acquire():
    """Block until a slot is free; return its open file (close it to free the slot)."""
    DIR.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(SLOTS):
            fh = open(DIR / f"slot{k}", "w")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return fh
            except BlockingIOError:
                fh.close()
        time.sleep(0.5)


@contextmanager
def slot():
    fh = acquire()
    try:
        yield
    finally:
        fh.close()
