"""Python mirror of rtl/tdc_decode.sv, used by the tdc bench and checked against the RTL."""

RAW_WIDTH = 51
STEPS_PER_EVENT = 14
ODD_CORRECTION = 2
CODE_OFFSET = 4
EARLY_CODE = -64
NO_STOP_CODE = 64

# last ring event (mod 6) for each node state (P1, P2, P3); None marks the two states a
# running ring never shows
PHASE = {(0, 0, 1): 0, (0, 1, 1): 1, (0, 1, 0): 2, (1, 1, 0): 3, (1, 0, 0): 4, (1, 0, 1): 5}


def field(raw, low, width):
    return (raw >> low) & ((1 << width) - 1)


def node_state(taps):
    """Ring node levels (P1, P2, P3) from the three tap bits, which hold their complements."""
    return tuple(1 - ((taps >> k) & 1) for k in range(3))


def events(count, taps):
    """Ring events so far, from the lap count (one count per P3 fall) and the frozen taps."""
    phase = PHASE.get(node_state(taps), 5)
    return 6 * count - 3 + (phase - 2) % 6


def flag(raw, source_l, source_h):
    return (raw >> (15 + 6 * source_l + source_h)) & 1


def linear_value(raw):
    """Unclamped code of a finished conversion."""
    events_h = events(field(raw, 0, 3), field(raw, 3, 3))
    events_l = events(field(raw, 6, 3), field(raw, 9, 3))
    phase = PHASE.get(node_state(field(raw, 12, 3)), 5)

    # diagonal: the L event raced against H event 0, within a few events of E_L - E_H
    base = events_l - events_h - 2
    diagonal = base + (phase - base) % 6

    # First H win: the earliest of the last six H events whose flag on this diagonal is set. The
    # rings freeze within six H events of the win, and the flags of earlier laps are still clear.
    first_win = events_h
    for h in range(events_h - 6, events_h):
        if h >= 0 and flag(raw, (diagonal + h) % 6, h % 6):
            first_win = h
            break

    value = STEPS_PER_EVENT * diagonal + first_win - CODE_OFFSET
    if diagonal % 2:
        value += ODD_CORRECTION
    return value


def decode(raw, early, done):
    if early:
        return EARLY_CODE
    if not done:
        return NO_STOP_CODE
    return max(0, min(63, linear_value(raw)))
