# ==============================================================================
# edges.py   Clock generator edges against the phase table
# ==============================================================================
"""CHA, CHB, PH1 to PH4 and GRSTN edges, counted from the first rising CLK edge after RSTN rises."""

import os
import pathlib
import sys

import numpy as np

from .records import RecordError, load

OUTPUTS = ("cha", "chb", "ph1", "ph2", "ph3", "ph4", "grstn")
SIGNALS = ("clk", "rstn") + OUTPUTS

# An output edge is placed when it lies this close to the CLK edge that the
# table gives it. The chopper's delay cells and every cell delay fit inside,
# and a half period (1.25 us) is far outside.
PLACE_WINDOW = 20e-9
GAP_MIN = 1e-9
GAP_MAX = 5e-9

# RSTN released this close to a rising CLK edge leaves the start to event order
RELEASE_MARGIN = 10e-9


def crossings(time, values, level):
    """Rising and falling crossing times of `level`, interpolated linearly."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    start, stop = time[index], time[index + 1]
    low, high = values[index], values[index + 1]
    at = start + (level - low) * (stop - start) / (high - low)
    rising = above[index + 1]
    return at[rising], at[~rising]


# ------------------------------------------------------------------------------
# Phase table
# ------------------------------------------------------------------------------

def table(clock_rise, clock_fall, stop):
    """Edge times of every output from the phase table.

    clock_rise starts with the first rising CLK edge after RSTN rises. The
    result maps (signal, "rise" or "fall") to a sorted list of CLK edge times.
    """
    edges = {(name, way): [] for name in OUTPUTS for way in ("rise", "fall")}

    def rise(count):
        return clock_rise[count] if count < len(clock_rise) else np.inf

    def fall_after(moment):
        later = clock_fall[clock_fall > moment]
        return later[0] if len(later) else np.inf

    # Precharge quarter, then GRSTN and quarter 1
    edges["cha", "rise"].append(rise(2))
    edges["chb", "rise"].append(rise(2))
    edges["grstn", "rise"].append(rise(4))
    edges["chb", "fall"].append(rise(4))

    # Quarters of four half periods, quarter 1 first
    quarter = 0
    while rise(4 + 2 * quarter) < stop:
        begin = rise(4 + 2 * quarter)
        phase = f"ph{quarter % 4 + 1}"
        edges[phase, "rise"].append(fall_after(begin))
        edges[phase, "fall"].append(rise(6 + 2 * quarter))
        if quarter % 4 == 2:
            edges["cha", "fall"].append(begin)
            edges["chb", "rise"].append(begin)
        elif quarter % 4 == 0 and quarter > 0:
            edges["chb", "fall"].append(begin)
            edges["cha", "rise"].append(begin)
        quarter += 1

    return {key: sorted(t for t in times if t < stop) for key, times in edges.items()}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Edges:
    """Output edges of one record matched against the phase table."""

    def __init__(self, record, suffix=""):
        self.time = record.time
        column = {name: record[name + suffix] for name in SIGNALS}
        level = 0.5 * np.max(column["clk"])
        if not np.isfinite(level) or level <= 0:
            raise RecordError("CLK never rises, so no threshold can be set")

        clock_rise, clock_fall = crossings(self.time, column["clk"], level)
        reset_rise, reset_fall = crossings(self.time, column["rstn"], level)
        if len(reset_rise) == 0:
            raise RecordError("RSTN never rises")
        release = reset_rise[0]
        if np.any(reset_fall > release):
            raise RecordError(f"RSTN falls again after its release at {release * 1e6:.4g} us")
        nearest = np.min(np.abs(clock_rise - release)) if len(clock_rise) else np.inf
        if nearest < RELEASE_MARGIN:
            raise RecordError(f"RSTN rises {nearest * 1e9:.3g} ns from a CLK edge, "
                              "so the start is left to event order")
        clock_rise = clock_rise[np.searchsorted(clock_rise, release):]

        # GRSTN rises on edge 4 and a chopping period is eight CLK periods
        self.stop = self.time[-1] - PLACE_WINDOW
        if len(clock_rise) < 13 or clock_rise[12] > self.stop:
            raise RecordError("record ends before one whole chopping period after GRSTN")

        self.expected = table(clock_rise, clock_fall, self.stop)
        self.found = {}
        for name in OUTPUTS:
            rising, falling = crossings(self.time, column[name], level)
            self.found[name, "rise"] = rising[rising < self.stop]
            self.found[name, "fall"] = falling[falling < self.stop]

        self.placed = {}
        self.misplaced = []
        for key, expected in self.expected.items():
            found = list(self.found[key])
            for count, moment in enumerate(expected):
                near = [t for t in found if abs(t - moment) <= PLACE_WINDOW]
                if not near:
                    self.misplaced.append(f"{key[0]} {key[1]} due at {moment * 1e6:.4f} us is missing")
                    continue
                self.placed[key + (count,)] = (moment, near[0])
                found.remove(near[0])
            for moment in found:
                self.misplaced.append(f"{key[0]} {key[1]} at {moment * 1e6:.4f} us is not in the table")

        self.problems = list(self.misplaced)
        self.gaps = self._gaps()
        for moment, gap in self.gaps:
            if not GAP_MIN <= gap <= GAP_MAX:
                self.problems.append(f"chopper gap {gap * 1e9:.3g} ns at {moment * 1e6:.4f} us "
                                     f"lies outside {GAP_MIN * 1e9:g} to {GAP_MAX * 1e9:g} ns")

    def _gaps(self):
        """Break-before-make gap at every chopper change: closing rise less opening fall."""
        gaps = []
        for opening, closing in (("cha", "chb"), ("chb", "cha")):
            rises = self.found[closing, "rise"]
            for fall in self.found[opening, "fall"]:
                near = rises[np.abs(rises - fall) <= PLACE_WINDOW]
                if len(near):
                    gaps.append((fall, near[0] - fall))
        if not gaps and len(self.expected["cha", "fall"]):
            self.problems.append("no chopper change shows a gap")
        return sorted(gaps)

    @property
    def edges_off(self):
        return len(self.misplaced)

    @property
    def gap_min(self):
        return min(gap for _, gap in self.gaps) if self.gaps else float("nan")

    @property
    def gap_max(self):
        return max(gap for _, gap in self.gaps) if self.gaps else float("nan")

    def check(self):
        """Refuse the record when any edge or gap is off."""
        if self.problems:
            shown = "; ".join(self.problems[:5])
            more = f" and {len(self.problems) - 5} more" if len(self.problems) > 5 else ""
            raise RecordError(f"clock generator edges are off: {shown}{more}")
        return self


def edge_difference(first, second):
    """Largest time difference between the same placed edge in two records."""
    common = set(first.placed) & set(second.placed)
    if not common:
        raise RecordError("the two records share no placed edge")
    return max(abs(first.placed[key][1] - second.placed[key][1]) for key in common)


def check_record(record, suffix=""):
    """Edges of a record, refused unless every edge and gap is where it should be."""
    return Edges(record, suffix).check()


# ------------------------------------------------------------------------------
# clkview bench
# ------------------------------------------------------------------------------

CLKVIEW_STOP = 100e-6


def lag(edges):
    """Largest distance of a placed edge from its CLK edge in the table."""
    return max(abs(found - due) for due, found in edges.placed.values())


def clkview(folder):
    """Figures of one clkview record, each refused edge listed on stderr."""
    edges = Edges(load(pathlib.Path(folder) / "clkview.dat", SIGNALS, stop=CLKVIEW_STOP))
    for problem in edges.problems:
        print(f"clkview: {problem}", file=sys.stderr)
    return [
        f"edges_off = {edges.edges_off}",
        f"gap_min_ns = {edges.gap_min * 1e9:.4g}",
        f"gap_max_ns = {edges.gap_max * 1e9:.4g}",
        f"edge_diff_ns = {lag(edges) * 1e9:.4g}",
    ]


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = clkview(folder)
    except RecordError as error:
        print(f"clkview: refused: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
