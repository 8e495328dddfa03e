import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from rawfiles import phase, read_plain, truncate, write_raw  # noqa: E402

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


def test_edges_at_half_the_supply_not_half_the_peak():
    # a 10 ns ramp from 0 to 1.2 V: half of 1.8 V is reached at 7.5 ns, half of its own peak at 5 ns
    time = grid(20e-9)
    ramp = np.clip(time / 10e-9, 0, 1) * 1.2
    assert measure.edges(time, ramp, "rise")[0] == pytest.approx(7.5e-9, abs=1e-12)


def test_edges_follow_the_corner_supply(monkeypatch):
    time = grid(20e-9)
    ramp = np.clip(time / 10e-9, 0, 1) * 1.98
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert measure.edges(time, ramp, "rise")[0] == pytest.approx(10e-9 * 0.81 / 1.98, abs=1e-12)


def test_a_control_that_never_crosses_half_the_supply_fails():
    time = grid(20e-9)
    feedthrough = 3e-3 * np.sin(2 * np.pi * time / PERIOD) ** 2
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        measure.edges(time, feedthrough, "rise", "ready")


@pytest.mark.parametrize("setting", [None, "", "high", "18"])
def test_edges_without_a_corner_supply_fail(monkeypatch, setting):
    if setting is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", setting)
    time = grid(20e-9)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_VDD"):
        measure.edges(time, phase(time, PERIOD, 2e-9, 11e-9), "rise")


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

def settle_case(tmp_path, amplify_tau, hold_amplitude, hold_tau, step=0.2, suffix=""):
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
        write_raw(tmp_path / f"settle_{name}{suffix}.raw", files[name])
    return tmp_path


def test_settle_of_an_exponential(tmp_path):
    figures = measure.settle(settle_case(tmp_path, amplify_tau=1e-9, hold_amplitude=0.0, hold_tau=1e-9))
    assert figures["amp_settle_ns"] == pytest.approx(1e9 * 1e-9 * math.log(1000), abs=0.02)
    assert figures["settle_ns"] == pytest.approx(figures["amp_settle_ns"])
    assert figures["window_ns"] == pytest.approx(8.5, abs=0.01)
    assert figures["step_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(0.05, abs=1e-4)


def test_settle_between_coarse_time_points(tmp_path):
    case = settle_case(tmp_path, amplify_tau=1e-9, hold_amplitude=0.0, hold_tau=1e-9)
    for name in ("run", "ref"):
        plain = read_plain(case / f"settle_{name}.raw")
        coarse = {key: values[::10] for key, values in plain.items()}
        write_raw(case / f"settle_{name}.raw", coarse)
    figures = measure.settle(case)
    assert figures["amp_settle_ns"] == pytest.approx(math.log(1000), abs=5e-3)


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
        plain = read_plain(case / f"settle_{name}.raw")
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


def settle_steps_case(tmp_path, taus):
    for case, tau in taus.items():
        settle_case(tmp_path, amplify_tau=tau, hold_amplitude=1e-3, hold_tau=1e-9, suffix=f"_{case}")
    return tmp_path


@pytest.mark.parametrize("taus", [{"rise": 0.3e-9, "fall": 0.5e-9, "mid": 0.7e-9},
                                  {"rise": 0.7e-9, "fall": 0.5e-9, "mid": 0.3e-9}])
def test_settle_steps_takes_the_slowest_amplify_phase(tmp_path, taus):
    figures = measure.settle_steps(settle_steps_case(tmp_path, taus))
    assert figures["amp_settle_ns"] == pytest.approx(0.7 * math.log(1000), abs=0.02)
    for case, tau in taus.items():
        assert figures[f"amp_settle_ns_{case}"] == pytest.approx(tau * 1e9 * math.log(1000), abs=0.02)
        assert figures[f"hold_settle_ns_{case}"] == pytest.approx(math.log(1e-3 / 0.2e-3), abs=0.02)
        assert figures[f"step_mv_{case}"] == pytest.approx(200, rel=1e-3)


def test_settle_steps_with_a_case_missing_fails(tmp_path):
    case = settle_steps_case(tmp_path, {"rise": 1e-9, "fall": 1e-9, "mid": 1e-9})
    (case / "settle_ref_mid.raw").unlink()
    with pytest.raises(measure.MeasureError, match="settle_ref_mid.raw: no such raw file"):
        measure.settle_steps(case)
    assert measure.main(["settle_steps", "--dir", str(case)]) == 1


def test_settle_steps_with_a_truncated_case_fails(tmp_path):
    case = settle_steps_case(tmp_path, {"rise": 1e-9, "fall": 1e-9, "mid": 1e-9})
    truncate(case / "settle_run_fall.raw")
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.settle_steps(case)


# STARTUP

def startup_case(tmp_path, drift=0.02, stop=700e-9, charge=(0.0, 0.0), offsets=(0.0, 0.0), release_level=1.8):
    """integrator_out released at 160 ns (clamps off 0.2 ns later), clocks on at 300 ns. CF holds charge[0] once
    the clamps are off and charge[1] at clk_on on the p side, plus the side's summing-node offset."""
    time = grid(stop, 50e-12)
    release = np.where(time > 160e-9, release_level, 0.0)
    hold = np.clip(1 - (time - 160e-9) / 0.4e-9, 0, 1) * 1.8
    clocks = np.where(time > 300e-9, 1.8, 0.0)
    early = np.where(time > 300e-9, phase(time, PERIOD, 1e-9, 9.5e-9), 0.0)
    output = drift * np.exp(-np.clip(time - 160e-9, 0, None) / 100e-9)
    held = np.interp(time, [0, 160e-9, 160.2e-9, 299e-9, 300e-9, stop], [0, 0, charge[0], charge[0], charge[1], charge[1]])
    vectors = {"time": time, "outp": 0.5 + output, "outn": 0.5 - output,
               "sump": 0.5 + output - held - offsets[0], "sumn": 0.5 - output - offsets[1],
               "release": release, "hold": hold, "clk_on": clocks, "pae": early}
    write_raw(tmp_path / "startup.raw", vectors)
    return tmp_path


@pytest.mark.parametrize("offsets", [(0.003, 0.001), (-0.001, -0.005)])
def test_startup_counts_from_release(tmp_path, offsets):
    figures = measure.startup(startup_case(tmp_path, offsets=offsets))
    # within 2 mV of the last sample (0.1 mV) from the sample at 389.3 ns
    assert figures["startup_ns"] == pytest.approx(389.3 - 160, abs=0.1)
    assert figures["cf_mv"] == pytest.approx(max(abs(offsets[0]), abs(offsets[1])) * 1e3, abs=1e-6)


@pytest.mark.parametrize("charge, worst", [((0.002, 0.007), "clk_on"), ((0.007, 0.002), "release")])
def test_startup_judges_the_worse_of_clamps_off_and_clk_on(tmp_path, charge, worst):
    figures = measure.startup(startup_case(tmp_path, charge=charge))
    assert figures["cf_release_mv"] == pytest.approx(charge[0] * 1e3, abs=1e-6)
    assert figures["cf_clk_on_mv"] == pytest.approx(charge[1] * 1e3, abs=1e-6)
    assert figures["cf_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["cf_mv"] == pytest.approx(figures[f"cf_{worst}_mv"])


def test_startup_reads_cf_once_the_clamps_are_off(tmp_path):
    # hold crosses 10% of 1.8 V at 160.36 ns, where the charge has reached the whole 6 mV
    case = startup_case(tmp_path, charge=(0.006, 0.0))
    vectors = {key.removeprefix("v(").removesuffix(")"): values for key, values in measure.read_raw(case / "startup.raw").items()}
    assert measure.crossings(vectors["time"], vectors["hold"], 0.18, "fall")[0] == pytest.approx(160.36e-9, abs=1e-12)
    assert measure.startup(case)["cf_release_mv"] == pytest.approx(6.0, abs=1e-6)


def test_startup_that_never_settles_reads_the_whole_run(tmp_path):
    case = startup_case(tmp_path, drift=0.0)
    vectors = {key.removeprefix("v(").removesuffix(")"): values for key, values in measure.read_raw(case / "startup.raw").items()}
    ramp = 0.05 * np.clip(vectors["time"] - 160e-9, 0, None) / 540e-9
    vectors["outp"], vectors["outn"] = vectors["outp"] + ramp, vectors["outn"] - ramp
    vectors["sump"], vectors["sumn"] = vectors["sump"] + ramp, vectors["sumn"] - ramp
    write_raw(case / "startup.raw", vectors)
    figures = measure.startup(case)
    assert figures["startup_ns"] == pytest.approx(700 - 160, abs=0.1)
    assert figures["cf_mv"] == pytest.approx(0, abs=0.01)


def test_startup_run_too_short_after_release_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.startup(startup_case(tmp_path, stop=400e-9))


def test_startup_with_a_release_that_never_reaches_half_the_supply_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="release never rises"):
        measure.startup(startup_case(tmp_path, release_level=0.8))


def test_startup_with_clamps_that_never_open_fails(tmp_path):
    case = startup_case(tmp_path)
    vectors = {key.removeprefix("v(").removesuffix(")"): values for key, values in measure.read_raw(case / "startup.raw").items()}
    vectors["hold"] = np.maximum(vectors["hold"], 0.3)
    write_raw(case / "startup.raw", vectors)
    with pytest.raises(measure.MeasureError, match="clamps never open"):
        measure.startup(case)


# WAKEUP

def wakeup_case(tmp_path, ready_at, common=(0.004, 0.002, 0.001), final=0.3, ready_level=1.8):
    time = grid(2.4e-6, 50e-12)
    enable = np.where(time > 100e-9, 1.8, 0.0)
    release = np.where(time > 160e-9, 1.8, 0.0)
    clocks = np.where(time > 300e-9, 1.8, 0.0)
    valid = np.where(time > 300e-9, phase(time, PERIOD, 1e-9, 9.5e-9), 0.0)
    late = np.where(time > 300e-9, phase(time, PERIOD, 11e-9, 19.5e-9), 0.0)
    cmfb_phase = np.where(time > 180e-9, phase(time, PERIOD, 1e-9, 10e-9), 0.0)
    output = np.where(time > 300e-9, final * (1 - np.exp(-np.clip(time - 300e-9, 0, None) / 150e-9)), 0.0)
    vectors = {"time": time, "en": enable, "ready": np.where(time > ready_at, ready_level, 0.0), "valid": valid,
               "loadp": 0.9 + output / 2, "loadn": 0.9 - output / 2, "p1e": valid, "p2e": late, "p1": valid,
               "c1": cmfb_phase, "release": release, "cmfb_on": release, "clk_on": clocks, "vcm": np.full_like(time, 0.9),
               "srcp": np.full_like(time, 0.9 + 0.15), "srcn": np.full_like(time, 0.9 - 0.15)}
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


@pytest.mark.parametrize("final, error", [(0.3, 0.0), (0.295, 1.667), (0.121, 59.667), (0.002, 99.333), (-0.3, 200.0)])
def test_wakeup_final_output_against_the_input(tmp_path, final, error):
    figures = measure.wakeup(wakeup_case(tmp_path, ready_at=1.6e-6, final=final))
    assert figures["input_mv"] == pytest.approx(300, abs=1e-9)
    assert figures["final_mv"] == pytest.approx(final * 1e3, abs=1e-3)
    assert figures["final_err_pct"] == pytest.approx(error, abs=2e-3)


def test_wakeup_without_a_differential_input_fails(tmp_path):
    case = wakeup_case(tmp_path, ready_at=1.6e-6)
    vectors = {key.removeprefix("v(").removesuffix(")"): values for key, values in measure.read_raw(case / "wakeup.raw").items()}
    vectors["srcp"] = vectors["srcn"] = np.full_like(vectors["time"], 0.9)
    write_raw(case / "wakeup.raw", vectors)
    with pytest.raises(measure.MeasureError, match="differential input"):
        measure.wakeup(case)


def test_wakeup_with_ready_feedthrough_only_fails(tmp_path):
    # 3 mV of feedthrough on a ready that never rises
    case = wakeup_case(tmp_path, ready_at=1.6e-6, ready_level=0.003)
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        measure.wakeup(case)


def test_wakeup_with_ready_before_en_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="before en"):
        measure.wakeup(wakeup_case(tmp_path, ready_at=60e-9))


def test_wakeup_ready_before_settling(tmp_path):
    figures = measure.wakeup(wakeup_case(tmp_path, ready_at=500e-9))
    assert figures["ready_margin_ns"] < 0
    assert figures["wake_us"] == pytest.approx(figures["settle_us"])


def test_wakeup_that_never_settles_reads_the_end_of_the_run(tmp_path):
    case = wakeup_case(tmp_path, ready_at=1.2e-6)
    plain = read_plain(case / "wakeup.raw")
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
    vectors |= {f"idn_{stage}_{side}": np.full_like(time, 1e-9) for stage in ("in", "mid") for side in "pn"}
    write_raw(tmp_path / "powerdown.raw", vectors)
    figures = measure.powerdown(tmp_path)
    assert figures["idd_ua"] == pytest.approx(0.6, abs=1e-3)
    assert figures["idd_vcm_ua"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["idn_mid_n_na"] == pytest.approx(1.0)


# CLOCKGEN

def wrapped_phase(time, rise, fall, edge):
    """A phase whose fall may lie in the next period."""
    rise, fall = rise % PERIOD, fall % PERIOD
    if rise < fall:
        return phase(time, PERIOD, rise, fall, edge=edge)
    return 1.8 - phase(time, PERIOD, fall, rise, edge=edge)


def clockgen_case(tmp_path, first, second, delay=0.5e-9, edge=100e-12, edge_b=100e-12, clock=0.5e-9, early=0.0):
    time = grid(200e-9)
    high = (PERIOD - first - second) / 2
    delay += clock
    rises = {"p1": delay, "p1e": delay - early, "p2": delay + high + first, "p2e": delay + high + first - early}
    falls = {"p1": delay + high, "p1e": delay + high - 0.4e-9, "p2": delay + 2 * high + first,
             "p2e": delay + 2 * high + first - 0.6e-9}
    vectors = {"time": time, "clk": phase(time, PERIOD, clock, clock + 10e-9)}
    for name in rises:
        vectors[name] = wrapped_phase(time, rises[name], falls[name], edge)
        vectors[name + "b"] = 1.8 - wrapped_phase(time, rises[name], falls[name], edge_b)
    vectors["c1"], vectors["c2"] = vectors["p1"], vectors["p2"]
    write_raw(tmp_path / "clockgen.raw", vectors)
    return high


@pytest.mark.parametrize("gaps", [(0.8e-9, 1.2e-9), (1.2e-9, 0.8e-9)])
def test_clockgen_takes_the_smallest_gap(tmp_path, gaps):
    high = clockgen_case(tmp_path, *gaps)
    figures = measure.clockgen(tmp_path)
    assert figures["gap_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["high_ns"] == pytest.approx(high * 1e9, abs=1e-3)
    assert figures["lead_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["window_ns"] == pytest.approx(high * 1e9 - 0.6, abs=1e-3)
    assert figures["cmfb_gap_ns"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("edges", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_clockgen_edges_and_delay(tmp_path, edges):
    edge, edge_b = edges
    clockgen_case(tmp_path, 0.8e-9, 1.2e-9, delay=2.5e-9, edge=edge, edge_b=edge_b, early=60e-12)
    figures = measure.clockgen(tmp_path)
    assert figures["delay_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["early_rise_ns"] == pytest.approx(0.06, abs=1e-3)
    for name in ("edge_rise_ns", "edge_fall_ns"):
        assert figures[name] == pytest.approx(0.8 * edge * 1e9, abs=1e-3)
    for name in ("edge_rise_b_ns", "edge_fall_b_ns"):
        assert figures[name] == pytest.approx(0.8 * edge_b * 1e9, abs=1e-3)


def test_clockgen_without_the_complements_fails(tmp_path):
    clockgen_case(tmp_path, 0.8e-9, 1.2e-9)
    vectors = measure.read_raw(tmp_path / "clockgen.raw")
    del vectors["v(p2eb)"]
    write_raw(tmp_path / "clockgen.raw", {name.removeprefix("v(").removesuffix(")"): values
                                          for name, values in vectors.items()})
    with pytest.raises(measure.MeasureError, match="p2eb"):
        measure.clockgen(tmp_path)


def test_clockgen_truncated_raw_fails(tmp_path):
    clockgen_case(tmp_path, 0.8e-9, 1.2e-9)
    truncate(tmp_path / "clockgen.raw")
    with pytest.raises(measure.MeasureError):
        measure.clockgen(tmp_path)


def test_transition_of_a_line_that_never_reaches_the_rail_fails():
    time = grid(100e-9)
    half = 0.8 * phase(time, PERIOD, 2e-9, 12e-9)
    with pytest.raises(measure.MeasureError, match="no whole rise"):
        measure.transition(time, half, "rise", 0.0, "p1")


# SEQUENCER NETLIST

def sequencer_case(tmp_path, rises=(125.7e-9, 145.6e-9, 285.6e-9, 1325.6e-9), idle=(1e-6, 3e-6)):
    """en high from 100 to 1400 ns; each output rises at its time and falls with en. idle[0] rests on release
    before en and idle[1] on ready after en has fallen."""
    time = grid(1.7e-6, 50e-12)

    def pulse(start, stop):
        return 1.8 * (np.clip((time - start) / 0.2e-9 + 0.5, 0, 1) - np.clip((time - stop) / 0.2e-9 + 0.5, 0, 1))

    vectors = {"time": time, "en": pulse(100e-9, 1400e-9), "iseq": np.where(time > 1.41e-6, 5e-9, 1e-6)}
    for name, when in zip(measure.SEQUENCER_OUTPUTS, rises):
        vectors[name] = pulse(when, max(when, 1401e-9))
    vectors["release"] = vectors["release"] + idle[0] * (time < 100e-9)
    vectors["ready"] = vectors["ready"] + idle[1] * (time > 1.5e-6)
    write_raw(tmp_path / "sequencer_netlist.raw", vectors)
    return tmp_path


def test_sequencer_output_times_from_en(tmp_path):
    figures = measure.sequencer_netlist(sequencer_case(tmp_path))
    assert figures["release_ns"] == pytest.approx(25.7, abs=1e-3)
    assert figures["cmfb_on_ns"] == pytest.approx(45.6, abs=1e-3)
    assert figures["clk_on_ns"] == pytest.approx(185.6, abs=1e-3)
    assert figures["ready_ns"] == pytest.approx(1225.6, abs=1e-3)
    assert figures["leakage_na"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("idle", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_sequencer_idle_levels_take_the_highest_output(tmp_path, idle):
    figures = measure.sequencer_netlist(sequencer_case(tmp_path, idle=idle))
    assert figures["idle_before_uv"] == pytest.approx(idle[0] * 1e6, abs=1e-6)
    assert figures["idle_after_uv"] == pytest.approx(idle[1] * 1e6, abs=1e-6)


def test_sequencer_out_of_order_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="clk_on rises before cmfb_on"):
        measure.sequencer_netlist(sequencer_case(tmp_path, rises=(125.7e-9, 285.6e-9, 145.6e-9, 1325.6e-9)))


def test_sequencer_ready_that_never_rises_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        measure.sequencer_netlist(sequencer_case(tmp_path, rises=(125.7e-9, 145.6e-9, 285.6e-9, 1450e-9)))


# CLOCK RETIMING

def retiming_case(tmp_path, runt=None, short=None, runs=None):
    """Every line pulses 9 ns in each 20 ns from 40 ns on, complements inverted. runt puts a pulse that stops at
    0.9 V on one line of run 1, short narrows the first pulse of one line by 1 ns."""
    time = grid(140e-9, 20e-12)
    for run in range(1, (runs or measure.RETIMING_RUNS) + 1):
        vectors = {"time": time}
        for name in measure.RETIMING_LINES:
            line = name.removesuffix("b")
            level = np.where(time > 40e-9, phase(time, PERIOD, 2e-9, 11e-9), 0.0)
            if short == line and run == 1:
                level = np.where((time > 40e-9) & (time < 60e-9), phase(time, PERIOD, 2e-9, 10e-9), level)
            if runt == line and run == 1:
                level = level + np.where((time > 20e-9) & (time < 40e-9), 0.5 * phase(time, PERIOD, 2e-9, 11e-9), 0.0)
            vectors[name] = 1.8 - level if name.endswith("b") else level
        write_raw(tmp_path / f"retiming{run}.raw", vectors)
    return tmp_path


def test_retiming_of_whole_pulses(tmp_path):
    figures = measure.clock_retiming(retiming_case(tmp_path))
    assert figures == pytest.approx({"runs": 20, "runt_pulses": 0, "width_spread_ps": 0.0}, abs=0.05)


@pytest.mark.parametrize("line", ["p2e", "c1"])
def test_retiming_counts_a_runt_pulse_and_its_complement(tmp_path, line):
    figures = measure.clock_retiming(retiming_case(tmp_path, runt=line))
    assert figures["runt_pulses"] == 2


@pytest.mark.parametrize("line", ["p1", "c2"])
def test_retiming_spread_of_a_short_first_pulse(tmp_path, line):
    figures = measure.clock_retiming(retiming_case(tmp_path, short=line))
    assert figures["width_spread_ps"] == pytest.approx(1000, abs=0.5)
    assert figures["runt_pulses"] == 0


def test_retiming_with_a_run_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="retiming20.raw"):
        measure.clock_retiming(retiming_case(tmp_path, runs=19))


def test_retiming_with_a_complement_that_starts_low_fails(tmp_path):
    case = retiming_case(tmp_path)
    vectors = {key.removeprefix("v(").removesuffix(")"): values for key, values in measure.read_raw(case / "retiming5.raw").items()}
    vectors["c2b"] = 1.8 - vectors["c2b"]
    write_raw(case / "retiming5.raw", vectors)
    with pytest.raises(measure.MeasureError, match="c2b starts away from its idle level"):
        measure.clock_retiming(case)


def test_retiming_with_a_line_that_never_pulses_fails(tmp_path):
    case = retiming_case(tmp_path)
    vectors = {key.removeprefix("v(").removesuffix(")"): values for key, values in measure.read_raw(case / "retiming3.raw").items()}
    vectors["p2"] = np.zeros_like(vectors["time"])
    write_raw(case / "retiming3.raw", vectors)
    with pytest.raises(measure.MeasureError, match="p2 has no whole pulse in run 3"):
        measure.clock_retiming(case)


# CMFB

def test_common_mode_ratios_of_a_geometric_decay_to_a_static_error():
    errors = 0.003 + 0.1 * 0.5 ** np.arange(20)
    assert measure.common_mode_ratios(np.arange(20), errors) == pytest.approx((0.5, 0.5, 0), abs=1e-3)


@pytest.mark.parametrize("errors, smallest", [([0.1, 0.06, 0.03, 0.024, 0.0, 0.0], 0.5),
                                              ([0.1, 0.08, 0.032, 0.016, 0.0, 0.0], 0.4)])
def test_common_mode_ratios_in_both_orders(errors, smallest):
    assert measure.common_mode_ratios(np.arange(6), errors)[:2] == pytest.approx((0.8, smallest))


def test_common_mode_ratios_count_sign_changes():
    errors = [0.1, -0.05, 0.025, -0.0125, 0.0, 0.0]
    largest, smallest, changes = measure.common_mode_ratios(np.arange(6), errors)
    assert changes == 3
    assert smallest == pytest.approx(-0.5)


def test_common_mode_still_moving_at_the_end_fails():
    # 0.74 per refresh, cut after 13 refreshes as a 560 ns run does: the last refresh still moves 0.5 mV
    errors = 0.1 * 0.74 ** np.arange(13)
    with pytest.raises(measure.MeasureError, match="ends before it settles"):
        measure.common_mode_ratios(np.arange(13), errors)
    settled = 0.1 * 0.74 ** np.arange(30)
    assert measure.common_mode_ratios(np.arange(30), settled)[0] == pytest.approx(0.74, abs=2e-3)


def test_common_mode_below_the_floor_fails():
    with pytest.raises(measure.MeasureError, match="floor"):
        measure.common_mode_ratios(np.arange(3), [0.0005, 0.0002, 0.0002])


def test_average_weights_uneven_steps():
    # dense points on a spike and sparse ones elsewhere, as the simulator writes them
    time = np.concatenate([np.linspace(0, 9e-9, 10), np.linspace(9.001e-9, 10e-9, 1000)])
    values = np.where(time > 9e-9, 1.0, 0.0)
    assert measure.average(time, values, 0, 10e-9) == pytest.approx(0.1, abs=0.002)
    with pytest.raises(measure.MeasureError):
        measure.average(time, values, 11e-9, 12e-9)
