"""DC search and acquisition runs of the analog circuit"""
import os
import sys
from pathlib import Path

from bench.measure import resistance, value_at
from bench.search import BITS, ZERO_CODE, sar_search
from bench.simulator import Simulator, SimulationError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["D5", "D4", "D3", "D2", "D1", "D0", "HALF", "CAL", "PRESET", "CMPEN"]

# sampling switch timing of the ADC, seconds
RESET_END = 4e-6
ACQUIRE_START = 5e-6
ACQUIRE_END = 25e-6


class Corner:
    """What signoff passes to a command bench."""

    KEYS = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_TEMP"]

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in self.KEYS if not environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")

    def at_supply(self, vdd):
        """The same corner at another supply voltage."""
        other = object.__new__(Corner)
        other.__dict__.update(self.__dict__, vdd=vdd)
        return other


def progress(text):
    print(text, file=sys.stderr, flush=True)


# nets of the loop that start every operating point, from the power-up run below
START_NETS = ["pg", "vptat", "x1.va", "x1.vb", "x1.ve2", "x1.nb", "x1.out", "x1.inp", "x1.inn",
              "x1.trimp", "x1.trimn"]
POWER_UP_STEP = 100e-9
POWER_UP_STOP = 50e-6
RAIL_MARGIN = 0.1

# A closed loop holds VB within a few mV of VA at any code, and a false point inside the rails
# does not (one seen at ss_cold had VB 420 mV below VA)
LOOP_ERROR_LIMIT_MV = 50.0


def check_rails(voltages, vdd, what):
    """Fail unless every node voltage lies within the rails."""
    for name, value in voltages.items():
        if not isinstance(value, float) or not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
            raise SimulationError(f"{what}: {name} at {value} V")


def nodeset_line(start, vdd):
    """Nodesets at the given node voltages, which must lie within the rails."""
    if not start:
        raise SimulationError("no node voltages to start from")
    check_rails(start, vdd, "start outside the rails")
    return ".nodeset " + " ".join(f"v({name})={value:.6f}" for name, value in start.items())


def analog_deck(corner, title, extra="", start=None, switch_node="PG"):
    vdd = corner.vdd
    logic = "\n".join(f"V{name.lower()} {name} 0 0" for name in LOGIC)
    nodesets = nodeset_line(start, vdd) if start is not None else ""
    return f"""* {title}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/spice/tsense_analog.spice
.include {ROOT}/bench/mcu_bias.spice
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* supply, enable and the MCU's bias mirror
Vsup VDD 0 {vdd}
Ven EN 0 {vdd}
Xmcu VDD VDD IBIAS mcu_bias

* logic levels as the cell buffers hold them
{logic}

* held gate voltage, switched in only for the comparisons
Vheld PGHELD 0 0.9
Vhold HOLD 0 0
Shold PGHELD PG HOLD 0 bench_switch

X1 VDD 0 EN IBIAS VPTAT D5 D4 D3 D2 D1 D0 HALF CAL PRESET CMPEN COMP PG {switch_node} tsense_analog
{extra}
{nodesets}
.end
"""


ACQUISITION = """
* ADC sampling capacitor, 5 pF, reset to 0 V, read through a gate of 2 kohm at 0.66 V, tt
Vsample SAMPLE 0 PWL(0 0 {start} 0 {start_edge} {vdd} {end} {vdd} {end_edge} 0)
Vsampleb SAMPLEB 0 PWL(0 {vdd} {start} {vdd} {start_edge} 0 {end} 0 {end_edge} {vdd})
Vreset RESET 0 PWL(0 {vdd} {reset} {vdd} {reset_edge} 0)
XSN VPTAT SAMPLE CS 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XSP VPTAT SAMPLEB CS VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRN CS RESET 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS CS 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* copy of the gate held on, 1 mV across at the settled VPTAT, to read its resistance
Vgatein GATEIN 0 0.66
Vgateout GATEOUT 0 0.659
XGN GATEIN VDD GATEOUT 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XGP GATEIN 0 GATEOUT VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
"""

GATE_PROBE_MV = 1.0


class AnalogBench:
    """One circuit, one mismatch draw, many operating points."""

    def __init__(self, corner, title, acquisition=False, extra="", switch_node="PG"):
        self.acquisition = acquisition
        self.extra = extra
        self.switch_node = switch_node
        self.simulator = Simulator(log_path=corner.folder / f"{title}.ngspice.log")
        self.reload(corner, title)

    def reload(self, corner, title):
        """Load the circuit of another corner into the same ngspice instance."""
        self.corner = corner
        self.vdd = corner.vdd
        self.deck = corner.folder / f"{title}.sp"
        extra = self.extra
        if self.acquisition:
            extra += ACQUISITION.format(
                vdd=corner.vdd, start=ACQUIRE_START, start_edge=ACQUIRE_START + 5e-9,
                end=ACQUIRE_END, end_edge=ACQUIRE_END + 5e-9, reset=RESET_END,
                reset_edge=RESET_END + 5e-9)

        # Start every operating point from the loop as a power-up transient leaves it. From
        # fixed nodesets, gmin stepping failed at ff_hot and -40 C in nearly every sample and
        # passed through resistor voltages beyond 1e180 V, from where it can end on a false
        # point. Nodesets hold only in the first iterations, so every result is still the
        # circuit's own solution, to within reltol. Reloading the deck keeps the mismatch draw.
        self.deck.write_text(analog_deck(corner, title, extra, switch_node=self.switch_node))
        self.simulator.load(self.deck)
        self.levels = {name: 0.0 for name in LOGIC}
        start = self.power_up()
        self.deck.write_text(analog_deck(corner, title, extra, start, self.switch_node))
        self.simulator.load(self.deck)
        self.levels = {name: 0.0 for name in LOGIC}

    def power_up(self):
        """Node voltages of the loop at code ZERO_CODE after a transient from zero."""
        self.run_mode(ZERO_CODE)
        self.simulator.checked(f"tran {POWER_UP_STEP:g} {POWER_UP_STOP:g} uic")
        start = {name: self.node(name) for name in START_NETS}
        check_rails(start, self.vdd, "power-up outside the rails")
        progress(f"{self.corner.name}: after {POWER_UP_STOP * 1e6:g} us from power-up, "
                 f"PG {start['pg']:.4f} V, VA {start['x1.va']:.4f} V, VPTAT {start['vptat']:.4f} V")
        return start

    def set_level(self, name, high):
        self.levels[name] = self.vdd if high else 0.0
        self.simulator.alter(f"v{name.lower()}", self.levels[name])

    def set_code(self, code, half):
        if not 0 <= code < (1 << BITS):
            raise ValueError(f"code {code} out of range")
        for bit in range(BITS):
            self.set_level(f"D{bit}", bool(code >> bit & 1))
        self.set_level("HALF", half)

    def run_mode(self, code):
        self.simulator.alter("vhold", 0.0)
        for name in ("CAL", "PRESET", "CMPEN"):
            self.set_level(name, False)
        self.set_code(code, half=False)

    def hold_mode(self, code, pg_held):
        self.simulator.alter("vheld", pg_held)
        self.simulator.alter("vhold", 1.0)
        self.set_level("CAL", True)
        self.set_level("CMPEN", True)
        self.set_level("PRESET", False)
        self.set_code(code, half=True)

    def op(self):
        self.simulator.op()
        check_rails({name: self.node(name) for name in START_NETS}, self.vdd,
                    "false operating point")
        if not self.levels["CAL"] and abs(self.residual_mv()) > LOOP_ERROR_LIMIT_MV:
            raise SimulationError(f"false operating point: V(VB)-V(VA) at "
                                  f"{self.residual_mv():.1f} mV in run mode")

    def node(self, name):
        return self.simulator.value(name)

    def residual_mv(self):
        """Closed-loop error voltage V(VB) - V(VA) of the current operating point."""
        return (self.node("x1.vb") - self.node("x1.va")) * 1e3

    def settle_run(self, code):
        self.run_mode(code)
        self.op()
        return self.residual_mv()

    def search(self):
        """DC calibration as the FSM walks it; returns code, pre_mv, residual_mv, PG held."""
        pre_mv = self.settle_run(ZERO_CODE)
        pg_held = self.node("pg")
        progress(f"{self.corner.name}: loop at code {ZERO_CODE}, V(VB)-V(VA) {pre_mv:+.4f} mV, "
                 f"PG held at {pg_held:.4f} V")

        def trips(code):
            self.hold_mode(code, pg_held)
            self.op()
            answer = self.node("comp") > self.vdd / 2
            progress(f"  trial {code:06b}: OUT {self.node('x1.out'):.3f} V, COMP {int(answer)}")
            return answer

        code = sar_search(trips)
        residual_mv = self.settle_run(code)
        progress(f"{self.corner.name}: code {code:06b} ({code}), residual {residual_mv:+.4f} mV")
        return code, pre_mv, residual_mv, pg_held

    def lsb_mv(self):
        """Step of the loop error between codes 32 and 33, positive for the intended polarity."""
        return self.settle_run(ZERO_CODE) - self.settle_run(ZERO_CODE + 1)

    def acquire(self, code):
        """Run the loop at code and sample VPTAT onto 5 pF; returns (sampled, settled) volts."""
        self.run_mode(code)
        self.op()
        settled = self.node("vptat")

        # hold the gate copy at the settled level so that gate_ohm reads it there
        self.simulator.alter("vgatein", settled)
        self.simulator.alter("vgateout", settled - GATE_PROBE_MV * 1e-3)
        self.simulator.checked(f"tran 20n {ACQUIRE_END + 1e-6:g}")
        time = self.simulator.vector("time")
        sampled = value_at(time, self.simulator.vector("cs"), ACQUIRE_END)
        return sampled, settled

    def gate_ohm(self):
        """Resistance of the sampling gate at the level of the last acquisition."""
        return resistance(self.node("gatein") - self.node("gateout"), -self.node("vgatein#branch"))


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
