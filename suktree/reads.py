# ------------------------------------------------------------------- reads.py
# Reads at the falling edge of SAMPLE, matched to input peaks
# ---------------------------------------------------------------------------
"""Run as ``python3 -m suktree.reads BENCH TABLE --deck DECK``, where TABLE is
written by the deck's ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames``
set, and DECK is the deck that wrote it."""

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

# A peak of the table must lie this close to the one that the deck applies.
# The 1 kOhm source resistance and the slice's input move it by well under 1 mV.
PEAK_TOLERANCE_V = 5e-3
PEAK_TOLERANCE_S = 50e-9

# The last row of a whole table lies on the deck's stop time
STOP_TOLERANCE_S = 1e-12

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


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
    grants: tuple = None

    @property
    def error(self):
        return self.volts - self.peak.volts

    @property
    def grant_differs(self):
        return self.grants is not None and self.grants != (self.channel,)


@dataclasses.dataclass
class Outcome:
    reads: list
    missing: list
    unmatched: list
    overlaps: list

    @property
    def address_errors(self):
        return sum(read.grant_differs for read in self.reads)

    @property
    def faults(self):
        return len(self.missing) + len(self.unmatched) + self.address_errors

    @property
    def worst_error(self):
        errors = [abs(read.error) for read in self.reads if read.peak]
        return max(errors) if errors else math.nan

    def part(self, start, stop):
        """The reads, misses and overlaps that fall within [start, stop)."""
        def inside(when):
            return start <= when < stop
        return Outcome([read for read in self.reads if inside(read.time)],
                       [peak for peak in self.missing if inside(peak.time)],
                       [read for read in self.unmatched if inside(read.time)],
                       [when for when in self.overlaps if inside(when)])


# -------------------------------------------------------------- deck input

def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)[a-z]*", text.strip().lower())
    if not found:
        raise MeasureError(f"{text!r} is not a SPICE number")
    scale = 1e6 if found.group(2) == "meg" else SUFFIXES[found.group(2)]
    return float(found.group(1)) * scale


def deck_lines(path):
    """Lines of a deck with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in raw[1:]:
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@dataclasses.dataclass
class Event:
    channel: int
    start: float
    volts: float


@dataclasses.dataclass
class Deck:
    events: list
    stop: float

    def sources(self, time):
        """Source voltage of every channel on the time grid, as the deck applies it."""
        waves = {channel: np.zeros_like(time) for channel in range(CHANNELS)}
        for event in self.events:
            x = np.clip((time - event.start) / 1e-6, 0.0, None)
            waves[event.channel] += event.volts * x * np.exp(1 - x)
        return waves


TERM = re.compile(r"([0-9.]+)\s*\*\s*\(\(time\s*-\s*([0-9.]+[a-z]*)\)\s*/\s*1u\)")


def read_deck(path):
    """CR-RC events of the bsrcK sources and the stop time of .tran."""
    events, stop = [], None
    for line in deck_lines(path):
        words = line.split()
        name = words[0].lower()
        if name == ".tran":
            if len(words) < 3:
                raise MeasureError(f"{path}: .tran without a stop time")
            stop = spice_number(words[2])
        found = re.fullmatch(r"bsrc([0-9])", name)
        if found:
            channel = int(found.group(1))
            terms = TERM.findall(line.lower())
            if not terms:
                raise MeasureError(f"{path}: no pulse in {words[0]}")
            events += [Event(channel, spice_number(start), float(volts)) for volts, start in terms]
    if stop is None:
        raise MeasureError(f"{path} has no .tran")
    if not events:
        raise MeasureError(f"{path} applies no pulse")
    return Deck(sorted(events, key=lambda event: event.start), stop)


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


def maxima(time, volts):
    """Indices of the local maxima above the floor."""
    return np.nonzero((volts[1:-1] >= volts[:-2]) & (volts[1:-1] > volts[2:]) & (volts[1:-1] > PEAK_FLOOR))[0] + 1


def peaks(time, volts, channel):
    """Local maxima above the floor that no larger value within the window hides."""
    found = []
    for index in maxima(time, volts):
        window = (time > time[index] - PEAK_WINDOW) & (time < time[index] + PEAK_WINDOW)
        if volts[index] >= volts[window].max():
            if not found or time[index] - found[-1].time > PEAK_WINDOW:
                found.append(Peak(channel, float(time[index]), float(volts[index])))
    return found


def applied_peaks(time, deck):
    """Every local maximum of the sources that the deck applies, pile-ups included."""
    sources = deck.sources(time)
    return [Peak(channel, float(time[index]), float(sources[channel][index]))
            for channel in range(CHANNELS) for index in maxima(time, sources[channel])]


def pin_peak(table, peak):
    """The input pin's own peak near an applied one, or None where it has none there."""
    time = table["time"]
    volts = column(table, f"in{peak.channel}")
    near = np.nonzero(np.abs(time - peak.time) < PEAK_TOLERANCE_S)[0]
    if len(near) == 0:
        return None
    index = near[np.argmax(volts[near])]
    if index in (0, len(time) - 1) or volts[index] < volts[index - 1] or volts[index] <= volts[index + 1]:
        return None
    if abs(volts[index] - peak.volts) >= PEAK_TOLERANCE_V:
        return None
    return Peak(peak.channel, float(time[index]), float(volts[index]))


# ------------------------------------------------------------- whole table

def check_complete(table, deck):
    """The table must reach the deck's stop time and hold every peak that it applies.

    Returns the input pins' peaks, one for each peak of the sources, so that a
    peak that a larger pile-up follows within the window is kept."""
    time = table["time"]
    if time[-1] < deck.stop - STOP_TOLERANCE_S:
        raise MeasureError(f"the table stops at {time[-1] * 1e6:.4f} us, before the deck's stop time of {deck.stop * 1e6:.4f} us")
    applied = applied_peaks(time, deck)
    found = []
    for peak in applied:
        pin = pin_peak(table, peak)
        if pin is None:
            raise MeasureError(f"the table misses the {peak.volts:.3f} V peak of IN{peak.channel}"
                               f" at {peak.time * 1e6:.4f} us that the deck applies")
        found.append(pin)
    for channel in range(CHANNELS):
        for peak in peaks(time, column(table, f"in{channel}"), channel):
            if not any(other.channel == channel and abs(other.time - peak.time) < PEAK_TOLERANCE_S for other in applied):
                raise MeasureError(f"the table has a {peak.volts:.3f} V peak on IN{channel}"
                                   f" at {peak.time * 1e6:.4f} us that the deck does not apply")
    return found


# ------------------------------------------------------------------- reads

def high_grants(table, supply, when):
    time = table["time"]
    return tuple(channel for channel in range(CHANNELS)
                 if value_at(time, column(table, f"gnt{channel}"), when) > supply / 2)


def reads(table, supply):
    """VOUT, the address and the high leaf grants at every falling edge of SAMPLE."""
    time = table["time"]
    found = []
    for when in crossings(time, column(table, "sample"), supply / 2, falling=True):
        bits = [value_at(time, column(table, f"addr{bit}"), when) > supply / 2 for bit in range(3)]
        if value_at(time, column(table, "valid"), when) < supply / 2:
            channel = -1
        else:
            channel = sum(1 << bit for bit, high in enumerate(bits) if high)
        found.append(Read(when, channel, value_at(time, column(table, "vout"), when),
                          grants=high_grants(table, supply, when)))
    return found


def match(all_peaks, all_reads):
    """Each peak must be read once, after it and before the channel is read again.

    A channel holds one of the peaks that came since its last read: normally
    the first, or a later one where the first came while the channel was
    blind. The read takes the pending peak nearest its value, and the other
    pending peaks of that channel are lost."""
    pending = {channel: [] for channel in range(CHANNELS)}
    upcoming = sorted(all_peaks, key=lambda peak: peak.time)
    missing, unmatched = [], []
    for read in sorted(all_reads, key=lambda read: read.time):
        while upcoming and upcoming[0].time < read.time:
            peak = upcoming.pop(0)
            pending[peak.channel].append(peak)
        queue = pending.get(read.channel, [])
        if queue:
            read.peak = min(queue, key=lambda peak: (abs(read.volts - peak.volts), peak.time))
            missing.extend(peak for peak in queue if peak is not read.peak)
            queue.clear()
        else:
            unmatched.append(read)
    missing += [peak for queue in pending.values() for peak in queue] + upcoming
    return sorted(missing, key=lambda peak: peak.time), unmatched


def overlaps(table, supply):
    """Start times of the episodes in which two or more leaf grants are high together."""
    time = table["time"]
    grants = np.array([column(table, f"gnt{channel}") > supply / 2 for channel in range(CHANNELS)])
    both = grants.sum(axis=0) > 1
    starts = np.nonzero(both[1:] & ~both[:-1])[0] + 1
    return ([float(time[0])] if both[0] else []) + [float(time[index]) for index in starts]


def outcome(table, supply, deck, grants=None):
    """grants: the leaf grants on the simulator's own time points, where
    overlaps are counted; the table's own grants stand in without it."""
    all_peaks = check_complete(table, deck)
    all_reads = reads(table, supply)
    missing, extra = match(all_peaks, all_reads)
    if grants is not None and grants["time"][-1] < table["time"][-1] - STOP_TOLERANCE_S:
        raise MeasureError(f"the grants stop at {grants['time'][-1] * 1e6:.4f} us, before the table")
    return Outcome(all_reads, missing, extra, overlaps(table if grants is None else grants, supply))


# --------------------------------------------------------------- reporting

def report(result, figure, prefix="", with_overlaps=True):
    lines = []
    for read in result.reads:
        grant = "" if not read.grant_differs else f"  leaf grants high {list(read.grants)}, not the address"
        if read.peak:
            lines.append(f"read  {read.time * 1e6:8.4f} us  channel {read.channel}  peak {read.peak.volts:.4f} V"
                         f"  at {read.peak.time * 1e6:.4f} us  vout {read.volts:.4f} V  error {read.error * 1e3:+.2f} mV{grant}")
        else:
            lines.append(f"read  {read.time * 1e6:8.4f} us  channel {read.channel}  vout {read.volts:.4f} V  no pending peak{grant}")
    for peak in result.missing:
        lines.append(f"missed  channel {peak.channel}  peak {peak.volts:.4f} V  at {peak.time * 1e6:.4f} us")
    count = result.faults + (len(result.overlaps) if with_overlaps else 0)
    lines.append(f"reads {len(result.reads)}, missing {len(result.missing)}, extra or misaddressed {len(result.unmatched)},"
                 f" address not the grant {result.address_errors}, overlapping grants {len(result.overlaps)}")
    lines.append(f"{prefix}{figure} = {count}")
    if not math.isnan(result.worst_error):
        lines.append(f"{prefix}error_mv = {result.worst_error * 1e3:.3f}")
    return "\n".join(lines)


def part_option(text):
    prefix, _, start = text.rpartition(":")
    if not re.fullmatch(r"[a-z_]*", prefix):
        raise argparse.ArgumentTypeError(f"{text!r}: a prefix of letters and underscores, then a colon and a time")
    try:
        return prefix, spice_number(start)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="reads of a suktree bench")
    parser.add_argument("bench", choices=["readout", "allflags"])
    parser.add_argument("table")
    parser.add_argument("--deck", required=True, help="the deck that wrote the table")
    parser.add_argument("--grants", required=True, help="the leaf grants on the simulator's own time points")
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--part", type=part_option, action="append", default=[],
                        help="PREFIX:START, figures of the events from START on under PREFIX")
    options = parser.parse_args(argv)
    parts = sorted(options.part or [("", 0.0)], key=lambda part: part[1])
    try:
        deck = read_deck(options.deck)
        result = outcome(load_table(options.table), options.supply, deck, load_table(options.grants))
    except MeasureError as error:
        print(f"reads: {error}", file=sys.stderr)
        return 2
    figure = "faults" if options.bench == "readout" else "errors"
    texts = []
    for index, (prefix, start) in enumerate(parts):
        stop = parts[index + 1][1] if index + 1 < len(parts) else math.inf
        piece = result.part(start, stop)
        if not piece.reads:
            print(f"reads: no falling edge of SAMPLE from {start * 1e6:.3f} us", file=sys.stderr)
            return 2
        texts.append(report(piece, figure, prefix, with_overlaps=options.bench == "allflags"))
    print("\n".join(texts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
