import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]


def run_post(module, directory, arguments=(), environment=None):
    """Run a post-processing module on a run folder, as signoff does."""
    environment = dict(os.environ if environment is None else environment, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed_figures(result):
    """The 'name = number' lines of a post's output."""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def assert_refused(result, mentioning):
    """A post that fails prints no figure and names what it missed."""
    assert result.returncode != 0
    assert result.stdout == ""
    assert mentioning in result.stderr
