"""Restart walk"""

# Largest fine move of one walk update, in cells. At the largest cell of 14 ps at ss it cuts a
# phase by at most 112 ps, which leaves 41 % of the mesh period.
FINE_STEP = 8

# Fine codes at which the walk hands over, the handover thresholds of the accumulator's F
HANDOVER_DOWN_AT = 1
HANDOVER_UP_AT = 30
FINE_MAX = 31
COARSE_MAX = 15


def walk_step(position, target, h_up, h_down, step=FINE_STEP):
    """Code (C, F) one walk update after position, on the way to target.

    F stands for the fine code m = F + 1 on the pins, so a start taken from the pins may lie
    outside 0 to 31 (m from -1 to 34); the walk brings it back within the first moves.
    """
    coarse, fine = position
    target_coarse, target_fine = target

    # Walk F to the threshold, then hand over
    if coarse > target_coarse:
        if fine > HANDOVER_DOWN_AT:
            return coarse, max(HANDOVER_DOWN_AT, fine - step)
        return coarse - 1, min(FINE_MAX, fine + h_down)
    if coarse < target_coarse:
        if fine < HANDOVER_UP_AT:
            return coarse, min(HANDOVER_UP_AT, fine + step)
        return coarse + 1, max(0, fine - h_up)

    # Walk F to the target on the target's coarse code
    if fine > target_fine:
        return coarse, max(target_fine, fine - step)
    return coarse, min(target_fine, fine + step)


def walk(start, target, h_up, h_down, step=FINE_STEP):
    """Codes (C, F) of every update of a walk from start to target, the target last.

    Each update moves F by at most step toward its handover threshold, or makes one handover
    (C - 1, F + h_down) or (C + 1, F - h_up), so the line delay never jumps by a coarse step.
    With the dither off the fine code is m = F + 1.
    """
    target = tuple(target)
    if not (0 <= target[0] <= COARSE_MAX and 0 <= target[1] <= FINE_MAX):
        raise ValueError(f"walk target {target} lies outside C 0 to 15, F 0 to 31")
    if not 0 <= start[0] <= COARSE_MAX:
        raise ValueError(f"walk start {tuple(start)} lies outside C 0 to 15")
    if step < 1:
        raise ValueError(f"walk step {step} is not a positive number of cells")
    position = tuple(start)
    codes = []
    while position != target:
        position = walk_step(position, target, h_up, h_down, step)
        codes.append(position)
    return codes
