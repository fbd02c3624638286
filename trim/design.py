# ------------------------------------------------------------------------------
# design.py   design constants of the production trim
# ------------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Design:
    # Code ratios of the strings. LEVEL picks tap level_taps - (LEVEL - 64)
    # of the SENSE string, counted in units from VSS, and VREF scales with its
    # inverse. STEP moves the member tap by an eighth of a unit on a member
    # tap that sits step_eighths[member] eighths above VSS at STEP 4.
    level_taps: float = 1087.0
    step_eighths: tuple = (4826.0, 4774.0, 4716.0)

    # nominal codes and code ranges
    slope_nominal: int = 8
    level_nominal: int = 64
    step_nominal: int = 4
    slope_max: int = 15
    level_max: int = 127
    step_max: int = 7
    codes_per_member: int = 8

    # temperatures in C
    trigger_low: float = 17.0
    trigger_high: float = 52.0
    insertion_low: float = 27.0
    insertion_high: float = 70.0
    range_low: float = -20.0
    range_high: float = 85.0

    # Shared curvature at VREF, q(T) = c2*(T - centre)^2 + c3*(T - centre)^3
    # in V, with c2 in V/C^2 and c3 in V/C^3. One set for every corner: the
    # minimax fit of the trimmed sweeps of 8 seeds at tt, ss_cold and ff_hot.
    # The curvature grows towards the hot end, and ff_hot bends more than tt.
    curvature_centre: float = 35.0
    c2: float = -0.80e-6
    c3: float = -2.0e-9

    # target and plausibility limits
    target: float = 1.200
    reading_min: float = 1.0
    reading_max: float = 1.4
    spacing_min: float = 15e-6
    spacing_max: float = 135e-6
    spacing_ratio_max: float = 1.5


DESIGN = Design()
