import os
import sys
from pathlib import Path

from clavarn.raw import RawError, read_raw


def read_run(name):
    """Vectors of one raw file in the run folder that signoff names in SIGNOFF_DIR."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise RawError("SIGNOFF_DIR is not set")
    path = Path(directory) / name
    try:
        return path, read_raw(path)
    except FileNotFoundError:
        raise RawError(f"{path} is missing") from None


def read_vectors(name, required):
    """read_run, failing unless every required vector is there."""
    path, vectors = read_run(name)
    for vector in required:
        if vector not in vectors:
            raise RawError(f"{path} has no vector {vector}")
    return path, vectors


def fail(program, message):
    print(f"{program}: {message}", file=sys.stderr)
    return 1
