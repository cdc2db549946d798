"""Per-slice figures of the test mode."""


def worst(pairs, label="slice"):
    """The pair with the largest figure magnitude, from (number, figure) pairs in any order.

    Ties go to the lowest number, so the pick does not depend on arrival order.
    """
    pairs = list(pairs.items()) if isinstance(pairs, dict) else list(pairs)
    if not pairs:
        raise ValueError(f"no {label} to pick from")
    seen = set()
    for number, figure in pairs:
        if number in seen:
            raise ValueError(f"{label} {number} given twice")
        seen.add(number)
        if figure != figure:
            raise ValueError(f"{label} {number} has no figure")
    return max(pairs, key=lambda pair: (abs(pair[1]), -pair[0]))


def worst_slice(errors):
    return worst(errors, "slice")
