# ------------------------------------------------------------ test_reads.py
# Reads at SAMPLE against known tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from suktree import reads

CASES = Path(__file__).parent / "cases"


ROOT = Path(__file__).resolve().parent.parent


def run(name, deck="two_reads.sp"):
    return reads.outcome(reads.load_table(CASES / name), 1.2, reads.read_deck(CASES / deck))


def main(name, deck="two_reads.sp", *extra, grants=None):
    return reads.main(["readout", str(CASES / name), "--deck", str(CASES / deck), "--supply", "1.2",
                       "--grants", str(CASES / (grants or name)), *extra])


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
    assert len(run("overlap.dat").overlaps) == 1
    assert run("overlap.dat").overlaps[0] == pytest.approx(2.1e-6, abs=11e-9)
    assert run("no_overlap.dat").overlaps == []


def test_overlap_between_grid_points_is_counted_on_the_simulator_points():
    table = reads.load_table(CASES / "no_overlap.dat")
    deck = reads.read_deck(CASES / "two_reads.sp")
    assert reads.outcome(table, 1.2, deck).overlaps == []
    short = reads.outcome(table, 1.2, deck, reads.load_table(CASES / "short_overlap_grants.dat"))
    assert short.overlaps == [pytest.approx(2.1498e-6, abs=1e-12)]
    clean = reads.outcome(table, 1.2, deck, reads.load_table(CASES / "simulator_grants.dat"))
    assert clean.overlaps == []


def test_grants_that_stop_early_fail():
    table = reads.load_table(CASES / "two_reads.dat")
    deck = reads.read_deck(CASES / "two_reads.sp")
    with pytest.raises(reads.MeasureError, match="grants stop"):
        reads.outcome(table, 1.2, deck, reads.load_table(CASES / "cut.dat"))


def test_address_that_is_not_the_grant_is_a_fault():
    result = run("wrong_grant.dat")
    assert [read.grant_differs for read in result.reads] == [False, True]
    assert result.reads[1].grants == (4,)
    assert result.address_errors == 1
    assert result.faults == 1
    assert len(result.missing) == 0 and len(result.unmatched) == 0


def test_later_peak_on_a_held_channel_is_lost():
    first = reads.Peak(2, 1e-6, 0.3)
    second = reads.Peak(2, 2e-6, 0.2)
    missing, unmatched = reads.match([second, first], [reads.Read(2.5e-6, 2, 0.3)])
    assert missing == [second] and unmatched == []


def test_read_takes_the_peak_that_the_channel_tracked():
    first = reads.Peak(2, 1e-6, 0.3)
    second = reads.Peak(2, 2e-6, 0.2)
    read = reads.Read(2.5e-6, 2, 0.203)
    missing, unmatched = reads.match([first, second], [read])
    assert read.peak is second and missing == [first] and unmatched == []


def test_lost_first_peak_leaves_the_read_on_the_second():
    result = run("lost_first.dat", "lost_first.sp")
    assert len(result.reads) == 1
    # the tail of the first pulse pulls the second peak ahead of 3.7 us
    assert result.reads[0].peak.time == pytest.approx(3.43e-6, abs=20e-9)
    assert result.reads[0].error * 1e3 == pytest.approx(2.0, abs=0.05)
    assert [round(peak.volts, 3) for peak in result.missing] == [0.3]
    assert result.faults == 1


def test_peak_before_a_larger_pile_up_is_kept():
    result = run("pile_up.dat", "pile_up.sp")
    assert [round(read.peak.volts, 3) for read in result.reads] == [0.299, pytest.approx(0.541, abs=0.002)]
    assert [round(read.error * 1e3, 1) for read in result.reads] == [2.0, -3.0]
    assert result.faults == 0


# ----------------------------------------------------------- deck events

def test_deck_events_and_stop_time():
    deck = reads.read_deck(CASES / "two_reads.sp")
    assert deck.stop == pytest.approx(3.5e-6)
    assert [(event.channel, event.start, event.volts) for event in deck.events] == [
        (3, pytest.approx(0.5e-6), 0.45), (5, pytest.approx(1.5e-6), 0.15)]


def test_bench_decks_give_their_events():
    readout = reads.read_deck(ROOT / "benches" / "readout.sp")
    assert readout.stop == pytest.approx(11.6e-6)
    assert len(readout.events) == 10
    assert [event.start for event in readout.events if event.channel == 3] == [pytest.approx(0.8e-6), pytest.approx(5.3e-6)]
    allflags = reads.read_deck(ROOT / "benches" / "allflags.sp")
    assert len(allflags.events) == 16
    assert sorted(event.volts for event in allflags.events) == [0.15] * 8 + [0.45] * 8
    assert max(event.start for event in allflags.events if event.volts == 0.15) < 1e-6 < 5.5e-6 < min(
        event.start for event in allflags.events if event.volts == 0.45)


def test_spice_numbers():
    assert reads.spice_number("800003.1p") == pytest.approx(800003.1e-12)
    assert reads.spice_number("11.6u") == pytest.approx(11.6e-6)
    assert reads.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(reads.MeasureError):
        reads.spice_number("fast")


def test_deck_without_tran_or_pulse_fails(tmp_path):
    (tmp_path / "no_tran.sp").write_text("* title\nbsrc0 src0 0 v = 0.15*((time-1u)/1u)\n.end\n")
    (tmp_path / "no_pulse.sp").write_text("* title\n.tran 1n 2u\n.end\n")
    for name in ("no_tran.sp", "no_pulse.sp", "absent.sp"):
        with pytest.raises(reads.MeasureError):
            reads.read_deck(tmp_path / name)


# ------------------------------------------------------ incomplete tables

def test_table_that_stops_early_fails():
    with pytest.raises(reads.MeasureError, match="stops at 2.4900 us"):
        run("cut.dat")
    assert main("cut.dat") == 2


def test_table_that_misses_an_applied_peak_fails():
    with pytest.raises(reads.MeasureError, match="misses the 0.150 V peak of IN5"):
        run("no_peak.dat")
    assert main("no_peak.dat") == 2


def test_table_with_a_peak_the_deck_does_not_apply_fails():
    with pytest.raises(reads.MeasureError, match="IN2"):
        run("extra_peak.dat")


# ---------------------------------------------------------- broken inputs

def test_missing_file_fails():
    with pytest.raises(reads.MeasureError):
        reads.load_table(CASES / "absent.dat")
    assert main("absent.dat") == 2
    assert main("two_reads.dat", "absent.sp") == 2


def test_garbled_file_fails():
    with pytest.raises(reads.MeasureError):
        reads.load_table(CASES / "garbled.dat")
    assert main("garbled.dat") == 2


def test_missing_column_fails():
    table = reads.load_table(CASES / "no_sample.dat")
    with pytest.raises(reads.MeasureError):
        reads.outcome(table, 1.2, reads.read_deck(CASES / "two_reads.sp"))
    assert main("no_sample.dat") == 2


def test_main_prints_the_figures(capsys):
    assert main("two_reads.dat") == 0
    lines = capsys.readouterr().out.split("\n")
    assert "faults = 0" in lines
    assert "error_mv = 12.000" in lines


def test_parts_print_their_own_figures(capsys):
    assert main("two_reads.dat", "two_reads.sp", "--part", "late_:0", "--part", ":2.5u") == 0
    lines = capsys.readouterr().out.split("\n")
    assert "late_faults = 0" in lines and "late_error_mv = 5.000" in lines
    assert "faults = 0" in lines and "error_mv = 12.000" in lines


def test_part_without_a_read_fails():
    assert main("two_reads.dat", "two_reads.sp", "--part", ":0", "--part", "late_:3.2u") == 2
