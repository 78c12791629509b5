"""Unit fits and model figures"""
import math

import numpy
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def finite_array(name, values, length=None, minimum=1):
    """values as a float array, failing on a missing, short or non-finite input."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} needed")
    if length is not None and array.shape[0] != length:
        raise ValueError(f"{name} holds {array.shape[0]} values, not {length}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


class PnpCurve:
    """VBE and collector fraction of one pnp unit against emitter current, at one temperature."""

    def __init__(self, emitter, vbe, collector, temp_c):
        emitter = finite_array("emitter current", emitter, minimum=4)
        vbe = finite_array("VBE", vbe, len(emitter))
        collector = finite_array("collector current", collector, len(emitter))
        if numpy.any(emitter <= 0) or numpy.any(collector <= 0):
            raise ValueError("pnp currents must be positive")
        if numpy.any(collector > emitter):
            raise ValueError("collector current exceeds emitter current")
        order = numpy.argsort(emitter)
        self.temp_c = temp_c
        self.vt = thermal_voltage(temp_c)
        self.emitter = emitter[order]
        log_emitter = numpy.log(self.emitter)
        if numpy.any(numpy.diff(log_emitter) <= 0):
            raise ValueError("emitter currents repeat")
        if numpy.any(numpy.diff(vbe[order]) <= 0):
            raise ValueError("VBE does not rise with current")
        self._vbe = CubicSpline(log_emitter, vbe[order])
        self._log_alpha = CubicSpline(log_emitter, numpy.log(collector[order] / self.emitter))

    def _inside(self, emitter):
        emitter = numpy.asarray(emitter, dtype=float)
        low, high = self.emitter[0], self.emitter[-1]
        if numpy.any(emitter < low * 0.999) or numpy.any(emitter > high * 1.001):
            raise ValueError(f"emitter current outside the measured {low:.3g} to {high:.3g} A")
        return numpy.log(emitter)

    def vbe(self, emitter):
        return self._vbe(self._inside(emitter))

    def alpha(self, emitter):
        return numpy.exp(self._log_alpha(self._inside(emitter)))

    def ideality(self, emitter):
        """n of VBE = n VT ln(IC/IS), from the local slope against the collector current."""
        log_emitter = self._inside(emitter)
        slope = self._vbe(log_emitter, 1) / (1 + self._log_alpha(log_emitter, 1))
        return slope / self.vt


def delta_log_saturation(vbe, collector, vbe_nominal, collector_nominal, ideality, temp_c):
    """ln(IS / IS nominal) of units read at the nominal unit's emitter current."""
    vbe = finite_array("VBE", vbe)
    collector = finite_array("collector current", collector, len(vbe))
    if numpy.any(collector <= 0) or collector_nominal <= 0:
        raise ValueError("collector currents must be positive")
    if not ideality > 0:
        raise ValueError(f"ideality {ideality!r} is not positive")
    return (numpy.log(collector / collector_nominal)
            - (vbe - vbe_nominal) / (ideality * thermal_voltage(temp_c)))


def tie_factor(reference, values):
    """Least-squares slope through the origin of values against reference draws."""
    reference = finite_array("reference draws", reference, minimum=3)
    values = finite_array("draws", values, len(reference))
    power = float(numpy.dot(reference, reference))
    if power == 0:
        raise ValueError("reference draws are all zero, so mismatch was not on")
    return float(numpy.dot(reference, values)) / power


def fit_xti(temps_c, factors, reference_c):
    """XTI of the tie factor(T) = 1 + XTI ln(T / T_ref), least squares through factor 1 at T_ref."""
    temps_c = finite_array("temperatures", temps_c, minimum=2)
    factors = finite_array("tie factors", factors, len(temps_c))
    logs = numpy.log((temps_c + KELVIN) / (reference_c + KELVIN))
    power = float(numpy.dot(logs, logs))
    if power == 0:
        raise ValueError("every temperature equals the reference")
    return float(numpy.dot(logs, factors - 1)) / power


def tie(xti, temp_c, reference_c):
    return 1 + xti * math.log((temp_c + KELVIN) / (reference_c + KELVIN))


def noise_rms(frequency, density, low, high):
    """rms of a noise density in units/sqrt(Hz) between low and high, trapezoids in ln f."""
    frequency = finite_array("frequency", frequency, minimum=2)
    density = finite_array("noise density", density, len(frequency))
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if numpy.any(density < 0):
        raise ValueError("noise density is negative")
    if not frequency[0] * 0.999 <= low < high <= frequency[-1] * 1.001:
        raise ValueError(f"band {low:g} to {high:g} Hz leaves the run's "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError("fewer than two frequencies in the band")
    log_frequency = numpy.log(frequency[inside])
    power = density[inside] ** 2 * frequency[inside]
    return math.sqrt(float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(log_frequency))))


def largest_difference(model, transistors):
    """Signed model less transistors where the two differ most."""
    model = finite_array("model errors", model)
    transistors = finite_array("transistor errors", transistors, len(model))
    difference = model - transistors
    return float(difference[numpy.argmax(numpy.abs(difference))])


def three_sigma(values):
    values = finite_array("samples", values, minimum=2)
    return 3 * float(numpy.std(values, ddof=1))


def sigma(values):
    values = finite_array("samples", values, minimum=2)
    return float(numpy.std(values, ddof=1))
