# =============================================================================
# test_threads.py : one BLAS thread in every bench and study script
# =============================================================================
import glob
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VARIABLES = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS")

# scripts that never load numpy
WITHOUT_NUMPY = {"cost_table.py", "datasheet_table.py"}

# Loads a script as signoff or make start it, but under another name, so its
# main() stays idle, and records the thread variables at the moment numpy is
# first looked up.
WATCH = """
import importlib.abc, json, os, runpy, sys

seen = []

class Watch(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path=None, target=None):
        if name == "numpy" and not seen:
            seen.append({key: os.environ.get(key) for key in %r})
        return None

sys.meta_path.insert(0, Watch())
sys.path.insert(0, os.path.dirname(sys.argv[1]))
runpy.run_path(sys.argv[1], run_name="imported")
print(json.dumps(seen[0] if seen else None))
"""


def scripts():
    paths = sorted(glob.glob(os.path.join(ROOT, "benches", "*.py"))
                   + glob.glob(os.path.join(ROOT, "studies", "*.py")))
    found = []
    for path in paths:
        with open(path) as handle:
            if handle.readline().startswith("#!"):
                found.append(path)
    return found


def threads_at_numpy(path):
    environment = {key: value for key, value in os.environ.items() if key not in VARIABLES}
    result = subprocess.run([sys.executable, "-c", WATCH % (VARIABLES,), path], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"{path}: {result.stderr.strip()}"
    return json.loads(result.stdout.splitlines()[-1])


def test_scripts_found():
    names = {os.path.basename(path) for path in scripts()}
    assert {"ssb_post.py", "trim.py", "records.py", "floor_table.py"} <= names
    assert WITHOUT_NUMPY <= names


@pytest.mark.parametrize("path", scripts(), ids=os.path.basename)
def test_one_thread_before_numpy(path):
    seen = threads_at_numpy(path)
    if os.path.basename(path) in WITHOUT_NUMPY:
        assert seen is None
    else:
        assert seen == {key: "1" for key in VARIABLES}


def test_late_setting_is_caught():
    seen = threads_at_numpy(os.path.join(ROOT, "tests", "cases", "blas_late.py"))
    assert seen == {key: None for key in VARIABLES}
