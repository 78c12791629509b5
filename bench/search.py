"""Successive-approximation walk of the offset trim"""

BITS = 6
ZERO_CODE = 1 << (BITS - 1)


def sar_search(trips, bits=BITS, log=None):
    """Walk the code as the FSM does, MSB first.

    trips(code) is the comparator's answer for a trial of code less half an LSB:
    True when the OTA output rises above the held gate voltage, that is when the
    trim already exceeds the offset. The bit is kept when it does not trip, so
    the walk holds the largest code whose lower half-step does not trip, which
    is the code nearest to the offset.
    """
    if not isinstance(bits, int) or bits <= 0:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        answer = trips(trial)
        if not isinstance(answer, bool):
            raise TypeError(f"comparator answer for code {trial} is {answer!r}, not a bool")
        if log:
            log(f"trial {trial:0{bits}b} trips {int(answer)}")
        if not answer:
            code = trial
    return code


def nearest_code(offset_lsb, bits=BITS):
    """Code whose trim cancels an offset given in LSB, clamped to the range."""
    code = ZERO_CODE + offset_lsb
    return int(min(max(round(code), 0), (1 << bits) - 1))
