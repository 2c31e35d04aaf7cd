# ------------------------------------------------------------------------------
# frontend.py
# Inverter TIA and Cherry-Hooper small-signal equations
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model.card import BOLTZMANN

MIDBAND = 1e9


class FrontEndError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inverter TIA, closed form
# ------------------------------------------------------------------------------

def tia_transimpedance(frequency, gm, rds, cgs, cgd, co, cd, rf):
    """Z_TIA(s) of the shunt-feedback inverter, equation (1) of the reference.

    C_i = C_D + C_gs is the input node's capacitance and co the output's
    (drain capacitance and next stage). The sign is that of the circuit: a
    current into the input gives a falling output.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a0 = gm * rds
    ci = cd + cgs
    d1 = rf * rds * (cgd * co + ci * co + ci * cgd)
    d2 = rf * ((1 + a0) * cgd + ci) + rds * (co + ci)
    return (rf * cgd * s + 1 - gm * rf) * rds / (d1 * s**2 + d2 * s + a0 + 1)


def tia_dc(gm, rds, rf):
    # equation (2)
    return -(gm * rf - 1) * rds / (gm * rds + 1)


def input_capacitance(cgs, cgd, a0):
    # C_I, Miller term included
    return cgs + (1 + a0) * cgd


def tia_poles(gm, rds, cgs, cgd, co, cd, rf):
    """Natural frequency (Hz) and pole quality factor of equation (1)'s denominator."""
    a0 = gm * rds
    ci = cd + cgs
    d1 = rf * rds * (cgd * co + ci * co + ci * cgd)
    d2 = rf * ((1 + a0) * cgd + ci) + rds * (co + ci)
    omega = math.sqrt((a0 + 1) / d1)
    return omega / (2 * math.pi), math.sqrt((a0 + 1) * d1) / d2


def rho(quality):
    """Ratio of the -3 dB frequency to the natural frequency of a two-pole low-pass."""
    if not quality > 0:
        raise FrontEndError(f"pole quality factor {quality!r} must be positive")
    term = 1 - 1 / (2 * quality**2)
    return math.sqrt(term + math.sqrt(term**2 + 1))


def tia_noise_current(gm, rf, gamma, kelvin, c_total, f3, quality):
    """Input-referred rms noise current of the inverter TIA, equation (3).

    c_total is C_T* = C_D + C_gs + C_gd, the input capacitance without the
    Miller term. The white and coloured noise bandwidths follow the pole
    quality factor and the -3 dB frequency f3.
    """
    ratio = rho(quality)
    bw0 = math.pi * quality * f3 / (2 * ratio)
    bw2_cubed = 3 * math.pi * quality * f3**3 / (2 * ratio**3)
    kt4 = 4 * BOLTZMANN * kelvin
    power = (kt4 / rf + kt4 * gamma / (gm * rf**2)) * bw0 + kt4 * gamma * (2 * math.pi * c_total)**2 / (3 * gm) * bw2_cubed
    return math.sqrt(power)


# ------------------------------------------------------------------------------
# Front end, nodal
# ------------------------------------------------------------------------------
# The front end is solved as a small-signal network, so the bond wire, the AC
# coupling and the Cherry-Hooper stage come in beside equation (1). Node 0 is
# ground and every inverter is gm, gds, Cgs, Cgd and Cdb of its width.

PD, PAD, TIA_OUT, GATE, MID, OUT = range(1, 7)


@dataclass(frozen=True)
class Network:
    c_photodiode: float = 100e-15
    l_bond: float = 0.4e-9
    c_pad: float = 100e-15
    c_coupling: float = 1e-12
    r_bias: float = 100e3
    c_load: float = 20e-15
    c_wire: float = 0.15e-15
    # each aggressor pad: 2 fF to the victim pad, and its bond wire into a
    # 50 Ohm, 100 fF photodiode coupled to the victim's wire at k = 0.05
    c_aggressor: float = 2e-15
    k_aggressor: float = 0.05
    r_aggressor: float = 50.0
    c_aggressor_diode: float = 100e-15

    def __post_init__(self):
        for name, value in vars(self).items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise FrontEndError(f"network value {name} = {value!r} is not a finite non-negative number")
        if self.c_coupling <= 0 or self.r_bias <= 0:
            raise FrontEndError("the coupling capacitor and bias resistor must be positive")


class FrontEnd:
    """TIA and one Cherry-Hooper stage of `fins` fins each behind the photodiode network."""

    def __init__(self, card, fins, rf_tia, rf_ch, network=None):
        if not fins > 0 or not rf_tia > 0 or not rf_ch > 0:
            raise FrontEndError(f"fins {fins!r}, R_F,TIA {rf_tia!r} and R_F,CH {rf_ch!r} must be positive")
        self.card, self.fins, self.rf_tia, self.rf_ch = card, float(fins), float(rf_tia), float(rf_ch)
        self.network = network or Network()
        self.device = card.scaled(fins)

    # one inverter from node a (gate) to node b (drain)
    def _inverter(self, matrix, s, gate, drain):
        device = self.device
        _stamp(matrix, drain, gate, device["gm"], transconductance=True)
        _stamp(matrix, drain, 0, device["gds"] + s * device["cdb"])
        _stamp(matrix, gate, 0, s * device["cgs"])
        _stamp(matrix, gate, drain, s * device["cgd"])

    def _matrices(self, frequency):
        network = self.network
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if np.any(frequency <= 0):
            raise FrontEndError("frequencies must be positive")
        s = 2j * np.pi * frequency
        matrix = np.zeros((frequency.size, 7, 7), dtype=complex)

        # photodiode, bond wire and pad
        _stamp(matrix, PD, 0, s * network.c_photodiode)
        _stamp(matrix, PD, PAD, 1 / (s * network.l_bond))
        _stamp(matrix, PAD, 0, s * network.c_pad)

        # TIA
        self._inverter(matrix, s, PAD, TIA_OUT)
        _stamp(matrix, PAD, TIA_OUT, 1 / self.rf_tia + 0 * s)

        # AC coupling and bias
        _stamp(matrix, TIA_OUT, GATE, s * network.c_coupling)
        _stamp(matrix, GATE, 0, 1 / network.r_bias + 0 * s)

        # Cherry-Hooper
        self._inverter(matrix, s, GATE, MID)
        self._inverter(matrix, s, MID, OUT)
        _stamp(matrix, MID, OUT, 1 / self.rf_ch + 0 * s)
        _stamp(matrix, OUT, 0, s * network.c_load)

        # wire load on each local net
        for node in (TIA_OUT, GATE, MID, OUT):
            _stamp(matrix, node, 0, s * network.c_wire)
        return frequency, matrix[:, 1:, 1:]

    def transfer(self, frequency, source=PD, probe=OUT):
        """Voltage at probe for a unit current into source, at each frequency."""
        frequency, matrix = self._matrices(frequency)
        current = np.zeros((frequency.size, 6), dtype=complex)
        current[:, source - 1] = 1.0
        return np.linalg.solve(matrix, current[..., None])[:, probe - 1, 0]

    def transimpedance(self, frequency):
        # light draws current out of the photodiode node, so the output rises with it
        return -self.transfer(frequency)

    def aggressor_gain(self, frequency):
        """Output voltage for a unit voltage on one aggressor pad, held by its source.

        The pad couples a current through c_aggressor into the victim pad. Its
        wire current, set by the wire and the aggressor's photodiode, induces
        j w M I in series with the victim's wire, which enters as a Norton
        current from the photodiode node into the pad node. The coupling
        capacitor also loads the victim pad.
        """
        network = self.network
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        mutual = network.k_aggressor * network.l_bond
        wire = 1 / (s * network.l_bond + network.r_aggressor + 1 / (s * network.c_aggressor_diode))
        induced = s * mutual * wire / (s * network.l_bond)
        coupled = s * network.c_aggressor
        frequency, matrix = self._matrices(frequency)
        matrix[:, PAD - 1, PAD - 1] += coupled
        current = np.zeros((frequency.size, 6), dtype=complex)
        current[:, PAD - 1] = coupled + induced
        current[:, PD - 1] = -induced
        return np.linalg.solve(matrix, current[..., None])[:, OUT - 1, 0]

    def amplifier_gain(self, frequency):
        """Cherry-Hooper voltage gain from its gate, driven by an ideal source, to the output."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        matrix = np.zeros((frequency.size, 4, 4), dtype=complex)
        gate, mid, out = 1, 2, 3
        self._inverter(matrix, s, gate, mid)
        self._inverter(matrix, s, mid, out)
        _stamp(matrix, mid, out, 1 / self.rf_ch + 0 * s)
        _stamp(matrix, out, 0, s * (self.network.c_load + self.network.c_wire))
        _stamp(matrix, mid, 0, s * self.network.c_wire)
        # the gate is held by the source: move its column to the right-hand side
        reduced = matrix[:, 2:, 2:]
        drive = -matrix[:, 2:, gate]
        return np.linalg.solve(reduced, drive[..., None])[:, 1, 0]

    def output_noise_density(self, frequency):
        """Output noise power density (V^2/Hz) from every inverter's channel and every resistor."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        kt4 = 4 * BOLTZMANN * self.card.kelvin
        channel = kt4 * self.card.gamma * self.device["gm"]
        sources = [(TIA_OUT, channel), (MID, channel), (OUT, channel),
                   ((PAD, TIA_OUT), kt4 / self.rf_tia), ((MID, OUT), kt4 / self.rf_ch), (GATE, kt4 / self.network.r_bias)]
        density = np.zeros(frequency.size)
        for nodes, power in sources:
            if isinstance(nodes, tuple):
                gain = self.transfer(frequency, nodes[0]) - self.transfer(frequency, nodes[1])
            else:
                gain = self.transfer(frequency, nodes)
            density += power * np.abs(gain)**2
        return density

    def supply_current(self):
        # six inverters: TIA and Cherry-Hooper's two, main chain and replica
        return 6 * self.device["current"]


def _stamp(matrix, a, b, admittance, transconductance=False):
    # node 0 is ground; rows and columns are node numbers
    if transconductance:
        # current gm * v(b) flows from node a to ground
        matrix[..., a, b] += admittance
        return
    matrix[..., a, a] += admittance
    matrix[..., b, b] += admittance
    matrix[..., a, b] -= admittance
    matrix[..., b, a] -= admittance


# ------------------------------------------------------------------------------
# Bandwidth and the choice of R_F
# ------------------------------------------------------------------------------

def bandwidth(frequency, response, reference=MIDBAND):
    """Lowest frequency above the reference where |response| falls to 1/sqrt(2) of its value there."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise FrontEndError("frequency and response must be equal one-dimensional arrays")
    if not np.all(np.isfinite(magnitude)) or np.any(np.diff(frequency) <= 0):
        raise FrontEndError("the response must be finite on rising frequencies")
    level = np.interp(reference, frequency, magnitude) / math.sqrt(2)
    above = frequency >= reference
    index = np.flatnonzero(above[:-1] & (magnitude[:-1] >= level) & (magnitude[1:] < level))
    if index.size == 0:
        raise FrontEndError("the response does not fall 3 dB within the frequencies given")
    i = index[0]
    # interpolate on a log frequency scale
    fraction = (magnitude[i] - level) / (magnitude[i] - magnitude[i + 1])
    return float(frequency[i] * (frequency[i + 1] / frequency[i])**fraction)


SWEEP = np.logspace(8, 11.3, 400)


def front_end_figures(front_end, frequency=SWEEP, noise_stop=16e9):
    """Midband transimpedance, -3 dB frequency and input-referred noise to noise_stop."""
    z = front_end.transimpedance(frequency)
    z_mid = float(np.abs(front_end.transimpedance([MIDBAND])[0]))
    band = np.logspace(7, math.log10(noise_stop), 300)
    density = front_end.output_noise_density(band)
    noise = math.sqrt(np.trapezoid(density, band)) / z_mid
    return {"z_mid": z_mid, "f3": bandwidth(frequency, z), "noise": noise}


def choose_rf(figure, target, low=20.0, high=50e3, points=60):
    """Largest resistance on [low, high] whose bandwidth figure(rf) still reaches target.

    figure(rf) gives the -3 dB frequency. A response that does not fall 3 dB
    within the frequencies (near R_F = 1/gm its gain passes through zero)
    counts as wide. The last grid point that reaches the target and the next
    one bracket the crossing, which bisection refines. The grid is walked
    down from the top, so the points below the last one are never solved.
    """
    grid = np.logspace(math.log10(low), math.log10(high), points)
    last = grid.size - 1
    while last >= 0 and not _bandwidth_or_wide(figure, grid[last]) >= target:
        last -= 1
    if last < 0:
        raise FrontEndError(f"even {low:g} Ohm misses the {target / 1e9:.2f} GHz target")
    if last == grid.size - 1:
        raise FrontEndError(f"the bandwidth stays above {target / 1e9:.2f} GHz up to {high:g} Ohm")
    return optimize.brentq(lambda r: _bandwidth_or_wide(figure, r) - target, grid[last], grid[last + 1], xtol=0.05)


WIDE = 1e15


def _bandwidth_or_wide(figure, rf):
    try:
        return figure(rf)
    except FrontEndError:
        return WIDE


# ------------------------------------------------------------------------------
# Pulse responses from the transfer functions
# ------------------------------------------------------------------------------

def nrz_bit_spectrum(frequency, ui, edge):
    # one bit with linear edges centred on its bounds: a UI-wide box smoothed by an edge-wide box
    return ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * ui)


def second_order_lowpass(frequency, corner, quality=1 / math.sqrt(2)):
    x = 1j * np.asarray(frequency) / corner
    return 1 / (1 + x / quality + x**2)


def pulse_from_response(response, ui, edge, amplitude, step=0.5e-12, length=2.5e-9, before=0.25e-9):
    """Time response to one bit of `amplitude` through response(f), on a grid from -before.

    The record must outlast the response. The AC couplings' corners lie far
    below the record's first frequency, so their long, tiny tail would wrap
    round the record as an offset; the DC bin takes the first bin's value
    instead, which treats the couplings as short circuits.
    """
    count = int(round(length / step))
    frequency = np.fft.rfftfreq(count, step)
    values = np.empty(frequency.size, dtype=complex)
    values[1:] = response(frequency[1:])
    values[0] = abs(values[1])
    spectrum = amplitude * values * nrz_bit_spectrum(frequency, ui, edge)
    spectrum = spectrum * np.exp(-2j * np.pi * frequency * before)
    time = np.arange(count) * step - before
    return time, np.fft.irfft(spectrum / step, count)
