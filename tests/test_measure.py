import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from rawfiles import phase, truncate, write_raw  # noqa: E402

PERIOD = 20e-9
STEP = 10e-12


def grid(stop, step=STEP):
    return np.arange(0, stop, step)


# RAW FILES

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = grid(10e-9)
    path = write_raw(tmp_path / "case.raw", {"time": time, "outp": np.sin(time * 1e9)}, binary)
    vectors = measure.read_raw(path)
    assert np.allclose(measure.vector(vectors, "outp"), np.sin(time * 1e9), atol=1e-12)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    time = grid(10e-9)
    path = truncate(write_raw(tmp_path / "case.raw", {"time": time, "outp": time}, binary))
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        measure.read_raw(tmp_path / "absent.raw")
    assert measure.main(["settle", "--dir", str(tmp_path)]) == 1


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text("Title: x\nNo. Points: 3\nBinary:\n")
    with pytest.raises(measure.MeasureError, match="header"):
        measure.read_raw(path)


def test_missing_vector_fails(tmp_path):
    time = grid(10e-9)
    vectors = measure.read_raw(write_raw(tmp_path / "case.raw", {"time": time, "outp": time}))
    with pytest.raises(measure.MeasureError, match="no vector outn"):
        measure.vector(vectors, "outn")


# EDGES

def test_crossings_rise_and_fall():
    time = grid(100e-9)
    clock = phase(time, PERIOD, 2e-9, 11e-9)
    assert np.allclose(measure.edges(time, clock, "rise")[:2], [2e-9, 22e-9], atol=1e-13)
    assert np.allclose(measure.edges(time, clock, "fall")[:2], [11e-9, 31e-9], atol=1e-13)


# RESPONSE

def response_case(tmp_path, gains, sample_edge="fall", scale=1.0):
    """Output held at the filtered input just before valid falls, and reset to zero differential while valid is low."""
    stop = 1.1e-6 + 128 * PERIOD
    time = grid(stop, 20e-12)
    valid = phase(time, PERIOD, 1e-9, 9.5e-9)
    amplitude = 0.05
    source = 0.1 + sum(amplitude * np.cos(2 * np.pi * frequency * time) for frequency in measure.TONES)
    output = 0.1 * scale + sum(amplitude * gains[frequency] * scale * np.cos(2 * np.pi * frequency * time - 0.3)
                               for frequency in measure.TONES)
    held = np.where(valid > 0.9, output, 0.0) if sample_edge == "fall" else np.where(valid > 0.9, 0.0, output)
    vectors = {"time": time, "valid": valid, "loadp": 0.9 + held / 2, "loadn": 0.9 - held / 2,
               "srcp": 0.9 + source / 2, "srcn": 0.9 - source / 2, "vddm": np.full_like(time, 1.8),
               "ivdd": np.full_like(time, 1e-3), "vcmm": np.full_like(time, 0.9), "ivcm": np.full_like(time, -10e-6)}
    write_raw(tmp_path / "response.raw", vectors)
    return tmp_path


def butterworth_gains():
    return {frequency: 10 ** (measure.butterworth_db(frequency) / 20) for frequency in measure.TONES}


def test_response_of_a_butterworth_output(tmp_path):
    figures = measure.response(response_case(tmp_path, butterworth_gains()))
    assert figures["gain_2m_db"] == pytest.approx(-3.0103, abs=0.01)
    assert figures["stop_8m_db"] == pytest.approx(-36.125, abs=0.05)
    assert figures["resp_err_db"] < 0.01
    assert figures["power_mw"] == pytest.approx(1.8 + 0.009, rel=1e-3)


def test_response_catches_a_halved_tone(tmp_path):
    gains = butterworth_gains()
    gains[2e6] /= 2
    figures = measure.response(response_case(tmp_path, gains))
    assert figures["gain_2m_db"] == pytest.approx(-3.0103 - 6.0206, abs=0.02)
    assert figures["resp_err_db"] == pytest.approx(6.0206, abs=0.02)


def test_response_is_relative_to_dc(tmp_path):
    figures = measure.response(response_case(tmp_path, butterworth_gains(), scale=1.5))
    assert figures["dc_gain"] == pytest.approx(1.5, rel=1e-3)
    assert figures["gain_2m_db"] == pytest.approx(-3.0103, abs=0.01)


def test_response_sampled_on_the_wrong_edge_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="wrong edge"):
        measure.response(response_case(tmp_path, butterworth_gains(), sample_edge="rise"))


def test_response_needs_all_samples(tmp_path):
    case = response_case(tmp_path, butterworth_gains())
    vectors = measure.read_raw(case / "response.raw")
    short = {name.removeprefix("v(").removesuffix(")"): values[: len(values) // 2] for name, values in vectors.items()}
    write_raw(case / "response.raw", short)
    with pytest.raises(measure.MeasureError, match="output samples"):
        measure.response(case)


# SETTLE

def settle_case(tmp_path, amplify_tau, hold_amplitude, hold_tau, step=0.2):
    """integrator output settling exponentially in the amplify phase of the fifth cycle, then ringing down in hold."""
    measured = 5
    files = {}
    for name, stretch in (("run", 0.0), ("ref", 40e-9)):
        time = grid(10 * PERIOD + stretch)
        amplify = phase(time, PERIOD, 1e-9, 10e-9)
        early = phase(time, PERIOD, 1e-9, 9.5e-9)
        start = measured * PERIOD + 1e-9
        if stretch:
            later = time > measured * PERIOD + 5e-9
            shifted = np.where(later, time - stretch, time)
            amplify = np.where(later & (time < start + 9e-9 + stretch), 1.8, phase(shifted, PERIOD, 1e-9, 10e-9))
            early = np.where(later & (time < start + 8.5e-9 + stretch), 1.8, phase(shifted, PERIOD, 1e-9, 9.5e-9))
        sample = start + 8.5e-9 + stretch
        output = np.zeros_like(time)
        rising = time >= start
        output[rising] = step * (1 - np.exp(-(time[rising] - start) / amplify_tau))
        holding = time >= sample
        output[holding] += hold_amplitude * np.exp(-(time[holding] - sample) / hold_tau)
        summing = np.where(time < sample, 0.0, 0.0) + 50e-6 * (time >= start)
        files[name] = {"time": time, "outp": 0.9 + output / 2, "outn": 0.9 - output / 2, "sump": 0.9 + summing / 2,
                       "sumn": 0.9 - summing / 2, "pa": amplify, "pae": early}
        write_raw(tmp_path / f"settle_{name}.raw", files[name])
    return tmp_path


def test_settle_of_an_exponential(tmp_path):
    figures = measure.settle(settle_case(tmp_path, amplify_tau=1e-9, hold_amplitude=0.0, hold_tau=1e-9))
    assert figures["amp_settle_ns"] == pytest.approx(1e9 * 1e-9 * math.log(1000), abs=0.02)
    assert figures["settle_ns"] == pytest.approx(figures["amp_settle_ns"])
    assert figures["window_ns"] == pytest.approx(8.5, abs=0.01)
    assert figures["step_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(0.05, abs=1e-4)


def test_settle_takes_the_later_of_amplify_and_hold(tmp_path):
    slow_amplify = measure.settle(settle_case(tmp_path, amplify_tau=1.1e-9, hold_amplitude=2e-3, hold_tau=0.2e-9))
    assert slow_amplify["settle_ns"] == pytest.approx(slow_amplify["amp_settle_ns"])
    assert slow_amplify["amp_settle_ns"] > slow_amplify["hold_settle_ns"] > 0
    slow_hold = measure.settle(settle_case(tmp_path, amplify_tau=0.3e-9, hold_amplitude=20e-3, hold_tau=1e-9))
    assert slow_hold["settle_ns"] == pytest.approx(slow_hold["hold_settle_ns"])
    assert slow_hold["hold_settle_ns"] == pytest.approx(math.log(20e-3 / 0.2e-3), abs=0.02)
    assert slow_hold["hold_settle_ns"] > slow_hold["amp_settle_ns"]


def test_unsettled_amplify_reads_the_whole_cycle(tmp_path):
    figures = measure.settle(settle_case(tmp_path, amplify_tau=3e-9, hold_amplitude=0.0, hold_tau=1e-9))
    assert figures["amp_settle_ns"] == pytest.approx(20, abs=0.02)
    assert figures["settle_ns"] > 8


def test_settle_band_follows_the_final_value_after_a_load_kick(tmp_path):
    # output held at 300 mV, kicked 100 mV toward zero at the phase start and recovering with 1 ns
    case = settle_case(tmp_path, amplify_tau=1e-9, hold_amplitude=0.0, hold_tau=1e-9, step=-0.1)
    for name in ("run", "ref"):
        vectors = measure.read_raw(case / f"settle_{name}.raw")
        plain = {key.removeprefix("v(").removesuffix(")"): values for key, values in vectors.items()}
        plain["outp"], plain["outn"] = plain["outp"] + 0.15 + 0.05, plain["outn"] - 0.15 - 0.05
        write_raw(case / f"settle_{name}.raw", plain)
    figures = measure.settle(case)
    assert figures["final_mv"] == pytest.approx(300, abs=0.01)
    # 0.1% of 300 mV from a 100 mV kick: ln(100 / 0.3) time constants
    assert figures["amp_settle_ns"] == pytest.approx(math.log(100 / 0.3), abs=0.02)


def test_settle_without_a_stretched_phase_fails(tmp_path):
    case = settle_case(tmp_path, amplify_tau=1e-9, hold_amplitude=0.0, hold_tau=1e-9)
    (case / "settle_ref.raw").write_bytes((case / "settle_run.raw").read_bytes())
    with pytest.raises(measure.MeasureError, match="stretched"):
        measure.settle(case)


# STARTUP

@pytest.mark.parametrize("offsets", [(0.003, 0.001), (-0.001, -0.005)])
def test_startup_counts_from_release(tmp_path, offsets):
    time = grid(700e-9, 50e-12)
    release = np.where(time > 160e-9, 1.8, 0.0)
    early = np.where(time > 300e-9, phase(time, PERIOD, 1e-9, 9.5e-9), 0.0)
    drift = 0.02 * np.exp(-np.clip(time - 160e-9, 0, None) / 100e-9)
    vectors = {"time": time, "outp": 0.9 + drift, "outn": 0.9 - drift, "sump": 0.9 + offsets[0] + 0 * time,
               "sumn": 0.9 + offsets[1] + 0 * time, "release": release, "pae": early}
    write_raw(tmp_path / "startup.raw", vectors)
    figures = measure.startup(tmp_path)
    # within 2 mV of the last sample (0.1 mV) from the sample at 389.3 ns
    assert figures["startup_ns"] == pytest.approx(389.3 - 160, abs=0.1)
    assert figures["cf_mv"] == pytest.approx(max(abs(0.02 - offsets[0]), abs(-0.02 - offsets[1])) * 1e3, abs=0.05)


def test_startup_that_never_settles_reads_the_whole_run(tmp_path):
    time = grid(700e-9, 50e-12)
    early = np.where(time > 300e-9, phase(time, PERIOD, 1e-9, 9.5e-9), 0.0)
    ramp = 0.05 * np.clip(time - 160e-9, 0, None) / 540e-9
    vectors = {"time": time, "outp": 0.9 + ramp, "outn": 0.9 - ramp, "sump": np.full_like(time, 0.9),
               "sumn": np.full_like(time, 0.9), "release": np.where(time > 160e-9, 1.8, 0.0), "pae": early}
    write_raw(tmp_path / "startup.raw", vectors)
    figures = measure.startup(tmp_path)
    assert figures["startup_ns"] == pytest.approx(700 - 160, abs=0.1)
    assert figures["cf_mv"] == pytest.approx(0, abs=0.01)


def test_startup_run_too_short_after_release_fails(tmp_path):
    time = grid(400e-9, 50e-12)
    vectors = {"time": time, "outp": np.full_like(time, 0.9), "outn": np.full_like(time, 0.9),
               "sump": np.full_like(time, 0.9), "sumn": np.full_like(time, 0.9),
               "release": np.where(time > 160e-9, 1.8, 0.0), "pae": phase(time, PERIOD, 1e-9, 9.5e-9)}
    write_raw(tmp_path / "startup.raw", vectors)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.startup(tmp_path)


# WAKEUP

def wakeup_case(tmp_path, ready_at, common=(0.004, 0.002, 0.001)):
    time = grid(2.4e-6, 50e-12)
    enable = np.where(time > 100e-9, 1.8, 0.0)
    release = np.where(time > 160e-9, 1.8, 0.0)
    clocks = np.where(time > 300e-9, 1.8, 0.0)
    valid = np.where(time > 300e-9, phase(time, PERIOD, 1e-9, 9.5e-9), 0.0)
    late = np.where(time > 300e-9, phase(time, PERIOD, 11e-9, 19.5e-9), 0.0)
    cmfb_phase = np.where(time > 180e-9, phase(time, PERIOD, 1e-9, 10e-9), 0.0)
    output = np.where(time > 300e-9, 0.3 * (1 - np.exp(-np.clip(time - 300e-9, 0, None) / 150e-9)), 0.0)
    vectors = {"time": time, "en": enable, "ready": np.where(time > ready_at, 1.8, 0.0), "valid": valid,
               "loadp": 0.9 + output / 2, "loadn": 0.9 - output / 2, "p1e": valid, "p2e": late, "p1": valid,
               "c1": cmfb_phase, "release": release, "cmfb_on": release, "clk_on": clocks, "vcm": np.full_like(time, 0.9)}
    for name, offset in zip(("v1", "v2", "v3"), common):
        vectors[name + "p"] = 0.9 + offset + output / 2
        vectors[name + "n"] = 0.9 + offset - output / 2
    write_raw(tmp_path / "wakeup.raw", vectors)
    return tmp_path


def test_wakeup_after_settling(tmp_path):
    figures = measure.wakeup(wakeup_case(tmp_path, ready_at=1.6e-6))
    settle = 300e-9 + 150e-9 * math.log(100) - 100e-9
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=0.021)
    assert figures["wake_us"] == pytest.approx(1.5, abs=1e-3)
    assert figures["ready_margin_ns"] > 0
    assert figures["cm_err_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["cmfb_lead_ns"] == pytest.approx(120, abs=0.1)


def test_wakeup_ready_before_settling(tmp_path):
    figures = measure.wakeup(wakeup_case(tmp_path, ready_at=500e-9))
    assert figures["ready_margin_ns"] < 0
    assert figures["wake_us"] == pytest.approx(figures["settle_us"])


def test_wakeup_that_never_settles_reads_the_end_of_the_run(tmp_path):
    case = wakeup_case(tmp_path, ready_at=1.2e-6)
    vectors = measure.read_raw(case / "wakeup.raw")
    plain = {key.removeprefix("v(").removesuffix(")"): values for key, values in vectors.items()}
    # a 20 mV jump 40 ns before the end: only two samples follow it
    jump = np.where(plain["time"] > 2.36e-6, 0.01, 0.0)
    plain["loadp"], plain["loadn"] = plain["loadp"] + jump, plain["loadn"] - jump
    write_raw(case / "wakeup.raw", plain)
    figures = measure.wakeup(case)
    assert figures["wake_us"] == pytest.approx(2.4 - 0.1, abs=1e-3)
    assert figures["ready_margin_ns"] == pytest.approx(1200 - 2400, abs=1)


def test_wakeup_run_too_short_fails(tmp_path):
    case = wakeup_case(tmp_path, ready_at=1.2e-6)
    vectors = measure.read_raw(case / "wakeup.raw")
    keep = vectors["time"] <= 2.0e-6
    write_raw(case / "wakeup.raw", {key.removeprefix("v(").removesuffix(")"): values[keep] for key, values in vectors.items()})
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.wakeup(case)


@pytest.mark.parametrize("common", [(0.001, 0.002, 0.006), (0.006, 0.002, 0.001)])
def test_wakeup_takes_the_largest_common_mode_error(tmp_path, common):
    assert measure.wakeup(wakeup_case(tmp_path, 1.6e-6, common))["cm_err_mv"] == pytest.approx(6.0, abs=0.01)


# POWERDOWN

def test_powerdown_adds_both_pins(tmp_path):
    time = grid(800e-9, 50e-12)
    vectors = {"time": time, "ivdd": np.full_like(time, 0.4e-6) + 0.1e-6 * np.sin(2 * np.pi * time / PERIOD),
               "ivcm": np.full_like(time, -0.2e-6), "vdda": np.full_like(time, 0.05)}
    vectors |= {f"idn_{stage}_{side}": np.full_like(time, 1e-9) for stage in ("in", "mid", "out") for side in "pn"}
    write_raw(tmp_path / "powerdown.raw", vectors)
    figures = measure.powerdown(tmp_path)
    assert figures["idd_ua"] == pytest.approx(0.6, abs=1e-3)
    assert figures["idd_vcm_ua"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["idn_out_n_na"] == pytest.approx(1.0)


# CLOCKGEN

@pytest.mark.parametrize("gaps", [(0.8e-9, 1.2e-9), (1.2e-9, 0.8e-9)])
def test_clockgen_takes_the_smallest_gap(tmp_path, gaps):
    first, second = gaps
    time = grid(200e-9)
    high = (PERIOD - first - second) / 2
    p1 = phase(time, PERIOD, 0.5e-9, 0.5e-9 + high)
    p2 = phase(time, PERIOD, 0.5e-9 + high + first, 0.5e-9 + 2 * high + first)
    vectors = {"time": time, "clk": phase(time, PERIOD, 0, 10e-9), "p1": p1, "p2": p2,
               "p1e": phase(time, PERIOD, 0.5e-9, 0.5e-9 + high - 0.4e-9),
               "p2e": phase(time, PERIOD, 0.5e-9 + high + first, 0.5e-9 + 2 * high + first - 0.6e-9), "c1": p1, "c2": p2}
    write_raw(tmp_path / "clockgen.raw", vectors)
    figures = measure.clockgen(tmp_path)
    assert figures["gap_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["high_ns"] == pytest.approx(high * 1e9, abs=1e-3)
    assert figures["lead_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["window_ns"] == pytest.approx(high * 1e9 - 0.6, abs=1e-3)
    assert figures["cmfb_gap_ns"] == pytest.approx(0.8, abs=1e-3)


# CMFB

def test_common_mode_ratios_of_a_geometric_decay_to_a_static_error():
    errors = 0.003 + 0.1 * 0.5 ** np.arange(20)
    assert measure.common_mode_ratios(np.arange(20), errors) == pytest.approx((0.5, 0.5, 0), abs=1e-3)


@pytest.mark.parametrize("errors, smallest", [([0.1, 0.06, 0.03, 0.024, 0.0], 0.5), ([0.1, 0.08, 0.032, 0.016, 0.0], 0.4)])
def test_common_mode_ratios_in_both_orders(errors, smallest):
    assert measure.common_mode_ratios(np.arange(5), errors)[:2] == pytest.approx((0.8, smallest))


def test_common_mode_ratios_count_sign_changes():
    errors = [0.1, -0.05, 0.025, -0.0125, 0.0]
    largest, smallest, changes = measure.common_mode_ratios(np.arange(5), errors)
    assert changes == 3
    assert smallest == pytest.approx(-0.5)


def test_common_mode_below_the_floor_fails():
    with pytest.raises(measure.MeasureError, match="floor"):
        measure.common_mode_ratios(np.arange(3), [0.0005, 0.0002, 0.0001])


def test_average_weights_uneven_steps():
    # dense points on a spike and sparse ones elsewhere, as the simulator writes them
    time = np.concatenate([np.linspace(0, 9e-9, 10), np.linspace(9.001e-9, 10e-9, 1000)])
    values = np.where(time > 9e-9, 1.0, 0.0)
    assert measure.average(time, values, 0, 10e-9) == pytest.approx(0.1, abs=0.002)
    with pytest.raises(measure.MeasureError):
        measure.average(time, values, 11e-9, 12e-9)
