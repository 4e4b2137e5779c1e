# ----------------------------------------------------------------------------
# model.py  error, noise and loop model of the regulator
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import control
import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

from citron import loop


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
@dataclass
class Amplifier:
    gm: float       # S, from fb to the current into ea
    ro: float       # Ohm at ea
    c1: float       # F at ea
    rd: float       # Ohm, damper resistor
    cd: float       # F, damper capacitor
    isat: float     # A, the current that the rate run shows at full steering
    mirror_pole_hz: float = np.inf  # gm's own pole, from the NMOS mirror


@dataclass
class Buffer:
    gain: float     # ea to gate
    pole_hz: float  # gate pole
    slew: float     # V/s on the pass gate


@dataclass
class Output:
    r: float        # Ohm at vout: pass device output resistance and divider
    c: float = 1e-6
    esr: float = 0.0
    esl: float = 1e-9


class PassDevice:
    """Drain current against gate voltage at VOUT 1.2 V."""

    def __init__(self, gate, current):
        gate = np.asarray(gate, dtype=float)
        current = np.asarray(current, dtype=float)
        if gate.ndim != 1 or gate.shape != current.shape or len(gate) < 3:
            raise ModelError("pass device curve needs matching gate and current columns")
        if np.any(np.diff(gate) <= 0):
            raise ModelError("pass device gate voltages must rise")
        if np.any(np.diff(current) > 0):
            raise ModelError("pass device current must fall as the gate rises")
        self.gate = gate
        self.current = current
        self.slope = np.gradient(current, gate)

    def current_at(self, gate):
        return np.interp(gate, self.gate, self.current)

    def gate_for(self, current):
        """Gate voltage that carries the current, on the falling curve."""
        if not self.current[-1] <= current <= self.current[0]:
            raise ModelError(f"{current:.3g} A is outside the pass device curve")
        return np.interp(current, self.current[::-1], self.gate[::-1])

    def gm_at(self, gate):
        return -np.interp(gate, self.gate, self.slope)


class Swing:
    """Amplifier and buffer over the ea range, from their runs at each load.

    Between the points gm, ro, c1, the buffer's gain and its pole are
    interpolated in ea. The amplifier's input shift and the gate's move are
    the integrals of 1 / (gm ro) and of the buffer's gain over ea.
    """

    def __init__(self, levels, amplifiers, buffers, idle_level):
        order = np.argsort(levels)
        self.levels = np.asarray(levels, dtype=float)[order]
        self.amplifiers = [amplifiers[k] for k in order]
        self.buffers = [buffers[k] for k in order]
        self.idle_level = idle_level
        if len(self.levels) < 1 or np.any(np.diff(self.levels) <= 0):
            raise ModelError("the ea levels of the swing must differ")

        # integrals on a grid 1 V past either end, where the end values hold
        self.grid = np.linspace(self.levels[0] - 1, self.levels[-1] + 1, 4001) - idle_level
        gain = self.value("gm", self.grid) * self.value("ro", self.grid)
        self._input = self._integral(1 / gain)
        self._gate = self._integral(self.value("gain", self.grid))

    def _integral(self, values):
        steps = np.diff(self.grid) * (values[1:] + values[:-1]) / 2
        total = np.concatenate([[0], np.cumsum(steps)])
        return total - np.interp(0, self.grid, total)

    def value(self, name, ea):
        """A block figure at ea, given as a deviation from the idle level."""
        stages = self.buffers if name in ("gain", "pole_hz", "slew") else self.amplifiers
        points = [getattr(stage, name) for stage in stages]
        return np.interp(np.asarray(ea) + self.idle_level, self.levels, points)

    def input_shift(self, ea):
        """fb move that holds the amplifier's output moved by ea."""
        return np.interp(ea, self.grid, self._input)

    def gate_shift(self, ea):
        """Gate move that the buffer settles to when ea moves."""
        return np.interp(ea, self.grid, self._gate)

    def ea_for_gate(self, gate):
        return np.interp(gate, self._gate, self.grid)


# ----------------------------------------------------------------------------
# Node fit
# ----------------------------------------------------------------------------
def damped_node(s, ro, c1, rd, cd):
    """Impedance of ro, c1 and the rd-cd damper in parallel."""
    return 1 / (1 / ro + s * c1 + 1 / (rd + 1 / (s * cd)))


def fit_damped_node(frequency, impedance, guess=(4e5, 0.5e-12, 2.5e5, 2e-12)):
    """Least-squares fit of damped_node to a measured impedance."""
    s = 2j * np.pi * np.asarray(frequency)
    impedance = np.asarray(impedance)

    def residual(log_values):
        ratio = np.log(damped_node(s, *np.exp(log_values)) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residual, np.log(guess))
    if not fit.success or np.sqrt(np.mean(fit.fun**2)) > 0.1:
        raise ModelError("the amplifier output impedance does not fit ro, c1 and the damper")
    return tuple(np.exp(fit.x))


def fit_single_pole(frequency, response, low=1e5, high=1e7):
    """Gain and pole of k / (1 + s / wp) fitted to a response over a band."""
    frequency = np.asarray(frequency)
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 3:
        raise ModelError("too few points in the band of the pole fit")
    response = np.asarray(response)[band]

    def residual(values):
        ratio = np.log(values[0] / (1 + 1j * frequency[band] / np.exp(values[1])) / response)
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residual, [np.abs(response[0]), np.log(np.sqrt(low * high))])
    if not fit.success or np.sqrt(np.mean(fit.fun**2)) > 0.1:
        raise ModelError("the stage does not fit a single pole")
    return float(fit.x[0]), float(np.exp(fit.x[1]))


def pole_from_phase(frequency, response, phase_deg=-45):
    """First frequency where the phase of a single-pole stage reaches phase_deg."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = np.nonzero(phase <= phase_deg)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the stage pole is outside the frequency range")
    k = below[0]
    share = (phase_deg - phase[k - 1]) / (phase[k] - phase[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
s = control.tf("s")


def ea_node_tf(amp):
    """Impedance at ea: ro, c1 and the damper."""
    damper = 1 + s * amp.rd * amp.cd
    return damper / ((1 / amp.ro + s * amp.c1) * damper + s * amp.cd)


def amplifier_tf(amp):
    """fb to ea: gm, with the mirror's pole, into the ea node."""
    node = ea_node_tf(amp)
    if np.isinf(amp.mirror_pole_hz):
        return amp.gm * node
    return amp.gm / (1 + s / (2 * np.pi * amp.mirror_pole_hz)) * node


def buffer_tf(buf):
    return buf.gain / (1 + s / (2 * np.pi * buf.pole_hz))


def output_tf(out):
    """Impedance at vout: r against the capacitor with its ESR and ESL."""
    branch = 1 + s * out.c * out.esr + s**2 * out.esl * out.c
    return out.r * branch / (branch + s * out.r * out.c)


def loop_gain(beta, amp, buf, gm_pass, out):
    """Loop gain, positive at DC for negative feedback."""
    return beta * amplifier_tf(amp) * buffer_tf(buf) * gm_pass * output_tf(out)


def margins(gain, frequency):
    """Crossover and least phase margin over every 0 dB crossing."""
    try:
        result = loop.margins(np.asarray(frequency), np.asarray(gain))
    except loop.ProbeError as error:
        raise ModelError(str(error))
    return result["pm_fu_hz"], result["pm_deg"]


def least(figures):
    """Key and value of the smallest figure in a mapping."""
    if not figures:
        raise ModelError("nothing to pick from")
    key = min(figures, key=lambda name: figures[name])
    return key, figures[key]


def greatest(figures):
    """Key and value of the largest figure in a mapping."""
    if not figures:
        raise ModelError("nothing to pick from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------
def ramp(t, step, edge):
    return step * np.clip(t / edge, 0, 1)


def load_step(beta, swing, device, gate_idle, out, step=0.05, edge=100e-9, span=6e-6):
    """Output on a load step from the idle state, and the undershoot.

    The pair is a tanh of its input error with gm as its slope and isat as
    its limit, and its error counts the fb move that the new ea level needs.
    The buffer follows ea through its pole at no more than its slew. The pass
    device is its measured curve, and the capacitor takes the rest. States
    are deviations from the idle point: capacitor voltage, ea, the damper's
    capacitor and the gate.
    """
    idle = device.current_at(gate_idle)
    rd = np.median([amp.rd for amp in swing.amplifiers])
    cd = np.median([amp.cd for amp in swing.amplifiers])

    def terminal(t, state):
        vc, ea, damper, gate = state
        gate_rate = (swing.gate_shift(ea) - gate) * 2 * np.pi * swing.value("pole_hz", ea)
        gate_rate = np.clip(gate_rate, -swing.value("slew", ea), swing.value("slew", ea))
        load_rate = step / edge if 0 <= t < edge else 0.0
        cap_current = device.current_at(gate_idle + gate) - idle - ramp(t, step, edge)
        cap_rate = -device.gm_at(gate_idle + gate) * gate_rate - load_rate
        vout = vc + out.esr * cap_current + out.esl * cap_rate
        return vout, cap_current, gate_rate

    def slope(t, state):
        _, ea, damper, _ = state
        vout, cap_current, gate_rate = terminal(t, state)
        gm, isat = swing.value("gm", ea), swing.value("isat", ea)
        drive = isat * np.tanh(gm * (beta * vout - swing.input_shift(ea)) / isat)
        ea_rate = (drive - (ea - damper) / rd) / swing.value("c1", ea)
        damper_rate = (ea - damper) / (rd * cd)
        return [cap_current / out.c, ea_rate, damper_rate, gate_rate]

    run = solve_ivp(slope, (0, span), [0, 0, 0, 0], method="LSODA",
                    max_step=max(edge / 20, span / 20000),
                    rtol=1e-7, atol=1e-9)
    if not run.success:
        raise ModelError(f"load step did not solve: {run.message}")
    vout = np.array([terminal(t, state)[0] for t, state in zip(run.t, run.y.T)])
    return run.t, vout, -float(np.min(vout))


# ----------------------------------------------------------------------------
# Noise and supply
# ----------------------------------------------------------------------------
def integrated_rms(frequency, density, low=10.0, high=100e3):
    """RMS of a density in V/sqrt(Hz) from low to high, trapezoids in f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError("the noise density does not span the band")
    band = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))


def closed_loop(open_response, loop, frequency):
    """A response measured with the loop open, closed by the model's loop."""
    return np.asarray(open_response) / (1 + loop(2j * np.pi * np.asarray(frequency)))


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def load_regulation(beta, swing, device, gate_idle, current):
    """Output shift at a load: the gate move, the ea that gives it, and the fb that holds it."""
    idle = device.current_at(gate_idle)
    gate_move = device.gate_for(idle + current) - gate_idle
    return float(swing.input_shift(swing.ea_for_gate(gate_move)) / beta)


def output_band(nominal, shifts, offsets, ratios, ratio_nominal, sigmas=3):
    """Lowest and highest output over the shifts, with mismatch at sigmas.

    Each sample's output is the nominal one scaled by its divider ratio and
    moved by its amplifier offset through that ratio.
    """
    offsets = np.asarray(offsets, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if len(offsets) < 2 or offsets.shape != ratios.shape:
        raise ModelError("mismatch needs two or more samples of offset and ratio")
    error = nominal * (ratio_nominal / ratios - 1) + offsets / ratios
    mean, spread = np.mean(error), sigmas * np.std(error, ddof=1)
    shifts = np.asarray(shifts, dtype=float)
    return (nominal + shifts.min() + mean - spread,
            nominal + shifts.max() + mean + spread,
            float(np.std(error, ddof=1)))
