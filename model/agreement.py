# ------------------------------------------------------------------------------
# agreement.py  model against transistors on a phase step
# ------------------------------------------------------------------------------
"""Phase-step agreement, lock, a supply step's response and the settling that sets the transistor run's length."""

import math


class AgreementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Phase-error records
# ------------------------------------------------------------------------------

def _checked(name, errors):
    """(edge, error) pairs as floats, edges strictly rising."""
    if not errors:
        raise AgreementError(f"the {name} run has no phase errors")
    pairs = []
    for item in errors:
        try:
            edge, error = (float(value) for value in item)
        except (TypeError, ValueError):
            raise AgreementError(f"the {name} run holds a record that is not (edge, error): {item!r}") from None
        if math.isnan(edge) or math.isnan(error) or math.isinf(edge) or math.isinf(error):
            raise AgreementError(f"the {name} run holds nan or inf")
        pairs.append((edge, error))
    if any(later <= earlier for (earlier, _), (later, _) in zip(pairs, pairs[1:])):
        raise AgreementError(f"the {name} run's reference edges are not in time order")
    return pairs


def step_error(model, transistors, step, period):
    """(largest difference as a share of the step, reference cycle where it occurs).

    Both runs start from the same presets with the reference placed `step`
    after the first feedback edge, so their k-th reference edges belong
    together. Every cycle of the transistor run is compared, which needs the
    model run to be at least as long. The first errors of the two runs must
    both lie within a tenth of the step of -step, since a run that starts
    anywhere else was not given the same step.
    """
    if not step > 0 or not period > 0:
        raise AgreementError("the step and the period must be positive")
    model = _checked("model", model)
    transistors = _checked("transistor", transistors)
    if len(model) < len(transistors):
        raise AgreementError(f"the model run holds {len(model)} reference cycles, "
                             f"fewer than the transistor run's {len(transistors)}")
    for name, run in (("model", model), ("transistor", transistors)):
        if abs(run[0][1] + step) > 0.1 * step:
            raise AgreementError(f"the {name} run starts at {run[0][1] * 1e12:.1f} ps, "
                                 f"not at the step of {-step * 1e12:.1f} ps")
    differences = [abs(ours - theirs) for (_, ours), (_, theirs) in zip(model, transistors)]
    worst = max(range(len(differences)), key=lambda index: (differences[index], -index))
    return differences[worst] / step, worst


# ------------------------------------------------------------------------------
# Lock about the static offset
# ------------------------------------------------------------------------------

def _lock_settings(band, cycles):
    if not band > 0 or isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise AgreementError("the band must be positive and the held cycles two or more")


def lock(errors, band, cycles, name="transistor"):
    """(locked, first held cycle or None, static offset) of a phase-error record.

    The static offset is the mean error over the last `cycles` reference
    cycles. The loop is locked when each of them lies within ±band of that
    mean. The held run then reaches back from the end over every cycle that
    stays within ±band of the offset, and its first cycle is the lock. A
    record of fewer than `cycles` errors can't be judged.
    """
    _lock_settings(band, cycles)
    values = [error for _, error in _checked(name, errors)]
    if len(values) < cycles:
        raise AgreementError(f"the {name} run holds {len(values)} reference cycles, "
                             f"fewer than the {cycles} that lock is judged over")
    offset = sum(values[-cycles:]) / cycles
    start = len(values)
    while start > 0 and abs(values[start - 1] - offset) < band:
        start -= 1
    if len(values) - start < cycles:
        return False, None, offset
    return True, start, offset


def first_lock(errors, band, cycles, name="model"):
    """(last cycle, first held cycle, static offset) where a run ended at lock would end, or None.

    A run that ends once lock shows is judged on the shortest start of the
    record that shows it, so a longer record (the model's) is judged the same
    way and not on its end.
    """
    _lock_settings(band, cycles)
    pairs = _checked(name, errors)
    for end in range(cycles - 1, len(pairs)):
        locked, start, offset = lock(pairs[:end + 1], band, cycles, name)
        if locked:
            return end, start, offset
    return None


def next_lock_cycle(errors, band, cycles, name="transistor"):
    """Earliest reference cycle after the record at which lock could first be shown.

    The errors still to come in a window can move its mean by at most band
    times their count over the count of known errors, from the known errors'
    mean. A window is passed over when no mean in that reach lies within
    ±band of every known error.
    """
    _lock_settings(band, cycles)
    values = [error for _, error in _checked(name, errors)]
    end = max(len(values), cycles - 1)
    while True:
        known = values[max(0, end - cycles + 1):]
        if not known:
            return end
        mean = sum(known) / len(known)
        reach = (cycles - len(known)) * band / len(known)
        if max(max(known) - band, mean - reach) < min(min(known) + band, mean + reach):
            return end
        end += 1


# ------------------------------------------------------------------------------
# Supply step
# ------------------------------------------------------------------------------

def supply_step(errors, start, offset, band, cycles):
    """Response of a locked loop's phase error to a supply step that begins at `start`.

    The peak is the error furthest from `offset`, the static offset shown at
    lock before the step, over the reference edges after the start. It is
    given as that error less the offset, with its sign, and equal peaks go to
    the earlier edge. Lock after the step is the rule of lock() on those edges
    alone, so the settled offset is the mean of their last `cycles` errors.
    Returns peak, peak_edge, peak_after (peak_edge less start), locked,
    held_edge (the first held cycle, or None), settled_offset and cycles.
    """
    _lock_settings(band, cycles)
    try:
        start, offset = float(start), float(offset)
    except (TypeError, ValueError):
        raise AgreementError(f"the step start {start!r} and the offset {offset!r} must be numbers") from None
    if not (math.isfinite(start) and math.isfinite(offset)):
        raise AgreementError("the step start and the offset must be finite")
    pairs = _checked("supply step", errors)
    if pairs[0][0] >= start:
        raise AgreementError("the record holds no reference edge before the step, so it can't have started at lock")
    after = [(edge, error) for edge, error in pairs if edge > start]
    if len(after) < cycles:
        raise AgreementError(f"the record holds {len(after)} reference cycles after the step, "
                             f"fewer than the {cycles} that lock is judged over")
    worst = max(range(len(after)), key=lambda index: (abs(after[index][1] - offset), -index))
    peak_edge, peak_error = after[worst]
    locked, held, settled_offset = lock(after, band, cycles, "supply step")
    return {"peak": peak_error - offset, "peak_edge": peak_edge, "peak_after": peak_edge - start,
            "locked": locked, "held_edge": after[held][0] if locked else None,
            "settled_offset": settled_offset, "cycles": len(after)}


# ------------------------------------------------------------------------------
# Run length
# ------------------------------------------------------------------------------

def settled(errors, tolerance, cycles):
    """Reference cycle from which the error stays within tolerance to the end, or None.

    The run must hold at least `cycles` edges inside the window at its end.
    """
    if tolerance <= 0 or cycles < 1:
        raise AgreementError("the tolerance and the cycle count must be positive")
    errors = _checked("model", errors)
    start = len(errors)
    while start > 0 and abs(errors[start - 1][1]) < tolerance:
        start -= 1
    if len(errors) - start < cycles:
        return None
    return start


def run_length(first_edge, settling, held, margin, period):
    """End of the transistor run: its first reference edge, the settling cycles, the held cycles and a margin."""
    if settling is None:
        raise AgreementError("the model did not settle, so it can't set the transistor run's length")
    if settling < 0 or held < 1 or margin < 0 or not period > 0 or first_edge < 0:
        raise AgreementError("the cycle counts, the period and the first edge must not be negative")
    return first_edge + (settling + held + margin) * period
