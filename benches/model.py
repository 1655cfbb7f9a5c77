#!/usr/bin/env python3
# ------------------------------------------------------------------ model.py
# Model parameters from block runs, then its figures
# ---------------------------------------------------------------------------

import argparse
import csv
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SLICEMC = ROOT / "benches" / "slicemc.sp"
sys.path.insert(0, str(ROOT))

from suktree import blocks, model  # noqa: E402
from suktree.reads import MeasureError  # noqa: E402

# Pulse start of the channel deck, and how far into its pulse the exit deck starts
CHANNEL_START = 0.6e-6
EXIT_SHIFT = 3.4e-6

# Event loss: rates per channel, and the one printed as a figure
RATES_KCPS = [1, 2, 5, 10, 20, 50, 100, 200, 500]
FIGURE_RATE_KCPS = 100
EVENTS = 20000
SEED = 20240611

# The kit's rppd must give 4kTR in .noise, within this ratio either way
RESISTOR_NOISE_TOLERANCE = 1.2

# A singular matrix at an operating point is only a warning that gmin
# stepping resolves, and a run that does not converge prints one of these.
LOG_ERRORS = re.compile(r"\berror\b|too small|aborted|failed|not found|cannot|no such", re.I)


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ------------------------------------------------------------------ runs

class Runs:
    def __init__(self):
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.supply = float(setting("SIGNOFF_VDD"))
        self.celsius = float(setting("SIGNOFF_TEMP"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

    def simulate(self, name, text, params=""):
        """Writes the deck and its case.inc into a folder of its own and runs it"""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "case.inc").write_text(f".include {self.header}\n.include {self.netlist}\n{params}")
        (folder / f"{name}.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / "run.log").write_text(log)
        if run.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {run.returncode}")
        for line in log.splitlines():
            if LOG_ERRORS.search(line):
                raise BenchError(f"{name}: {line.strip()}")
        return folder, log

    def block(self, name, params=""):
        return self.simulate(name, (DECKS / f"{name}.sp").read_text(), params)


def microseconds(name, value):
    return f".param {name}={value * 1e6:.6g}u\n"


def write_table(path, rows, digits):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.{digits}g}" for key, value in row.items()})


# ------------------------------------------------------------ parameters

def capacitances(runs, deck="cap"):
    _, log = runs.block(deck)
    c_hold, c_path = blocks.need(blocks.results(log, "cap"), "hold_f", "path_f")
    return c_hold, c_path


def parameters(runs):
    c_hold, c_path = capacitances(runs)

    folder, _ = runs.block("channel", microseconds("start", CHANNEL_START))
    peaks, helds, delays = blocks.channel(folder / "channel.dat", runs.supply, CHANNEL_START)
    channel = model.Channel.through(peaks, helds)

    folder, _ = runs.block("droop")
    droop = blocks.droop(folder / "droop.dat")

    folder, _ = runs.block("read")
    reads = blocks.read(folder / "read.dat", runs.supply, model.SAMPLE_DELAY)
    path = model.Path(c_hold, c_path, reads["precharge"], reads["level"])
    path = path.with_charge(reads["holds"], reads["afters"])

    folder, log = runs.block("buffer")
    offset, slope = blocks.transfer(folder / "transfer.dat")
    crossover, margin = blocks.loop(folder / "loop.dat")
    slew_up, slew_down = blocks.slew(folder / "step.dat")
    buffer = model.Buffer(offset, slope, crossover, margin, slew_up, slew_down)
    buffer_noise, = blocks.need(blocks.results(log, "noise"), "buffer_v")

    built = model.Model(channel, (tuple(peaks), tuple(delays)), blocks.CAPTURE_AFTER_FLAG, droop, path, buffer)
    return built, reads, buffer_noise


def noise(runs):
    _, log = runs.block("noise")
    found = blocks.results(log, "noise")
    pair, density = blocks.need(found, "pair_ohm", "pair_density")
    holds = blocks.need(found, "hold1_v", "hold2_v", "hold3_v")
    # Two equal resistors in series seen from their middle: R/4 of the pair
    ratio = density ** 2 / model.thermal_density(pair / 4, runs.celsius) ** 2
    if not 1 / RESISTOR_NOISE_TOLERANCE < ratio < RESISTOR_NOISE_TOLERANCE:
        raise BenchError(f"the kit's rppd gives {ratio:.3f} of its thermal noise power in .noise")
    return max(holds), ratio


# ------------------------------------------------------------- transistors

def transistors(runs):
    text = SLICEMC.read_text()
    title, body = text.split("\n", 1)
    _, log = runs.simulate("slicemc", f"{title}\n.include case.inc\n{body}")
    return blocks.slicemc(SLICEMC, log)


# ------------------------------------------------------------------ loss

def loss_table(dead_time, flag_delay, release, folder):
    rows = []
    for rate_kcps in RATES_KCPS:
        rate = rate_kcps * 1e3
        traffic = model.simulate_loss(rate, dead_time, flag_delay, release, events=EVENTS, seed=SEED)
        rows.append({
            "rate_kcps": rate_kcps,
            "loss_pct": 100 * traffic.loss,
            "paralyzable_pct": 100 * model.paralyzable_loss(rate, dead_time),
            "nonparalyzable_pct": 100 * model.nonparalyzable_loss(rate, dead_time),
            "piled_pct": 100 * traffic.pileup,
            "mean_wait_ns": 1e9 * sum(traffic.waits) / len(traffic.waits),
        })
    write_table(folder / "loss.csv", rows, 4)
    return rows


# ------------------------------------------------------------------ benches

def share_bench(runs):
    c_hold, c_path = capacitances(runs, "share")
    print(f"C_hold {c_hold * 1e12:.4f} pF (hold cell), C_path {c_path * 1e15:.2f} fF (granted path with the drawn slices on L0)")
    print(f"share_pct = {100 * model.share_ratio(c_hold, c_path):.4f}")
    print(f"ktc_uv = {1e6 * model.ktc_noise(c_hold, runs.celsius):.2f}")


def model_bench(runs):
    built, reads, buffer_noise = parameters(runs)
    hold_noise, resistor_ratio = noise(runs)
    cases = transistors(runs)

    path, buffer = built.path, built.buffer
    print(f"channel: held {built.channel.gain:.6f} x peak {built.channel.offset * 1e3:+.4f} mV")
    print(f"path: C_hold {path.c_hold * 1e12:.4f} pF, C_path {path.c_path * 1e15:.2f} fF, "
          f"precharge {path.precharge:.4f} V, at CONNECT {path.level:.4f} V, "
          f"switch charge {path.q0 * 1e15:+.3f} fC {path.q1 * 1e15:+.3f} fC/V")
    print(f"buffer: offset {buffer.offset * 1e3:+.3f} mV, slope {buffer.slope * 1e3:+.3f} mV/V, "
          f"crossover {buffer.crossover / 1e6:.2f} MHz at {buffer.margin_deg:.1f} deg, "
          f"slew {buffer.slew_up / 1e6:.1f} and {buffer.slew_down / 1e6:.1f} V/us")
    for level, rate in zip(built.droop.levels, built.droop.rates):
        print(f"droop at {level:.3f} V: {rate * 1e-3:+.4f} mV/us")

    # The read deck's own holds through the read equations, as a check
    for hold, output in zip(reads["holds"], reads["outputs"]):
        bus = path.shared(hold)
        print(f"read deck, hold {hold:.4f} V: VOUT {output:.5f} V, equations {buffer.static(bus):.5f} V")

    rows, worst = [], 0.0
    for slice_name, peak, measured, sample in cases:
        read = model.Read(sample - model.SAMPLE_DELAY)
        terms = built.terms(peak, read)
        predicted = sum(terms.values())
        worst = max(worst, abs(predicted - measured))
        rows.append({"peak_v": peak, "transistors_mv": 1e3 * measured, "model_mv": 1e3 * predicted,
                     **{f"{name}_mv": 1e3 * value for name, value in terms.items()}})
        listed = ", ".join(f"{name} {value * 1e3:+.3f}" for name, value in terms.items())
        print(f"peak {peak:.4f} V (slice {slice_name}): transistors {measured * 1e3:+.3f} mV, "
              f"model {predicted * 1e3:+.3f} mV ({listed})")
    write_table(runs.folder / "terms.csv", rows, 5)
    print(f"agree_mv = {1e3 * worst:.4f}")

    # Noise at the falling edge of SAMPLE
    ktc = model.ktc_noise(path.c_hold, runs.celsius)
    total = model.rms_sum(hold_noise, buffer_noise)
    print(f"poly resistors: the kit's rppd gives {resistor_ratio:.3f} of 4kTR in .noise")
    print(f"hold in tracking {hold_noise * 1e6:.1f} uV, buffer at VOUT {buffer_noise * 1e6:.1f} uV (estimates from .noise)")
    print(f"ktc_uv = {ktc * 1e6:.2f}")
    print(f"noise_uv = {total * 1e6:.1f}")
    print(f"share_pct = {100 * path.ratio:.4f}")

    # Dead time and loss under Poisson arrivals
    folder, _ = runs.block("exit", microseconds("shift", EXIT_SHIFT))
    dead_time = blocks.exit_time(folder / "exit.dat", runs.supply, EXIT_SHIFT)
    flag_delay = built.flag(max(built.flag_delay[0]))
    folder, _ = runs.block("release")
    release = blocks.release_time(folder / "release.dat", runs.supply)
    table = loss_table(dead_time, flag_delay, release, runs.folder)
    print(f"dead_time_us = {dead_time * 1e6:.4f}")
    print(f"release after the end of a read {release * 1e9:.1f} ns")
    for row in table:
        print(f"loss at {row['rate_kcps']} kcps: {row['loss_pct']:.2f} %, paralyzable formula "
              f"{row['paralyzable_pct']:.2f} %, non-paralyzable {row['nonparalyzable_pct']:.2f} %, "
              f"piled up {row['piled_pct']:.2f} %")
    figure = next(row for row in table if row["rate_kcps"] == FIGURE_RATE_KCPS)
    print(f"loss_pct_100k = {figure['loss_pct']:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "share"])
    arguments = parser.parse_args()
    try:
        runs = Runs()
        if arguments.bench == "share":
            share_bench(runs)
        else:
            model_bench(runs)
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        return 2
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
