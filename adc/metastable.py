GROUPS = ["u8", "u4", "u2", "u1", "d8", "d4", "d2", "d1", "c1", "r16", "r17"]
PLATES = [f"{side}_{group}" for side in ("bp", "bn") for group in GROUPS]


def midrail_plates(levels, vdd, margin=0.2):
    """Bottom plates that sit between the rails, further than margin * vdd from both."""
    missing = [plate for plate in PLATES if plate not in levels]
    if missing:
        raise ValueError(f"no level for bottom plates {missing[:3]}")
    return [plate for plate in PLATES if margin * vdd < levels[plate] < (1 - margin) * vdd]


def flip_bracket(levels, decisions):
    """The two neighbouring levels between which the decision goes from 0 to 1."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise ValueError("levels and decisions must pair up, two at least")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("levels must rise")
    if any(d not in (0, 1) for d in decisions):
        raise ValueError("a decision is neither 0 nor 1")
    flips = [i for i in range(len(levels) - 1) if decisions[i] != decisions[i + 1]]
    if len(flips) != 1 or decisions[flips[0]] != 0:
        raise ValueError(f"decisions {decisions} do not rise from 0 to 1 exactly once")
    return levels[flips[0]], levels[flips[0] + 1]


def within_one(code, below, above):
    """True when code lies within 1 LSB of the range spanned by its neighbours' codes."""
    return min(below, above) - 1 <= code <= max(below, above) + 1
