"""Sub-sampling loop model"""

import math

import numpy as np
from scipy import linalg, optimize

KEYS = ("kvco_hz_v", "kpd_v_rad", "gm_s", "r_ohm", "c1_f", "c2_f", "f_ref_hz", "f_vco_hz", "duty", "tuning_pole_hz")
ALIASES = 400
F_LOW = 1e3


class LoopError(Exception):
    pass


def check(params):
    """The loop's parameters as floats; a missing, non-numeric or non-physical one raises LoopError."""
    values = {}
    for key in KEYS:
        if key not in params:
            raise LoopError(f"parameter {key} is missing")
        try:
            values[key] = float(params[key])
        except (TypeError, ValueError):
            raise LoopError(f"parameter {key} is not a number: {params[key]!r}") from None
        if math.isnan(values[key]):
            raise LoopError(f"parameter {key} is not a number")
    for key in ("r_ohm", "c1_f", "f_ref_hz", "f_vco_hz", "tuning_pole_hz"):
        if values[key] <= 0:
            raise LoopError(f"parameter {key} must be positive, not {values[key]}")
    for key in ("kvco_hz_v", "kpd_v_rad", "gm_s", "c2_f"):
        if not math.isfinite(values[key]):
            raise LoopError(f"parameter {key} must be finite")
    if values["c2_f"] < 0:
        raise LoopError("parameter c2_f must not be negative")
    if not 0 < values["duty"] <= 1:
        raise LoopError(f"duty must lie in (0, 1], not {values['duty']}")
    return values


def pump_curve(params):
    """The pump's measured current while enabled against the held difference, or None for a linear pump."""
    if "pump_vs_v" not in params and "pump_i_a" not in params:
        return None
    try:
        held = np.asarray(params["pump_vs_v"], dtype=float)
        current = np.asarray(params["pump_i_a"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"the pump curve is unreadable: {error}") from None
    if held.ndim != 1 or held.shape != current.shape or len(held) < 5:
        raise LoopError("the pump curve needs two equal arrays of five points or more")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(current))):
        raise LoopError("the pump curve holds a value that is not a number")
    if np.any(np.diff(held) <= 0):
        raise LoopError("the pump curve's held difference does not increase")
    return held, current


def detector_curve(params):
    """The sampler's measured held difference against the VCO's lateness in rad, or None for K_PD sin(phase)."""
    if "pd_error_rad" not in params and "pd_vs_v" not in params:
        return None
    try:
        error = np.asarray(params["pd_error_rad"], dtype=float)
        held = np.asarray(params["pd_vs_v"], dtype=float)
    except (KeyError, TypeError, ValueError) as problem:
        raise LoopError(f"the detector curve is unreadable: {problem}") from None
    if error.ndim != 1 or error.shape != held.shape or len(error) < 5:
        raise LoopError("the detector curve needs two equal arrays of five points or more")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(held))) or np.any(np.diff(error) <= 0):
        raise LoopError("the detector curve's phase must be finite and rising")
    if error[0] > -np.pi + 1e-6 or error[-1] < np.pi - 1e-6:
        raise LoopError("the detector curve must span a whole VCO cycle")
    return error, held


def held_difference(values, detector, phase):
    """Held difference for a VCO lateness in rad."""
    if detector is None:
        return values["kpd_v_rad"] * math.sin(phase)
    wrapped = (phase + np.pi) % (2 * np.pi) - np.pi
    return float(np.interp(wrapped, *detector))


def filter_impedance(values, s):
    """Z(s) = (R + 1/sC1) || 1/sC2 seen by the pump at vctrl."""
    r, c1, c2 = values["r_ohm"], values["c1_f"], values["c2_f"]
    return (1 + s * r * c1) / (s * (c1 + c2) + s * s * r * c1 * c2)


def forward(values, s):
    """VCO phase in rad for a unit held difference: one enabled pump pulse, the filter, the tuning pole, K_VCO/s."""
    width = values["duty"] / values["f_ref_hz"]
    pulse = -np.expm1(-s * width) / s
    pole = 1 / (1 + s / (2 * np.pi * values["tuning_pole_hz"]))
    return values["gm_s"] * pulse * filter_impedance(values, s) * pole * 2 * np.pi * values["kvco_hz_v"] / s


def open_loop(params, f):
    """Open-loop gain of the sampled loop at the frequencies f (Hz), phase in to phase out.

    The reference samples the VCO phase once a period and each sample drives one pump pulse, so the loop
    is the impulse-invariant transform of the continuous path: L = K_PD/T times the sum of its aliases.
    """
    values = check(params)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    period = 1 / values["f_ref_hz"]
    k = np.arange(-ALIASES, ALIASES + 1)
    s = 2j * np.pi * (f[:, None] + k[None, :] * values["f_ref_hz"])
    return values["kpd_v_rad"] / period * forward(values, s).sum(axis=1)


def grid(values, points=3000):
    return np.logspace(math.log10(F_LOW), math.log10(values["f_ref_hz"] / 2), points)


def unwrapped_phase(gain):
    """Phase in degrees, unwrapped from the lowest frequency, where it is taken in (-360, 0] as a type-2 loop's."""
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * math.ceil(phase[0] / (2 * np.pi))
    return np.degrees(phase)


def crossover(params):
    """Unity-gain frequency (Hz) and phase margin (degrees); LoopError if |L| never falls through 1."""
    values = check(params)
    f = grid(values)
    gain = open_loop(values, f)
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise LoopError(f"no unity-gain crossing from {F_LOW:g} Hz to f_ref/2 (|L| from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    index = falls[0]
    fc = optimize.brentq(lambda x: math.log(abs(open_loop(values, x)[0])), f[index], f[index + 1], xtol=1e-6 * f[index])
    phase = unwrapped_phase(gain)
    angle = np.degrees(np.angle(open_loop(values, fc)[0]))
    angle += 360 * round((phase[index] - angle) / 360)
    return fc, 180 + angle


def closed_loop_bandwidth(params):
    """Frequency (Hz) at which the closed loop L/(1+L) first falls 3 dB below its low-frequency value."""
    values = check(params)
    f = grid(values)
    gain = open_loop(values, f)
    response = np.abs(gain / (1 + gain))
    level = response[0] / math.sqrt(2)
    below = np.nonzero(response < level)[0]
    if not len(below) or below[0] == 0:
        raise LoopError("the closed loop has no -3 dB point below f_ref/2")
    index = below[0] - 1

    def excess(x):
        value = open_loop(values, x)[0]
        return abs(value / (1 + value)) - level

    return optimize.brentq(excess, f[index], f[index + 1], xtol=1e-6 * f[index])


def summary(params):
    """bw_mhz, pm_deg and the closed loop's -3 dB bandwidth in MHz."""
    fc, margin = crossover(params)
    return {"bw_mhz": fc / 1e6, "pm_deg": margin, "closed_3db_mhz": closed_loop_bandwidth(params) / 1e6}


def state_space(values):
    """States: C1 voltage, vctrl, the varactor's tuning voltage behind its pole, VCO excess phase (rad)."""
    r, c1, c2 = values["r_ohm"], values["c1_f"], values["c2_f"]
    if c2 <= 0:
        raise LoopError("the step response needs C2 above zero")
    pole = 2 * np.pi * values["tuning_pole_hz"]
    a = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0, 0],
        [1 / (r * c2), -1 / (r * c2), 0, 0],
        [0, pole, -pole, 0],
        [0, 0, 2 * np.pi * values["kvco_hz_v"], 0],
    ])
    b = np.array([0, 1 / c2, 0, 0])
    return a, b


def propagator(a, b, duration):
    """Exact step of x' = A x + B u over a duration with u held: x1 = P x0 + Q u."""
    size = len(b)
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = a * duration
    block[:size, size] = b * duration
    exponent = linalg.expm(block)
    return exponent[:size, :size], exponent[:size, size]


def trajectory(params, cycles, step_s):
    """Timing error (s, positive for a late VCO) at each reference edge after the reference moves by step_s."""
    values = check(params)
    curve = pump_curve(params)
    detector = detector_curve(params)
    period = 1 / values["f_ref_hz"]
    width = values["duty"] * period
    a, b = state_space(values)
    on_p, on_q = propagator(a, b, width)
    off_p, _ = propagator(a, b, period - width)
    state = np.zeros(4)
    errors = []
    for _ in range(cycles + 1):
        error = step_s - state[3] / (2 * np.pi * values["f_vco_hz"])
        errors.append(error)
        held = held_difference(values, detector, 2 * np.pi * values["f_vco_hz"] * error)
        if curve is None:
            current = values["gm_s"] * held
        else:
            current = np.interp(held, *curve)
        state = off_p @ (on_p @ state + on_q * current)
    return np.array(errors)


def step_response(params, cycles=10, step_ps=10.0):
    """d(n)/d(0) for n = 0..cycles: half difference of the responses to +step_ps and -step_ps at the reference."""
    step = step_ps * 1e-12
    half = (trajectory(params, cycles, step) - trajectory(params, cycles, -step)) / 2
    return half / half[0]


def linear_pump(params):
    """Parameters with the measured detector and pump curves replaced by K_PD sin(phase) and gm."""
    return {key: value for key, value in params.items() if key not in ("pump_vs_v", "pump_i_a", "pd_error_rad", "pd_vs_v")}


def spread(params, kvco_low, kvco_high, duty_low, duty_high):
    """Crossover and margin with K_VCO at both ends of the lock window and the reference duty at both ends."""
    cases = {}
    for kvco_name, kvco in (("kvco_low", kvco_low), ("kvco_nom", params["kvco_hz_v"]), ("kvco_high", kvco_high)):
        for duty_name, duty in (("duty_low", duty_low), ("duty_nom", params["duty"]), ("duty_high", duty_high)):
            case = dict(params, kvco_hz_v=kvco, duty=duty)
            fc, margin = crossover(case)
            cases[(kvco_name, duty_name)] = (fc / 1e6, margin)
    return cases
