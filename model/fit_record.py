#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit_record.py   fitted parameters of one corner, with their commit
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The model bench writes its parameters before its own Icarus run and its
# agreement figures, so the bench must have printed the last of them too.
LAST_FIGURE = "trip52_fall_c"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError("git rev-parse failed: %s" % head.stderr.strip())
    changed = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "benches", "ip", "trim",
                              "signoff"], cwd=ROOT, capture_output=True, text=True)
    if changed.returncode != 0:
        raise RuntimeError("git status failed: %s" % changed.stderr.strip())
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def main(run_folder, corner, target):
    bench = os.path.join(run_folder, "spec", "model", corner)
    log = os.path.join(bench, "command.log")
    parameters = os.path.join(bench, "model_parameters.json")
    if not os.path.isfile(log):
        raise RuntimeError("%s is missing, the model bench did not run" % log)
    text = open(log).read()
    if "bench failed" in text or not any(line.startswith(LAST_FIGURE + " =") for line in text.splitlines()):
        raise RuntimeError("the model bench did not complete, see %s" % log)
    with open(parameters) as handle:
        fit = json.load(handle)
    if fit.get("corner") != corner:
        raise RuntimeError("%s is for corner %r" % (parameters, fit.get("corner")))
    fit["commit"] = commit()
    with open(target, "w") as handle:
        json.dump(fit, handle, indent=1, sort_keys=True)
    print("%s: parameters of %s, commit %s" % (target, corner, fit["commit"]))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: fit_record.py RUN_FOLDER CORNER TARGET", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, ValueError, RuntimeError) as error:
        print("fit record failed: %s" % error, file=sys.stderr)
        sys.exit(1)
