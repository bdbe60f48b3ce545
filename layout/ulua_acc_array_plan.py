"""Placement and strap-lane tables of layout/ulua_acc_array.tcl.

python3 layout/ulua_acc_array_plan.py writes both tables to layout/ulua_acc_array_plan.tcl,
which the layout script sources (make array-plan; about four CPU minutes). The counts per
column come from two small integer programs (taps, summing columns), the rows from a third that
keeps every centroid on the centre cell and shortens the top-plate straps.
"""
import collections

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

HX, HY = 16, 9
ROWS = list(range(-HY, HY + 1))
R = len(ROWS)
TAPS = {f"t{i}": k for i, k in enumerate([3, 3, 2, 16, 35, 49, 49, 35, 16, 2, 3, 3])}
SMALL = {"t0", "t1", "t2", "t9", "t10", "t11"}
SUMS = {"fb": 44, "o3": 8, "o2": 4, "o1": 2}
OTHER = {"p": "n", "n": "p"}

# columns west of the centre mirror those east of it with the sides swapped; these east columns
# hold one large tap each, with room for a few units of the small ones
PURE = {16: ("t6", "p", 19), 15: ("t6", "n", 19), 14: ("t5", "n", 19), 13: ("t5", "p", 19),
        10: ("t4", "p", 19), 9: ("t7", "p", 19)}
TAP_COLUMNS = [0] + list(range(5, HX + 1))
SUM_COLUMNS = {"p": [-4, -1, 1, 4], "n": [-3, -2, 2, 3]}
FIXED = {}
for side, cells in {"p": {(-4, 9): "g4", (-4, 8): "g4", (4, 9): "g4", (4, 8): "g4", (-1, 9): "g3", (-1, 8): "g3",
                          (1, 9): "g2", (1, 8): "g1", (-4, -9): "g0", (1, 0): "o0"},
                    "n": {(-3, 9): "g4", (-3, 8): "g4", (3, 9): "g4", (3, 8): "g4", (-2, 9): "g3", (-2, 8): "g3",
                          (2, 9): "g2", (2, 8): "g1", (3, -9): "g0", (-2, 0): "o0"}}.items():
    for cell, group in cells.items():
        FIXED[cell] = (group, side)


class Program:
    def __init__(self):
        self.index, self.upper, self.integer, self.rows = {}, [], [], []

    def var(self, key, upper, integer=True):
        self.index[key] = len(self.upper)
        self.upper.append(upper)
        self.integer.append(integer)

    def row(self, terms, low, high):
        self.rows.append((terms, low, high))

    def solve(self, cost, fixed=(), **options):
        size = len(self.upper)
        matrix = np.zeros((len(self.rows), size))
        for n, (terms, _, _) in enumerate(self.rows):
            for key, value in terms:
                matrix[n, self.index[key]] += value
        low = np.zeros(size)
        high = np.array(self.upper, float)
        for key, (a, b) in dict(fixed).items():
            low[self.index[key]], high[self.index[key]] = a, b
        weights = np.zeros(size)
        for key, value in cost.items():
            weights[self.index[key]] = value
        result = milp(weights, constraints=LinearConstraint(matrix, [r[1] for r in self.rows], [r[2] for r in self.rows]),
                      integrality=np.array(self.integer), bounds=Bounds(low, high), options=options)
        if result.x is None:
            raise SystemExit(f"no placement: {result.message}")
        return {key: result.x[i] for key, i in self.index.items()}


def tap_counts():
    """Units per east column and side; column 0 holds equal counts of both sides."""
    p = Program()
    for g in TAPS:
        for s in "pn":
            for c in TAP_COLUMNS:
                p.var(("n", g, s, c), R)
                p.var(("z", g, s, c), 1)
    for g, k in TAPS.items():
        p.row([(("n", g, s, c), 1) for s in "pn" for c in TAP_COLUMNS if c] + [(("n", g, "p", 0), 1)], k, k)
        p.row([(("n", g, "p", 0), 1), (("n", g, "n", 0), -1)], 0, 0)
        p.row([(("n", g, "p", c), c) for c in TAP_COLUMNS if c] + [(("n", g, "n", c), -c) for c in TAP_COLUMNS if c], 0, 0)
        for s in "pn":
            for c in TAP_COLUMNS:
                p.row([(("n", g, s, c), 1), (("z", g, s, c), -R)], -np.inf, 0)
    for c in TAP_COLUMNS:
        used = [(("n", g, s, c), 1) for g in TAPS for s in "pn"]
        p.row(used, R - 1 if c == 0 else 7, R - 1 if c == 0 else R)
        p.row([(("z", g, s, c), 1) for g in TAPS for s in "pn"], 0, 2 if c == 0 else 3)
    fixed = {}
    for c, (g, s, k) in PURE.items():
        for h in TAPS:
            for t in "pn":
                if (h, t) == (g, s):
                    fixed[("n", h, t, c)] = (k - 3, R)
                elif h not in SMALL:
                    fixed[("n", h, t, c)] = (0, 0)
    x = p.solve({("z", g, s, c): 1 for g in TAPS for s in "pn" for c in TAP_COLUMNS}, fixed)
    counts = collections.defaultdict(dict)
    for (kind, g, s, c), v in x.items():
        if kind == "n" and round(v):
            counts[c][(g, s)] = round(v)
            if c:
                counts[-c][(g, OTHER[s])] = round(v)
    return counts


def sum_counts(counts):
    """Units per summing column; their spares sit at the foot and cancel the gain trim's lift."""
    for side, columns in SUM_COLUMNS.items():
        cells = {c: [y for y in ROWS if (c, y) not in FIXED] for c in columns}
        lift = sum(y for (c, y), v in FIXED.items() if v[1] == side and c in columns)
        p = Program()
        for g in SUMS:
            for c in columns:
                p.var(("n", g, c), R)
                p.var(("z", g, c), 1)
        for c in columns:
            for k in range(6):
                p.var(("w", c, k), 1)
        for g, k in SUMS.items():
            p.row([(("n", g, c), 1) for c in columns], k, k)
            p.row([(("n", g, c), c) for c in columns], 0, 0)
            for c in columns:
                p.row([(("n", g, c), 1), (("z", g, c), -R)], -np.inf, 0)
        for c in columns:
            p.row([(("w", c, k), 1) for k in range(6)], 1, 1)
            p.row([(("n", g, c), 1) for g in SUMS] + [(("w", c, k), k) for k in range(6)], len(cells[c]), len(cells[c]))
            trims = sum(1 for (x, _) in FIXED if x == c)
            p.row([(("z", g, c), 1) for g in SUMS], 0, 7 - trims)
        p.row([(("w", c, k), sum(cells[c][:k])) for c in columns for k in range(6)], -np.inf, -lift)
        x = p.solve({("z", g, c): 1 for g in SUMS for c in columns})
        for (kind, g, c), v in ((k, v) for k, v in x.items() if k[0] == "n"):
            if round(v):
                counts[c][(g, side)] = round(v)
    return counts


def net(group):
    g, s = group
    return f"{g}_{s}" if g[0] == "t" else f"sum_{s}"


def rows(counts, nodes):
    """Rows of every unit: each group's rows sum to zero, and the straps, which run north from a net's
    lowest unit in its column, are as short as that allows."""
    spares, free = set(), {}
    for c in sorted(counts):
        cells = [y for y in ROWS if (c, y) not in FIXED]
        left = len(cells) - sum(counts[c].values())
        if 1 <= abs(c) <= 4:
            counts[c][("spare", "")] = left
            free[c] = cells
            continue
        # spares: top rows east of the centre, bottom rows west of it, the centre cell in column 0
        taken = cells[len(cells) - left:] if c > 0 else cells[:left] if c < 0 else [0] * left
        spares |= {(c, y) for y in taken}
        free[c] = [y for y in cells if y not in taken]
    p = Program()
    nets = {}
    for c in counts:
        for group in counts[c]:
            for y in free[c]:
                p.var(("a", group, c, y), 1)
        nets[c] = sorted({net(g) for g in counts[c] if g[0] != "spare"})
        for n in nets[c]:
            for y in free[c]:
                p.var(("s", n, c, y), 1, integer=False)
    for c in counts:
        for group, k in counts[c].items():
            p.row([(("a", group, c, y), 1) for y in free[c]], k, k)
        for y in free[c]:
            p.row([(("a", group, c, y), 1) for group in counts[c]], 1, 1)
        for n in nets[c]:
            for i, y in enumerate(free[c]):
                mine = [(("a", g, c, y), 1) for g in counts[c] if g[0] != "spare" and net(g) == n]
                p.row(mine + [(("s", n, c, y), -1)], -np.inf, 0)
                if i:
                    p.row([(("s", n, c, free[c][i - 1]), 1), (("s", n, c, y), -1)], -np.inf, 0)
    for group in sorted({g for c in counts for g in counts[c]}):
        if group[0] not in ("o0", "spare") and group[0][0] != "g":
            p.row([(("a", group, c, y), y) for c in counts if group in counts[c] for y in free[c]], 0, 0)
    cost = {key: 1 for key in p.index if key[0] == "s"}
    x = p.solve(cost, node_limit=nodes)
    grid = dict(FIXED)
    for key, v in x.items():
        if key[0] == "a" and v > 0.5:
            grid[(key[2], key[3])] = ("dummy", "") if key[1][0] == "spare" else key[1]
    for cell in spares:
        grid[cell] = ("dummy", "")
    return grid


def lanes(grid):
    out = []
    for c in range(-HX, HX + 1):
        found = []
        for y in ROWS:
            v = grid[(c, y)]
            if v[0] != "dummy" and net(v) not in found:
                found.append(net(v))
        assert len(found) <= 3
        out.append(found + ["-"] * (3 - len(found)))
    return out


def check(grid):
    wanted = {(g, s): k for g, k in {**TAPS, **SUMS, "o0": 1, "g4": 4, "g3": 2, "g2": 1, "g1": 1, "g0": 1}.items() for s in "pn"}
    assert collections.Counter(v for v in grid.values() if v[0] != "dummy") == collections.Counter(wanted)
    for group in wanted:
        if group[0] != "o0" and group[0][0] != "g":
            cells = [xy for xy, v in grid.items() if v == group]
            assert sum(x for x, _ in cells) == 0 and sum(y for _, y in cells) == 0, group


def main(target="layout/ulua_acc_array_plan.tcl"):
    grid = rows(sum_counts(tap_counts()), 500)
    check(grid)
    name = lambda v: "--" if v[0] == "dummy" else (v[0][1:] if v[0][0] == "t" else v[0]) + v[1]
    text = ["# generated by layout/ulua_acc_array_plan.py (make array-plan); do not edit",
            "# each unit's tap and side, columns -16..16 west to east, rows 9 down to -9", "set plan {"]
    for y in reversed(ROWS):
        text.append("    " + " ".join(f"{name(grid[(c, y)]):>3}" for c in range(-HX, HX + 1)))
    text += ["}", "", "# top-plate straps of each column, west to east: lanes W, C and E", "set lanes {"]
    entries = ["{" + " ".join(lane) + "}" for lane in lanes(grid)]
    for i in range(0, len(entries), 8):
        text.append("    " + " ".join(entries[i:i + 8]))
    text.append("}")
    with open(target, "w") as f:
        f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
