# ------------------------------------------------------------------------------
# link.py
# VCSEL power, link budget and link energy
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

BIT_RATE = 16e9


class LinkError(ValueError):
    pass


@dataclass(frozen=True)
class Transmitter:
    responsivity: float = 0.8
    budget_db: float = 12.6
    slope_efficiency: float = 0.78
    threshold: float = 0.8e-3
    forward_voltage: float = 2.0
    reference_bias: float = 4e-3
    reference_swing: float = 60e-6

    def __post_init__(self):
        for name, value in vars(self).items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LinkError(f"transmitter figure {name} = {value!r} must be a finite positive number")
        if self.reference_bias <= self.threshold:
            raise LinkError("the reference bias must lie above the VCSEL threshold")

    @property
    def loss(self):
        return 10 ** (self.budget_db / 10)

    def optical_power(self, current):
        # P = eta (I - I_th), above threshold
        return self.slope_efficiency * max(current - self.threshold, 0.0)

    def mean_photocurrent(self, current):
        return self.optical_power(current) / self.loss * self.responsivity

    def reference_extinction_db(self):
        """Extinction that the reference bias implies when it delivers the reference swing."""
        mean = self.mean_photocurrent(self.reference_bias)
        half = self.reference_swing / 2
        if mean <= half:
            raise LinkError(f"the reference bias gives {mean * 1e6:.1f} uA mean, below half the reference swing")
        return 10 * math.log10((mean + half) / (mean - half))

    def bias_for(self, swing):
        """VCSEL current whose light gives `swing` of photocurrent at the reference extinction.

        The reference bias delivers the reference swing. The extinction is held,
        so the optical power above threshold, and with it I - I_th, scales with
        the swing that the receiver needs.
        """
        if not swing > 0:
            raise LinkError(f"swing {swing!r} must be positive")
        return self.threshold + (self.reference_bias - self.threshold) * swing / self.reference_swing

    def power(self, swing):
        # the VCSEL's own bias power; the driver is left out
        if math.isinf(swing):
            return math.inf
        return self.forward_voltage * self.bias_for(swing)


def receiver_power(frontend_power, rest_power):
    if not (frontend_power > 0 and rest_power > 0) or not (math.isfinite(frontend_power) and math.isfinite(rest_power)):
        raise LinkError(f"receiver powers {frontend_power!r} and {rest_power!r} must be finite and positive")
    return frontend_power + rest_power


def energy_per_bit(receiver, transmitter, bit_rate=BIT_RATE):
    return (receiver + transmitter) / bit_rate


def least_energy(points):
    """The point of least link energy among those that meet the rows.

    points are dicts with ci_cd, energy and meets. Returns that point, whether
    it sits on an end of the sweep, and whether any point met the rows. When
    none does, the least energy of all points is returned so that the figures
    still print, with meets False.
    """
    if not points:
        raise LinkError("the sweep holds no point")
    for point in points:
        if not math.isfinite(point["ci_cd"]) or math.isnan(point["energy"]):
            raise LinkError(f"sweep point {point!r} is not finite")
    ordered = sorted(points, key=lambda point: point["ci_cd"])
    candidates = [point for point in ordered if point["meets"]] or ordered
    best = min(candidates, key=lambda point: (point["energy"], point["ci_cd"]))
    edge = best is ordered[0] or best is ordered[-1]
    return best, edge, any(point["meets"] for point in ordered)
