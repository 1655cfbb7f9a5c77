# ------------------------------------------------------------ test_reads.py
# Reads at SAMPLE against known tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from suktree import reads

CASES = Path(__file__).parent / "cases"


def run(name, bench="readout"):
    return reads.outcome(reads.load_table(CASES / name), 1.2, with_grants=bench == "allflags")


# ----------------------------------------------------------- known answers

def test_two_reads_give_their_errors_with_sign():
    result = run("two_reads.dat")
    assert [read.channel for read in result.reads] == [3, 5]
    assert [round(read.error * 1e3, 2) for read in result.reads] == [5.0, -12.0]
    assert result.faults == 0
    assert result.worst_error == pytest.approx(0.012, abs=1e-5)


def test_worst_error_in_both_orders():
    assert run("two_reads.dat").worst_error == pytest.approx(0.012, abs=1e-5)
    assert run("two_reads_swapped.dat").worst_error == pytest.approx(0.012, abs=1e-5)


def test_value_is_taken_at_the_falling_edge():
    table = reads.load_table(CASES / "two_reads.dat")
    falling = reads.crossings(table["time"], table["sample"], 0.6, falling=True)
    rising = reads.crossings(table["time"], table["sample"], 0.6, falling=False)
    assert len(falling) == len(rising) == 2
    assert all(fall > rise for fall, rise in zip(falling, rising))
    # the rising edge sees VOUT 20 mV away from the held value
    assert reads.value_at(table["time"], table["vout"], rising[0]) == pytest.approx(0.455 - 0.02, abs=1e-4)


def test_peaks_are_found_on_their_channels():
    table = reads.load_table(CASES / "two_reads.dat")
    found = reads.peaks(table["time"], table["in3"], 3)
    assert len(found) == 1
    assert found[0].volts == pytest.approx(0.45, abs=1e-4)
    assert found[0].time == pytest.approx(1.5e-6, abs=20e-9)
    assert reads.peaks(table["time"], table["in0"], 0) == []


# ------------------------------------------------------------------ faults

def test_misaddressed_read_is_two_faults():
    result = run("misaddressed.dat")
    assert len(result.missing) == 1 and result.missing[0].channel == 5
    assert len(result.unmatched) == 1 and result.unmatched[0].channel == 4
    assert result.faults == 2


def test_missed_read_is_a_fault():
    result = run("missed.dat")
    assert result.faults == 1
    assert result.missing[0].channel == 5


def test_overlapping_grants_are_counted():
    assert run("overlap.dat", "allflags").overlaps == 1
    assert run("no_overlap.dat", "allflags").overlaps == 0


def test_later_peak_on_a_held_channel_is_lost():
    first = reads.Peak(2, 1e-6, 0.3)
    second = reads.Peak(2, 2e-6, 0.2)
    missing, unmatched = reads.match([second, first], [reads.Read(2.5e-6, 2, 0.3)])
    assert missing == [second] and unmatched == []


# ---------------------------------------------------------- broken inputs

def test_missing_file_fails():
    with pytest.raises(reads.MeasureError):
        reads.load_table(CASES / "absent.dat")
    assert reads.main(["readout", str(CASES / "absent.dat"), "--supply", "1.2"]) == 2


def test_garbled_file_fails():
    with pytest.raises(reads.MeasureError):
        reads.load_table(CASES / "garbled.dat")
    assert reads.main(["readout", str(CASES / "garbled.dat"), "--supply", "1.2"]) == 2


def test_missing_column_fails():
    table = reads.load_table(CASES / "no_sample.dat")
    with pytest.raises(reads.MeasureError):
        reads.outcome(table, 1.2, with_grants=False)
    assert reads.main(["readout", str(CASES / "no_sample.dat"), "--supply", "1.2"]) == 2


def test_main_prints_the_figures(capsys):
    assert reads.main(["readout", str(CASES / "two_reads.dat"), "--supply", "1.2"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert "faults = 0" in lines
    assert "error_mv = 12.000" in lines
