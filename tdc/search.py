"""The trim engine's search, run on measured offsets."""

import math

TRIM_BITS = 5


def _finite(code, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"offset at trim code {code} is {value}")
    return value


def sign_search(evaluate, bits=TRIM_BITS):
    """The engine's five bit decisions, from the MSB down; a higher code lowers the reading."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if _finite(trial, evaluate(trial)) > 0:
            code = trial
    return code


def final_candidates(code, bits=TRIM_BITS):
    """The codes that the engine's last comparison reads."""
    return [code] if code == (1 << bits) - 1 else [code, code + 1]


def closer_code(code, offsets, bits=TRIM_BITS):
    """The engine's last comparison: code + 1 only where it reads strictly closer to zero."""
    candidates = final_candidates(code, bits)
    values = {c: _finite(c, offsets[c]) for c in candidates}
    if len(candidates) == 2 and abs(values[code + 1]) < abs(values[code]):
        return code + 1
    return code


def trim_search(evaluate, bits=TRIM_BITS):
    """Return the trim code, its offset and every offset measured on the way.

    Each code is measured once, because every call of evaluate is a simulation.
    """
    measured = {}

    def offset(code):
        if code not in measured:
            measured[code] = _finite(code, evaluate(code))
        return measured[code]

    code = sign_search(offset, bits)
    for candidate in final_candidates(code, bits):
        offset(candidate)
    code = closer_code(code, measured, bits)
    return code, measured[code], dict(measured)


def bit_weights(offsets, bits=TRIM_BITS):
    """The offset change of each trim bit, from the readings at 0 and at each power of two."""
    needed = [0] + [1 << bit for bit in range(bits)]
    missing = [code for code in needed if code not in offsets]
    if missing:
        raise ValueError(f"no offset at trim codes {missing}")
    values = {code: _finite(code, offsets[code]) for code in needed}
    return [values[1 << bit] - values[0] for bit in range(bits)]


def predicted_offsets(offsets, bits=TRIM_BITS):
    """Offsets at every code from the reading at code 0 and the weight of each bit."""
    weights = bit_weights(offsets, bits)
    base = float(offsets[0])
    return {code: base + sum(weights[bit] for bit in range(bits) if code >> bit & 1)
            for code in range(1 << bits)}


def step_max(offsets, bits=TRIM_BITS):
    """Return the largest predicted step between adjacent codes and the bit weights."""
    predicted = predicted_offsets(offsets, bits)
    steps = [abs(predicted[code + 1] - predicted[code]) for code in range((1 << bits) - 1)]
    return max(steps), bit_weights(offsets, bits)
