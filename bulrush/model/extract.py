"""Parameters of the real-number model from the block runs of the model bench."""

import math

import numpy

from ..measure.wrdata import MeasureError

# built midscale: 31 steered units and three fixed ones on the raising side put code c at (c + 2) steps
MIDSCALE = 2.0

# segments of the baseband deck's transient: (code, half, step current on), 1.2 us each
SEGMENT = 1.2e-6
READ_BEFORE_END = 20e-9
SEGMENTS = ((-2, 0, 0), (-12, 0, 0), (-6, 0, 0), (0, 0, 0), (2, 0, 0), (6, 0, 0), (12, 0, 0),
            (-2, 1, 0), (0, 1, 0), (-2, 0, 1))

NAMES = ("detector_gain", "detector_pole_hz", "stage1_gain", "stage1_pole_hz", "stage2_gain", "stage2_pole_hz",
         "dac_step_uv", "dac_midscale", "half_shift", "noise_low_uv", "noise_high_uv", "low_band_clocks")

# the bands must add up to ngspice's own integral
NOISE_TOTAL_TOLERANCE = 0.01


def record(axis, values, least, name, kind=float):
    """Both columns as arrays; fewer than least points, unequal lengths or an axis that does not rise raise."""
    axis = numpy.asarray(axis, float)
    values = numpy.asarray(values, kind)
    if len(axis) < least or len(axis) != len(values):
        raise MeasureError(f"{name} needs {least} or more points, one a value of its axis")
    if numpy.any(numpy.diff(axis) <= 0):
        raise MeasureError(f"the axis of {name} does not rise")
    return axis, values


def bandwidth(frequency, response):
    """Low-frequency gain and -3 dB frequency of a response; the gain is signed by its real part."""
    frequency, response = record(frequency, response, 3, "a response", complex)
    low = response[0]
    if abs(low.imag) > 0.1 * abs(low.real):
        raise MeasureError(f"the response at {frequency[0]:.3g} Hz is not real ({low:.4g}), so the sweep starts too high")
    magnitude = numpy.abs(response) / abs(low.real)
    below = numpy.flatnonzero(magnitude < 1 / math.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the response does not fall by 3 dB between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    index = below[0]
    # log-log between the points that straddle 1/sqrt(2)
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    corner = math.exp(x0 + (math.log(1 / math.sqrt(2)) - y0) * (x1 - x0) / (y1 - y0))
    return float(low.real), corner


def chain(table):
    """Detector pole and the gain and pole of each stage from the .ac of the current probe at the detector outputs."""
    frequency = numpy.asarray(table["frequency"], float)
    detector = numpy.asarray(table["det_re"]) + 1j * numpy.asarray(table["det_im"])
    stage1 = numpy.asarray(table["amp1_re"]) + 1j * numpy.asarray(table["amp1_im"])
    stage2 = numpy.asarray(table["amp2_re"]) + 1j * numpy.asarray(table["amp2_im"])
    if numpy.any(detector == 0) or numpy.any(stage1 == 0):
        raise MeasureError("a stage of the chain has no response")
    detector_ohm, detector_pole = bandwidth(frequency, detector / 1e-9)
    gain1, pole1 = bandwidth(frequency, stage1 / detector)
    gain2, pole2 = bandwidth(frequency, stage2 / stage1)
    for name, value in (("detector output resistance", detector_ohm), ("stage 1 gain", gain1), ("stage 2 gain", gain2)):
        if value <= 0:
            raise MeasureError(f"the {name} is {value:.4g}, not positive, so a probe or stage is reversed")
    return {"detector_ohm": detector_ohm, "detector_pole_hz": detector_pole,
            "stage1_gain": gain1, "stage1_pole_hz": pole1, "stage2_gain": gain2, "stage2_pole_hz": pole2,
            "chain_gain": float((stage2[0] / detector[0]).real)}


def square_law(gate, output):
    """Detector gain under a carrier, in V per V^2 of peak differential gate voltage, from the static sweep.

    A carrier of peak a averages (a cos)^2 to a^2 / 2, so the gain is half the static quadratic coefficient.
    """
    gate = numpy.asarray(gate, float)
    output = numpy.asarray(output, float)
    if len(gate) < 7 or len(gate) != len(output):
        raise MeasureError("the static sweep needs seven or more points")
    if not (gate.min() < 0 < gate.max()):
        raise MeasureError("the static sweep must cover both signs of the gate voltage")
    zero = output[numpy.argmin(numpy.abs(gate))]
    # even and odd terms up to the fourth, so that the quadratic term stands free of the weak-inversion curvature
    basis = numpy.vstack([numpy.ones_like(gate), gate, gate ** 2, gate ** 3, gate ** 4]).T
    coefficients, *_ = numpy.linalg.lstsq(basis, output - zero, rcond=None)
    quadratic = coefficients[2]
    if quadratic <= 0:
        raise MeasureError(f"the detector output falls with the gate voltage ({quadratic:.4g} V/V^2), not a square law")
    fitted = basis @ coefficients
    if numpy.max(numpy.abs(fitted - (output - zero))) > 0.02 * numpy.max(numpy.abs(output - zero)):
        raise MeasureError("the static sweep does not follow an even polynomial of fourth order")
    return {"detector_gain": quadratic / 2, "detector_static_gain": quadratic}


def segment_reads(time, values):
    """Each segment's value of a staircase column, read just before the segment ends."""
    time = numpy.asarray(time, float)
    reads = (numpy.arange(len(SEGMENTS)) + 1) * SEGMENT - READ_BEFORE_END
    if time[0] > 0 or time[-1] < reads[-1]:
        raise MeasureError(f"the staircase ends at {time[-1] * 1e6:.3g} us, before its last read at {reads[-1] * 1e6:.3g} us")
    return numpy.interp(reads, time, numpy.asarray(values, float))


def dac(time, difference, detector, gain):
    """Step, half-step shift and nominal offset at the detector output, and the chain's gain in transient.

    The latch-input difference at code c with half low is gain * (offset - step * (c + 2)).
    """
    if not gain > 0:
        raise MeasureError(f"the gain from the detector output is {gain:.4g}, not positive")
    latch = segment_reads(time, difference)
    source = segment_reads(time, detector)
    low = [index for index, (_, half, step) in enumerate(SEGMENTS) if half == 0 and step == 0]
    codes = numpy.array([SEGMENTS[index][0] for index in low], float)
    referred = latch[low] / gain
    slope, intercept = numpy.polyfit(codes, referred, 1)
    step = -slope
    if step <= 0:
        raise MeasureError(f"the threshold does not rise with the code ({step * 1e6:.4g} uV a code)")
    offset = intercept + MIDSCALE * step
    fit_error = numpy.max(numpy.abs(referred - (intercept + slope * codes)))
    shifts = []
    for index, (code, half, step_on) in enumerate(SEGMENTS):
        if half == 1:
            partner = [other for other in low if SEGMENTS[other][0] == code]
            if not partner:
                raise MeasureError(f"code {code} has no half-low segment to compare with")
            shifts.append((latch[index] - latch[partner[0]]) / gain / step)
    half_shift = float(numpy.mean(shifts))
    if not 0.25 < half_shift < 0.75:
        raise MeasureError(f"half high moves the threshold by {half_shift:.3g} steps, not near half a step")
    steps = [index for index, segment in enumerate(SEGMENTS) if segment[2] == 1]
    rise = source[steps[0]] - source[0]
    if abs(rise) < 1e-5:
        raise MeasureError("the current step did not move the detector output")
    return {"dac_step_uv": step * 1e6, "dac_midscale": MIDSCALE, "half_shift": half_shift,
            "nominal_offset_uv": offset * 1e6, "dac_fit_error_uv": fit_error * 1e6,
            "chain_step_gain": (latch[steps[0]] - latch[0]) / rise}


def band_power(frequency, density):
    """Integral of density squared, taken as a power law between points, as ngspice integrates its .noise."""
    frequency = numpy.asarray(frequency, float)
    power = numpy.asarray(density, float) ** 2
    ratio = frequency[1:] / frequency[:-1]
    slope = numpy.log(power[1:] / power[:-1]) / numpy.log(ratio)
    flat = numpy.abs(slope + 1) < 1e-9
    exponent = numpy.where(flat, 1.0, slope + 1)
    pieces = numpy.where(flat, power[:-1] * frequency[:-1] * numpy.log(ratio),
                         power[:-1] * frequency[:-1] * (ratio ** exponent - 1) / exponent)
    return float(numpy.sum(pieces))


def noise_bands(frequency, density, split_hz, total, gain):
    """rms noise below and above split_hz, in uV at the detector output, from the output spectrum in V/sqrt(Hz)."""
    frequency = numpy.asarray(frequency, float)
    density = numpy.asarray(density, float)
    if len(frequency) < 3 or len(frequency) != len(density):
        raise MeasureError("the noise spectrum needs three or more points, one a frequency")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies of the noise spectrum do not rise from above zero")
    if numpy.any(density <= 0):
        raise MeasureError("the noise spectrum holds a density that is not positive")
    if not frequency[0] < split_hz < frequency[-1]:
        raise MeasureError(f"the split at {split_hz:.4g} Hz lies outside the spectrum, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if not gain > 0:
        raise MeasureError(f"the gain to the latch input is {gain:.4g}, not positive")
    below = frequency < split_hz
    at_split = math.exp(numpy.interp(math.log(split_hz), numpy.log(frequency), numpy.log(density)))
    low = band_power(numpy.append(frequency[below], split_hz), numpy.append(density[below], at_split))
    high = band_power(numpy.insert(frequency[~below], 0, split_hz), numpy.insert(density[~below], 0, at_split))
    if abs(math.sqrt(low + high) - total) > NOISE_TOTAL_TOLERANCE * total:
        raise MeasureError(f"the spectrum integrates to {math.sqrt(low + high) * 1e6:.4g} uV rms, where ngspice gives {total * 1e6:.4g} uV")
    return {"noise_low_uv": math.sqrt(low) / gain * 1e6, "noise_high_uv": math.sqrt(high) / gain * 1e6,
            "noise_uv": total / gain * 1e6, "noise_split_hz": split_hz}


def gate_table(frequency, gain):
    frequency = numpy.asarray(frequency, float)
    gain = numpy.asarray(gain, float)
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise MeasureError("the gate table needs two or more points")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the gate table's frequencies do not rise")
    if numpy.any(gain <= 0):
        raise MeasureError("the gate table holds a gain that is not positive")
    return list(zip(frequency.tolist(), gain.tolist()))


def offset_spread(samples):
    """Mean and sigma, in uV at the detector output, of (latch-input difference at code -2, gain) pairs."""
    if len(samples) < 3:
        raise MeasureError("the offset spread needs three or more samples")
    offsets = []
    for difference, gain in samples:
        if not gain > 0:
            raise MeasureError(f"a sample's gain is {gain:.4g}, not positive")
        offsets.append(difference / gain * 1e6)
    offsets = numpy.array(offsets)
    return {"offset_mean_uv": float(offsets.mean()), "offset_sigma_uv": float(offsets.std(ddof=1)),
            "offset_largest_uv": float(numpy.max(numpy.abs(offsets)))}


def write_params(path, params, gate, title):
    """The model's parameter file, 'name value' a line and one 'gate Hz gain' line a point."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# {title}"]
    lines += [f"{name} {params[name]:.6g}" for name in NAMES]
    lines += [f"gate {frequency:.6g} {value:.6g}" for frequency, value in gate]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


def trim_statistics(step_uv, dies):
    """Figures of (offset uV, code) pairs trimmed in the model; the residual is the offset less the normal threshold."""
    if not dies:
        raise MeasureError("no die was trimmed")
    offsets = numpy.array([offset for offset, _ in dies], float)
    codes = numpy.array([code for _, code in dies], int)
    residuals = offsets - step_uv * (codes + MIDSCALE)
    nearest = numpy.clip(numpy.round(offsets / step_uv - MIDSCALE), -16, 15)
    return {"residuals": residuals,
            "figures": {"trim_dies": len(dies), "trim_code_min": int(codes.min()), "trim_code_max": int(codes.max()),
                        "trim_residual_max_uv": float(numpy.max(numpy.abs(residuals))),
                        "trim_residual_sigma_uv": float(residuals.std()),
                        "trim_not_nearest": int(numpy.count_nonzero(codes != nearest)),
                        "trim_off_fraction": float(numpy.count_nonzero(codes != nearest)) / len(dies)}}


def step_between(time, values, before, after):
    """values at after less values at before, interpolated; both times must lie inside the record."""
    time, values = record(time, values, 2, "a step record")
    if not before < after:
        raise MeasureError(f"the step is read at {after * 1e9:.4g} ns, not after its start at {before * 1e9:.4g} ns")
    if before < time[0] or after > time[-1]:
        raise MeasureError(f"the record runs from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, which misses a read at "
                           f"{before * 1e9:.4g} or {after * 1e9:.4g} ns")
    return float(numpy.interp(after, time, values) - numpy.interp(before, time, values))


def step_error(model, transistor):
    """The model's step against the transistors', in percent of the transistors'."""
    if not transistor > 0:
        raise MeasureError(f"the transistor step is {transistor:.4g}, not positive, so the burst did not reach the latch input")
    return 100 * abs(model - transistor) / transistor
