import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from rawfiles import read_plain, truncate, write_raw  # noqa: E402
from test_measure import settle_case  # noqa: E402

KICK_AT = 100e-9


# KICK

def kick_case(tmp_path, responses, stop=KICK_AT + 320e-9):
    """Differential outputs of the three integrators, each following its own response to a kick at 100 ns."""
    time = np.arange(0, stop, 50e-12)
    after = np.clip(time - KICK_AT, 0, None)
    vectors = {"time": time, "kick": np.where(time > KICK_AT, 1.0, 0.0)}
    for stage, response in responses.items():
        output = np.where(time > KICK_AT, response(after), 0.0)
        vectors[f"outp_{stage}"] = 0.5 + output / 2
        vectors[f"outn_{stage}"] = 0.5 - output / 2
    write_raw(tmp_path / "kick.raw", vectors)
    return tmp_path


def settling(shift, tau):
    return lambda after: shift * (1 - np.exp(-after / tau))


def test_kick_recovery_of_an_exponential(tmp_path):
    case = kick_case(tmp_path, {"in": settling(11e-3, 10e-9), "mid": settling(7.5e-3, 5e-9), "out": settling(11e-3, 2e-9)})
    figures = measure.kick(case)
    # inside 1 mV of the final value once 11 mV e^(-t/tau) falls to 1 mV
    assert figures["kick_ns_in"] == pytest.approx(10 * math.log(11), abs=0.1)
    assert figures["kick_ns_mid"] == pytest.approx(5 * math.log(7.5), abs=0.1)
    assert figures["kick_ns_out"] == pytest.approx(2 * math.log(11), abs=0.1)
    assert figures["kick_shift_mv_in"] == pytest.approx(11, abs=0.01)
    assert figures["kick_ns"] == pytest.approx(figures["kick_ns_in"])


@pytest.mark.parametrize("slow", ["in", "out"])
def test_kick_takes_the_slowest_integrator(tmp_path, slow):
    responses = {stage: settling(-8e-3, 3e-9) for stage in ("in", "mid", "out")}
    responses[slow] = settling(-8e-3, 30e-9)
    figures = measure.kick(kick_case(tmp_path, responses))
    assert figures["kick_ns"] == pytest.approx(30 * math.log(8), abs=0.2)
    assert figures["kick_ns"] == pytest.approx(figures[f"kick_ns_{slow}"])
    assert figures["kick_shift_mv_mid"] == pytest.approx(-8, abs=0.01)


def test_kick_reads_a_lasting_limit_cycle_to_the_end(tmp_path):
    # settles on 11 mV but keeps ringing with 3 mV amplitude and a 9 ns period to the end of the run
    def ringing(after):
        return 11e-3 + 3e-3 * np.sin(2 * np.pi * after / 9e-9)
    figures = measure.kick(kick_case(tmp_path, {"in": settling(11e-3, 2e-9), "mid": ringing, "out": settling(11e-3, 2e-9)}))
    assert figures["kick_ns_mid"] > 310
    assert figures["kick_ns"] > 100


def test_kick_with_a_dead_amplifier_fails(tmp_path):
    case = kick_case(tmp_path, {"in": settling(11e-3, 2e-9), "mid": lambda after: 0 * after, "out": settling(11e-3, 2e-9)})
    with pytest.raises(measure.MeasureError, match="integrator_mid"):
        measure.kick(case)


def test_kick_run_too_short_fails(tmp_path):
    case = kick_case(tmp_path, {stage: settling(11e-3, 2e-9) for stage in ("in", "mid", "out")}, stop=KICK_AT + 200e-9)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.kick(case)


def test_kick_truncated_raw_fails(tmp_path):
    case = kick_case(tmp_path, {stage: settling(11e-3, 2e-9) for stage in ("in", "mid", "out")})
    truncate(case / "kick.raw")
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.kick(case)
    assert measure.main(["kick", "--dir", str(case)]) == 1


def test_kick_missing_raw_fails(tmp_path):
    assert measure.main(["kick", "--dir", str(tmp_path)]) == 1


# SETTLE RESIDUAL

@pytest.mark.parametrize("sign", [1, -1])
def test_residual_magnitude_keeps_its_size_for_either_sign(tmp_path, sign):
    case = settle_case(tmp_path, amplify_tau=1e-9, hold_amplitude=0.0, hold_tau=1e-9)
    if sign < 0:
        for name in ("run", "ref"):
            plain = read_plain(case / f"settle_{name}.raw")
            plain["sump"], plain["sumn"] = plain["sumn"], plain["sump"]
            write_raw(case / f"settle_{name}.raw", plain)
    figures = measure.settle(case)
    assert figures["residual_mv"] == pytest.approx(sign * 0.05, abs=1e-4)
    assert figures["residual_abs_mv"] == pytest.approx(0.05, abs=1e-4)


# NOISE

def one_pole(frequency, density, corner):
    return density / np.sqrt(1 + (frequency / corner) ** 2)


def noise_case(tmp_path, densities, corner=20e6, stop=10e9):
    frequency = np.logspace(4, np.log10(stop), 241)
    for stage, density in densities.items():
        write_raw(tmp_path / f"noise_{stage}.raw",
                  {"frequency": frequency, "onoise_spectrum": one_pole(frequency, density, corner)})
    return tmp_path


def test_spectrum_power_of_one_pole():
    frequency = np.logspace(4, 10, 2401)
    power = measure.spectrum_power(frequency, one_pole(frequency, 10e-9, 20e6))
    expected = (10e-9) ** 2 * 20e6 * (math.atan(1e10 / 20e6) - math.atan(1e4 / 20e6))
    assert power == pytest.approx(expected, rel=0.01)


def test_spectrum_that_has_not_rolled_off_fails():
    frequency = np.logspace(4, 10, 241)
    with pytest.raises(measure.MeasureError, match="rolled off"):
        measure.spectrum_power(frequency, one_pole(frequency, 10e-9, 2e9))


def test_carried_power_matches_the_charge_equations_in_time(tmp_path):
    caps = measure.leapfrog_caps()
    rng = np.random.default_rng(7)
    count = 2 ** 17
    for node in (1, 2, 3):
        noise = np.zeros((count, 3))
        noise[:, node - 1] = rng.standard_normal(count)
        v1 = v2 = v3 = 0.0
        output = np.empty(count)
        for n in range(count):
            # the charge equations of model/coefficients.py, each output then taking its own noise sample
            new1 = (caps["cf1"] * v1 - caps["c12"] * v2) / (caps["cf1"] + caps["cd1"]) + noise[n, 0]
            new3 = (caps["cf3"] * v3 + caps["c32"] * v2) / (caps["cf3"] + caps["cd3"]) + noise[n, 2]
            new2 = v2 + (caps["c21"] * new1 - caps["c23"] * new3) / caps["cf2"] + noise[n, 1]
            v1, v2, v3 = new1, new2, new3
            output[n] = v3
        spectrum = np.abs(np.fft.rfft(output)) ** 2 * 2 / (count * measure.SAMPLE_RATE)
        bins = np.fft.rfftfreq(count, 1 / measure.SAMPLE_RATE)
        inside = (bins > 0) & (bins <= measure.NOISE_BAND)
        simulated = np.sum(spectrum[inside]) * (bins[1] - bins[0])
        assert measure.carried_power(caps, node) == pytest.approx(simulated, rel=0.06)


@pytest.mark.parametrize("noisy", ["in", "mid", "out"])
def test_noise_is_carried_from_the_right_integrator(tmp_path, noisy):
    densities = {stage: 1e-12 for stage in ("in", "mid", "out")}
    densities[noisy] = 20e-9
    figures = measure.noise(noise_case(tmp_path, densities))
    node = ("in", "mid", "out").index(noisy) + 1
    variance = (20e-9) ** 2 * 20e6 * math.pi / 2
    carried = math.sqrt(variance * measure.carried_power(measure.leapfrog_caps(), node)) * 1e6
    assert figures[f"noise_amp_uv_{noisy}"] == pytest.approx(math.sqrt(variance) * 1e6, rel=0.01)
    assert figures[f"noise_filter_uv_{noisy}"] == pytest.approx(carried, rel=0.01)
    assert figures["noise_filter_uv"] == pytest.approx(carried, rel=0.01)


def test_noise_adds_the_three_integrators_in_power(tmp_path):
    figures = measure.noise(noise_case(tmp_path, {"in": 10e-9, "mid": 10e-9, "out": 10e-9}))
    parts = [figures[f"noise_filter_uv_{stage}"] for stage in ("in", "mid", "out")]
    assert figures["noise_filter_uv"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-9)


def test_noise_missing_or_truncated_raw_fails(tmp_path):
    case = noise_case(tmp_path, {"in": 10e-9, "mid": 10e-9})
    assert measure.main(["noise", "--dir", str(case)]) == 1
    noise_case(tmp_path, {"out": 10e-9})
    truncate(case / "noise_mid.raw")
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.noise(case)
