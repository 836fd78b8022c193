"""Wall time and peak memory of lougyr size for one kit, at the design target and at a target away from it.

    python doc/size_benchmark.py [KIT]      from the project's root, after make

Peak memory is the largest resident set of any one process of the run, the Python of lougyr size
or one of its ngspice runs, which run one at a time with one thread each.
"""

import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = {
    "design target, committed centring": [],
    "f0 = 0.85 MHz, Q = 2.5, C1 = 3 pF, CF = 4 pF": ["--f0", "850k", "--q", "2.5", "--c1", "3p", "--cf", "4p"],
}


def one(kit, words):
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        done = subprocess.run([sys.executable, "-m", "lougyr.cli", "size", "--kit", kit, *words, "--out", f"{folder}/out",
                               "--work", f"{folder}/work"], cwd=ROOT, capture_output=True, text=True)
        wall = time.perf_counter() - start
    if done.returncode:
        raise SystemExit(f"lougyr size {' '.join(words)} exited {done.returncode}: {done.stderr.strip()}")
    # kilobytes on Linux
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"{wall:.1f} {peak:.0f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--one"]:
        one(sys.argv[2], sys.argv[3:])
        sys.exit()
    kit = sys.argv[1] if len(sys.argv) > 1 else "sky130"
    print(f"lougyr size --kit {kit}")
    for name, words in CASES.items():
        # each case in a process of its own, so that its children's peak is its own
        found = subprocess.run([sys.executable, __file__, "--one", kit, *words], capture_output=True, text=True, check=True)
        wall, peak = found.stdout.split()
        print(f"  {name}: {wall} s, {peak} MB")
