# ---------------------------------------------------------------------------
# post_helpers.py  Shared helpers of the post-script tests
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+", re.MULTILINE)


def load_case_generator(name):
    """Module namespace of tests/cases/NAME.py, which writes the test cases."""
    source = CASES / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                       OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", f"tools.{module}"],
                          cwd=REPOSITORY, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        result[name.strip()] = float(value)
    return result


def assert_failed(completed):
    """A post script that refused its input: an exit code, a reason on
    stderr, and no figure on stdout."""
    assert completed.returncode != 0
    assert completed.stderr.strip()
    assert not FIGURE.search(completed.stdout)


def run_post_without_folder(module):
    """A post script run with no SIGNOFF_DIR in its environment."""
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", f"tools.{module}"],
                          cwd=REPOSITORY, env=environment,
                          capture_output=True, text=True, timeout=120)


def assert_cases_match_generator(generator, folders, scratch):
    """The committed case folders are what tests/cases/GENERATOR writes today."""
    copy = scratch / "cases"
    copy.mkdir()
    shutil.copy(CASES / generator, copy)
    subprocess.run([sys.executable, str(copy / generator)],
                   check=True, timeout=120)
    for folder in folders:
        for path in sorted((CASES / folder).rglob("*")):
            if not path.is_file():
                continue
            relative = path.relative_to(CASES / folder)
            assert (copy / folder / relative).read_bytes() == \
                path.read_bytes(), f"{folder}/{relative} is stale"


def rewrite(old, new):
    """A text change that replaces the first old, which must be present."""
    def change(text):
        assert old in text
        return text.replace(old, new, 1)
    return change


def change_row(number, change_fields):
    def change(text):
        lines = text.splitlines(keepends=True)
        lines[number] = " ".join(change_fields(lines[number].split())) + "\n"
        return "".join(lines)
    return change


def drop_row(number):
    def change(text):
        lines = text.splitlines(keepends=True)
        del lines[number]
        return "".join(lines)
    return change
