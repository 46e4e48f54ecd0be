# ------------------------------------------------------------------
# curves.py  typical curves of the datasheet
# ------------------------------------------------------------------
# build/venv/bin/python meas/curves.py RUNS DOC
# RUNS holds one `signoff sim --out` folder a corner (RUNS/CORNER/spec/BENCH/...); the PNGs go to DOC.

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt_3v3_27c", "ss_2v7_m40c", "ff_3v6_125c"]
COLORS = {"tt_3v3_27c": "tab:blue", "ss_2v7_m40c": "tab:green", "ff_3v6_125c": "tab:red"}
SIZE = (8, 5)
DPI = 100


def read_table(path):
    """wrdata or echo table: a header of names, then rows of numbers; a complex pair keeps one name twice."""
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < 2:
        raise SystemExit(f"{path}: no rows")
    names, rows = lines[0], [[float(field) for field in line] for line in lines[1:]]
    columns = {}
    for index, name in enumerate(names):
        key = name if name not in columns else name + ".im"
        columns[key] = [row[index] for row in rows]
    return columns


def read_par(path):
    pars = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) == 2 and not fields[0].startswith("#"):
                pars[fields[0]] = float(fields[1])
    return pars


def run_folder(runs, corner, bench, suffix=""):
    return os.path.join(runs, corner, "spec", bench, corner + suffix)


def mean_of(columns, names):
    return [sum(values) / len(values) for values in zip(*(columns[name] for name in names))]


def found(path, missing):
    if os.path.exists(path):
        return True
    missing.append(path)
    return False


def finish(figure, title, source, path, bottom=0.03):
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, bottom, 1, 0.97))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# the circuit that the runs simulated, named in every figure's foot line (set by main)
CIRCUIT = None
NUMBERS = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine"]


def circuit_of(runs):
    """Each leaf as extracted or schematic, from the first line of the netlist that signoff simulated
    in each corner's run; the corners must agree."""
    views = set()
    for corner in CORNERS:
        folder = os.path.join(runs, corner, "netlists")
        if not os.path.isdir(folder) or not os.listdir(folder):
            raise SystemExit(f"{folder}: no netlists, so the simulated circuit is unknown")
        extracted, schematic = [], []
        for name in sorted(os.listdir(folder)):
            with open(os.path.join(folder, name)) as stream:
                first = stream.readline()
            cell = os.path.splitext(name)[0]
            (extracted if first.startswith(f"* {cell}, extracted by ") else schematic).append(cell)
        if not schematic:
            count = len(extracted)
            views.add("one extracted leaf" if count == 1 else f"{NUMBERS[count] if count < 10 else count} extracted leaves")
        else:
            views.add(f"extracted {', '.join(extracted) or 'none'}, schematic {', '.join(schematic)}")
    if len(views) != 1:
        raise SystemExit(f"{runs}: the corners simulated different circuits: {'; '.join(sorted(views))}")
    return views.pop()


def source_line(bench):
    return f"signoff sim signoff/iref.toml {bench} --corner CORNER --samples 0, {CIRCUIT}"


# ---- current against temperature --------------------------------------------
def temperature(runs, doc, missing):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(run_folder(runs, corner, "drift"), "drift.txt")
        if not found(path, missing):
            continue
        table = read_table(path)
        for axis, prefix in zip(axes, ("il", "ih")):
            current = mean_of(table, [f"{prefix}{k}" for k in range(4)])
            reference = current[table["temp"].index(27)]
            change = [100 * (value - reference) / reference for value in current]
            axis.plot(table["temp"], change, "o-", color=COLORS[corner], markersize=3,
                      label=f"{corner} ({reference * 1e6:.3f} uA at 27 C)")
    for axis, title in zip(axes, ("RANGE = 0", "RANGE = 1")):
        axis.set(xlabel="temperature (C)", ylabel="change from 27 C, mean of four (%)", title=title)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    finish(figure, "Output current against temperature", source_line("drift"), os.path.join(doc, "datasheet_temperature.png"))


# ---- current against the rail -------------------------------------------------
def rail(runs, doc, missing):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(run_folder(runs, corner, "line"), "line.txt")
        if not found(path, missing):
            continue
        table = read_table(path)
        for axis, prefix in zip(axes, ("il", "ih")):
            current = mean_of(table, [f"{prefix}{k}" for k in range(4)])
            reference = min(zip(table["vdd"], current), key=lambda pair: abs(pair[0] - 3.3))[1]
            change = [100 * (value - reference) / reference for value in current]
            axis.plot(table["vdd"], change, "o-", color=COLORS[corner], markersize=3, label=corner)
    for axis, title in zip(axes, ("RANGE = 0", "RANGE = 1")):
        axis.set(xlabel="VDDIO (V)", ylabel="change from 3.3 V (%)", title=title)
        axis.ticklabel_format(axis="y", style="plain", useOffset=False)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    finish(figure, "Output current against the rail", source_line("line"), os.path.join(doc, "datasheet_rail.png"))


# ---- current against the output voltage ----------------------------------------
def compliance(runs, doc, missing):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    styles = {1: ("-40 C", ":"), 2: ("27 C", "-"), 3: ("125 C", "--")}
    for corner in CORNERS:
        for axis, name in zip(axes, ("low", "high")):
            for number, (temp, style) in styles.items():
                path = os.path.join(run_folder(runs, corner, "compliance"), f"compliance_{name}_{number}.txt")
                if not found(path, missing):
                    continue
                table = read_table(path)
                reference = table["iout"][table["vout"].index(max(table["vout"]))]
                error = [100 * (value - reference) / reference for value in table["iout"]]
                axis.plot(table["vout"], error, style, marker="o", markersize=3, color=COLORS[corner], label=f"{corner}, {temp}")
    for axis, title in zip(axes, ("RANGE = 0", "RANGE = 1")):
        axis.set(xlabel="output voltage (V)", ylabel="change from 1.5 V (%)", title=title)
        axis.grid(alpha=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=7, bbox_to_anchor=(0.5, 0.04))
    finish(figure, "Output current against output voltage (IOUT0)", source_line("compliance"),
           os.path.join(doc, "datasheet_compliance.png"), bottom=0.2)


# ---- start-up -------------------------------------------------------------------
def startup(runs, doc, missing):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, ramp, start_time in zip(axes, ("1u", "100u"), (-5, -90)):
        for corner in CORNERS:
            for range_hi, style in ((0, "-"), (1, "--")):
                folder = run_folder(runs, corner, "startup", f"_range_hi_{range_hi}_tramp_{ramp}")
                path = os.path.join(folder, "startup.txt")
                if not found(path, missing):
                    continue
                table, pars = read_table(path), read_par(os.path.join(folder, "startup.par"))
                current = mean_of(table, [f"iout{k}" for k in range(4)])
                late = [value for time, value in zip(table["time"], current) if pars["tf_a"] <= time <= pars["tf_b"]]
                final = sum(late) / len(late)
                level = min(2.7, pars["vdd"]) - 1e-3
                start = next(time for time, value in zip(table["time"], table["vrail"]) if value >= level)
                times = [(time - start) * 1e6 for time in table["time"]]
                axis.plot(times, [value / final for value in current], style, color=COLORS[corner],
                          label=f"{corner}, RANGE = {range_hi}")
        axis.axvline(0, color="0.5", linewidth=0.8)
        axis.axvline(20, color="0.5", linewidth=0.8, linestyle=":")
        axis.set(xlabel="time from VDDIO passing 2.7 V (us)", ylabel="output current / final value",
                 title=f"rail ramp {ramp.replace('u', ' us')}", ylim=(-0.05, 1.3), xlim=(start_time, 40))
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    finish(figure, "Start-up from the rail ramp", source_line("startup"), os.path.join(doc, "datasheet_startup.png"))


# ---- loop gain ------------------------------------------------------------------
def loop_gain(runs, doc, missing):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        path = os.path.join(run_folder(runs, corner, "stb"), "stb.txt")
        if not found(path, missing):
            continue
        table = read_table(path)
        loop = [complex(re, im) for re, im in zip(table["t"], table["t.im"])]
        phase = [math.degrees(math.atan2(value.imag, value.real)) for value in loop]
        for k in range(1, len(phase)):
            phase[k] += 360 * round((phase[k - 1] - phase[k]) / 360)
        gain_axis.semilogx(table["frequency"], [20 * math.log10(abs(value)) for value in loop], color=COLORS[corner], label=corner)
        phase_axis.semilogx(table["frequency"], phase, color=COLORS[corner], label=corner)
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set(ylabel="loop gain (dB)")
    phase_axis.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.legend(fontsize=8)
    finish(figure, "Loop gain of the OTA loop", source_line("stb"), os.path.join(doc, "datasheet_loop.png"))


# ---- supply rejection -------------------------------------------------------------
def rejection(runs, doc, missing):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(runs, corner, "psr")
        for name, range_hi, style in (("low", 0, "-"), ("high", 1, "--")):
            path = os.path.join(folder, f"psr_{name}.txt")
            if not found(path, missing):
                continue
            table, pars = read_table(path), read_par(os.path.join(folder, f"psr_{name}.par"))
            response = [abs(complex(re, im)) for re, im in zip(table["iout"], table["iout.im"])]
            db = [20 * math.log10((1 / pars["vdd"]) / (value / abs(pars["idc"]))) for value in response]
            axis.semilogx(table["frequency"], db, style, color=COLORS[corner], label=f"{corner}, RANGE = {range_hi}")
    axis.axvline(1e6, color="0.5", linewidth=0.8)
    axis.set(xlabel="frequency (Hz)", ylabel="supply rejection (dV/V) / (dI/I) (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    finish(figure, "Supply rejection", source_line("psr"), os.path.join(doc, "datasheet_psr.png"))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python meas/curves.py RUNS DOC")
    runs, doc = argv[1], argv[2]
    global CIRCUIT
    CIRCUIT = circuit_of(runs)
    missing = []
    for draw in (temperature, rail, compliance, startup, loop_gain, rejection):
        draw(runs, doc, missing)
    for path in missing:
        print(f"left out, no table: {path}")


if __name__ == "__main__":
    main(sys.argv)
