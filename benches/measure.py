"""Figures of the FunnelFilter benches, read from the raw files that each deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 20e-9
TONES = (0.4e6, 0.8e6, 2e6, 4e6, 8e6)
PASSBAND = (0.4e6, 0.8e6, 2e6, 4e6)
CORNER = 2e6
RESPONSE_START = 1.1e-6
RESPONSE_SAMPLES = 125
SETTLE_BAND = 1e-3
STEP_CASES = ("rise", "fall", "mid")  # the cases of benches/settle_steps.sp
STEP_FIGURES = ("amp_settle_ns", "hold_settle_ns", "step_mv", "final_mv")
STARTUP_BAND = 2e-3
STARTUP_RUN = 300e-9  # half as long again as the start-up time that the specification allows
CLAMPS_OFF = 0.1  # share of the supply below which hold leaves every clamp off
WAKE_BAND = 0.01
WAKE_RUN = 2.02e-6  # just over the wake-up time that the specification allows
SMALLEST_INPUT = 10e-3
CM_WINDOW = 200e-9
SEQUENCER_OUTPUTS = ("release", "cmfb_on", "clk_on", "ready")  # in the order in which they must rise
SEQUENCER_QUIET = 20e-9  # after en falls, before the outputs count as idle
RETIMING_RUNS = 20
RETIMING_LINES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "c1", "c1b", "c2", "c2b")
WHOLE = 0.1  # a pulse more than 10% of the supply from its idle level must come within 10% of the other rail
CM_FLOOR = 1e-3
CM_LAST_STEP = 10e-6  # 1% of the floor: a larger last refresh means the run ended before the common mode settled
CONFIRMING_SAMPLES = 3
BEFORE_EDGE = 0.2e-9
KICK_BAND = 1e-3
KICK_RUN = 300e-9  # three times the recovery that the kick row allows, so a lasting limit cycle reads long
KICK_TAIL = 20e-9  # the final value is the mean over one CMFB refresh cycle at the end of the run
KICK_LEAST_SHIFT = 2e-3
SAMPLE_RATE = 50e6
NOISE_BAND = 2e6
NOISE_TOP_SHARE = 0.02  # the last decade of the sweep may hold at most this share of the noise power


class MeasureError(Exception):
    pass


# RAW FILES

def read_raw(path):
    """{vector name: array} of the first plot in an ngspice raw file, binary or ASCII, real data only."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    header, count, points, names = {}, None, None, []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            header["flags"] = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{path}: the list of variables is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise MeasureError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count:
        raise MeasureError(f"{path}: the header lacks the number of variables or points")
    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    if key == "binary":
        body = data[position:]
        if len(body) < 8 * count * points:
            raise MeasureError(f"{path}: truncated, {len(body)} of {8 * count * points} bytes of data")
        table = np.frombuffer(body[: 8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = data[position:].decode("latin-1").split()
        table = np.empty((points, count))
        try:
            for point in range(points):
                chunk = words[point * (count + 1): (point + 1) * (count + 1)]
                if len(chunk) < count + 1 or int(chunk[0]) != point:
                    raise MeasureError(f"{path}: truncated at point {point} of {points}")
                table[point] = [float(word.split(",")[0]) for word in chunk[1:]]
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable value ({error})") from None
    if points < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: too few points or a value that is not finite")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if "time" in vectors and np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return vectors


def vector(vectors, name, source="raw file"):
    for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"the {source} has no vector {name} (it has {', '.join(sorted(vectors))})")


# WAVEFORMS

def crossings(time, values, level, edge):
    """Times where values cross level going up (edge 'rise') or down ('fall'), linearly interpolated."""
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, values, when):
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(when, time, values)


def supply():
    """The corner's supply in volts, which signoff gives every post script as SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set, so the control edges have no threshold")
    try:
        volts = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a number of volts") from None
    if not 0.5 <= volts <= 5:
        raise MeasureError(f"SIGNOFF_VDD is {volts:g} V, not a supply")
    return volts


def edges(time, values, edge, name="a control"):
    """Times where a control crosses half the supply; a control that never does is an error, not an empty list."""
    level = supply() / 2
    found = crossings(time, values, level, edge)
    if not len(found):
        raise MeasureError(f"{name} never {'rises' if edge == 'rise' else 'falls'} through half the supply ({level:.3g} V)")
    return found


def transition(time, values, edge, after, name="a control"):
    """Mean 10-90% time of the edges of one kind whose midpoint lies after a given instant."""
    level = supply()
    low, middle, high = (crossings(time, values, share * level, edge) for share in (0.1, 0.5, 0.9))
    start, stop = (low, high) if edge == "rise" else (high, low)
    times = []
    for mid in middle[middle >= after]:
        before, beyond = start[start <= mid], stop[stop >= mid]
        if len(before) and len(beyond):
            times.append(beyond[0] - before[-1])
    if not times:
        raise MeasureError(f"{name} has no whole {edge} between 10% and 90% of the supply")
    return float(np.mean(times))


def last_outside(time, values, target, band, start, stop):
    """Time from start to the last instant in [start, stop] where |values - target| exceeds band, and whether the
    waveform is inside the band at stop."""
    inside = (time >= start) & (time <= stop)
    error = np.abs(values[inside] - target) > band
    if not np.any(error):
        return 0.0, True
    times, offsets = time[inside], values[inside] - target
    last = np.nonzero(error)[0][-1]
    if last == len(times) - 1:
        return stop - start, False
    # the band edge is found between the last point outside and the next, so the figure does not step with the
    # simulator's time step
    edge = np.sign(offsets[last]) * band
    share = (offsets[last] - edge) / (offsets[last] - offsets[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start, True


def settled_from(times, samples, band, final=None):
    """Index of the first sample from which every later sample lies within band of final (the last sample)."""
    samples = np.atleast_2d(samples)
    final = samples[:, -1:] if final is None else np.atleast_2d(final).T
    outside = np.any(np.abs(samples - final) > band, axis=0)
    if not np.any(outside):
        return 0
    index = int(np.nonzero(outside)[0][-1]) + 1
    if len(times) - index < CONFIRMING_SAMPLES:
        raise MeasureError(f"only {len(times) - index} samples after settling; the run is too short to show it")
    return index


def settled_or_end(times, samples, band, end, bench):
    """Time from which the samples stay within band of the last one; an output still moving reads the end of the run."""
    try:
        return times[settled_from(times, samples, band)]
    except MeasureError as error:
        print(f"{bench}: not settled within the run ({error})", file=sys.stderr)
        return end


def tone(times, samples, frequency):
    """Complex amplitude of one tone, by a DFT at the true sampling instants."""
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * times))


def butterworth_db(frequency):
    return -10 * np.log10(1 + (np.asarray(frequency) / CORNER) ** 6)


def average(time, values, start, stop):
    """Time average over [start, stop]; the simulator's steps are uneven, so a plain mean would weight the edges."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("nothing to average between the given times")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def later(*values):
    return max(values)


def worst_high(named):
    """(name, value) of the largest value."""
    return max(named.items(), key=lambda item: item[1])


def worst_low(named):
    return min(named.items(), key=lambda item: item[1])


# BENCHES

def response(folder):
    raw = read_raw(folder / "response.raw")
    time = vector(raw, "time")
    falls = edges(time, vector(raw, "valid"), "fall", "valid") - BEFORE_EDGE
    falls = falls[falls >= RESPONSE_START][:RESPONSE_SAMPLES]
    if len(falls) < RESPONSE_SAMPLES:
        raise MeasureError(f"only {len(falls)} of {RESPONSE_SAMPLES} output samples after {RESPONSE_START * 1e6:g} us")
    output = at(time, vector(raw, "loadp") - vector(raw, "loadn"), falls)
    source = at(time, vector(raw, "srcp") - vector(raw, "srcn"), falls)
    dc_gain = np.mean(output) / np.mean(source)
    if abs(dc_gain) < 0.05:
        raise MeasureError(f"DC gain {dc_gain:.3g}: the output is not the filtered input, or it is sampled on the wrong edge")
    gains = {frequency: abs(tone(falls, output, frequency)) / abs(tone(falls, source, frequency)) / dc_gain
             for frequency in TONES}
    relative = {frequency: 20 * np.log10(gain) for frequency, gain in gains.items()}
    error = {frequency: abs(relative[frequency] - butterworth_db(frequency)) for frequency in PASSBAND}
    drawn = average(time, vector(raw, "vddm") * vector(raw, "ivdd"), falls[0], falls[-1])
    reference = abs(average(time, vector(raw, "vcmm") * vector(raw, "ivcm"), falls[0], falls[-1]))
    figures = {"dc_gain": dc_gain}
    figures |= {f"gain_{frequency / 1e6:g}m_db".replace(".", "p"): value for frequency, value in relative.items()}
    figures |= {"gain_2m_db": relative[2e6], "stop_8m_db": relative[8e6], "resp_err_db": worst_high(error)[1],
                "power_mw": (drawn + reference) * 1e3, "vcm_power_mw": reference * 1e3}
    return figures


def _stretched_phase(time, amplify):
    rises, falls = edges(time, amplify, "rise", "pa"), edges(time, amplify, "fall", "pa")
    falls = falls[falls > rises[0]]
    lengths = falls[: len(rises)] - rises[: len(falls)]
    if len(lengths) < 3:
        raise MeasureError("fewer than three amplify phases in the reference run")
    normal = np.median(lengths)
    long = np.nonzero(lengths > 1.5 * normal)[0]
    if not len(long):
        raise MeasureError("the reference run has no stretched amplify phase")
    return rises[long[0]]


def settle(folder):
    return settle_case(read_raw(folder / "settle_run.raw"), read_raw(folder / "settle_ref.raw"))


def settle_steps(folder):
    """settle_case of every case of the settle_steps bench, and the worst amplify phase among them."""
    figures, amplify = {}, {}
    for case in STEP_CASES:
        found = settle_case(read_raw(folder / f"settle_run_{case}.raw"), read_raw(folder / f"settle_ref_{case}.raw"))
        amplify[case] = found["amp_settle_ns"]
        figures |= {f"{name}_{case}": found[name] for name in STEP_FIGURES}
    return {"amp_settle_ns": worst_high(amplify)[1]} | figures


def settle_case(run, ref):
    """Settling of one measured amplify phase and the hold phase after it, against the final values of the run
    whose amplify phase is stretched."""
    start = _stretched_phase(vector(ref, "time"), vector(ref, "pa"))

    def phase(vectors):
        time, amplify = vector(vectors, "time"), vector(vectors, "pa")
        rises = edges(time, amplify, "rise", "pa")
        rise = rises[np.argmin(np.abs(rises - start))]
        if abs(rise - start) > 1e-9:
            raise MeasureError("the runs do not share the measured amplify phase")
        sample = edges(time, vector(vectors, "pae"), "fall", "pae")
        sample = sample[sample > rise][0]
        following = rises[rises > sample]
        if not len(following):
            raise MeasureError("the run ends before the next amplify phase")
        output = vector(vectors, "outp") - vector(vectors, "outn")
        summing = vector(vectors, "sump") - vector(vectors, "sumn")
        return time, output, summing, rise, sample, following[0]

    time, output, summing, rise, sample, following = phase(run)
    ref_time, ref_output, _, _, ref_sample, ref_following = phase(ref)
    amplify_final = at(ref_time, ref_output, ref_sample - BEFORE_EDGE)
    hold_final = at(ref_time, ref_output, ref_following - BEFORE_EDGE)
    # 0.1% of the step, or of the final value where the output returns to a level after a load kick
    step = amplify_final - at(time, output, rise)
    band = SETTLE_BAND * max(abs(step), abs(amplify_final))
    # an output still outside the band at the sampling edge, or at the end of hold, reads the whole cycle
    amplify_time, settled = last_outside(time, output, amplify_final, band, rise, sample - BEFORE_EDGE)
    if not settled:
        amplify_time = following - rise
    hold_time, settled = last_outside(time, output, hold_final, band, sample, following - BEFORE_EDGE)
    if not settled:
        hold_time = following - rise
    return {"settle_ns": later(amplify_time, hold_time) * 1e9, "amp_settle_ns": amplify_time * 1e9,
            "hold_settle_ns": hold_time * 1e9, "window_ns": (sample - rise) * 1e9,
            "residual_mv": at(time, summing, sample - BEFORE_EDGE) * 1e3,
            "residual_abs_mv": abs(at(time, summing, sample - BEFORE_EDGE)) * 1e3, "step_mv": step * 1e3,
            "final_mv": amplify_final * 1e3}


def startup(folder):
    raw = read_raw(folder / "startup.raw")
    time = vector(raw, "time")
    release = edges(time, vector(raw, "release"), "rise", "release")[0]
    clamps_off = crossings(time, vector(raw, "hold"), CLAMPS_OFF * supply(), "fall")
    if not len(clamps_off):
        raise MeasureError(f"hold never falls below {CLAMPS_OFF:.0%} of the supply, so the clamps never open")
    clamps_off = clamps_off[0]
    clocks_on = edges(time, vector(raw, "clk_on"), "rise", "clk_on")[0]
    if clocks_on <= clamps_off:
        raise MeasureError("clk_on rises before the clamps open")
    outp, outn = vector(raw, "outp"), vector(raw, "outn")
    across = {"p": outp - vector(raw, "sump"), "n": outn - vector(raw, "sumn")}

    def charge(when):
        return worst_high({side: abs(at(time, values, when)) for side, values in across.items()})[1]

    samples = edges(time, vector(raw, "pae"), "fall", "pae") - BEFORE_EDGE
    samples = samples[samples > release]
    if len(samples) < CONFIRMING_SAMPLES + 1:
        raise MeasureError("too few sampling edges after release")
    if time[-1] - release < STARTUP_RUN:
        raise MeasureError(f"the run ends {(time[-1] - release) * 1e9:.0f} ns after release, too short to judge start-up")
    settled = settled_or_end(samples, np.vstack([at(time, outp, samples), at(time, outn, samples)]), STARTUP_BAND,
                             time[-1], "startup")
    held = {"release": charge(clamps_off), "clk_on": charge(clocks_on)}
    return {"cf_mv": worst_high(held)[1] * 1e3, "cf_release_mv": held["release"] * 1e3,
            "cf_clk_on_mv": held["clk_on"] * 1e3, "startup_ns": (settled - release) * 1e9}


def wakeup(folder):
    raw = read_raw(folder / "wakeup.raw")
    time, vcm = vector(raw, "time"), vector(raw, "vcm")
    enable = edges(time, vector(raw, "en"), "rise", "en")[0]
    ready = edges(time, vector(raw, "ready"), "rise", "ready")[0]
    if ready <= enable:
        raise MeasureError(f"ready rises {(enable - ready) * 1e9:.1f} ns before en")
    samples = edges(time, vector(raw, "valid"), "fall", "valid") - BEFORE_EDGE
    samples = samples[samples > enable]
    if time[-1] - enable < WAKE_RUN:
        raise MeasureError(f"the run ends {(time[-1] - enable) * 1e6:.2f} us after en, too short to judge wake-up")
    if not len(samples):
        raise MeasureError("valid never falls after en")
    output = at(time, vector(raw, "loadp") - vector(raw, "loadn"), samples)
    final = output[-1]
    # the filter's DC gain is 0 dB, so the output must come to rest on the differential input
    source = at(time, vector(raw, "srcp") - vector(raw, "srcn"), samples[-1])
    if abs(source) < SMALLEST_INPUT:
        raise MeasureError(f"the differential input is {source * 1e3:.2g} mV, too small to judge the final output against")
    settled = settled_or_end(samples, output, WAKE_BAND * abs(final), time[-1], "wakeup")
    figures = {"wake_us": (later(settled, ready) - enable) * 1e6, "settle_us": (settled - enable) * 1e6,
               "ready_us": (ready - enable) * 1e6, "ready_margin_ns": (ready - settled) * 1e9,
               "final_mv": final * 1e3, "input_mv": source * 1e3,
               "final_err_pct": abs(final - source) / abs(source) * 100}

    release = edges(time, vector(raw, "release"), "rise", "release")
    clocks_on = edges(time, vector(raw, "clk_on"), "rise", "clk_on")
    edges_of = {"in": edges(time, vector(raw, "p1e"), "fall", "p1e"), "mid": edges(time, vector(raw, "p2e"), "fall", "p2e"),
                "out": edges(time, vector(raw, "p1e"), "fall", "p1e")}
    errors = {}
    for name, node in (("in", "v1"), ("mid", "v2"), ("out", "v3")):
        positive, negative = vector(raw, node + "p"), vector(raw, node + "n")
        common = (positive + negative) / 2 - vcm
        late = edges_of[name][edges_of[name] >= time[-1] - CM_WINDOW] - BEFORE_EDGE
        if not len(late):
            raise MeasureError(f"no sampling edge of integrator_{name} in the last {CM_WINDOW * 1e9:g} ns")
        errors[name] = np.max(np.abs(at(time, common, late)))
        figures[f"cm_at_clk_on_mv_{name}"] = at(time, common, clocks_on[0]) * 1e3
        before = (time >= release[0]) & (time <= clocks_on[0])
        figures[f"excursion_mv_{name}"] = np.max(np.maximum(np.abs(positive - vcm), np.abs(negative - vcm))[before]) * 1e3
    figures["cm_err_mv"] = worst_high(errors)[1] * 1e3
    cmfb, integrator = edges(time, vector(raw, "c1"), "rise", "c1"), edges(time, vector(raw, "p1"), "rise", "p1")
    figures["cmfb_lead_ns"] = (integrator[0] - cmfb[0]) * 1e9
    return figures


def powerdown(folder):
    raw = read_raw(folder / "powerdown.raw")
    time = vector(raw, "time")
    cycles = int((time[-1] - time[0]) / 2 / CLOCK_PERIOD)
    if cycles < 10:
        raise MeasureError(f"the run holds only {cycles} clock cycles after settling")
    start, stop = time[-1] - cycles * CLOCK_PERIOD, time[-1]
    supply, reference = average(time, vector(raw, "ivdd"), start, stop), average(time, vector(raw, "ivcm"), start, stop)
    figures = {"idd_ua": (supply + abs(reference)) * 1e6, "idd_vdd_ua": supply * 1e6, "idd_vcm_ua": reference * 1e6,
               "vdda_v": average(time, vector(raw, "vdda"), start, stop)}
    for stage in ("in", "mid"):
        for side in ("p", "n"):
            figures[f"idn_{stage}_{side}_na"] = average(time, vector(raw, f"idn_{stage}_{side}"), start, stop) * 1e9
    return figures


def clockgen(folder):
    raw = read_raw(folder / "clockgen.raw")
    time = vector(raw, "time")
    rise = {name: edges(time, vector(raw, name), "rise", name) for name in ("p1", "p2", "p1e", "p2e")}
    fall = {name: edges(time, vector(raw, name), "fall", name) for name in ("p1", "p2", "p1e", "p2e")}
    start = max(rise["p1"][0], rise["p2"][0])
    highs, gaps, leads, windows = [], [], [], []
    for name, other in (("p1", "p2"), ("p2", "p1")):
        for up in rise[name][rise[name] >= start]:
            down = fall[name][fall[name] > up]
            early = fall[name + "e"][fall[name + "e"] > up]
            if not len(down) or not len(early):
                continue
            if name == "p1":
                highs.append(down[0] - up)
            leads.append(down[0] - early[0])
            windows.append(early[0] - up)
            next_rise = rise[other][rise[other] > down[0]]
            if len(next_rise):
                gaps.append(next_rise[0] - down[0])
    if len(highs) < 3 or not gaps:
        raise MeasureError("fewer than three whole clock cycles")
    figures = {"high_ns": float(np.mean(highs)) * 1e9, "high_spread_ns": (max(highs) - min(highs)) * 1e9,
               "gap_ns": min(gaps) * 1e9, "lead_ns": min(leads) * 1e9, "window_ns": min(windows) * 1e9,
               "cmfb_gap_ns": _smallest_gap(time, vector(raw, "c1"), vector(raw, "c2"), start) * 1e9}

    # timing for benches that drive an integrator from ideal phase sources
    clock = edges(time, vector(raw, "clk"), "rise", "clk")
    delays = [up - clock[clock < up][-1] for up in rise["p1"][rise["p1"] >= start] if np.any(clock < up)]
    if not delays:
        raise MeasureError("no rise of p1 follows a rise of clk")
    figures["delay_ns"] = float(np.mean(delays)) * 1e9
    ahead = [up - rise[name + "e"][np.argmin(np.abs(rise[name + "e"] - up))] for name in ("p1", "p2")
             for up in rise[name][rise[name] >= start]]
    figures["early_rise_ns"] = float(np.mean(ahead)) * 1e9
    for suffix, names in (("", ("p1", "p1e", "p2", "p2e")), ("_b", ("p1b", "p1eb", "p2b", "p2eb"))):
        for edge in ("rise", "fall"):
            times = [transition(time, vector(raw, name), edge, start, name) for name in names]
            figures[f"edge_{edge}{suffix}_ns"] = float(np.mean(times)) * 1e9
    return figures


def _smallest_gap(time, first, second, start):
    """Smallest time from one phase falling to the other rising, both orders."""
    gaps = []
    for one, other in ((first, second), (second, first)):
        rises = edges(time, other, "rise", "a CMFB phase")
        for down in edges(time, one, "fall", "a CMFB phase"):
            following = rises[rises > down]
            if down >= start and len(following):
                gaps.append(following[0] - down)
    if not gaps:
        raise MeasureError("the CMFB phases never alternate")
    return min(gaps)


def common_mode_ratios(times, errors):
    """Largest and smallest ratio of successive CM errors while above the floor, and the sign changes among them.

    The errors are taken from the settled value (the last sample), so a CMFB of finite gain is judged on what its
    loop removes per refresh; the static error that stays is printed apart. A last sample that still moves would
    read the later ratios low, so the run must end settled.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2:
        raise MeasureError("fewer than two CMFB refreshes in the run")
    if abs(errors[-1] - errors[-2]) > CM_LAST_STEP:
        raise MeasureError(f"the common mode still moves {abs(errors[-1] - errors[-2]) * 1e6:.1f} uV in the last refresh;"
                           " the run ends before it settles")
    errors = errors - errors[-1]
    large = np.abs(errors) > CM_FLOOR
    ratios = [errors[index + 1] / errors[index] for index in range(len(errors) - 1) if large[index] and large[index + 1]]
    if not ratios:
        raise MeasureError("the common-mode error never exceeds the floor on two successive refreshes")
    signs = np.sign(errors[large])
    return max(ratios), min(ratios), int(np.sum(signs[1:] != signs[:-1]))


def cmfb(folder):
    figures = {}
    for mode in ("stopped", "running"):
        raw = read_raw(folder / f"cmfb_{mode}.raw")
        time = vector(raw, "time")
        samples = edges(time, vector(raw, "ca"), "fall", "ca") - BEFORE_EDGE
        common = (vector(raw, "outp") + vector(raw, "outn")) / 2 - vector(raw, "vcm")
        errors = at(time, common, samples)
        largest, smallest, changes = common_mode_ratios(samples, errors)
        figures |= {f"cm_ratio_max_{mode}": largest, f"cm_ratio_min_{mode}": smallest, f"sign_changes_{mode}": changes,
                    f"cm_static_mv_{mode}": errors[-1] * 1e3, f"cm_start_mv_{mode}": errors[0] * 1e3}
    return figures


def sequencer_netlist(folder):
    raw = read_raw(folder / "sequencer_netlist.raw")
    time = vector(raw, "time")
    enable = vector(raw, "en")
    rise = edges(time, enable, "rise", "en")[0]
    falls = edges(time, enable, "fall", "en")
    falls = falls[falls > rise]
    if not len(falls):
        raise MeasureError("en never falls after it rises")
    fall = falls[0]
    figures, previous, leader = {}, rise, "en"
    for name in SEQUENCER_OUTPUTS:
        up = edges(time, vector(raw, name), "rise", name)
        up = up[(up > rise) & (up < fall)]
        if not len(up):
            raise MeasureError(f"{name} never rises while en is high")
        if up[0] <= previous:
            raise MeasureError(f"{name} rises before {leader}")
        figures[f"{name}_ns"] = (up[0] - rise) * 1e9
        previous, leader = up[0], name
    quiet = time > fall + SEQUENCER_QUIET
    if np.count_nonzero(quiet) < 2:
        raise MeasureError("the run ends too soon after en falls")
    before = {name: np.max(np.abs(vector(raw, name)[time < rise])) for name in SEQUENCER_OUTPUTS}
    after = {name: np.max(np.abs(vector(raw, name)[quiet])) for name in SEQUENCER_OUTPUTS}
    figures |= {"idle_before_uv": worst_high(before)[1] * 1e6, "idle_after_uv": worst_high(after)[1] * 1e6,
                "leakage_na": average(time, vector(raw, "iseq"), fall + SEQUENCER_QUIET, time[-1]) * 1e9}
    return figures


def pulses(time, values, volts, name="the line"):
    """Widths of the whole pulses of a line that idles low, at half the supply, and the number of runt pulses: those
    that leave the idle level by WHOLE of the supply but stop short of the other rail by as much. A pulse cut off by
    the end of the run counts as neither."""
    away = values > WHOLE * volts
    if away[0]:
        raise MeasureError(f"{name} starts away from its idle level")
    starts = np.nonzero(~away[:-1] & away[1:])[0] + 1
    stops = np.nonzero(away[:-1] & ~away[1:])[0] + 1
    runts, widths = 0, []
    for start in starts:
        later = stops[stops > start]
        if not len(later):
            break
        stop = later[0]
        if np.max(values[start:stop]) < (1 - WHOLE) * volts:
            runts += 1
            continue
        up = crossings(time[start - 1:stop + 1], values[start - 1:stop + 1], volts / 2, "rise")
        down = crossings(time[start - 1:stop + 1], values[start - 1:stop + 1], volts / 2, "fall")
        widths.append(down[-1] - up[0])
    return widths, runts


def clock_retiming(folder):
    volts = supply()
    runts, spread = 0, 0.0
    for run in range(1, RETIMING_RUNS + 1):
        raw = read_raw(folder / f"retiming{run}.raw")
        time = vector(raw, "time")
        for name in RETIMING_LINES:
            values = vector(raw, name)
            # complements idle high, so their pulses are taken from the supply down
            widths, found = pulses(time, volts - values if name.endswith("b") else values, volts, name)
            if not widths:
                raise MeasureError(f"{name} has no whole pulse in run {run}")
            runts += found
            spread = max(spread, max(widths) - min(widths))
    return {"runs": RETIMING_RUNS, "runt_pulses": runts, "width_spread_ps": spread * 1e12}


def kick(folder):
    """Recovery of each integrator's differential output after 10 fC on one summing node, clocks stopped."""
    raw = read_raw(folder / "kick.raw")
    time = vector(raw, "time")
    start = edges(time, vector(raw, "kick"), "rise", "the kick")[0]
    if time[-1] - start < KICK_RUN:
        raise MeasureError(f"the run ends {(time[-1] - start) * 1e9:.0f} ns after the kick, too short to show a limit cycle")
    figures, recovery = {}, {}
    for stage in ("in", "mid", "out"):
        output = vector(raw, f"outp_{stage}") - vector(raw, f"outn_{stage}")
        before = at(time, output, start - BEFORE_EDGE)
        final = average(time, output, time[-1] - KICK_TAIL, time[-1])
        # the kick leaves its charge on CF, so a working amplifier ends Q/CF away; an output that never moved
        # would otherwise read as settled at once
        if abs(final - before) < KICK_LEAST_SHIFT:
            raise MeasureError(f"integrator_{stage}'s output moved {abs(final - before) * 1e3:.2f} mV after the kick; "
                               "its amplifier did not take the charge")
        settled_after, _ = last_outside(time, output, final, KICK_BAND, start, time[-1])
        recovery[stage] = settled_after
        figures[f"kick_ns_{stage}"] = settled_after * 1e9
        figures[f"kick_shift_mv_{stage}"] = (final - before) * 1e3
    figures["kick_ns"] = worst_high(recovery)[1] * 1e9
    return figures


def leapfrog_caps():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import coefficients
    return coefficients.fit()


def injection_gain(caps, node, frequency):
    """|V3 / e| at each frequency for a noise sample e added to node (1, 2 or 3) at every sampling instant, from
    the charge equations of one clock cycle (see model/coefficients.py)."""
    gains = np.empty(len(frequency))
    holding = {1: caps["cf1"] + caps["cd1"], 2: caps["cf2"], 3: caps["cf3"] + caps["cd3"]}
    for index, delay in enumerate(np.exp(-2j * np.pi * np.asarray(frequency) / SAMPLE_RATE)):
        system = np.array([
            [caps["cf1"] + caps["cd1"] - caps["cf1"] * delay, caps["c12"] * delay, 0],
            [-caps["c21"], caps["cf2"] * (1 - delay), caps["c23"]],
            [0, -caps["c32"] * delay, caps["cf3"] + caps["cd3"] - caps["cf3"] * delay],
        ])
        injected = np.zeros(3, complex)
        injected[node - 1] = holding[node]
        gains[index] = abs(np.linalg.solve(system, injected)[2])
    return gains


def carried_power(caps, node):
    """Output noise power up to NOISE_BAND per unit variance of white samples added to node."""
    grid = np.linspace(0, NOISE_BAND, 401)
    return np.trapezoid(injection_gain(caps, node, grid) ** 2, grid) * 2 / SAMPLE_RATE


def spectrum_power(frequency, density):
    """Integral of a noise density (V/sqrt(Hz)) squared over the sweep, with a check that it has rolled off."""
    power = np.trapezoid(density ** 2, frequency)
    top = frequency >= frequency[-1] / 10
    if not power > 0:
        raise MeasureError("the noise spectrum holds no power")
    if np.trapezoid(density[top] ** 2, frequency[top]) > NOISE_TOP_SHARE * power:
        raise MeasureError("the noise spectrum has not rolled off by the end of the sweep")
    return power


def noise(folder):
    """Ring-amplifier noise at the filter output up to 2 MHz, an estimate from .noise in the amplify configuration.

    The noise that the amplify phase leaves on an integrator's output is taken as its whole-band variance, frozen at
    the sampling edge and independent from one sample to the next. It is carried to V3 by the leapfrog's own charge
    equations, as a sample added to that integrator's output every cycle.
    """
    caps = leapfrog_caps()
    figures, powers = {}, {}
    for node, stage in enumerate(("in", "mid", "out"), start=1):
        raw = read_raw(folder / f"noise_{stage}.raw")
        density = vector(raw, "onoise_spectrum")
        frequency = vector(raw, "frequency")
        variance = spectrum_power(frequency, density)
        powers[stage] = variance * carried_power(caps, node)
        figures[f"noise_amp_uv_{stage}"] = np.sqrt(variance) * 1e6
        figures[f"noise_filter_uv_{stage}"] = np.sqrt(powers[stage]) * 1e6
    figures["noise_filter_uv"] = np.sqrt(sum(powers.values())) * 1e6
    return figures


BENCHES = {"response": response, "settle": settle, "settle_steps": settle_steps, "startup": startup, "wakeup": wakeup,
           "powerdown": powerdown, "clockgen": clockgen, "cmfb": cmfb, "kick": kick, "noise": noise,
           "sequencer_netlist": sequencer_netlist, "clock_retiming": clock_retiming}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(args.dir))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
