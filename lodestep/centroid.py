"""Common-centroid finger orders for a matched pair of devices in one row, and the row's finger positions."""

import math

GRID = 0.005  # um, the kit's drawing grid
LETTERS = "AB"


class CentroidError(ValueError):
    pass


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CentroidError(f"{name} must be a whole number of fingers of at least 1, not {value!r}")
    return value


def order(first, second):
    """Finger letters of a row that holds FIRST fingers of A and SECOND of B about one centre.

    The row is a palindrome, so each device's centroid is the row's middle. A row of odd length puts the device
    with the odd count in the middle; two odd counts have no such order and are refused.
    """
    counts = {"A": _count("first", first), "B": _count("second", second)}
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) == 2:
        raise CentroidError(f"{first} and {second} fingers are both odd, so no order puts both centroids in the "
                            f"middle of the row")

    # HALF ROW
    # The half's letters are spread evenly: each next finger goes to the device furthest behind its share.
    half = {letter: count // 2 for letter, count in counts.items()}
    total = sum(half.values())
    placed = {letter: 0 for letter in LETTERS}
    left = []
    for index in range(total):
        behind = {letter: (index + 1) * half[letter] / total - placed[letter] for letter in LETTERS if placed[letter] < half[letter]}
        letter = max(behind, key=lambda name: (behind[name], name == "A"))
        placed[letter] += 1
        left.append(letter)
    middle = odd[0] if odd else ""
    return "".join(left) + middle + "".join(reversed(left))


def centroids(letters, pitch):
    """{letter: centroid in um} of a row of LETTERS at PITCH, the first finger at 0."""
    found = {}
    for letter in sorted(set(letters)):
        places = [index * pitch for index, name in enumerate(letters) if name == letter]
        found[letter] = sum(places) / len(places)
    return found


def check(letters, pitch, grid=GRID):
    """Refuses a row whose devices' centroids lie more than one grid step apart."""
    found = centroids(letters, pitch)
    if set(found) != set(LETTERS):
        raise CentroidError(f"row {letters!r} must hold fingers of both A and B")
    spread = max(found.values()) - min(found.values())
    if spread > grid + 1e-9:
        raise CentroidError(f"row {letters!r}: centroids {found} lie {spread:.4f} um apart, over one grid step")
    return found


def positions(letters, dummies, pitch, width, grid=GRID):
    """[(letter, x)] of every finger left to right, a dummy 'D' at each end; x is the finger's left edge in um.

    WIDTH is what one finger draws along the row, so a PITCH under it would overlap a finger with the next one,
    a dummy included, and is refused.
    """
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise CentroidError(f"dummies must be a whole number of at least 0 at each end, not {dummies!r}")
    for name, value in (("pitch", pitch), ("width", width)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CentroidError(f"{name} must be a positive number of um, not {value!r}")
    if pitch < width - 1e-9:
        raise CentroidError(f"pitch {pitch:g} um is under the finger's {width:g} um, so neighbouring fingers and "
                            f"the dummies would overlap")
    if abs(pitch / grid - round(pitch / grid)) > 1e-6:
        raise CentroidError(f"pitch {pitch:g} um is off the {grid:g} um grid")
    row = "D" * dummies + letters + "D" * dummies
    return [(letter, round(index * pitch, 3)) for index, letter in enumerate(row)]
