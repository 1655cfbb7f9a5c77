#!/usr/bin/env python3
# ------------------------------------------------------------------ mutex.py
# arbnode skew sweep, one corner, for signoff
# ---------------------------------------------------------------------------

import os
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mutex.sp"
sys.path.insert(0, str(ROOT))

from suktree import mutex  # noqa: E402


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise mutex.BenchError(f"{name} is not set")
    return value


class Sweep:
    def __init__(self):
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.supply = float(setting("SIGNOFF_VDD"))
        self.stdcells = Path(setting("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        for path in (self.header, self.netlist, self.stdcells):
            if not path.is_file():
                raise mutex.BenchError(f"{path}: no such file")

    # ------------------------------------------------------------ one run
    def simulate(self, pointer, skew_ps):
        folder = self.folder / f"pointer{pointer}_skew{skew_ps:+.4f}ps"
        folder.mkdir()
        generator = random.Random(mutex.SEED)
        (folder / "case.inc").write_text(
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {self.stdcells}\n"
            f".param skew={skew_ps:.6f}p prime={pointer}\n"
            + mutex.noise_source("vnoise0", "set0_noisy", "set0_source", generator)
            + mutex.noise_source("vnoise1", "set1_noisy", "set1_source", generator))
        (folder / "mutex.sp").write_text(DECK.read_text())

        # Runs go one at a time: the sweep counts as one simulation.
        run = subprocess.run(["ngspice", "-b", "mutex.sp"], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / "run.log").write_text(log)
        if run.returncode != 0:
            raise mutex.BenchError(f"{folder.name}: ngspice exit {run.returncode}")
        mutex.check_log(log)
        return mutex.analyse(mutex.read_data(folder / "mutex.dat"), pointer, skew_ps, self.supply)

    # ------------------------------------------------------- one pointer
    def sweep(self, pointer):
        """Coarse skews, then a bisection on the skew where the winner changes."""
        coarse = [self.simulate(pointer, skew) for skew in mutex.COARSE_PS]
        try:
            low, high = mutex.flip_bracket(coarse)
        except mutex.BenchError as error:
            return coarse, [str(error)]
        fine = []
        for _ in range(mutex.BISECT_STEPS):
            middle = self.simulate(pointer, 0.5 * (low.skew_ps + high.skew_ps))
            fine.append(middle)
            if not middle.ok:
                break
            if middle.winner == low.winner:
                low = middle
            else:
                high = middle
        return coarse + fine, []


def main():
    try:
        bench = Sweep()
        results, problems = [], []
        for pointer in (0, 1):
            found, trouble = bench.sweep(pointer)
            results += found
            problems += trouble
    except mutex.BenchError as error:
        print(f"mutex bench error: {error}", file=sys.stderr)
        return 2

    for result in sorted(results, key=lambda r: (r.pointer, r.skew_ps)):
        print(result.line())
    for problem in problems:
        print(f"sweep: {problem}")
    worst, failed = mutex.summary(results)
    for pointer, result in sorted(worst.items()):
        print(f"worst resolution at pointer {pointer}: {result.resolve_ps:.1f} ps at a skew of {result.skew_ps:.3f} ps")
    print(f"runs {len(results)}, failed {failed}, sweeps without one change of winner {len(problems)}")
    print(f"errors = {failed + len(problems)}")
    if worst:
        print(f"resolve_ns = {max(result.resolve_ps for result in worst.values()) * 1e-3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
