"""Calibrated accuracy of the model over many chips: each run one chip of its own seed (unit and
segment mismatch, comparator offsets), a reference current from 18 to 22 uA, and the parameters of
one locked corner, which is how supply, process and temperature (-20, 27 and 85 C) enter the model.
Prints the runs' mean and 3 sigma and draws their histogram."""
import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402
from model import model_result  # noqa: E402

# the locked corners' supplies; each corner's parameters come from the model bench at that corner
CORNERS = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
IREF_LOW, IREF_HIGH = 18e-6, 22e-6
VVP = ROOT / "build/model/model_calibrate.vvp"


def plan(runs):
    """Run k: corner k mod 3, seed k + 1, and a reference current stepped evenly over 18 to 22 uA
    within each corner, so that every corner sees the whole range."""
    if runs < 3:
        raise MeasureError("fewer than three runs")
    per_corner = math.ceil(runs / len(CORNERS))
    cases = []
    for k in range(runs):
        corner = list(CORNERS)[k % len(CORNERS)]
        step = k // len(CORNERS)
        iref = IREF_LOW + (IREF_HIGH - IREF_LOW) * step / max(per_corner - 1, 1)
        cases.append({"corner": corner, "seed": k + 1, "iref": iref})
    return cases


def error_pct(result, iref):
    """Output at done against iref / 10, in %."""
    return (result["iout_ua"] * 1e-6 / (iref / 10) - 1) * 100


def statistics(errors):
    if len(errors) < 2:
        raise MeasureError("fewer than two errors")
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    return {"mean_pct": mean, "sigma3_pct": 3 * sigma, "worst_pct": max(errors, key=abs)}


def calibrate(case, params):
    command = ["vvp", "-n", str(VVP), f"+scout_bias_params={params[case['corner']]}", f"+scout_bias_seed={case['seed']}",
               f"+iref={case['iref']:.6e}", f"+vdd={CORNERS[case['corner']]}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"seed {case['seed']} at {case['corner']}: vvp exited with {result.returncode}")
    return model_result(result.stdout)


def histogram(errors, figures, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist(errors, bins=40, color="0.4")
    axes.set_xlabel("output error at done against iref / 10 (%)")
    axes.set_ylabel("chips")
    axes.set_title(title, fontsize=9)
    for value in (figures["mean_pct"] - figures["sigma3_pct"], figures["mean_pct"] + figures["sigma3_pct"]):
        axes.axvline(value, color="0.1", linestyle="--", linewidth=0.8)
    figure.text(0.01, 0.01, "made by make model-accuracy from model/params_{typ,slow,fast}.txt; dashed: mean minus and plus 3 sigma",
                fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Description": "made by make model-accuracy (model/accuracy.py)"})


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=int, default=1002)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--png", type=Path)
    options = parser.parse_args(arguments)
    params = {corner: ROOT / f"model/params_{corner}.txt" for corner in CORNERS}
    try:
        for path in [VVP, *params.values()]:
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        cases = plan(options.runs)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            results = list(pool.map(lambda case: calibrate(case, params), cases))
        errors = [error_pct(result, case["iref"]) for result, case in zip(results, cases)]
        figures = {**statistics(errors), "runs": len(errors), "fails": sum(result["fail"] for result in results)}
        for corner in CORNERS:
            part = statistics([error for error, case in zip(errors, cases) if case["corner"] == corner])
            figures[f"mean_{corner}_pct"] = part["mean_pct"]
            figures[f"sigma3_{corner}_pct"] = part["sigma3_pct"]
    except MeasureError as error:
        print(f"model accuracy: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if options.png:
        histogram(errors, figures, options.png,
                  f"model, {len(errors)} chips: mean {figures['mean_pct']:+.2f}%, 3 sigma {figures['sigma3_pct']:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
