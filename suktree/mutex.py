# ------------------------------------------------------------------ mutex.py
# Grant checks of one arbnode under skewed requests
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

# One edge ahead of tcontest in the deck, after the priming grant is over
CONTEST_START = 7e-9

COLUMNS = ["time", "v(r0)", "v(r1)", "v(g0)", "v(g1)"]
COARSE_PS = [-200, -50, -10, 0, 10, 50, 200]
BISECT_STEPS = 7
SEED = 20240611

# Beyond this skew the earlier side has its grant before the other arrives
CLEAR_SKEW_PS = 100


class BenchError(Exception):
    """A run that failed, or output that could not be read."""


@dataclass
class Result:
    pointer: int
    skew_ps: float
    measured_ps: float = 0.0
    winner: int = -1
    resolve_ps: float = 0.0
    handover_ps: float = 0.0
    overlap_mv: float = 0.0
    faults: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.faults

    def line(self):
        status = "ok" if self.ok else "FAIL " + "; ".join(self.faults)
        return (f"pointer={self.pointer} skew_ps={self.skew_ps:9.3f} "
                f"measured_ps={self.measured_ps:9.3f} winner={self.winner} "
                f"resolve_ps={self.resolve_ps:7.1f} handover_ps={self.handover_ps:7.1f} "
                f"overlap_mv={self.overlap_mv:6.1f} status={status}")


# ---------------------------------------------------------------- waveforms

def crossings(time, values, level, rising):
    """Interpolated times where values pass level in one direction."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        if rising and before < level <= after or not rising and before >= level > after:
            share = (level - before) / (after - before)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, when):
    for k in range(1, len(time)):
        if time[k] >= when:
            span = time[k] - time[k - 1]
            share = 0.0 if span == 0 else (when - time[k - 1]) / span
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def overlap(time, first, second):
    """Highest level both signals hold at once, crossings included."""
    highest = min(first[0], second[0])
    for k in range(1, len(time)):
        highest = max(highest, min(first[k], second[k]))
        gap_before = first[k - 1] - second[k - 1]
        gap_after = first[k] - second[k]
        if gap_before * gap_after < 0:
            share = gap_before / (gap_before - gap_after)
            highest = max(highest, first[k - 1] + share * (first[k] - first[k - 1]))
    return highest


def runts(time, values, supply):
    """Start times of excursions above a tenth of the supply that never reach nine tenths."""
    low, high = 0.1 * supply, 0.9 * supply
    found = []
    start, peak = None, 0.0
    for k, level in enumerate(values):
        if level > low:
            if start is None:
                start, peak = time[k], level
            peak = max(peak, level)
        elif start is not None:
            if peak < high:
                found.append(start)
            start = None
    if start is not None and peak < high:
        found.append(start)
    return found


# ---------------------------------------------------------------- parsing

def read_data(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no data file")
    lines = path.read_text().split("\n")
    if lines[0].split() != COLUMNS:
        raise BenchError(f"{path}: header is not {' '.join(COLUMNS)}")
    columns = [[] for _ in COLUMNS]
    for number, text in enumerate(lines[1:], start=2):
        if not text.strip():
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            raise BenchError(f"{path}:{number}: {len(fields)} fields")
        try:
            row = [float(item) for item in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        for column, item in zip(columns, row):
            column.append(item)
    time = columns[0]
    if len(time) < 100:
        raise BenchError(f"{path}: only {len(time)} rows")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time runs backwards")
    if time[-1] < CONTEST_START + 4e-9:
        raise BenchError(f"{path}: ends at {time[-1] * 1e9:.2f} ns")
    return dict(zip(COLUMNS, columns))


LOG_ERRORS = re.compile(r"error|too small|aborted|singular|not found|cannot", re.I)


def check_log(text):
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise BenchError(f"simulator: {line.strip()}")


# ---------------------------------------------------------------- checks

def analyse(data, pointer, skew_ps, supply):
    """Grant checks of one run. The favoured side is the one not served last."""
    half = 0.5 * supply
    result = Result(pointer=pointer, skew_ps=skew_ps)
    time = data["time"]
    signals = {name: data[f"v({name})"] for name in ("r0", "r1", "g0", "g1")}

    def contest(times):
        return [when for when in times if when >= CONTEST_START]

    requests = [contest(crossings(time, signals[f"r{side}"], half, True)) for side in (0, 1)]
    rises = [contest(crossings(time, signals[f"g{side}"], half, True)) for side in (0, 1)]
    falls = [contest(crossings(time, signals[f"g{side}"], half, False)) for side in (0, 1)]

    for side in (0, 1):
        if len(requests[side]) != 1:
            result.faults.append(f"request {side} rises {len(requests[side])} times")
        if len(rises[side]) != 1:
            result.faults.append(f"grant {side} rises {len(rises[side])} times")
        if len(falls[side]) != 1:
            result.faults.append(f"grant {side} falls {len(falls[side])} times")
        for start in runts(time, signals[f"g{side}"], supply):
            result.faults.append(f"runt on grant {side} at {start * 1e9:.3f} ns")
        for when in falls[side]:
            if value_at(time, signals[f"r{side}"], when) > half:
                result.faults.append(f"grant {side} withdrawn at {when * 1e9:.3f} ns")

    primed = crossings(time, signals["g1"], half, True)
    primed = [when for when in primed if when < CONTEST_START]
    if len(primed) != pointer:
        result.faults.append(f"{len(primed)} priming grants for pointer {pointer}")
    if [when for when in crossings(time, signals["g0"], half, True) if when < CONTEST_START]:
        result.faults.append("grant 0 before the contest")

    highest = overlap(time, signals["g0"], signals["g1"])
    result.overlap_mv = 1e3 * highest
    if highest >= half:
        result.faults.append(f"grants overlap at {highest:.3f} V")

    if result.faults:
        return result

    first_request = min(requests[0][0], requests[1][0])
    result.measured_ps = 1e12 * (requests[1][0] - requests[0][0])
    result.winner = 0 if rises[0][0] < rises[1][0] else 1
    loser = 1 - result.winner
    result.resolve_ps = 1e12 * (rises[result.winner][0] - first_request)
    result.handover_ps = 1e12 * (rises[loser][0] - falls[result.winner][0])

    favoured = 1 - pointer
    if skew_ps == 0 and result.winner != favoured:
        result.faults.append(f"side {result.winner} won a tie that the pointer gives to {favoured}")
    if abs(skew_ps) >= CLEAR_SKEW_PS:
        earlier = 0 if skew_ps > 0 else 1
        if result.winner != earlier:
            result.faults.append(f"side {result.winner} won, side {earlier} was {abs(skew_ps):.0f} ps ahead")
    return result


def summary(results):
    """Worst resolution per pointer state and the count of failed runs."""
    worst = {}
    for result in results:
        if result.ok and (result.pointer not in worst
                          or result.resolve_ps > worst[result.pointer].resolve_ps):
            worst[result.pointer] = result
    failed = sum(not result.ok for result in results)
    return worst, failed


def flip_bracket(results):
    """Adjacent skews of one pointer state whose winners differ."""
    ordered = sorted((r for r in results if r.ok), key=lambda r: r.skew_ps)
    flips = [(a, b) for a, b in zip(ordered, ordered[1:]) if a.winner != b.winner]
    if len(flips) != 1:
        raise BenchError(f"pointer {ordered[0].pointer if ordered else '?'}: "
                         f"{len(flips)} changes of winner across the sweep")
    return flips[0]


# ---------------------------------------------------------------- stimulus

def noise_source(name, positive, negative, generator):
    """Seeded Gaussian PWL of 2 mV over the contest edges."""
    points = ["0 0", "7.7n 0"]
    when = 7.7e-9
    while when < 9.5e-9:
        when += 20e-12
        points.append(f"{when:.4e} {generator.gauss(0.0, 2e-3):.4e}")
    points.append(f"{when + 20e-12:.4e} 0")
    return f"{name} {positive} {negative} pwl({' '.join(points)})\n"
