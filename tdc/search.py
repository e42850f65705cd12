"""The trim engine's search, run on measured offsets."""

import math

TRIM_BITS = 5


def trim_search(evaluate, bits=TRIM_BITS):
    """Return the trim code, its offset and every offset measured on the way.

    A higher code lowers the reading. Each code is measured once, because every
    call of evaluate is a simulation.
    """
    measured = {}

    def offset(code):
        if code not in measured:
            value = float(evaluate(code))
            if not math.isfinite(value):
                raise ValueError(f"offset at trim code {code} is {value}")
            measured[code] = value
        return measured[code]

    # successive approximation from the MSB
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if offset(trial) > 0:
            code = trial

    # the sign search can stop one step short, so compare with the next code
    top = (1 << bits) - 1
    if code < top and abs(offset(code + 1)) < abs(offset(code)):
        code += 1

    return code, measured[code], dict(measured)


def step_max(offsets, bits=TRIM_BITS):
    """Return the largest predicted step between adjacent codes and the bit weights."""
    needed = [0] + [1 << bit for bit in range(bits)]
    missing = [code for code in needed if code not in offsets]
    if missing:
        raise ValueError(f"no offset at trim codes {missing}")
    for code in needed:
        if not math.isfinite(offsets[code]):
            raise ValueError(f"offset at trim code {code} is {offsets[code]}")

    base = offsets[0]
    weights = [offsets[1 << bit] - base for bit in range(bits)]

    def predicted(code):
        return base + sum(weights[bit] for bit in range(bits) if code >> bit & 1)

    steps = [abs(predicted(code + 1) - predicted(code)) for code in range((1 << bits) - 1)]
    return max(steps), weights
