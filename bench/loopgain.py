"""Loop gain from a double injection"""
import cmath
import math


def middlebrook(load, driver, through, injected=1.0):
    """Loop gain T from Middlebrook's voltage and current injections at one break.

    load and driver are the node voltages on either side of the voltage source
    (first run); through is the current from the driver side into the load side
    with only the current source injecting into the load node (second run).
    """
    if not (len(load) == len(driver) == len(through)) or not load:
        raise ValueError("the injections differ in length or are empty")
    gain = []
    for v_load, v_driver, i_driver in zip(load, driver, through):
        i_load = i_driver + injected
        if v_load == 0 or i_load == 0:
            raise ValueError("an injection left its node at zero")
        t_voltage = -v_driver / v_load
        t_current = -i_driver / i_load
        gain.append((t_voltage * t_current - 1) / (t_voltage + t_current + 2))
    return gain


def _phase_unwrapped(gain):
    phases = []
    for value in gain:
        phase = math.degrees(cmath.phase(value))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def _crossing(frequency, values, level):
    for index in range(1, len(values)):
        if (values[index - 1] - level) * (values[index] - level) <= 0 and values[index] != values[index - 1]:
            weight = (level - values[index - 1]) / (values[index] - values[index - 1])
            logf = math.log10(frequency[index - 1]) + weight * (
                math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            return 10 ** logf
    return None


def stability(frequency, gain):
    """Unity-gain frequency, phase margin and pole spread of a negative-feedback loop gain."""
    if len(frequency) != len(gain) or len(gain) < 3:
        raise ValueError("too few points")
    if abs(cmath.phase(gain[0])) >= math.pi / 4 or abs(gain[0]) <= 1:
        raise ValueError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not above one and near 0 degrees")
    magnitude_db = [20 * math.log10(abs(value)) for value in gain]
    phases = _phase_unwrapped(gain)
    ugf = _crossing(frequency, magnitude_db, 0.0)
    if ugf is None:
        raise ValueError("the loop gain never falls below one")
    index = next(i for i, f in enumerate(frequency) if f >= ugf)
    weight = (math.log10(ugf) - math.log10(frequency[index - 1])) / (
        math.log10(frequency[index]) - math.log10(frequency[index - 1]))
    phase = phases[index - 1] + weight * (phases[index] - phases[index - 1])
    second = _crossing(frequency, phases, -135.0)
    spread = second / ugf if second else float("inf")
    return {"ugf_hz": ugf, "pm_deg": 180.0 + phase, "pole_spread": spread}
