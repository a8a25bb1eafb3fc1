import math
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


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stderr.startswith("error:"), result.stderr
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in result.stderr, result.stderr


def pair(f0, q, s):
    w0 = 2 * math.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def real_pole(fp, s):
    return 1 / (1 + s / (2 * math.pi * fp))


def write_ac(path, vectors, frequency):
    """A wrdata file of complex vectors over frequency, as ngspice writes it."""
    names = list(vectors)
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, value in enumerate(frequency):
        words = [f"{value:.12e}"]
        for name in names:
            words += [f"{vectors[name][index].real:.12e}", f"{vectors[name][index].imag:.12e}"]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_margin(gain, first, second):
    """Phase margin in deg and unity-gain frequency in Hz of gain / ((1 + s first) (1 + s second))."""
    a, b, c = first**2 * second**2, first**2 + second**2, 1 - gain**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(w * first) + math.atan(w * second)), w / (2 * math.pi)
