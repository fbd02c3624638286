#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# codes.py   insertion readings and trim codes of one die
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import bgrsim                      # noqa: E402
import trimflow                    # noqa: E402
from bgrsim import figure          # noqa: E402
from trim import routine           # noqa: E402


def main():
    env = bgrsim.environment()
    readings = trimflow.readings(env)
    figure("vref27_untrimmed_v", readings["m1_27"])
    members = routine.Members(routine.parse_readings(readings))
    for index, spacing in enumerate(members.slopes[1:] - members.slopes[:-1]):
        figure("spacing%d_uv_c" % index, spacing * 1e6)

    # A refused die is a result here, not a failed run.
    try:
        result = routine.trim(readings)
    except routine.TrimError as error:
        print("refused: %s" % error)
        figure("refused", 1)
        return 0
    figure("refused", 0)
    for name, value in result.codes.items():
        figure("%s_code" % name.lower(), value)
    figure("predicted_drift_ppm", result.drift_ppm)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except bgrsim.SimError as error:
        print("codes bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
