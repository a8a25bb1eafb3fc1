import os
import subprocess
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1] / "tools"


def run(tool, *args, cwd=None):
    # numpy would start a thread a core for its blas
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(TOOLS / tool), *map(str, args)], capture_output=True,
                          text=True, timeout=60, env=environment, cwd=cwd)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name.strip()] = float(value)
    return found
