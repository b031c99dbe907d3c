# Delay tables of the line

import json
import math

COARSE_CODES = 16
FINE_CODES = 36
FINE_TOP = 34
HANDOVER_UP_F = 30
HANDOVER_DOWN_F = 1


class TablesError(ValueError):
    pass


def leaf_skew_ps(delay_ps, period_ps=1250.0):
    """Skew of the leaf edge against the nearest mesh edge, in (-T/2, T/2].

    Positive means the leaf is late (total delay a little over k*T).
    """
    skew = math.fmod(delay_ps, period_ps)
    if skew <= -period_ps / 2:
        skew += period_ps
    elif skew > period_ps / 2:
        skew -= period_ps
    return skew


class LineTables:
    """Delay per code of coarse line, fine line and buffer, plus the tree.

    coarse_ps[C] is line and buffer delay at (C, m = 0). fine_ps[m + 1] is
    the delay that fine code m adds, for m = -1..34, so fine_ps[1] is 0.
    """

    def __init__(self, corner, coarse_ps, fine_ps, tree_ps, period_ps=1250.0, generated=None):
        self.corner = str(corner)
        self.generated = None if generated is None else str(generated)
        self.coarse_ps = [float(value) for value in coarse_ps]
        self.fine_ps = [float(value) for value in fine_ps]
        self.tree_ps = float(tree_ps)
        self.period_ps = float(period_ps)
        self._check()

    def _check(self):
        if len(self.coarse_ps) != COARSE_CODES:
            raise TablesError(f"coarse_ps has {len(self.coarse_ps)} entries, expected {COARSE_CODES}")
        if len(self.fine_ps) != FINE_CODES:
            raise TablesError(f"fine_ps has {len(self.fine_ps)} entries, expected {FINE_CODES}")
        values = self.coarse_ps + self.fine_ps + [self.tree_ps, self.period_ps]
        if not all(math.isfinite(value) for value in values):
            raise TablesError("tables hold a non-finite value")
        if self.fine_ps[1] != 0.0:
            raise TablesError(f"fine_ps[1] (m = 0) must be 0, got {self.fine_ps[1]}")
        if self.period_ps <= 0:
            raise TablesError(f"period_ps must be positive, got {self.period_ps}")

    def delay_ps(self, coarse, fine_m, tree_ps=None):
        tree = self.tree_ps if tree_ps is None else tree_ps
        return self.coarse_ps[coarse] + self.fine_ps[fine_m + 1] + tree

    def fine_at(self, fine_m):
        return self.fine_ps[fine_m + 1]

    def cell_ps(self, fine_m):
        """Delay added by stepping the fine code from m to m + 1."""
        return self.fine_ps[fine_m + 2] - self.fine_ps[fine_m + 1]

    def coarse_step_ps(self, coarse):
        """Step from C to C + 1."""
        return self.coarse_ps[coarse + 1] - self.coarse_ps[coarse]

    def fine_range_ps(self):
        return self.fine_ps[FINE_TOP + 1] - self.fine_ps[1]

    def range_ps(self):
        return self.coarse_ps[-1] + self.fine_ps[-1] - self.coarse_ps[0]

    def handover_cells(self, coarse):
        """Handover presets (H_up, H_down) in cells at coarse code C.

        H_up counts the cells below F = 30 (m = 31) whose sum is nearest to
        the step from C to C + 1, and H_down the cells above F = 1 (m = 2)
        nearest to the step from C - 1 to C. At C = 15 or 0 the step of the
        neighbouring code stands in, because that handover cannot happen.
        """
        up_step = self.coarse_step_ps(min(coarse, COARSE_CODES - 2))
        down_step = self.coarse_step_ps(max(coarse - 1, 0))
        top = HANDOVER_UP_F + 1
        bottom = HANDOVER_DOWN_F + 1
        h_up = min(range(0, top + 2),
                   key=lambda k: abs(self.fine_at(top) - self.fine_at(top - k) - up_step))
        h_down = min(range(0, FINE_TOP - bottom + 1),
                     key=lambda k: abs(self.fine_at(bottom + k) - self.fine_at(bottom) - down_step))
        return h_up, h_down

    def to_dict(self):
        data = {
            "corner": self.corner,
            "coarse_ps": self.coarse_ps,
            "fine_ps": self.fine_ps,
            "tree_ps": self.tree_ps,
            "period_ps": self.period_ps,
        }
        if self.generated is not None:
            data["generated"] = self.generated
        return data

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_dict(cls, data, source="tables"):
        if not isinstance(data, dict):
            raise TablesError(f"{source}: expected a JSON object, got {type(data).__name__}")
        missing = [key for key in ("corner", "coarse_ps", "fine_ps", "tree_ps") if key not in data]
        if missing:
            raise TablesError(f"{source}: missing key {', '.join(missing)}")
        unknown = sorted(set(data) - {"corner", "coarse_ps", "fine_ps", "tree_ps", "period_ps", "generated"})
        if unknown:
            raise TablesError(f"{source}: unknown key {', '.join(unknown)}")
        try:
            return cls(data["corner"], data["coarse_ps"], data["fine_ps"], data["tree_ps"],
                       data.get("period_ps", 1250.0), data.get("generated"))
        except TablesError as error:
            raise TablesError(f"{source}: {error}") from None
        except (TypeError, ValueError) as error:
            raise TablesError(f"{source}: bad value ({error})") from None

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise TablesError(f"{path}: cannot read tables ({error.strerror})") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise TablesError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
        return cls.from_dict(data, source=str(path))

    @classmethod
    def synthetic(cls, corner="tt", coarse_step_ps=125.0, code0_ps=250.0, fine_range_ratio=1.6,
                  nonuniform=True, tree_ps=500.0, period_ps=1250.0, base_cells=21.0):
        """Test tables with a linear coarse line.

        With nonuniform set the fine delay goes as 1/(b + n) with n = 34 - m
        enabled cells and b = base_cells, which at b = 21 gives cells from
        about 0.4 to 2.5 times the mean.
        """
        coarse = [code0_ps + code * coarse_step_ps for code in range(COARSE_CODES)]
        fine_range = fine_range_ratio * coarse_step_ps
        fine = []
        for fine_m in range(-1, FINE_TOP + 1):
            if nonuniform:
                scale = fine_range / (1.0 / base_cells - 1.0 / (base_cells + FINE_TOP))
                cells = FINE_TOP - fine_m
                fine.append(scale / (base_cells + cells) - scale / (base_cells + FINE_TOP))
            else:
                fine.append(fine_m * fine_range / FINE_TOP)
        fine[1] = 0.0
        return cls(corner, coarse, fine, tree_ps, period_ps)
