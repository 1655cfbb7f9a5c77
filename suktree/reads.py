# ------------------------------------------------------------------- reads.py
# Reads at the falling edge of SAMPLE, matched to input peaks
# ---------------------------------------------------------------------------
"""Run as ``python3 -m suktree.reads BENCH TABLE``, where TABLE is written by
the deck's ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames`` set."""

import argparse
import dataclasses
import math
import re
import sys

import numpy as np

CHANNELS = 8

# Smallest peak that counts as an event, above the 0.1 V baseline
PEAK_FLOOR = 0.12

# Peaks of one channel closer than this are one event
PEAK_WINDOW = 1.5e-6


class MeasureError(Exception):
    pass


@dataclasses.dataclass
class Peak:
    channel: int
    time: float
    volts: float


@dataclasses.dataclass
class Read:
    time: float
    channel: int
    volts: float
    peak: Peak = None

    @property
    def error(self):
        return self.volts - self.peak.volts


@dataclasses.dataclass
class Outcome:
    reads: list
    missing: list
    unmatched: list
    overlaps: int

    @property
    def faults(self):
        return len(self.missing) + len(self.unmatched)

    @property
    def worst_error(self):
        errors = [abs(read.error) for read in self.reads if read.peak]
        return max(errors) if errors else math.nan


# ------------------------------------------------------------- table input

def load_table(path):
    """Columns of a wrdata file by name, the scale first."""
    try:
        with open(path) as handle:
            names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in handle.readline().split()]
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(names) < 2 or not rows:
        raise MeasureError(f"{path} holds no table")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of another width than its header")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} has a value that is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"the scale of {path} does not rise")
    columns = {name.lower(): values[:, index] for index, name in enumerate(names)}
    columns["time"] = values[:, 0]
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no column {name}") from None


# ------------------------------------------------------------ waveform steps

def crossings(time, volts, level, falling):
    """Times where a waveform crosses level, by linear interpolation."""
    above = volts > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    share = (level - volts[edges]) / (volts[edges + 1] - volts[edges])
    return list(time[edges] + share * (time[edges + 1] - time[edges]))


def value_at(time, volts, when):
    return float(np.interp(when, time, volts))


def peaks(time, volts, channel):
    """Local maxima above the floor, one per event."""
    found = []
    candidates = np.nonzero((volts[1:-1] >= volts[:-2]) & (volts[1:-1] > volts[2:]) & (volts[1:-1] > PEAK_FLOOR))[0] + 1
    for index in candidates:
        window = (time > time[index] - PEAK_WINDOW) & (time < time[index] + PEAK_WINDOW)
        if volts[index] >= volts[window].max():
            if not found or time[index] - found[-1].time > PEAK_WINDOW:
                found.append(Peak(channel, float(time[index]), float(volts[index])))
    return found


# ------------------------------------------------------------------- reads

def reads(table, supply):
    """VOUT and the address at every falling edge of SAMPLE."""
    time = table["time"]
    found = []
    for when in crossings(time, column(table, "sample"), supply / 2, falling=True):
        bits = [value_at(time, column(table, f"addr{bit}"), when) > supply / 2 for bit in range(3)]
        if value_at(time, column(table, "valid"), when) < supply / 2:
            channel = -1
        else:
            channel = sum(1 << bit for bit, high in enumerate(bits) if high)
        found.append(Read(when, channel, value_at(time, column(table, "vout"), when)))
    return found


def match(all_peaks, all_reads):
    """Each peak must be read once, after it and before the channel is cleared again.

    A channel holds its first peak until it is read, so a read takes the oldest
    pending peak of its channel, and later ones on that channel are lost."""
    pending = {channel: [] for channel in range(CHANNELS)}
    upcoming = sorted(all_peaks, key=lambda peak: peak.time)
    missing, unmatched = [], []
    for read in sorted(all_reads, key=lambda read: read.time):
        while upcoming and upcoming[0].time < read.time:
            peak = upcoming.pop(0)
            pending[peak.channel].append(peak)
        queue = pending.get(read.channel, [])
        if queue:
            read.peak = queue.pop(0)
            missing.extend(queue)
            queue.clear()
        else:
            unmatched.append(read)
    missing += [peak for queue in pending.values() for peak in queue] + upcoming
    return sorted(missing, key=lambda peak: peak.time), unmatched


def overlaps(table, supply):
    """Instants at which two or more leaf grants are high together, counted once per episode."""
    grants = np.array([column(table, f"gnt{channel}") > supply / 2 for channel in range(CHANNELS)])
    both = grants.sum(axis=0) > 1
    return int(np.count_nonzero(both[1:] & ~both[:-1]) + both[0])


def outcome(table, supply, with_grants):
    time = table["time"]
    all_peaks = [peak for channel in range(CHANNELS) for peak in peaks(time, column(table, f"in{channel}"), channel)]
    all_reads = reads(table, supply)
    missing, extra = match(all_peaks, all_reads)
    return Outcome(all_reads, missing, extra, overlaps(table, supply) if with_grants else 0)


# --------------------------------------------------------------- reporting

def report(result, figure):
    lines = []
    for read in result.reads:
        if read.peak:
            lines.append(f"read  {read.time * 1e6:8.4f} us  channel {read.channel}  peak {read.peak.volts:.4f} V"
                         f"  at {read.peak.time * 1e6:.4f} us  vout {read.volts:.4f} V  error {read.error * 1e3:+.2f} mV")
        else:
            lines.append(f"read  {read.time * 1e6:8.4f} us  channel {read.channel}  vout {read.volts:.4f} V  no pending peak")
    for peak in result.missing:
        lines.append(f"missed  channel {peak.channel}  peak {peak.volts:.4f} V  at {peak.time * 1e6:.4f} us")
    lines.append(f"reads {len(result.reads)}, missing {len(result.missing)}, extra or misaddressed {len(result.unmatched)}, overlapping grants {result.overlaps}")
    lines.append(f"{figure} = {result.faults + result.overlaps}")
    if not math.isnan(result.worst_error):
        lines.append(f"error_mv = {result.worst_error * 1e3:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reads of a suktree bench")
    parser.add_argument("bench", choices=["readout", "allflags"])
    parser.add_argument("table")
    parser.add_argument("--supply", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        table = load_table(options.table)
        result = outcome(table, options.supply, with_grants=options.bench == "allflags")
    except MeasureError as error:
        print(f"reads: {error}", file=sys.stderr)
        return 2
    if not result.reads:
        print("reads: no falling edge of SAMPLE", file=sys.stderr)
        return 2
    print(report(result, "faults" if options.bench == "readout" else "errors"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
