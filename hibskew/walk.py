"""Restart walk"""

# Largest fine move of one walk update, in cells. At the largest cell of 14 ps at ss it cuts a
# phase by at most 112 ps, which leaves 41 % of the mesh period.
FINE_STEP = 8

# Fine codes at which the walk hands over, the handover thresholds of the accumulator's F
HANDOVER_DOWN_AT = 1
HANDOVER_UP_AT = 30


def walk(start, target, h_up, h_down, step=FINE_STEP):
    """Codes (C, F) of every update of a walk from start to target, the target last.

    Each update moves F by at most step toward its handover threshold, or makes one handover
    (C - 1, F + h_down) or (C + 1, F - h_up), so the line delay never jumps by a coarse step.
    With the dither off the fine code is m = F + 1.
    """
    coarse, fine = start
    target_coarse, target_fine = target
    codes = []
    while (coarse, fine) != (target_coarse, target_fine):
        if coarse > target_coarse:
            if fine > HANDOVER_DOWN_AT:
                fine = max(HANDOVER_DOWN_AT, fine - step)
            else:
                coarse, fine = coarse - 1, min(31, fine + h_down)
        elif coarse < target_coarse:
            if fine < HANDOVER_UP_AT:
                fine = min(HANDOVER_UP_AT, fine + step)
            else:
                coarse, fine = coarse + 1, max(0, fine - h_up)
        elif fine > target_fine:
            fine = max(target_fine, fine - step)
        else:
            fine = min(target_fine, fine + step)
        codes.append((coarse, fine))
    return codes
