"""The datasheet's curves, drawn from the data files that one sign-off run's benches wrote.

usage: plots.py RUN LABEL OUT
RUN is a signoff output folder (build/signoff/scout_bias), LABEL names that run on every plot, OUT is
where the PNGs go. Each plot reads the typical corner's nominal run of its bench; the DNL plot adds
the mismatch samples at typ that the run holds.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, by_code, steps, table  # noqa: E402

CODE_BITS = [f"v(code_{bit})" for bit in range(8)]
CALIBRATE_COLUMNS = ["time", "v(en)", "v(done)", "v(xdut.xcore.ramp_ref)", "v(xdut.xcore.ramp_dac)",
                     "i(vsense)"] + CODE_BITS
WAKEUP_COLUMNS = ["time", "v(en)", "v(done)", "i(vsense)", "v(iout)", "i(vpin)"]
DNL_COLUMNS = ["v-sweep", "v(code)", "i(vsense)", "v(vgate)", "i(vline)"]
# the output sweep of the wake-up bench starts at 16.5 us from 0.3 V; the output loop has settled from
# the step down to it 0.2 us later
SWEEP_START = 16.7e-6


def first_rise(times, levels, threshold):
    """Time at which a signal first rises through a threshold, interpolated."""
    for step in range(len(times) - 1):
        low, high = levels[step], levels[step + 1]
        if low < threshold <= high:
            return times[step] + (threshold - low) * (times[step + 1] - times[step]) / (high - low)
    raise MeasureError("the signal never rises through its threshold")


def codes(bit_columns, supply):
    """The code at each time point, code_0 the least significant bit, each bit against half the supply."""
    return [sum(int(level > supply / 2) << bit for bit, level in enumerate(levels))
            for levels in zip(*bit_columns)]


def calibration(text):
    """Times in us from en, both ramps, the code and the output in uA, up to 0.5 us after done."""
    columns = dict(zip(CALIBRATE_COLUMNS, table(text, CALIBRATE_COLUMNS)))
    times = columns["time"]
    supply = max(columns["v(en)"])
    if not 0.9 < supply < 1.5:
        raise MeasureError(f"en reaches {supply} V, off the supply range")
    start = first_rise(times, columns["v(en)"], supply / 2)
    done = first_rise(times, columns["v(done)"], supply / 2)
    keep = [index for index, time in enumerate(times) if start <= time <= done + 0.5e-6]
    code = codes([columns[name] for name in CODE_BITS], supply)
    return {"time_us": [(times[index] - start) * 1e6 for index in keep],
            "ramp_ref": [columns["v(xdut.xcore.ramp_ref)"][index] for index in keep],
            "ramp_dac": [columns["v(xdut.xcore.ramp_dac)"][index] for index in keep],
            "code": [code[index] for index in keep],
            "iout_ua": [columns["i(vsense)"][index] * 1e6 for index in keep],
            "done_us": (done - start) * 1e6}


def linearity_curves(text):
    """DNL of each step and INL of each code, in LSB, from a DNL sweep."""
    rows = by_code(text)
    dnl, inl, _ = steps([row[2] for row in rows])
    return dnl, inl


def wakeup(text):
    """The wake-up in us from the second en edge with the output in uA, and the output's sweep against
    its voltage."""
    columns = dict(zip(WAKEUP_COLUMNS, table(text, WAKEUP_COLUMNS)))
    times = columns["time"]
    supply = max(columns["v(en)"])
    if not 0.9 < supply < 1.5:
        raise MeasureError(f"en reaches {supply} V, off the supply range")
    falls = [index for index in range(1, len(times))
             if columns["v(en)"][index - 1] >= supply / 2 > columns["v(en)"][index]]
    if not falls:
        raise MeasureError("en never falls: no sleep in the run")
    later = [index for index in range(falls[0], len(times))]
    wake = first_rise([times[index] for index in later], [columns["v(en)"][index] for index in later], supply / 2)
    window = [index for index, time in enumerate(times) if wake - 0.5e-6 <= time <= wake + 4e-6]
    sweep = [index for index, time in enumerate(times) if time >= SWEEP_START]
    if len(sweep) < 2:
        raise MeasureError("the run ends before the output sweep")
    return ({"time_us": [(times[index] - wake) * 1e6 for index in window],
             "iout_ua": [columns["i(vsense)"][index] * 1e6 for index in window]},
            {"volts": [columns["v(iout)"][index] for index in sweep],
             "iout_ua": [columns["i(vpin)"][index] * 1e6 for index in sweep]})


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


def draw(run, label, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec = Path(run, "spec")
    out.mkdir(parents=True, exist_ok=True)
    note = f"{label}; typ (tt, 1.2 V, 27 C), drawn array extracted"

    def save(figure, name):
        figure.text(0.01, 0.005, note, fontsize=7, color="0.35")
        figure.savefig(out / name, dpi=90, metadata={"Description": f"made by doc/plots.py from {label}"})
        pyplot.close(figure)

    # calibration
    cal = calibration(read(spec / "calibrate" / "typ" / "calibrate_wave.txt"))
    figure, (ramps, code, current) = pyplot.subplots(3, 1, sharex=True, figsize=(7, 6))
    ramps.plot(cal["time_us"], cal["ramp_ref"], label="ramp_ref (10C, iref)")
    ramps.plot(cal["time_us"], cal["ramp_dac"], label="ramp_dac (C, array)")
    ramps.set_ylabel("V")
    ramps.legend(loc="lower left", fontsize=8)
    code.step(cal["time_us"], cal["code"], where="post")
    code.set_ylabel("code pins")
    current.plot(cal["time_us"], cal["iout_ua"])
    current.set_ylim(-0.5, 3)
    current.set_ylabel("iout, uA")
    current.set_xlabel("time from en, us")
    for axis in (ramps, code, current):
        axis.axvline(cal["done_us"], color="0.5", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    ramps.set_title(f"Calibration, done at {cal['done_us']:.2f} us")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "calibration.png")

    # linearity, nominal and mismatch samples
    figure, (dnl_axis, inl_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5))
    # the dnl row runs mismatch samples alone; a nominal run, where there is one, is drawn on top
    samples = sorted(Path(spec, "dnl").glob("typ_sample_*"), key=lambda folder: int(folder.name.split("_")[-1]))
    nominal = [Path(spec, "dnl", "typ")] if Path(spec, "dnl", "typ").is_dir() else []
    if not samples + nominal:
        raise MeasureError(f"no DNL run at typ in {spec / 'dnl'}")
    for folder in samples + nominal:
        dnl, inl = linearity_curves(read(folder / "dnl_codes.txt"))
        style = {"color": "C0", "linewidth": 1.2, "zorder": 3} if folder.name == "typ" else {"color": "0.4", "linewidth": 0.5, "antialiased": False}
        dnl_axis.plot(range(1, len(dnl) + 1), dnl, **style)
        inl_axis.plot(range(len(inl)), inl, **style)
    dnl_axis.set_ylabel("DNL, LSB")
    inl_axis.set_ylabel("INL, LSB")
    inl_axis.set_xlabel("code")
    dnl_axis.set_title(f"Linearity at typ: {len(samples)} mismatch samples" + (", nominal in blue" if nominal else ""))
    for axis in (dnl_axis, inl_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "linearity.png")

    # wake-up and output against its voltage
    wake, sweep = wakeup(read(spec / "wakeup" / "typ" / "wakeup_wave.txt"))
    figure, axis = pyplot.subplots(figsize=(7, 3.2))
    axis.plot(wake["time_us"], wake["iout_ua"])
    axis.axvline(2.0, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_ylim(-0.5, 4)
    peak = max(wake["iout_ua"])
    if peak > 4:
        axis.text(0.3, 3.5, f"peak {peak:.0f} uA at the output's turn-on, off the scale", fontsize=8)
    axis.set_xlabel("time from en, us")
    axis.set_ylabel("iout, uA")
    axis.set_title("Wake-up with the kept code after 0.5 us of sleep")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "wakeup.png")

    figure, axis = pyplot.subplots(figsize=(7, 3.2))
    axis.plot(sweep["volts"], sweep["iout_ua"])
    axis.axvspan(0.4, 0.8, color="C2", alpha=0.1)
    middle = sweep["iout_ua"][len(sweep["iout_ua"]) // 2]
    axis.set_ylim(middle * 0.99, middle * 1.01)
    axis.set_xlabel("iout voltage, V")
    axis.set_ylabel("iout, uA")
    axis.set_title("Output against its voltage, calibrated code held")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "output_range.png")


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    run, label, out = arguments
    try:
        draw(Path(run), label, Path(out))
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
