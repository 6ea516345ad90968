#!/usr/bin/env python3
"""Draws the datasheet's curves from bench runs: load, wake-up, loop gain and supply rejection."""
import argparse
import importlib.util
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/annexrail.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# The model bench's own readers of its output files
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
NUMBER = extract.NUMBER

try:
    import matplotlib
except ImportError:
    subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check", "matplotlib"],
                   check=True)
    import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


# Runs

def bench(name, corner, folder, at=None):
    """Runs one bench at one corner with signoff and returns its run folders."""
    out = folder / f"{name}_{corner}" / (at or "default").replace("=", "_")
    command = ["signoff", "sim", CONFIG, name, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"plot_curves: {' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    runs = sorted(path.parent for path in (out / "spec" / name).glob("*/*") if path.name in ("run.sp", "command.log"))
    if not runs:
        sys.exit(f"plot_curves: no run folder under {out}")
    return runs


def rerun(run, vectors, analysis_in_control):
    """Runs a bench's own deck again and writes VECTORS to data.txt beside it."""
    deck = (run / "run.sp").read_text()
    data = f"wrdata data.txt {' '.join(vectors)}"
    if analysis_in_control:
        deck, count = re.subn(r"(?m)^\.endc\s*$", f"{data}\n.endc", deck, count=1)
    else:
        saves = "".join(f".save {vector}\n" for vector in vectors if vector.startswith(("v(", "i(")))
        deck, count = re.subn(r"(?m)^\.end\s*$", f"{saves}.control\nrun\n{data}\n.endc\n.end", deck, count=1)
    if count != 1:
        sys.exit(f"plot_curves: can't add the data line to {run / 'run.sp'}")
    (run / "plot.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, capture_output=True, text=True)
    if done.returncode != 0 or not (run / "data.txt").is_file():
        sys.exit(f"plot_curves: rerun in {run} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_columns(run / "data.txt", len(vectors))


def read_columns(path, count):
    """wrdata writes the scale before every vector; returns the scale and each vector's column."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count or not all(re.fullmatch(NUMBER, field) for field in fields):
            sys.exit(f"plot_curves: unreadable line in {path}: {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        sys.exit(f"plot_curves: {path} is empty")
    scale = [row[0] for row in rows]
    return scale, [[row[2 * index + 1] for row in rows] for index in range(count)]


# Figures

def figure(width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    path = ROOT / "doc" / f"{name}.png"
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


def plot_load(folder):
    fig, axis = figure()
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        run = bench("model", corner, folder)[0]
        transistors = extract.read_table(run / "regulator_sweep.txt")
        model = model_bench.parse_model_output((run / "annexrail_model_dc.log").read_text())
        axis.plot([load * 1e3 for load, _ in transistors], [vout for _, vout in transistors], color=colour,
                  label=f"{corner}, transistors")
        axis.plot([load * 1e3 for load, _ in model], [vout for _, vout in model], "o", color=colour, markersize=3,
                  label=f"{corner}, model")
    axis.set_xlabel("Load (mA)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("VOUT against load, active")
    axis.legend(fontsize=7)
    save(fig, "curve_load")


def plot_wake(folder):
    run = bench("wake", "tt", folder, "iload=0")[0]
    names = ("v(vout)", "v(sleep)", "v(pass_en)", "v(preset)", "v(thin_en)", "v(ready)")
    time, columns = rerun(run, names, analysis_in_control=False)
    fig, (rail, controls) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=110, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1.4]})
    start = 1.9e-6
    shown = [index for index, value in enumerate(time) if start <= value <= start + 1.6e-6]
    microseconds = [(time[index] - start) * 1e6 for index in shown]
    rail.plot(microseconds, [columns[0][index] for index in shown], color="black")
    rail.axhline(1.164, color="grey", linestyle=":", linewidth=0.8)
    rail.axhline(1.26, color="grey", linestyle=":", linewidth=0.8)
    rail.set_ylabel("VOUT (V)")
    rail.grid(True, alpha=0.3)
    rail.set_title("Wake-up from retention, tt, WAKE_CYCLES = 6")
    for offset, (name, column) in enumerate(zip(names[1:], columns[1:])):
        level = 1.0 / max(max(column), 1e-9)
        controls.plot(microseconds, [offset * 1.3 + column[index] * level for index in shown], linewidth=1)
        controls.text(1.62, offset * 1.3 + 0.3, name[2:-1].upper(), fontsize=7)
    controls.set_yticks([])
    controls.set_xlabel("Time from 1.9 us (us)")
    controls.grid(True, alpha=0.3)
    save(fig, "curve_wake")


def plot_loop(folder):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=110, sharex=True)
    for load in ("0.0001", "0.002"):
        run = bench("loop", "tt", folder, f"iload={load}")[0]
        frequency, (gain_db, phase_deg) = rerun(run, ("gain_db", "phase_deg"), analysis_in_control=True)
        label = f"{float(load) * 1e3:g} mA"
        gain.semilogx(frequency, gain_db, label=label)
        phase.semilogx(frequency, phase_deg, label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Loop gain, tt")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    save(fig, "curve_loop")


def plot_psrr(folder):
    fig, axis = figure()
    for corner in CORNERS:
        run = bench("psrr", corner, folder)[0]
        frequency, (vout_db, vin_db) = rerun(run, ("vdb(vout)", "vdb(vin)"), analysis_in_control=False)
        axis.semilogx(frequency, [supply - rail for rail, supply in zip(vout_db, vin_db)], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection at 1 mA")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, "curve_psrr")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "plots"), help="folder for the bench runs")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.runs).resolve()
    try:
        plot_load(folder)
    except extract.SimulationError as error:
        sys.exit(f"plot_curves: {error}")
    plot_wake(folder)
    plot_loop(folder)
    plot_psrr(folder)


if __name__ == "__main__":
    main()
