"""Behavioural model of the read chain."""

import numpy as np
from scipy import constants, integrate, optimize

BOLTZMANN = constants.k
CELSIUS = constants.zero_Celsius
MODES = ("fast", "mid", "slow")


class ModelError(ValueError):
    pass


# Networks

def parallel(*resistances):
    """Resistances in parallel."""
    return 1.0 / sum(1.0 / np.asarray(r, dtype=float) for r in resistances)


def divider(top, bottom):
    """Share of a voltage across bottom in a divider of top over bottom."""
    return bottom / (top + bottom)


def single_pole(frequency, corner):
    """First-order low-pass with its -3 dB point at corner."""
    return 1.0 / (1.0 + 1j * np.asarray(frequency, dtype=float) / corner)


def high_pass(frequency, corner):
    """First-order high-pass with its -3 dB point at corner."""
    ratio = 1j * np.asarray(frequency, dtype=float) / corner
    return ratio / (1.0 + ratio)


# Signal chain

def lna_transconductance(gm, source_resistance_half):
    """Gm = 1 / (R_S/2 + 1/gm) of one side of the degenerated pair."""
    return 1.0 / (source_resistance_half + 1.0 / gm)


def gain_stage_input_resistance(input_resistance, feedback_resistance, open_loop_gain):
    """R_in + R_F/(1 + A_ol), the resistance into one input resistor."""
    return input_resistance + feedback_resistance / (1.0 + open_loop_gain)


def lna_load(p):
    """R_L in parallel with the LNA's own output resistance and the gain stage's input."""
    next_stage = gain_stage_input_resistance(p["gain_input_resistance"], p["gain_feedback_resistance"],
                                             p["gain_open_loop_dc"])
    return parallel(p["lna_load_resistance"], p["lna_output_resistance"], next_stage)


def lna_gain(p, frequency):
    """R_L' / (R_S/2 + 1/gm), with its output pole."""
    gm = lna_transconductance(p["lna_gm"], p["lna_source_resistance_half"])
    return gm * lna_load(p) * single_pole(frequency, p["lna_corner_hz"])


def gain_open_loop(p, frequency):
    """Differential open-loop gain of the gain stage as one pole."""
    return p["gain_open_loop_dc"] * single_pole(frequency, p["gain_open_loop_corner_hz"])


def feedback_impedance(p, frequency):
    """R_F with its parallel capacitor C_F."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    resistance = p["gain_feedback_resistance"]
    return resistance / (1.0 + 1j * omega * resistance * p["gain_feedback_capacitance"])


def gain_stage_gain(p, frequency):
    """Z_F/R_in times T/(1 + T), with T = beta A_ol.

    beta is taken as the resistive ratio at every frequency, because C_F is sized to cancel the
    input-gate pole of the divider.
    """
    beta = divider(p["gain_feedback_resistance"], p["gain_input_resistance"])
    loop = beta * gain_open_loop(p, frequency)
    return feedback_impedance(p, frequency) / p["gain_input_resistance"] * loop / (1.0 + loop)


def buffer_gain(p, frequency):
    """Unity-gain buffer into the ADC load as one pole."""
    return p["buffer_gain"] * single_pole(frequency, p["buffer_corner_hz"])


def forward_gain(p, frequency):
    """Chain from the bridge to the ADC without the servo."""
    return lna_gain(p, frequency) * gain_stage_gain(p, frequency) * buffer_gain(p, frequency)


def highpass_corner(servo_gain, servo_gm, servo_capacitance):
    """f_HP = Ac Gm_s / (2 pi Cs)."""
    return abs(servo_gain) * servo_gm / (2 * np.pi * servo_capacitance)


def mode_corner(p, mode="slow"):
    """High-pass corner of the servo in one of its modes."""
    if mode not in MODES:
        raise ModelError(f"no servo mode {mode!r}")
    return highpass_corner(p["servo_gain"], p["servo_gm"][mode], p["servo_capacitance"])


def transfer(p, frequency, mode="slow"):
    """Whole chain with the servo closing a first-order high-pass around it."""
    return forward_gain(p, frequency) * high_pass(frequency, mode_corner(p, mode))


def gain_db(p, frequency=100e3, mode="slow"):
    """Chain gain in dB at one frequency."""
    return float(20 * np.log10(np.abs(transfer(p, frequency, mode))))


def upper_corner(p, reference=100e3):
    """Frequency above reference where the forward gain is 3 dB below its value there."""
    target = np.abs(forward_gain(p, reference)) / np.sqrt(2)

    def excess(log_frequency):
        return np.abs(forward_gain(p, np.exp(log_frequency))) - target

    top = np.log(1e12)
    if excess(top) > 0:
        raise ModelError("forward gain does not fall 3 dB below 1 THz")
    return float(np.exp(optimize.brentq(excess, np.log(reference), top, xtol=1e-9)))


# Noise

def flicker_and_white(frequency, white, corner):
    """Density of a white source with a 1/f part that equals it at corner."""
    return white * np.sqrt(1.0 + corner / np.asarray(frequency, dtype=float))


def source_density(frequency, source):
    """Density of one source described by its white level and 1/f corner."""
    return flicker_and_white(frequency, source["white"], source["corner_hz"])


def rss(*densities):
    """Root sum of squares of uncorrelated densities."""
    return np.sqrt(sum(np.asarray(d, dtype=float) ** 2 for d in densities))


def thermal_noise(resistance, temperature_c):
    """sqrt(4kTR) of a resistor."""
    return np.sqrt(4 * BOLTZMANN * (temperature_c + CELSIUS) * resistance)


def servo_noise(p, frequency):
    """The servo OTA's output current noise, integrated on Cs and referred to the input through Ac."""
    frequency = np.asarray(frequency, dtype=float)
    current = source_density(frequency, p["servo_noise_current"])
    on_cs = current / (2 * np.pi * frequency * p["servo_capacitance"])
    return abs(p["servo_gain"]) * on_cs / np.abs(forward_gain(p, frequency))


def noise_sources(p, frequency):
    """Input-referred density of each source in V/rtHz."""
    densities = {name: source_density(frequency, source) for name, source in p["noise"].items()}
    densities["servo"] = servo_noise(p, frequency)
    return densities


def input_noise(p, frequency):
    """Input-referred amplifier noise in V/rtHz, without the sensor's own resistance."""
    return rss(*noise_sources(p, frequency).values())


def output_noise_density(p, frequency, mode="slow", source_resistance=0.0):
    """Output noise in V/rtHz, with the source resistance's thermal noise at the input."""
    density = rss(input_noise(p, frequency), thermal_noise(source_resistance, p["temperature_c"]))
    return density * np.abs(transfer(p, frequency, mode))


def output_noise_rms(p, low, high, mode="slow", source_resistance=0.0, points=2001):
    """Output noise in V rms from low to high."""
    if not 0 < low < high:
        raise ModelError(f"band {low:g} to {high:g} Hz is empty")
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    power = output_noise_density(p, frequency, mode, source_resistance) ** 2

    # Integrate on log frequency, where the grid is even
    return float(np.sqrt(integrate.simpson(power * frequency, x=np.log(frequency))))


def snr_db(p, amplitude=1e-3, tone=100e3, low=1e3, high=1e6, mode="slow"):
    """SNR in dB of a sine of peak amplitude at the input against the in-band noise at the output.

    amplitude may be an array, for a sweep of the tone.
    """
    signal = np.asarray(amplitude, dtype=float) / np.sqrt(2) * np.abs(transfer(p, tone, mode))
    noise = output_noise_rms(p, low, high, mode, p["bridge_resistance"])
    return 20 * np.log10(signal / noise)


# Offset

def servo_loop_gain(p, mode="slow"):
    """DC gain around the servo, Ac Gm_s / g_o, with g_o the OTA's output conductance on vc."""
    return abs(p["servo_gain"]) * p["servo_gm"][mode] / p["servo_output_conductance"][mode]


def imbalance_range(p, mode="slow"):
    """Largest input imbalance in V that the servo cancels before vc reaches the end of its swing."""
    return p["servo_swing"] * abs(p["servo_gain"]) / np.abs(forward_gain(p, 0.0))


def output_offset(p, imbalance_voltage, mode="slow"):
    """Differential output in V that the servo leaves for a DC input imbalance.

    The loop settles where the OTA's output current, Gm_s (v_out - v_os) - g_o dvc, is zero.
    Once dvc reaches the servo's swing, vc clips and the output takes the rest of the imbalance.
    """
    imbalance_voltage = np.asarray(imbalance_voltage, dtype=float)
    forward = np.abs(forward_gain(p, 0.0))
    loop = servo_loop_gain(p, mode)
    offset = p["servo_offset"][mode]
    output = (forward * imbalance_voltage + loop * offset) / (1.0 + loop)

    # Clip vc at the end of its range
    shift = p["servo_gm"][mode] * (output - offset) / p["servo_output_conductance"][mode]
    swing = p["servo_swing"]
    clipped = np.abs(shift) > swing
    return np.where(clipped, forward * imbalance_voltage - abs(p["servo_gain"]) * np.clip(shift, -swing, swing), output)


# Fitting

def fit_noise(frequency, density):
    """White level and 1/f corner that fit densities at a few frequencies.

    The fit is made on log power, so that every frequency counts by its ratio, and a source that
    falls faster than 1/f (one behind a filter) is matched across the band rather than at its peak.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ModelError("a noise fit needs at least two frequencies with one density each")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(frequency > 0)):
        raise ModelError("a noise fit needs finite, non-negative densities at positive frequencies")
    if np.all(density == 0):
        return {"white": 0.0, "corner_hz": 0.0}

    # Fit log(a + b/f) to log S, with a and b kept positive as exponentials
    power = np.maximum(density ** 2, np.max(density ** 2) * 1e-12)
    order = np.argsort(frequency)
    start = np.log([power[order[-1]], power[order[0]] * frequency[order[0]]])

    def residual(x):
        return np.log(np.exp(x[0]) + np.exp(x[1]) / frequency) - np.log(power)

    solution = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    white_power, flicker_power = np.exp(solution.x)
    return {"white": float(np.sqrt(white_power)), "corner_hz": float(flicker_power / white_power)}


PARAMETERS = ("temperature_c", "bridge_resistance", "lna_gm", "lna_source_resistance_half",
              "lna_load_resistance", "lna_output_resistance", "lna_corner_hz", "gain_input_resistance",
              "gain_feedback_resistance", "gain_feedback_capacitance", "gain_open_loop_dc",
              "gain_open_loop_corner_hz", "buffer_gain", "buffer_corner_hz", "servo_gain", "servo_capacitance",
              "servo_gm", "servo_output_conductance", "servo_offset", "servo_swing", "servo_noise_current",
              "noise")


def required(p):
    """The parameter set, once every key that the model reads is found in it."""
    missing = [key for key in PARAMETERS if key not in p]
    missing += [f"servo_gm.{mode}" for mode in MODES if mode not in p.get("servo_gm", {})]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    return p
