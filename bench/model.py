"""Model bench"""
import math
import re
import sys
import time
from pathlib import Path

import numpy
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import model_decks  # noqa: E402
from bench.benchkit import ROOT, AnalogBench, Corner, figure, progress  # noqa: E402
from bench.simulator import SimulationError  # noqa: E402
from model import units  # noqa: E402
from model.units import tie  # noqa: E402
from model.error_model import (Q2_UNITS, R1_UNITS, R2_UNITS, TERMS, TIE_REFERENCE_C,  # noqa: E402
                               XTI_CARD, ErrorModel, Spread, Temperature)
from tsense.convert import temperature  # noqa: E402

TEMPS = (-40, 27, 85)
TRIM_C = 27
SAMPLES = 200
SEED = 20261225
UNIT_SEED = 4242
UNIT_DRAWS = 40
OTA_DRAWS = 20

# res_xhigh_po body, SKY130 model card "2K Ohm/sq Poly Resistors", model resbody:
# tc1 = -1.47e-3 - 5e-7 * rs with rs = 2000 ohm/sq, tc2 = 2.7e-6, tnom = 25 C
RESISTOR_TC = (-1.47e-3 - 5e-7 * 2000.0, 2.7e-6, 25.0)

# error budget, 1 sigma at 85 C, in C
BUDGET = {"is": 0.45, "beta": 0.17, "ab": 0.20, "k": 0.30, "r": 0.30, "residual": 0.32,
          "total": 0.75}

NOISE_BAND = (1.0, 100e6)

# The search decides on OUT, which settles with a time constant of about 5 us, so the
# loop error noise that moves a decision is taken up to 1/(2 pi 5 us).
SEARCH_BAND = (1.0, 32e3)


def header_at(corner, temp_c, folder):
    """The corner's header with its temperature line set to temp_c."""
    text = corner.header.read_text()
    if not re.search(r"^\.temp\s", text, re.MULTILINE):
        raise SimulationError(f"{corner.header} sets no .temp")
    path = folder / f"header_{temp_c:+g}.spice"
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp_c}", text, flags=re.MULTILINE))
    return path


def corner_at(corner, temp_c, folder):
    environ = {"SIGNOFF_HEADER": str(header_at(corner, temp_c, folder)),
               "SIGNOFF_NETLIST": str(corner.netlist), "SIGNOFF_DIR": str(folder),
               "SIGNOFF_CORNER": f"{corner.name}_{temp_c:+g}C", "SIGNOFF_VDD": str(corner.vdd),
               "SIGNOFF_TEMP": str(temp_c)}
    return Corner(environ)


def transistor_readings(corner, folder):
    """Whole-circuit DC search and acquisition at each temperature, as the temperature bench."""
    readings = {}
    bench = None
    for temp_c in TEMPS:
        at = corner_at(corner, temp_c, folder)
        if bench is None:
            bench = AnalogBench(at, "model_whole", acquisition=True)
        else:
            bench.reload(at, "model_whole")
        code, _, residual_mv, _ = bench.search()
        sampled, settled = bench.acquire(code)
        readings[temp_c] = {"code": code, "residual": residual_mv * 1e-3, "settled": settled,
                            "sampled": sampled, "error": temperature(sampled) - temp_c}
        progress(f"transistors at {temp_c:+g} C: code {code}, residual {residual_mv:+.4f} mV, "
                 f"VPTAT {settled:.6f} V settled, {sampled:.6f} V sampled, "
                 f"error {readings[temp_c]['error']:+.3f} C")
    return bench.simulator, readings


def current(simulator, source):
    return simulator.value(f"{source}#branch")


class UnitRuns:
    """Nominal unit runs at one corner, each temperature in turn in one circuit."""

    def __init__(self, simulator, corner, folder):
        self.simulator = simulator
        self.vdd = corner.vdd
        deck = folder / "model_units.sp"
        deck.write_text(model_decks.nominal_deck(corner.header, corner.netlist, corner.vdd))
        simulator.load(deck)

    def set_temp(self, temp_c):
        self.simulator.checked(f"option temp={temp_c}")

    def op(self):
        self.simulator.op()

    def pnp(self, temp_c):
        emitter, vbe, collector = [], [], []
        for index, value in enumerate(model_decks.PNP_CURRENTS):
            emitter.append(value)
            vbe.append(self.simulator.value(f"en{index}"))
            collector.append(abs(current(self.simulator, f"vcn{index}")))
        return units.PnpCurve(emitter, vbe, collector, temp_c)

    def poly(self):
        ohms = [model_decks.POLY_DROP / abs(current(self.simulator, f"vrtn{index}"))
                for index in range(len(model_decks.POLY_MIDS))]
        mids = model_decks.POLY_MIDS
        slope = math.log(ohms[1] / ohms[0]) / (mids[1] - mids[0])
        return ohms[0], mids[0], slope

    def set_logic(self, code, half):
        for bit in range(6):
            level = self.vdd if code >> bit & 1 else 0.0
            self.simulator.alter(f"vd{bit}", level)
        self.simulator.alter("vhalf", self.vdd if half else 0.0)

    def loop_error(self, name="n"):
        return self.simulator.value(f"inp{name}") - self.simulator.value("cm")

    def temperature(self, temp_c):
        """Nominal unit figures at temp_c, at the levels of the loop's own operating point."""
        self.set_temp(temp_c)
        self.set_logic(32, False)
        self.op()
        pnp = self.pnp(temp_c)
        poly_ohm, poly_mid, poly_slope = self.poly()
        leakage = abs(current(self.simulator, "vleak"))

        # place the mirror units and the OTA at the model's operating point without offset
        first = Temperature(temp_c, pnp, 0.0, poly_ohm, poly_mid, poly_slope, leakage,
                            0.0, 1e-4, 0.5)
        reading = ErrorModel({temp_c: first}).read(temp_c)
        levels = {"vtarget": reading.current_b * 1e6, "vdref": reading.vb, "vda": reading.va,
                  "vdk": reading.vptat, "vcm": reading.va}
        for source, value in levels.items():
            self.simulator.alter(source, float(value))
        self.op()
        drains = numpy.array([reading.vb, reading.va, reading.vptat])
        currents = numpy.array([abs(current(self.simulator, name))
                                for name in ("vdref", "vda", "vdk")])
        slope = float(numpy.polyfit(drains, numpy.log(currents), 1)[0])
        offset = self.loop_error()
        pg = self.simulator.value("pg")

        self.set_logic(33, False)
        self.op()
        lsb = offset - self.loop_error()
        self.set_logic(32, True)
        self.op()
        half = (self.loop_error() - offset) / lsb
        self.set_logic(32, False)

        progress(f"units at {temp_c:+g} C: VBE {float(pnp.vbe(reading.current_b)):.5f} V at "
                 f"{reading.current_b * 1e6:.4f} uA, n {float(pnp.ideality(reading.current_b / Q2_UNITS)):.5f}, "
                 f"beta {1 / (1 / float(pnp.alpha(reading.current_b)) - 1):.2f} and "
                 f"{1 / (1 / float(pnp.alpha(reading.current_b / Q2_UNITS)) - 1):.2f}, "
                 f"poly unit {poly_ohm:.1f} ohm, mirror unit {slope * 100:+.3f} %/V of drain, PG {pg:.4f} V, "
                 f"offset {offset * 1e3:+.4f} mV, LSB {lsb * 1e3:.4f} mV, half {half:.3f} LSB, "
                 f"leakage {leakage * 1e12:.3f} pA")
        data = Temperature(temp_c, pnp, slope, poly_ohm, poly_mid, poly_slope, leakage, offset,
                           lsb, half)
        levels.update(pg=pg, emitter_q1=reading.current_b, emitter_q2=reading.current_b / Q2_UNITS)
        return data, levels


def mismatch_runs(simulator, corner, folder, nominal, levels):
    """Unit draws at each temperature, every circuit kept loaded so that each instance keeps its draw.

    The OTA copies run one to a circuit, each with a seed of its own, because twenty
    servoed copies in one circuit need gmin stepping of about 50 s at every point.
    """
    vdd = corner.vdd
    temps = list(TEMPS) + [TIE_REFERENCE_C]
    records = {temp_c: {"error_32": [], "error_33": []} for temp_c in temps}
    for copy in range(OTA_DRAWS):
        count = UNIT_DRAWS if copy == 0 else 0
        deck = folder / f"model_mismatch_{copy}.sp"
        deck.write_text(model_decks.mismatch_deck(corner.header, corner.netlist, vdd,
                                                  UNIT_SEED + copy, count, 1))
        simulator.load(deck)
        for temp_c in temps:
            record = records[temp_c]
            level = levels[temp_c]
            simulator.checked(f"option temp={temp_c}")
            simulator.alter("vpg", float(level["pg"]))
            simulator.alter("vcm", float(level["vda"]))
            for index in range(count):
                simulator.alter(f"vdm{index}", float(level["vdref"]))
            for point, emitter, code in (("q2", level["emitter_q2"], 32), ("q1", level["emitter_q1"], 33)):
                for index in range(count):
                    simulator.checked(f"alter iem{index} dc = {float(emitter)!r}")
                for bit in range(6):
                    simulator.alter(f"vd{bit}", vdd if code >> bit & 1 else 0.0)
                simulator.op()
                record[f"error_{code}"].append(simulator.value("inpm0") - simulator.value("cm"))
                if not count:
                    continue
                record[point] = {
                    "emitter": emitter,
                    "vbe": numpy.array([simulator.value(f"em{i}") for i in range(count)]),
                    "collector": numpy.array([abs(current(simulator, f"vcm{i}"))
                                              for i in range(count)])}
                if point == "q2":
                    record["mirror"] = numpy.array([abs(current(simulator, f"vdm{i}"))
                                                    for i in range(count)])
                    record["poly"] = numpy.array(
                        [model_decks.POLY_DROP / abs(current(simulator, f"vrtm{i}"))
                         for i in range(count)])
        progress(f"mismatch: circuit {copy + 1} of {OTA_DRAWS} run at {len(temps)} temperatures")
    for record in records.values():
        record["error_32"] = numpy.array(record["error_32"])
        record["error_33"] = numpy.array(record["error_33"])

    # spreads against the nominal unit at the same levels
    shifts = {"is": {}, "alpha_q1": {}, "alpha_q2": {}, "mirror": {}, "poly": {}, "offset": {},
              "lsb": {}}
    for temp_c, record in records.items():
        data = nominal[temp_c]
        for point in ("q2", "q1"):
            emitter = record[point]["emitter"]
            alpha = float(data.pnp.alpha(emitter))
            shifts[f"alpha_{point}"][temp_c] = numpy.log(record[point]["collector"] / emitter / alpha)
            if point == "q2":
                shifts["is"][temp_c] = units.delta_log_saturation(
                    record[point]["vbe"], record[point]["collector"], float(data.pnp.vbe(emitter)),
                    alpha * emitter, float(data.pnp.ideality(emitter)), temp_c)
        shifts["mirror"][temp_c] = numpy.log(record["mirror"] / levels[temp_c]["vtarget"] / 1e-6)
        shifts["poly"][temp_c] = numpy.log(record["poly"] / data.poly_ohm)
        shifts["offset"][temp_c] = record["error_32"] - data.offset
        shifts["lsb"][temp_c] = record["error_32"] - record["error_33"] - data.lsb

    for name, by_temp in shifts.items():
        for temp_c, values in by_temp.items():
            if not numpy.std(values) > 0:
                raise SimulationError(f"mismatch draws of {name} at {temp_c} C do not vary")
    return shifts


def noise_spectrum(simulator, arguments):
    """Frequencies, output noise density and ngspice's integrated total of one noise run."""
    simulator.checked(f"noise {arguments}")
    listing = simulator.checked("setplot")
    plots = [(line.split("\t")[0].split()[-1], line) for line in listing
             if "\t" in line and line.split("\t")[0].split()]
    spectra = [name for name, line in plots if "(Noise Spectral Density Curves)" in line]
    totals = [name for name, line in plots if "(Integrated Noise)" in line]
    if not spectra or not totals:
        raise SimulationError(f"noise {arguments} left no noise plots")
    spectrum = spectra[0]
    simulator.checked(f"setplot {spectrum}")
    frequency = simulator.vector("frequency")
    density = simulator.vector("onoise_spectrum")
    simulator.checked(f"setplot {totals[0]}")
    return frequency, density, simulator.value("onoise_total")


def noise_run(simulator, corner, folder, model, readings, transistors):
    deck = folder / "model_noise.sp"
    deck.write_text(model_decks.noise_deck(corner.header, corner.netlist, ROOT, corner.vdd))
    simulator.load(deck)
    simulator.checked(f"option temp={TRIM_C}")
    code = transistors[TRIM_C]["code"]
    for bit in range(6):
        simulator.alter(f"vd{bit}", corner.vdd if code >> bit & 1 else 0.0)
    simulator.op()
    vptat = simulator.value("vptat")
    settled = transistors[TRIM_C]["settled"]
    if abs(vptat - settled) > 1e-3:
        raise SimulationError(f"noise run: false operating point, VPTAT {vptat:.4f} V against "
                              f"{settled:.4f} V in the DC search")

    # check whether the kit's poly unit makes thermal noise
    density = noise_spectrum(simulator, "v(probe) iprobe dec 5 1k 10k")[1][0]
    data = model.data(TRIM_C)
    unit_ohm = data.poly_ohm
    expected = math.sqrt(4 * units.BOLTZMANN * (TRIM_C + units.KELVIN) * unit_ohm)
    ratio = density / expected
    progress(f"noise: a res_xhigh_po unit of {unit_ohm:.0f} ohm makes {density * 1e9:.3f} nV/rtHz, "
             f"{ratio * 100:.1f} % of its thermal noise of {expected * 1e9:.3f} nV/rtHz")
    if ratio < 0.5:
        reading = readings[TRIM_C]
        r1 = R1_UNITS * unit_ohm
        r2 = R2_UNITS * unit_ohm
        simulator.checked(f"alter rnr1 = {r1!r}")
        simulator.checked(f"alter rnr2 = {r2!r}")
        progress(f"noise: the poly body is silent in ngspice, so 4kT/R current noise of "
                 f"{r1 / 1e3:.1f} kohm is added across R1 and of {r2 / 1e3:.1f} kohm across R2, "
                 f"in this deck only (VPTAT {reading.vptat:.4f} V)")
    else:
        progress("noise: the poly units make their own thermal noise, nothing is added")

    low, high = NOISE_BAND
    frequency, density, total = noise_spectrum(simulator, f"v(cs) vsup dec 20 {low:g} {high:g}")
    output = units.noise_rms(frequency, density, low, high)
    frequency, density, _ = noise_spectrum(simulator, f"v(x1.vb,x1.va) vsup dec 20 {low:g} {high:g}")
    loop_error = units.noise_rms(frequency, density, *SEARCH_BAND)
    progress(f"noise: {output * 1e6:.2f} uV rms on the 5 pF from {low:g} Hz to {high:g} Hz "
             f"(ngspice's own total {total * 1e6:.2f} uV), loop error V(VB) - V(VA) "
             f"{loop_error * 1e6:.2f} uV rms from {SEARCH_BAND[0]:g} Hz to {SEARCH_BAND[1]:g} Hz, "
             "drawn afresh at each enable's search")
    return output, loop_error


def slope_c_per_volt(vptat):
    step = 1e-4
    return (temperature(vptat + step) - temperature(vptat - step)) / (2 * step)


def trim_target():
    """VPTAT that the conversion reads as the trim temperature."""
    return brentq(lambda volts: temperature(volts) - TRIM_C, 0.5, 0.85, xtol=1e-12)


def monte_carlo(model, spread, rng, terms, trim=False):
    """Indicated-temperature errors of SAMPLES parts, each reading its own enable."""
    errors = {temp_c: [] for temp_c in TEMPS}
    trimmed = {temp_c: [] for temp_c in TEMPS}
    target = trim_target() if trim else None
    for _ in range(SAMPLES):
        draws = spread.part(rng, terms)
        gain = 1.0
        if trim:
            trim_reading = model.read(TRIM_C, draws[TRIM_C], spread.enable_noise(rng, terms))
            gain = target / trim_reading.sampled
        for temp_c in TEMPS:
            reading = model.read(temp_c, draws[temp_c], spread.enable_noise(rng, terms))
            errors[temp_c].append(temperature(reading.sampled) - temp_c)
            if trim:
                trimmed[temp_c].append(temperature(gain * reading.sampled) - temp_c)
    return errors, trimmed


def main():
    started = time.monotonic()
    corner = Corner()
    folder = corner.folder
    if not corner.netlist.is_file() or not corner.header.is_file():
        raise SimulationError("header or netlist missing")

    # run the whole circuit
    simulator, transistors = transistor_readings(corner, folder)

    # run nominal units at each temperature and at the pnp tie's reference
    progress(f"whole circuit done at {time.monotonic() - started:.0f} s")
    runs = UnitRuns(simulator, corner, folder)
    nominal, levels = {}, {}
    for temp_c in list(TEMPS) + [TIE_REFERENCE_C]:
        nominal[temp_c], levels[temp_c] = runs.temperature(temp_c)

    # compare the model as simulated with the transistors
    progress(f"unit runs done at {time.monotonic() - started:.0f} s")
    model = ErrorModel({temp_c: nominal[temp_c] for temp_c in TEMPS})
    model_errors, transistor_errors = [], []
    readings = {}
    for temp_c in TEMPS:
        reading = model.read(temp_c)
        readings[temp_c] = reading
        error = temperature(reading.sampled) - temp_c
        model_errors.append(error)
        transistor_errors.append(transistors[temp_c]["error"])
        progress(f"model at {temp_c:+g} C: code {reading.code}, residual "
                 f"{reading.residual * 1e3:+.4f} mV, I_B {reading.current_b * 1e6:.4f} uA, VPTAT "
                 f"{reading.vptat:.6f} V settled, {reading.sampled:.6f} V sampled, error {error:+.3f} C, "
                 f"transistors {transistors[temp_c]['error']:+.3f} C")
    agreement = units.largest_difference(model_errors, transistor_errors)

    # draw units and OTA copies
    progress(f"mismatch runs start at {time.monotonic() - started:.0f} s")
    shifts = mismatch_runs(simulator, corner, folder, nominal, levels)
    reference = shifts["is"][TIE_REFERENCE_C]
    factors = {temp_c: units.tie_factor(reference, shifts["is"][temp_c]) for temp_c in TEMPS}
    xti = units.fit_xti(list(factors), list(factors.values()), TIE_REFERENCE_C)
    progress(f"pnp draws: sigma ln IS {units.sigma(reference) * 100:.4f} % at {TIE_REFERENCE_C:g} C, "
             "tie factor " + ", ".join(f"{factors[t]:.3f} at {t:+g} C" for t in TEMPS)
             + f", fitted XTI {xti:.3f}")
    progress(f"pnp draws: the model keeps the model card's tie, XTI {XTI_CARD:g} about "
             f"{TIE_REFERENCE_C:g} C, factor " + ", ".join(
                 f"{tie(XTI_CARD, t, TIE_REFERENCE_C):.3f} at {t:+g} C" for t in TEMPS)
             + "; a fitted XTI near 0 means that ngspice draws the XTI term apart from IS, "
             "so the transistor benches do not show the tie")
    for name in ("is", "alpha_q1", "alpha_q2", "mirror", "poly", "offset", "lsb"):
        progress(f"{name} draws: sigma " + ", ".join(
            f"{units.sigma(shifts[name][t]):.4g} at {t:+g} C" for t in TEMPS))

    # estimate noise on the 5 pF and in each enable's search
    output_noise, search_noise = noise_run(simulator, corner, folder, model, readings, transistors)
    resolution = output_noise * slope_c_per_volt(readings[TRIM_C].sampled)

    # draw silicon parts with the documented resistor coefficient and a fresh search each enable
    silicon = ErrorModel(model.temperatures, resistor_tc=RESISTOR_TC)
    columns = lambda name: numpy.column_stack([shifts[name][t] for t in TEMPS])  # noqa: E731
    spread = Spread(TEMPS, units.sigma(reference), XTI_CARD, columns("alpha_q1"), columns("alpha_q2"),
                    columns("mirror"), columns("poly"),
                    numpy.hstack([columns("offset"), columns("lsb")]), search_noise)
    for temp_c in TEMPS:
        reading = silicon.read(temp_c)
        progress(f"silicon nominal at {temp_c:+g} C: poly coefficient {RESISTOR_TC[0] * 1e6:.0f} ppm/K "
                 f"and {RESISTOR_TC[1] * 1e6:.1f} ppm/K2, I_B {reading.current_b * 1e6:.4f} uA, error "
                 f"{temperature(reading.sampled) - temp_c:+.3f} C")
    progress(f"drawing {SAMPLES} parts, seed {SEED}, at {time.monotonic() - started:.0f} s")
    rng = numpy.random.default_rng(SEED)
    errors, trimmed = monte_carlo(silicon, spread, rng, TERMS, trim=True)
    term_sigma, term_mean = {}, {}
    for term in TERMS:
        term_errors, _ = monte_carlo(silicon, spread, rng, (term,))
        term_sigma[term] = units.sigma(term_errors[85])
        term_mean[term] = float(numpy.mean(term_errors[85]))
    term_sigma["total"] = units.sigma(errors[85])
    term_mean["total"] = float(numpy.mean(errors[85]))
    trim_3sigma = max(units.three_sigma(trimmed[t]) for t in TEMPS)

    progress("term at 85 C   model sigma   mean      budget sigma")
    for term, value in term_sigma.items():
        progress(f"  {term:<12} {value:8.3f} C   {term_mean[term]:+.3f} C   {BUDGET[term]:.2f} C")
    for temp_c in TEMPS:
        progress(f"silicon at {temp_c:+g} C: mean {numpy.mean(errors[temp_c]):+.3f} C, sigma "
                 f"{units.sigma(errors[temp_c]):.3f} C untrimmed; after the trim at {TRIM_C} C "
                 f"mean {numpy.mean(trimmed[temp_c]):+.3f} C, 3 sigma {units.three_sigma(trimmed[temp_c]):.3f} C")
    progress(f"resolution is an estimate: .noise of the closed loop, switch and 5 pF, "
             f"{NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz; ngspice has no periodic noise analysis")

    figure("agreement_c", agreement)
    for temp_c, model_error, transistor_error in zip(TEMPS, model_errors, transistor_errors):
        tag = f"{'m' if temp_c < 0 else ''}{abs(temp_c)}"
        figure(f"model_error_{tag}_c", model_error)
        figure(f"transistor_error_{tag}_c", transistor_error)
    figure("trim_3sigma_c", trim_3sigma)
    for term in TERMS:
        figure(f"sigma_{term}_c", term_sigma[term])
    figure("sigma_total_c", term_sigma["total"])
    for temp_c in TEMPS:
        tag = f"{'m' if temp_c < 0 else ''}{abs(temp_c)}"
        figure(f"sigma_untrimmed_{tag}_c", units.sigma(errors[temp_c]))
    figure("resolution_c", resolution)
    figure("search_noise_uv", search_noise * 1e6)
    progress(f"model bench took {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
