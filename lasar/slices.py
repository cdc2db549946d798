"""Per-slice figures of the test mode."""


def worst_slice(errors):
    """The slice with the largest error magnitude, from (slice, error) pairs in any order.

    Ties go to the lowest slice number, so the pick does not depend on arrival order.
    """
    pairs = list(errors.items()) if isinstance(errors, dict) else list(errors)
    if not pairs:
        raise ValueError("no slice to pick from")
    seen = set()
    for slice_number, error in pairs:
        if slice_number in seen:
            raise ValueError(f"slice {slice_number} given twice")
        seen.add(slice_number)
        if error != error:
            raise ValueError(f"slice {slice_number} has no figure")
    return max(pairs, key=lambda pair: (abs(pair[1]), -pair[0]))
