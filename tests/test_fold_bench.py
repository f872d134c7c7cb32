# ---------------------------------------------------------------------------
# test_fold_bench.py   tests of the fold bench's sweeps and the trim bench's
#                      search settings, without ngspice
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import folds  # noqa: E402
import trim   # noqa: E402

from measure.folds import fold  # noqa: E402

ALTER = re.compile(r"^alter (v\w+) dc = (\S+)$")


class FakeSession:
    """Stands in for ngspice: keeps the sources that the bench sets, and writes
    the sweep that ngspice would, each point's current from those sources."""

    def __init__(self, folder, fold_na):
        self.folder = Path(folder)
        self.fold_na = fold_na
        self.sources = {}
        self.plots = 0

    def run(self, *commands, sweep=False, empty=False):
        lines = []
        for command in commands:
            match = ALTER.match(command)
            if match:
                self.sources[match.group(1)] = float(match.group(2))
            elif command.startswith("dc vx"):
                self.plots += 1
                self.points = int(command.split()[3])
                if len(self.currents()) < self.points + 1:
                    lines.append("Too many iterations without convergence")
            elif command.startswith("wrdata"):
                self.write(command.split()[1])
            elif command.startswith("echo plot"):
                lines.append(f"plot = dc{self.plots}")
        return lines

    def currents(self):
        """The points that converge: a sweep that starts below the fold stops
        at it, and one that starts past it runs to its end."""
        base, coarse, knee, fine = (self.sources[key] for key in ("vbase", "vcoarse", "vknee", "vfine"))
        points = [1e-9 * (base + coarse * min(x, knee) + fine * max(x - knee, 0))
                  for x in range(self.points + 1)]
        if points[0] * 1e9 >= self.fold_na:
            return points
        return [current for current in points if current * 1e9 < self.fold_na]

    def write(self, name):
        with open(self.folder / name, "w") as out:
            for x, current in enumerate(self.currents()):
                high = current * 1e9 >= self.fold_na
                out.write(f"{x} {current!r} {1.2 if high else 0.0} {0.8 if high else 0.2}\n")


def channel(folder, fold_na):
    made = folds.Channel.__new__(folds.Channel)
    made.folder = Path(folder)
    made.name = "case"
    made.passes = 0
    made.probes = ()
    made.session = FakeSession(folder, fold_na)
    return made


@pytest.mark.parametrize("start", [3.2749999986, 1.0 / 3.0, 2.9225000000000003])
def test_sweep_sets_its_sources_to_every_digit(tmp_path, start):
    made = channel(tmp_path, 10.0)
    made.sweep(start, 0.05 / 3.0, 4, 0.001, 8)
    sources = made.session.sources
    assert sources["vbase"] == start
    assert sources["vcoarse"] == 0.05 / 3.0
    assert sources["vfine"] == 0.001


def test_two_passes_meet_on_the_nominal_step(tmp_path):
    # A fine pass up to the fold from an unround start, then the landing point
    # from a second pass: the reader takes the step between them as one step.
    made = channel(tmp_path, 3.2865)
    start = 3.2749999986
    fine = made.sweep(start, 0.0, 0, 0.001, 40)
    assert fine.stopped and fine.rows[-1][2] < 0.6
    landing = 2 * fine.input(fine.last) - fine.input(fine.last - 1)
    landed = made.sweep(landing, 0.05, 1, 0, 1)
    record = tmp_path / "case_up.dat"
    folds.write_record(record, fine.inputs[:len(fine.rows)] + landed.inputs[:1], fine.rows + landed.rows[:1])
    value = fold(record, 1.2, True, 0.001)
    assert start < value < landing + 1e-9


def test_every_search_setting_names_a_breakpoint_source():
    for corner, (breakpoints, trtol, reltol, chgtol) in trim.SEARCH_STEPS.items():
        assert breakpoints in trim.BREAKPOINTS, corner
        assert trtol >= 1 and 0 < reltol <= 1e-3 and 0 < chgtol <= 1e-16


def test_slow_cold_searches_with_a_breakpoint_at_every_edge():
    assert trim.SEARCH_STEPS["slow_cold"][0] == "edges"
    assert trim.SEARCH_STEPS["other"][0] == "period"


def test_only_a_header_with_mismatch_sections_is_a_mismatch_sample(tmp_path):
    nominal = tmp_path / "nominal.spice"
    nominal.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
                       "* a comment naming mos_tt_mismatch\n")
    sample = tmp_path / "sample.spice"
    sample.write_text("* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".lib /kit/cornerRES.lib res_typ_mismatch\n")
    assert not trim.with_mismatch(nominal)
    assert trim.with_mismatch(sample)

