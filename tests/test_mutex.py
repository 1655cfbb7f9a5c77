# ------------------------------------------------------------------ test_mutex.py
# Mutex grant checks on known waveforms
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from suktree import mutex

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VDD = 1.2
NS = 1e-9


# ---------------------------------------------------------------- waveforms

def pulse(rise_ns, fall_ns, top=VDD, edge_ns=0.04):
    """Breakpoints of a trapezoid whose 50% points are rise_ns and fall_ns."""
    half = edge_ns / 2
    return [(rise_ns - half, 0.0), (rise_ns + half, top),
            (fall_ns - half, top), (fall_ns + half, 0.0)]


def level(points, when_ns):
    if not points or when_ns <= points[0][0]:
        return 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when_ns <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when_ns - t0) / (t1 - t0)
    return points[-1][1]


def write_case(name, signals, end_ns=12.0, step_ns=0.05):
    """Writes a wrdata file sampled on a grid and on every breakpoint."""
    folder = CASES / f"mutex_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    times = {round(k * step_ns, 6) for k in range(int(end_ns / step_ns) + 1)}
    for points in signals.values():
        times.update(round(t, 6) for t, _ in points)
    rows = [" ".join(f"{name:<15}" for name in mutex.COLUMNS)]
    for when in sorted(times):
        values = [level(signals.get(name, []), when) for name in ("r0", "r1", "g0", "g1")]
        rows.append(" ".join(f"{item:.8e}" for item in [when * NS] + values))
    path = folder / "mutex.dat"
    path.write_text("\n".join(rows) + "\n")
    return path


def good_signals():
    """Tie at pointer 0: side 1 wins after 400 ps, hands over in 120 ps."""
    return {
        "r0": pulse(8.5, 10.5),
        "r1": pulse(8.5, 9.6),
        "g1": pulse(8.9, 9.7),
        "g0": pulse(9.82, 10.6),
    }


def analyse(name, signals, pointer=0, skew_ps=0.0):
    return mutex.analyse(mutex.read_data(write_case(name, signals)), pointer, skew_ps, VDD)


# ---------------------------------------------------------------- measures

def test_crossing_of_a_known_ramp():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS]
    values = [0.0, 0.0, VDD, VDD]
    assert mutex.crossings(time, values, 0.5 * VDD, True) == pytest.approx([1.5 * NS])
    assert mutex.crossings(time, values, 0.25 * VDD, True) == pytest.approx([1.25 * NS])
    assert mutex.crossings(time, values, 0.5 * VDD, False) == []


def test_good_case_has_known_figures():
    result = analyse("good", good_signals())
    assert result.ok, result.faults
    assert result.winner == 1
    assert result.resolve_ps == pytest.approx(400.0, abs=0.5)
    assert result.handover_ps == pytest.approx(120.0, abs=0.5)
    assert result.measured_ps == pytest.approx(0.0, abs=0.5)
    assert result.overlap_mv < 1.0


def test_side_zero_winning_is_seen_as_such():
    signals = {
        "r0": pulse(8.5, 9.6),
        "r1": pulse(8.53, 10.5),
        "g0": pulse(8.75, 9.7),
        "g1": pulse(9.9, 10.6),
    }
    result = analyse("side0", signals, pointer=1, skew_ps=30.0)
    assert "0 priming grants for pointer 1" in result.faults
    signals["g1"] = pulse(4.3, 5.0) + pulse(9.9, 10.6)
    signals["r1"] = pulse(3.9, 4.9) + pulse(8.53, 10.5)
    result = analyse("side0_primed", signals, pointer=1, skew_ps=30.0)
    assert result.ok, result.faults
    assert result.winner == 0
    assert result.resolve_ps == pytest.approx(250.0, abs=0.5)
    assert result.handover_ps == pytest.approx(200.0, abs=0.5)
    assert result.measured_ps == pytest.approx(30.0, abs=0.5)


def test_overlap_fails():
    signals = good_signals()
    signals["g0"] = pulse(9.65, 10.6)
    result = analyse("overlap", signals)
    assert not result.ok
    assert any("overlap" in fault for fault in result.faults)
    assert result.overlap_mv > 0.5e3 * VDD


def test_runt_fails():
    signals = good_signals()
    signals["g0"] = pulse(8.8, 8.85, top=0.4) + pulse(9.82, 10.6)
    result = analyse("runt", signals)
    assert any("runt on grant 0" in fault for fault in result.faults)


def test_withdrawn_grant_fails():
    signals = good_signals()
    signals["g1"] = pulse(8.9, 9.3)
    result = analyse("withdrawn", signals)
    assert any("grant 1 withdrawn" in fault for fault in result.faults)


def test_tie_won_against_the_pointer_fails():
    signals = {
        "r0": pulse(8.5, 9.6),
        "r1": pulse(8.5, 10.5),
        "g0": pulse(8.9, 9.7),
        "g1": pulse(9.82, 10.6),
    }
    result = analyse("tie_lost", signals, pointer=0, skew_ps=0.0)
    assert any("won a tie" in fault for fault in result.faults)


def test_late_side_winning_a_clear_race_fails():
    signals = {
        "r0": pulse(8.3, 10.5),
        "r1": pulse(8.5, 9.6),
        "g1": pulse(8.9, 9.7),
        "g0": pulse(9.82, 10.6),
    }
    result = analyse("late_wins", signals, pointer=0, skew_ps=200.0)
    assert any("was 200 ps ahead" in fault for fault in result.faults)


# ---------------------------------------------------------------- worst and bracket

def test_worst_is_taken_in_either_order():
    slow = mutex.Result(pointer=0, skew_ps=30.0, winner=0, resolve_ps=690.0)
    fast = mutex.Result(pointer=0, skew_ps=-200.0, winner=1, resolve_ps=400.0)
    for order in ([slow, fast], [fast, slow]):
        worst, failed = mutex.summary(order)
        assert worst[0] is slow
        assert failed == 0


def test_failed_run_is_counted_and_not_worst():
    bad = mutex.Result(pointer=1, skew_ps=0.0, resolve_ps=900.0, faults=["grants overlap"])
    good = mutex.Result(pointer=1, skew_ps=10.0, winner=0, resolve_ps=400.0)
    worst, failed = mutex.summary([bad, good])
    assert worst[1] is good
    assert failed == 1


def test_bracket_needs_exactly_one_change_of_winner():
    def results(winners):
        return [mutex.Result(pointer=0, skew_ps=float(skew), winner=winner)
                for skew, winner in zip(mutex.COARSE_PS, winners)]
    low, high = mutex.flip_bracket(results([1, 1, 1, 1, 0, 0, 0]))
    assert (low.skew_ps, high.skew_ps) == (0.0, 10.0)
    with pytest.raises(mutex.BenchError):
        mutex.flip_bracket(results([1, 1, 0, 1, 0, 0, 0]))
    with pytest.raises(mutex.BenchError):
        mutex.flip_bracket(results([1] * 7))


# ---------------------------------------------------------------- bad input

def test_garbled_data_fails():
    path = write_case("garbled", good_signals())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(mutex.BenchError):
        mutex.read_data(path)


def test_wrong_header_fails():
    path = write_case("header", good_signals())
    path.write_text(path.read_text().replace("v(g1)", "v(g2)", 1))
    with pytest.raises(mutex.BenchError):
        mutex.read_data(path)


def test_truncated_run_fails():
    path = write_case("truncated", good_signals(), end_ns=9.0)
    with pytest.raises(mutex.BenchError):
        mutex.read_data(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(mutex.BenchError):
        mutex.read_data(tmp_path / "mutex.dat")


def test_simulator_errors_fail():
    mutex.check_log("Note: Simulation executed from .control section\n")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 3e-09",
                 "Error: no such vector v(g0)",
                 "tran simulation(s) aborted"):
        with pytest.raises(mutex.BenchError):
            mutex.check_log(f"Circuit: mutex bench\n{line}\n")
