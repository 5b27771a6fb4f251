"""Piecewise-linear sources for the slice's benches, and writes through the bitlines."""

from hadal_tiles.spice import folded

EDGE = 0.05
WRITE_SLOT = 0.6
WRITE_PULSE = 0.4
BITLINES = ("blx", "blxb", "bly", "blyb")


def ns(value):
    return f"{round(value, 6):g}n"


def seconds(value):
    return f"{round(value, 6):g}e-9"


def pwl(points):
    return "pwl(" + folded([f"{ns(time)} {level}" for time, level in points]) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


def steps(changes, edge=EDGE):
    """Points of a source from (time, 0 or 1) changes, the first at time 0."""
    now = changes[0][1]
    points = [(0, level(now))]
    for time, value in changes[1:]:
        if value != now:
            points += [(time, level(now)), (time + edge, level(value))]
            now = value
    return points


def bit(value, index):
    return (value >> index) & 1


def halves(stored, column):
    """X and Y of one cell holding a plain 0 or 1."""
    x = bit(stored, column)
    return x, 1 - x


def writes(stored, start, bits):
    """Sources that write each word of stored ({word: value}) in a slot of its own from start.

    Every bitline is at VDD outside the slots, and each wordline rises 0.1 ns into its slot.
    """
    words = sorted(stored)
    lines = []
    for slot, word in enumerate(words):
        rise = start + slot * WRITE_SLOT + 0.1
        lines.append(f"vwl{word} wl{word} 0 {pwl(steps([(0, 0), (rise, 1), (rise + WRITE_PULSE, 0)]))}")
    for column in range(bits):
        for index, name in enumerate(BITLINES):
            changes = [(0, 1)]
            for slot, word in enumerate(words):
                x, y = halves(stored[word], column)
                changes.append((start + slot * WRITE_SLOT, (x, 1 - x, y, 1 - y)[index]))
            changes.append((start + len(words) * WRITE_SLOT, 1))
            lines.append(f"v{name}{column} {name}{column} 0 {pwl(steps(changes))}")
    return lines
