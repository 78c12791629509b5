"""PTAT error model"""
import math
from dataclasses import dataclass, field

import numpy
from scipy.optimize import brentq

from bench.search import ZERO_CODE, sar_search
from model.units import PnpCurve, thermal_voltage, tie

# design constants, never measured through the blocks
Q2_UNITS = 24
K = 3
R1_UNITS = 3
R2_UNITS = 8

# ADC reading
SAMPLE_FARAD = 5e-12
SWITCH_OHM = 2e3
ACQUIRE_SECONDS = 20e-6

# The kit's model card of sky130_fd_pr__pnp_05v5_W3p40L3p40 (SKY130 combined continuous
# BJT models) draws one mm_is for each unit and writes is = IS0 (1 + mm_is) and
# xti = 5.0 (1 + mm_is) with tref = 30 C, so ln IS moves by mm_is (1 + 5 ln(T / T_ref)).
TIE_REFERENCE_C = 30.0
XTI_CARD = 5.0

# search bracket of the B branch current
CURRENT_RANGE = (0.3e-6, 1.3e-6)


@dataclass
class Temperature:
    """Nominal unit figures at one temperature."""
    temp_c: float
    pnp: PnpCurve
    mirror_slope: float          # d ln I / d V_drain of a mirror unit, 1/V
    poly_ohm: float              # resistor unit at poly_mid
    poly_mid: float
    poly_slope: float            # d ln R / d V_mid of a resistor unit, 1/V
    leakage: float               # off pull-down on VA or VB, A
    offset: float                # loop error V(VB) - V(VA) at code 100000, V
    lsb: float                   # loop error step between codes 32 and 33, V
    half: float                  # move of the half cell in a trial, in LSB


@dataclass
class Draw:
    """One part's mismatch at one temperature, every term zero by default."""
    is_q1: float = 0.0
    is_q2: numpy.ndarray = field(default_factory=lambda: numpy.zeros(Q2_UNITS))
    alpha_q1: float = 0.0
    alpha_q2: numpy.ndarray = field(default_factory=lambda: numpy.zeros(Q2_UNITS))
    mirror_a: float = 0.0
    mirror_b: float = 0.0
    mirror_k: numpy.ndarray = field(default_factory=lambda: numpy.zeros(K))
    poly_r1: numpy.ndarray = field(default_factory=lambda: numpy.zeros(R1_UNITS))
    poly_r2: numpy.ndarray = field(default_factory=lambda: numpy.zeros(R2_UNITS))
    offset: float = 0.0
    lsb: float = 0.0

    def eps_is(self):
        return numpy.mean(numpy.exp(self.is_q2)) / math.exp(self.is_q1) - 1

    def eps_beta(self):
        return math.exp(self.alpha_q1) / numpy.mean(numpy.exp(self.alpha_q2)) - 1

    def eps_ab(self):
        return math.exp(self.mirror_a - self.mirror_b) - 1

    def eps_k(self):
        return numpy.mean(numpy.exp(self.mirror_k - self.mirror_b)) - 1

    def eps_r(self):
        return numpy.mean(numpy.exp(self.poly_r2)) / numpy.mean(numpy.exp(self.poly_r1)) - 1


@dataclass
class Reading:
    code: int
    residual: float
    current_b: float
    va: float
    vb: float
    vptat: float
    sampled: float


# VPTAT = K (1 + eps_K) (R2/R1) (1 + eps_R) [ n VT ln(24 (1 + eps_IS) (1 + eps_beta) (1 + eps_AB)) + V_res ]
#
# n VT ln(24 ...) is taken as VBE(I_A) - VBE(I_B / 24) of one measured pnp unit plus
# the mismatch terms, so the unit's own beta and ideality at each current density stay
# in it. Leakage of the off pull-downs on VA and VB is taken from the current that
# reaches Q1, R1 and Q2, and the reading is VPTAT settled onto the ADC's capacitor
# over the acquisition window.
class ErrorModel:
    def __init__(self, temperatures, resistor_tc=None):
        """temperatures maps C to Temperature; resistor_tc is (tc1, tc2, tnom) or None as simulated."""
        self.temperatures = dict(temperatures)
        self.resistor_tc = resistor_tc

    def data(self, temp_c):
        if temp_c not in self.temperatures:
            raise KeyError(f"no unit runs at {temp_c} C")
        return self.temperatures[temp_c]

    def resistor(self, data, mid):
        """Resistor unit at a mid-point potential, with the documented coefficient in silicon."""
        ohm = data.poly_ohm * (1 + data.poly_slope * (mid - data.poly_mid))
        if self.resistor_tc:
            tc1, tc2, tnom = self.resistor_tc
            step = data.temp_c - tnom
            ohm *= 1 + tc1 * step + tc2 * step * step
        return ohm

    def string(self, data, top, bottom, units):
        step = (top - bottom) / units
        return sum(self.resistor(data, bottom + (index + 0.5) * step) for index in range(units))

    def search(self, data, draw, noise=0.0):
        """Six trials of the FSM on the loop error, each trial half an LSB below its code."""
        offset = data.offset + draw.offset + noise
        lsb = data.lsb + draw.lsb
        if not lsb > 0:
            raise ValueError(f"LSB of {lsb * 1e3:.4f} mV is not positive")

        def loop_error(code):
            return offset - (code - ZERO_CODE) * lsb

        code = sar_search(lambda code: bool(loop_error(code) + data.half * lsb < 0))
        return code, loop_error(code) - noise

    def read(self, temp_c, draw=None, noise=0.0):
        """Settled and sampled VPTAT of one part at one enable."""
        data = self.data(temp_c)
        draw = draw or Draw()
        vt = thermal_voltage(temp_c)
        code, residual = self.search(data, draw, noise)
        mismatch = math.log((1 + draw.eps_is()) * (1 + draw.eps_beta()))
        eps_ab, eps_k, eps_r = draw.eps_ab(), draw.eps_k(), draw.eps_r()

        def loop(current_b):
            current_a = current_b * (1 + eps_ab) * math.exp(-data.mirror_slope * residual)
            q2_unit = (current_b - data.leakage) / Q2_UNITS
            vbe1 = float(data.pnp.vbe(current_a - data.leakage))
            vbe2 = float(data.pnp.vbe(q2_unit))
            ideality = float(data.pnp.ideality(q2_unit))
            delta_vbe = vbe1 - vbe2 + ideality * vt * mismatch
            vb = vbe1 + residual
            r1 = self.string(data, vb, vb - (delta_vbe + residual), R1_UNITS)
            return (current_b - data.leakage) * r1 - (delta_vbe + residual)

        current_b = brentq(loop, *CURRENT_RANGE, xtol=1e-15)
        current_a = current_b * (1 + eps_ab) * math.exp(-data.mirror_slope * residual)
        va = float(data.pnp.vbe(current_a - data.leakage)) + data.pnp.ideality(
            current_a - data.leakage) * vt * (draw.alpha_q1 - draw.is_q1)
        vb = va + residual

        # VOUT sets both the K units' drain voltage and R2's potentials
        vptat = 0.66
        for _ in range(6):
            current_k = K * (1 + eps_k) * current_b * math.exp(data.mirror_slope * (vptat - vb))
            r2 = self.string(data, vptat, 0.0, R2_UNITS) * (1 + eps_r)
            vptat = current_k * r2

        tau = (r2 + SWITCH_OHM) * SAMPLE_FARAD
        sampled = vptat * (1 - math.exp(-ACQUIRE_SECONDS / tau))
        return Reading(code, float(residual), float(current_b), float(va), float(vb), float(vptat), float(sampled))


class Spread:
    """Mismatch of each unit kind as measured, for drawing parts."""

    def __init__(self, temps_c, is_sigma, xti, alpha_q1, alpha_q2, mirror, poly, ota,
                 search_noise):
        """alpha_*, mirror, poly: draws by temperature (rows draws, columns temps_c);
        ota: rows draws, columns offsets then LSBs at temps_c; is_sigma: ln IS at the tie's
        reference; search_noise: rms loop error noise that each enable's search sees."""
        self.temps_c = list(temps_c)
        self.is_sigma = is_sigma
        self.xti = xti
        self.covariances = {name: numpy.atleast_2d(numpy.cov(numpy.asarray(values), rowvar=False))
                            for name, values in (("alpha_q1", alpha_q1), ("alpha_q2", alpha_q2),
                                                 ("mirror", mirror), ("poly", poly), ("ota", ota))}
        self.search_noise = search_noise

    def vectors(self, rng, name, count):
        covariance = self.covariances[name]
        return rng.multivariate_normal(numpy.zeros(len(covariance)), covariance, size=count,
                                       method="eigh")

    def part(self, rng, terms):
        """One part's draws at every temperature, for the named terms only."""
        temps = self.temps_c
        draws = {temp: Draw() for temp in temps}
        if "is" in terms:
            base_q1 = rng.normal(0, self.is_sigma)
            base_q2 = rng.normal(0, self.is_sigma, Q2_UNITS)
            for temp in temps:
                factor = tie(self.xti, temp, TIE_REFERENCE_C)
                draws[temp].is_q1 = base_q1 * factor
                draws[temp].is_q2 = base_q2 * factor
        if "beta" in terms:
            q1 = self.vectors(rng, "alpha_q1", 1)[0]
            q2 = self.vectors(rng, "alpha_q2", Q2_UNITS)
            for column, temp in enumerate(temps):
                draws[temp].alpha_q1 = q1[column]
                draws[temp].alpha_q2 = q2[:, column]
        if "ab" in terms or "k" in terms:
            # B is the reference of both ratios, so a term drawn alone is taken relative to it
            units = self.vectors(rng, "mirror", 2 + K)
            for column, temp in enumerate(temps):
                a, b, k = units[0, column], units[1, column], units[2:, column]
                if "ab" in terms and "k" in terms:
                    draws[temp].mirror_a, draws[temp].mirror_b, draws[temp].mirror_k = a, b, k
                elif "ab" in terms:
                    draws[temp].mirror_a = a - b
                else:
                    draws[temp].mirror_k = k - b
        if "r" in terms:
            units = self.vectors(rng, "poly", R1_UNITS + R2_UNITS)
            for column, temp in enumerate(temps):
                draws[temp].poly_r1 = units[:R1_UNITS, column]
                draws[temp].poly_r2 = units[R1_UNITS:, column]
        if "residual" in terms:
            ota = self.vectors(rng, "ota", 1)[0]
            for column, temp in enumerate(temps):
                draws[temp].offset = ota[column]
                draws[temp].lsb = ota[len(temps) + column]
        return draws

    def enable_noise(self, rng, terms):
        return rng.normal(0, self.search_noise) if "residual" in terms else 0.0


TERMS = ("is", "beta", "ab", "k", "r", "residual")
