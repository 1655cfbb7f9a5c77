# ------------------------------------------------------------- test_model.py
# Model equations and block measurements against hand values
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from suktree import blocks, model
from suktree.reads import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_model_cases as made  # noqa: E402

SUPPLY = 1.2
ROOM = 300.0 - model.KELVIN


# ------------------------------------------------------------------ noise

def test_ktc_of_the_hold_at_300_kelvin():
    assert model.ktc_noise(5e-12, ROOM) == pytest.approx(28.78e-6, abs=0.01e-6)
    assert model.ktc_noise(1.25e-12, ROOM) == pytest.approx(57.56e-6, abs=0.02e-6)


def test_thermal_noise_of_1_kohm():
    assert model.thermal_density(1e3, ROOM) == pytest.approx(4.070e-9, abs=0.002e-9)


def test_noise_adds_in_power():
    assert model.rms_sum(3e-6, 4e-6) == pytest.approx(5e-6)


# ---------------------------------------------------------------- channel

def test_gain_and_offset_through_two_peaks():
    channel = model.Channel.through([0.15, 0.45], [0.1512, 0.4497])
    assert channel.gain == pytest.approx(0.995, abs=1e-9)
    assert channel.offset == pytest.approx(0.1512 - 0.995 * 0.15, abs=1e-12)
    assert channel.held(0.3) == pytest.approx(0.30045, abs=1e-9)


def test_one_peak_gives_no_gain():
    with pytest.raises(model.ModelError):
        model.Channel.through([0.3, 0.3], [0.3, 0.3])


def test_droop_between_levels_and_never_backwards():
    droop = model.Droop((0.15, 0.45), (2e3, -5e3))
    assert droop.rate(0.3) == pytest.approx(-1.5e3)
    assert droop.change(0.15, 1e-6) == pytest.approx(2e-3)
    with pytest.raises(model.ModelError):
        droop.change(0.3, -1e-9)


# ------------------------------------------------------------- read path

def path(**changes):
    values = dict(c_hold=5e-12, c_path=100e-15, precharge=0.30, level=0.24)
    values.update(changes)
    return model.Path(**values)


def test_share_ratio():
    assert model.share_ratio(5e-12, 100e-15) == pytest.approx(1 / 51)
    assert model.share_ratio(1.25e-12, 100e-15) == pytest.approx(100 / 1350)


def test_sharing_pulls_the_hold_towards_the_path():
    # (0.24 - 0.45) V times 100 fF / 5.1 pF
    assert path().sharing(0.45) == pytest.approx(-4.1176e-3, abs=1e-7)
    assert path().sharing(0.15) == pytest.approx(+1.7647e-3, abs=1e-7)


def test_switch_charge_is_recovered_from_its_holds():
    known = path(q0=2e-15, q1=1e-15)
    holds = [0.2, 0.4]
    afters = [known.shared(hold) for hold in holds]
    found = path().with_charge(holds, afters)
    assert found.q0 == pytest.approx(2e-15, rel=1e-6)
    assert found.q1 == pytest.approx(1e-15, rel=1e-6)
    assert found.switch(0.3) == pytest.approx(2.3e-15 / 5.1e-12, rel=1e-6)


def test_switch_charge_needs_two_holds():
    with pytest.raises(model.ModelError):
        path().with_charge([0.3], [0.3])


def test_capacitances_must_be_positive():
    with pytest.raises(model.ModelError):
        model.share_ratio(-5e-12, 100e-15)
    with pytest.raises(model.ModelError):
        model.ktc_noise(float("nan"), ROOM)


# ------------------------------------------------------------------ buffer

def buffer(**changes):
    """Two-pole buffer whose crossover and margin come from wu and w2 by hand"""
    wu, w2 = 2 * math.pi * made.UNITY_HZ, 2 * math.pi * made.POLE_HZ
    wc = math.sqrt((-w2 ** 2 + math.sqrt(w2 ** 4 + 4 * wu ** 2 * w2 ** 2)) / 2)
    values = dict(offset=0.0, slope=0.0, crossover=wc / (2 * math.pi),
                  margin_deg=90 - math.degrees(math.atan(wc / w2)), slew_up=10e6, slew_down=5e6)
    values.update(changes)
    return model.Buffer(**values)


def test_two_poles_from_crossover_and_margin():
    built = buffer()
    assert built.unity == pytest.approx(2 * math.pi * made.UNITY_HZ, rel=1e-9)
    assert built.second_pole == pytest.approx(2 * math.pi * made.POLE_HZ, rel=1e-9)


def test_static_transfer():
    built = buffer(offset=0.2e-3, slope=-1e-3)
    assert built.static(0.3) == pytest.approx(0.3 + 0.2e-3 - 0.3e-3)


def test_small_step_settles_as_two_poles():
    built = buffer()
    wu, w2 = built.unity, built.second_pole
    wn, zeta = math.sqrt(wu * w2), 0.5 * math.sqrt(w2 / wu)
    wd = wn * math.sqrt(1 - zeta ** 2)
    when = 10e-9
    left = math.exp(-zeta * wn * when) * (math.cos(wd * when) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * when))
    assert built.remaining(1e-3, 0.0) == pytest.approx(1e-3)
    assert built.remaining(1e-3, when) == pytest.approx(1e-3 * left, rel=1e-4)
    assert built.remaining(-1e-3, when) == pytest.approx(-1e-3 * left, rel=1e-4)
    assert abs(built.remaining(1e-3, 200e-9)) < 1e-12


def test_large_steps_slew_at_their_own_rate():
    built = buffer()
    assert built.remaining(0.36, 10e-9) == pytest.approx(0.36 - 0.1)
    assert built.remaining(-0.36, 10e-9) == pytest.approx(-(0.36 - 0.05))


def test_margin_of_90_degrees_is_not_two_poles():
    with pytest.raises(model.ModelError):
        buffer(margin_deg=95.0).second_pole


# --------------------------------------------------------------- peak error

def test_peak_error_adds_its_terms_with_their_signs():
    built = model.Model(
        channel=model.Channel(1.0, 1e-3),
        flag_delay=((0.15, 0.45), (1.8e-6, 1.46e-6)),
        capture_after_flag=20e-9,
        droop=model.Droop((0.15, 0.45), (0.0, 0.0)),
        path=path(),
        buffer=buffer(slew_up=1e9, slew_down=1e9),
    )
    read = model.Read(connect=2.0e-6)
    terms = built.terms(0.45, read)
    # held 0.451 V, then (0.24 - 0.451) V times 100 fF / 5.1 pF
    assert terms["capture"] == pytest.approx(1e-3)
    assert terms["sharing"] == pytest.approx(-4.1373e-3, abs=1e-7)
    assert terms["droop"] == terms["switch"] == terms["buffer"] == 0.0
    assert abs(terms["settling"]) < 1e-9
    assert built.error(0.45, read) == pytest.approx(1e-3 - 4.1373e-3, abs=1e-7)


def test_read_before_capture_fails():
    built = model.Model(model.Channel(1.0, 0.0), ((0.15, 0.45), (1.8e-6, 1.46e-6)), 20e-9,
                        model.Droop((0.15, 0.45), (0.0, 0.0)), path(), buffer())
    with pytest.raises(model.ModelError):
        built.error(0.15, model.Read(connect=1.0e-6))


# -------------------------------------------------------------- dead time

def test_loss_follows_the_paralyzable_formula():
    rate, dead_time = 100e3, 4.2e-6
    traffic = model.simulate_loss(rate, dead_time, 1.46e-6, events=20000, seed=7)
    assert traffic.loss == pytest.approx(model.paralyzable_loss(rate, dead_time), abs=0.006)
    assert model.paralyzable_loss(rate, dead_time) == pytest.approx(1 - math.exp(-0.42))
    assert model.nonparalyzable_loss(rate, dead_time) == pytest.approx(0.42 / 1.42)
    assert abs(traffic.loss - model.nonparalyzable_loss(rate, dead_time)) > 0.03


def test_release_after_a_late_read_adds_to_the_loss():
    # a release as long as the dead time leaves every queued read's channel dead longer
    prompt = model.simulate_loss(200e3, 4.2e-6, 1.46e-6, 0.0, events=5000, seed=3)
    late = model.simulate_loss(200e3, 4.2e-6, 1.46e-6, 4.2e-6, events=5000, seed=3)
    assert late.loss > prompt.loss + 0.05


def test_loss_is_repeatable_and_grows_with_rate():
    first = model.simulate_loss(50e3, 4.2e-6, 1.46e-6, events=5000, seed=3)
    again = model.simulate_loss(50e3, 4.2e-6, 1.46e-6, events=5000, seed=3)
    faster = model.simulate_loss(200e3, 4.2e-6, 1.46e-6, events=5000, seed=3)
    assert (first.lost, first.piled) == (again.lost, again.piled)
    assert faster.loss > first.loss


# ------------------------------------------------------ block measurements

def test_channel_capture_and_flags():
    peaks, helds, delays = blocks.channel(CASES / "model_channel.dat", SUPPLY, made.START)
    assert peaks == pytest.approx(list(made.PEAKS), abs=1e-6)
    assert helds == pytest.approx(list(made.HELDS), abs=1e-6)
    assert delays == pytest.approx([flag - made.START for flag in made.FLAGS], abs=1e-10)


def test_channel_run_stopped_before_its_flag_fails():
    with pytest.raises(MeasureError):
        blocks.channel(CASES / "model_channel_short.dat", SUPPLY, made.START)


def test_droop_slopes_in_both_orders():
    for name in ("model_droop.dat", "model_droop_swapped.dat"):
        droop = blocks.droop(CASES / name)
        assert droop.rates == pytest.approx((2e3, -5e3), rel=1e-6)
        assert droop.levels[0] < droop.levels[1]


def test_read_levels_and_switch_charge():
    found = blocks.read(CASES / "model_read.dat", SUPPLY, 80e-9)
    assert found["precharge"] == pytest.approx(made.PRECHARGE)
    assert found["level"] == pytest.approx(made.LEVEL)
    assert found["holds"] == pytest.approx(list(made.READ_HOLDS))
    built = model.Path(made.C_HOLD, made.C_PATH, found["precharge"], found["level"])
    built = built.with_charge(found["holds"], found["afters"])
    assert built.q0 == pytest.approx(made.Q0, rel=1e-6)
    assert built.q1 == pytest.approx(made.Q1, rel=1e-6)


def test_buffer_transfer_loop_and_slew():
    offset, slope = blocks.transfer(CASES / "model_transfer.dat")
    assert offset == pytest.approx(made.OFFSET, abs=1e-9)
    assert slope == pytest.approx(made.SLOPE, abs=1e-9)
    crossover, margin = blocks.loop(CASES / "model_loop.dat")
    built = model.Buffer(offset, slope, crossover, margin, 1e7, 1e7)
    assert built.unity == pytest.approx(2 * math.pi * made.UNITY_HZ, rel=1e-3)
    assert built.second_pole == pytest.approx(2 * math.pi * made.POLE_HZ, rel=1e-3)
    assert blocks.slew(CASES / "model_step.dat") == pytest.approx((made.SLEW_UP, made.SLEW_DOWN), rel=1e-6)


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        blocks.loop(CASES / "model_loop_low.dat")


def test_exit_time_and_a_channel_never_in_wait():
    assert blocks.exit_time(CASES / "model_exit.dat", SUPPLY, 3.4e-6) == pytest.approx(3.4e-6 + made.EXIT, abs=1e-10)
    with pytest.raises(MeasureError):
        blocks.exit_time(CASES / "model_exit_high.dat", SUPPLY, 3.4e-6)


def test_release_time_from_the_end_of_the_clear():
    assert blocks.release_time(CASES / "model_release.dat", SUPPLY) == pytest.approx(made.RELEASE, abs=1e-10)
    with pytest.raises(MeasureError):
        blocks.release_time(CASES / "model_release_busy.dat", SUPPLY)


# ------------------------------------------------------------- bad input

def test_garbled_and_missing_tables_fail():
    with pytest.raises(MeasureError):
        blocks.droop(CASES / "model_garbled.dat")
    with pytest.raises(MeasureError):
        blocks.droop(CASES / "model_none.dat")


def test_echoed_results_must_be_numbers_and_complete():
    found = blocks.results("cap hold_f 5.0e-12\ncap path_f 9.2e-14\nnoise hold1_v 1e-4\n", "cap")
    assert blocks.need(found, "hold_f", "path_f") == [5.0e-12, 9.2e-14]
    with pytest.raises(MeasureError):
        blocks.need(found, "hold_f", "other_f")
    with pytest.raises(MeasureError):
        blocks.results("cap hold_f 5.0x-12\n", "cap")
    with pytest.raises(MeasureError):
        blocks.results("noise hold1_v nan\n", "noise")


def test_slicemc_deck_and_log():
    heights, starts, samples = blocks.slicemc_reads(ROOT / "benches" / "slicemc.sp")
    assert heights == {"a": 0.15, "b": 0.30, "c": 0.45}
    assert starts == pytest.approx({"a": 0.8e-6, "b": 0.8e-6, "c": 0.8e-6})
    assert samples == pytest.approx({"a": 3.18e-6, "b": 2.94e-6, "c": 2.7e-6})
    log = "\n".join(f"{kind}_{name} = {value} at= 1e-6" for kind, name, value in
                    [("peak", "a", 0.15), ("peak", "b", 0.3), ("peak", "c", 0.45),
                     ("out", "a", 0.1526), ("out", "b", 0.2997), ("out", "c", 0.4471)])
    cases = blocks.slicemc(ROOT / "benches" / "slicemc.sp", log)
    assert [(name, round(error * 1e3, 3)) for name, _, error, _ in cases] == [("a", 2.6), ("b", -0.3), ("c", -2.9)]
    with pytest.raises(MeasureError):
        blocks.slicemc(ROOT / "benches" / "slicemc.sp", log.replace("out_b", "other"))


def test_bench_without_its_settings_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "share"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_DIR is not set" in run.stderr
