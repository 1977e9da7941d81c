"""Frame and window timing of the controller, read by the budget, the benches and the model."""
import math

CLOCK_S = 8e-9
FRAME_CYCLES = 7
RESET_CYCLES = 2
FRAME_S = FRAME_CYCLES * CLOCK_S
RESET_S = RESET_CYCLES * CLOCK_S

# A window of any length lies inside the 32 ns that follow the reset and starts on either clock
# edge.
SPAN_S = 32e-9
START_STEP_S = CLOCK_S / 2
WINDOWS_S = (8e-9, 16e-9, 32e-9)

# the trim search and the locked rows integrate over the whole span
SEARCH_WINDOW_S = SPAN_S


def window(length_s, start_s=0.0):
    """(start, length) in seconds after the reset, for a window the controller can set: one of
    WINDOWS_S, starting on a half cycle, ending inside the span."""
    try:
        length_s, start_s = float(length_s), float(start_s)
    except (TypeError, ValueError) as error:
        raise ValueError(f"window {length_s!r} from {start_s!r} is not a number") from error
    if not (math.isfinite(length_s) and math.isfinite(start_s)):
        raise ValueError(f"window {length_s} from {start_s} is not finite")
    lengths = [known for known in WINDOWS_S if math.isclose(known, length_s, rel_tol=1e-9)]
    if not lengths:
        raise ValueError(f"no window of {length_s * 1e9:g} ns: the controller has "
                         + ", ".join(f"{known * 1e9:g}" for known in WINDOWS_S) + " ns")
    steps = start_s / START_STEP_S
    if start_s < 0 or not math.isclose(steps, round(steps), abs_tol=1e-6):
        raise ValueError(f"a window starts on a half cycle ({START_STEP_S * 1e9:g} ns), not at {start_s * 1e9:g} ns")
    start_s = round(steps) * START_STEP_S
    if start_s + lengths[0] > SPAN_S * (1 + 1e-9):
        raise ValueError(f"a {lengths[0] * 1e9:g} ns window from {start_s * 1e9:g} ns runs past the "
                         f"{SPAN_S * 1e9:g} ns span")
    return start_s, lengths[0]
