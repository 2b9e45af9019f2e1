"""Python mirror of rtl/tdc_decode.sv, used by the tdc bench and checked against the RTL."""

RAW_WIDTH = 44
CODE_OFFSET = 0
EARLY_CODE = -64
NO_STOP_CODE = 64

# K and odd correction by SECH - SECL, as in rtl/tdc_constants.sv
CONSTANTS_BY_DELTA = {1: (17, 5), 2: (13, 3), 3: (12, 3), 4: (11, 3)}
# two apart, K is one higher from SECL 27 and the odd correction one higher from SECL 24
FASTER_SECL = 27
SHORTER_STEP_SECL = 24
LOWEST_SECL = 16
DEFAULT_SECL = 22
DEFAULT_SECH = 24


def constants(secl, sech):
    """(K, odd correction, legal) of a pair of 5-bit section codes."""
    delta = sech - secl
    steps, odd = CONSTANTS_BY_DELTA.get(delta, (0, 0))
    if delta == 2:
        steps += secl >= FASTER_SECL
        odd += secl >= SHORTER_STEP_SECL
    return steps, odd, secl >= LOWEST_SECL and delta in CONSTANTS_BY_DELTA


STEPS_PER_EVENT, ODD_CORRECTION, _ = constants(DEFAULT_SECL, DEFAULT_SECH)

# last L event (mod 6) for each node state (P1, P2, P3); the two missing states never occur in a
# running ring
PHASE = {(0, 0, 1): 0, (0, 1, 1): 1, (0, 1, 0): 2, (1, 1, 0): 3, (1, 0, 0): 4, (1, 0, 1): 5}
LAP5_BIT = 3
FLAG_BASE = 4
# Lap flags RAW40-43. The circuit sets them at H events 8, 11, 14 and 17; they are keyed here by the
# events of the stop timing in the tests' word models, which close the clocks two events sooner.
LAP_BITS = {6: 40, 9: 41, 12: 42, 15: 43}


def bit(raw, k):
    return (raw >> k) & 1


def flag(raw, source_l, source_h):
    return bit(raw, FLAG_BASE + 6 * source_l + source_h)


def captured_diagonal(raw):
    """The L event raced against H event 0 as the L state samplers read it, or None for an impossible
    L state."""
    phase = PHASE.get((bit(raw, 0), bit(raw, 1), bit(raw, 2)))
    if phase is None:
        return None
    if phase == 5 or not bit(raw, LAP5_BIT):
        return phase
    return phase + 6


def along(raw, diagonal):
    return [flag(raw, (column + diagonal) % 6, column) for column in range(6)]


def diagonal_of(raw):
    """The diagonal the stop acted on: the captured one, or its neighbour when the captured one shows
    no edge (all clear: the stop acted on d + 1; all set: on d - 1). None when there is none."""
    captured = captured_diagonal(raw)
    if captured is None:
        return None
    flags = along(raw, captured)
    if not any(flags):
        return captured + 1
    if all(flags):
        return captured - 1 if captured > 0 else None
    return captured


def first_win(raw, diagonal):
    """Index of the first H event that won on this diagonal, or None without a run of wins."""
    flags = along(raw, diagonal)
    starts = [column for column in range(6) if flags[column] and not flags[(column - 1) % 6]]
    if not starts:
        return None
    column = starts[0]
    if column <= 2:
        laps = bit(raw, LAP_BITS[6]) + bit(raw, LAP_BITS[12])
    else:
        laps = bit(raw, LAP_BITS[9]) + bit(raw, LAP_BITS[15])
    return column + 6 * laps


def linear_value(raw, k=None, odd=None):
    """Unclamped code of a finished conversion, or None for a word that decodes to nothing. K and the
    odd correction default to those of the default sections."""
    k = STEPS_PER_EVENT if k is None else k
    odd = ODD_CORRECTION if odd is None else odd
    diagonal = diagonal_of(raw)
    if diagonal is None:
        return None
    win = first_win(raw, diagonal)
    if win is None:
        return None
    value = k * diagonal + win - CODE_OFFSET
    if diagonal % 2:
        value -= odd
    return value


def valid(raw, early, done):
    """False for a stopped conversion whose word decodes to nothing; the logic keeps the previous code."""
    return bool(early or not done or linear_value(raw) is not None)


def decode(raw, early, done, k=None, odd=None):
    if early:
        return EARLY_CODE
    value = linear_value(raw, k, odd)
    if not done or value is None:
        return NO_STOP_CODE
    return max(0, min(63, value))
