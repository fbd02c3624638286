# ------------------------------------------------------------------------------
# routine.py   production trim of the bandgap
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

from .design import DESIGN, Design

MEMBERS = 3


class TrimError(ValueError):
    """The readings cannot be trimmed, no codes are given."""


@dataclass(frozen=True)
class TrimResult:
    slope: int
    level: int
    step0: int
    step1: int
    step2: int
    box_v: float
    drift_ppm: float
    step_low_mv: float
    step_high_mv: float
    vref27_v: float
    vref27_untrimmed_v: float
    boxes_v: tuple

    @property
    def codes(self):
        return {"SLOPE": self.slope, "LEVEL": self.level,
                "STEP0": self.step0, "STEP1": self.step1, "STEP2": self.step2}

    @property
    def figures(self):
        return {"drift_ppm": self.drift_ppm, "box_mv": self.box_v * 1e3,
                "step_low_mv": self.step_low_mv, "step_high_mv": self.step_high_mv,
                "vref27_v": self.vref27_v, "vref27_untrimmed_v": self.vref27_untrimmed_v}


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def reading_names(design=DESIGN):
    return [f"m{member}_{temperature:g}"
            for member in range(MEMBERS)
            for temperature in (design.insertion_low, design.insertion_high)]


def parse_readings(readings, design=DESIGN):
    """Check the six readings and return them as an array [member, insertion]."""
    if not hasattr(readings, "keys"):
        raise TrimError(f"readings must be a mapping of {', '.join(reading_names(design))}")
    names = reading_names(design)
    if missing := [name for name in names if readings.get(name) is None]:
        raise TrimError(f"missing readings: {', '.join(missing)}")
    if unknown := sorted(str(name) for name in readings if name not in names):
        raise TrimError(f"unknown readings: {', '.join(unknown)}")

    values = []
    for name in names:
        value = readings[name]
        if isinstance(value, bool) or not isinstance(value, Real):
            raise TrimError(f"reading {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise TrimError(f"reading {name} is not finite: {value}")
        if not design.reading_min <= value <= design.reading_max:
            raise TrimError(f"reading {name} = {value:.6f} V is outside "
                            f"{design.reading_min:g} to {design.reading_max:g} V")
        values.append(value)
    return np.array(values).reshape(MEMBERS, 2)


# ------------------------------------------------------------------------------
# Member model
# ------------------------------------------------------------------------------

def curvature(temperature, design=DESIGN):
    offset = np.asarray(temperature, dtype=float) - design.curvature_centre
    return design.c2 * offset**2 + design.c3 * offset**3


def residual_curvature(temperature, design=DESIGN):
    """Shared curvature less its chord through the two insertions."""
    low, high = design.insertion_low, design.insertion_high
    q_low, q_high = curvature(low, design), curvature(high, design)
    chord = q_low + (q_high - q_low) * (np.asarray(temperature, dtype=float) - low) / (high - low)
    return curvature(temperature, design) - chord


class Members:
    """Member curves at nominal codes, from the two insertions."""

    def __init__(self, values, design=DESIGN):
        self.design = design
        self.at_low = values[:, 0]
        self.slopes = (values[:, 1] - values[:, 0]) / (design.insertion_high - design.insertion_low)
        spacing = np.diff(self.slopes)

        if not np.all(spacing > 0):
            order = ", ".join(f"{slope * 1e6:.2f}" for slope in self.slopes)
            raise TrimError(f"members out of order, chord slopes {order} uV/C must rise "
                            f"from member 0 to member 2")
        for index, value in enumerate(spacing):
            if not design.spacing_min <= value <= design.spacing_max:
                raise TrimError(f"spacing of members {index} and {index + 1} is "
                                f"{value * 1e6:.2f} uV/C, outside {design.spacing_min * 1e6:g} "
                                f"to {design.spacing_max * 1e6:g} uV/C")
        if spacing.max() / spacing.min() > design.spacing_ratio_max:
            raise TrimError(f"member spacings {spacing[0] * 1e6:.2f} and {spacing[1] * 1e6:.2f} "
                            f"uV/C differ by more than {design.spacing_ratio_max:g} times")

        # Chords with each member's string gain divided out, on the PTAT tap
        # that each member uses at the nominal SLOPE. The members differ by
        # more than a PTAT term, so a SLOPE code is read off the quadratic
        # through the three members in tap position, not a PTAT slope.
        gains = np.asarray(design.step_eighths, dtype=float)
        self.gains = gains
        self.level_at_tap = self.at_low / gains
        self.slope_at_tap = self.slopes / gains
        self.taps = design.codes_per_member * np.arange(MEMBERS) + design.slope_nominal

    def weights(self, tap):
        """Lagrange weights of the three member taps at another tap."""
        taps = self.taps
        return np.array([np.prod([(tap - taps[i]) / (taps[j] - taps[i])
                                  for i in range(MEMBERS) if i != j]) for j in range(MEMBERS)])

    def curve(self, member, temperature, slope):
        """Member voltage at nominal LEVEL and STEP with the given SLOPE."""
        temperature = np.asarray(temperature, dtype=float)
        design = self.design
        weights = self.weights(design.codes_per_member * member + slope)
        chord = (weights @ self.level_at_tap
                 + (weights @ self.slope_at_tap) * (temperature - design.insertion_low))
        return chord * self.gains[member] + residual_curvature(temperature, design)


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def nearest(value):
    return int(math.floor(value + 0.5))


@dataclass(frozen=True)
class Candidate:
    slope: int
    level: int
    steps: tuple
    needed: dict
    box: float
    grid: np.ndarray
    composite: np.ndarray


def level_gain(level, design=DESIGN):
    return design.level_taps / (design.level_taps - (level - design.level_nominal))


def step_gain(member, step, design=DESIGN):
    return 1 + (step - design.step_nominal) / design.step_eighths[member]


def predict(members, slope, level, steps, temperature):
    design = members.design
    return np.array([level_gain(level, design) * step_gain(member, steps[member], design)
                     * members.curve(member, temperature, slope) for member in range(MEMBERS)])


def candidate(members, slope):
    design = members.design
    low, high = design.trigger_low, design.trigger_high
    step1 = design.step_nominal

    level_needed = design.level_nominal + design.level_taps * (
        1 - members.curve(1, design.insertion_low, slope) / design.target)
    step0_needed = design.step_nominal + design.step_eighths[0] * (
        members.curve(1, low, slope) / members.curve(0, low, slope) - 1)
    step2_needed = design.step_nominal + design.step_eighths[2] * (
        members.curve(1, high, slope) / members.curve(2, high, slope) - 1)

    level = nearest(level_needed)
    steps = (nearest(step0_needed), step1, nearest(step2_needed))

    grid = np.arange(design.range_low, design.range_high + 0.5, 1.0)
    curves = predict(members, slope, level, steps, grid)
    choice = np.where(grid < low, 0, np.where(grid <= high, 1, 2))
    composite = curves[choice, np.arange(grid.size)]
    return Candidate(slope, level, steps,
                     {"LEVEL": level_needed, "STEP0": step0_needed, "STEP2": step2_needed},
                     float(composite.max() - composite.min()), grid, composite)


def check_design(design):
    problems = []
    if not (design.level_taps > design.level_max and len(design.step_eighths) == MEMBERS
            and min(design.step_eighths) > design.step_max):
        problems.append("string ratios out of range")
    if not design.range_low < design.range_high:
        problems.append("the temperature range is empty")
    if not design.range_low < design.trigger_low < design.trigger_high < design.range_high:
        problems.append("the triggers must lie in order inside the range")
    if not design.insertion_low < design.insertion_high:
        problems.append("the insertions must be in order")
    if not design.codes_per_member > 0:
        problems.append("codes_per_member must be positive")
    if not 0 <= design.step_nominal <= design.step_max:
        problems.append("the nominal STEP is outside its range")
    if problems:
        raise TrimError("design table rejected, " + ", ".join(problems))


def trim(readings, design=DESIGN):
    """Choose SLOPE, LEVEL and STEP0..2 from the six readings at nominal codes."""
    check_design(design)
    members = Members(parse_readings(readings, design), design)

    # Candidates one code past either end show whether SLOPE saturates.
    codes = range(-1, design.slope_max + 2)
    candidates = {code: candidate(members, code) for code in codes}
    inside = [candidates[code] for code in range(design.slope_max + 1)]
    best = min(inside, key=lambda item: (item.box, abs(item.slope - design.slope_nominal), item.slope))

    for edge, outside in ((0, -1), (design.slope_max, design.slope_max + 1)):
        if best.slope == edge and candidates[outside].box < best.box:
            raise TrimError(f"SLOPE saturates, code {outside} would give a smaller box "
                            f"({candidates[outside].box * 1e3:.4f} mV against "
                            f"{best.box * 1e3:.4f} mV at {edge})")

    limits = {"LEVEL": design.level_max, "STEP0": design.step_max,
              "STEP1": design.step_max, "STEP2": design.step_max}
    for name, needed in {**best.needed, "STEP1": best.steps[1]}.items():
        if not 0 <= nearest(needed) <= limits[name]:
            raise TrimError(f"{name} saturates at SLOPE {best.slope}, it needs {needed:.2f}, "
                            f"outside 0 to {limits[name]}")

    # figures at the chosen codes
    low, high = design.trigger_low, design.trigger_high
    at_low = predict(members, best.slope, best.level, best.steps, low)
    at_high = predict(members, best.slope, best.level, best.steps, high)
    vref27 = predict(members, best.slope, best.level, best.steps, design.insertion_low)[1]
    span = design.range_high - design.range_low

    return TrimResult(
        slope=best.slope,
        level=best.level,
        step0=best.steps[0],
        step1=best.steps[1],
        step2=best.steps[2],
        box_v=best.box,
        drift_ppm=best.box / (design.target * span) * 1e6,
        step_low_mv=float(at_low[1] - at_low[0]) * 1e3,
        step_high_mv=float(at_high[2] - at_high[1]) * 1e3,
        vref27_v=float(vref27),
        vref27_untrimmed_v=float(members.at_low[1]),
        boxes_v=tuple(candidates[code].box for code in range(design.slope_max + 1)),
    )


def predicted_curves(readings, result, temperatures, design=DESIGN):
    """The three trimmed member curves that the routine expects at its codes."""
    members = Members(parse_readings(readings, design), design)
    steps = (result.step0, result.step1, result.step2)
    return predict(members, result.slope, result.level, steps, temperatures)
