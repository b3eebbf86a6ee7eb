import argparse
import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from clavarn.measure import thd_dbc
from clavarn.model_bench import OSDI, BenchError, run, template
from clavarn.raw import RawError, read_raw

CORNERS = ("tt", "ss_cold", "ff_hot")
FITS = Path("build/signoff/clavarn.sim.model/spec/model")  # signoff sim signoff/clavarn.toml model
RUNS = Path("build/model/runs")
F0 = 1e3
THD_LIMIT = -40.0  # dBc
PEAKS = np.logspace(-5, math.log10(0.2), 27)  # V peak at the source
STEP = 10e-3  # input step, V
SETTLED = 1e-3  # V at OUT
ENABLE_STOP = 10.0  # s
STEP_AT = 0.5  # s after the start, long after the window
EN_AT = 1e-3  # s, as the settling deck raises EN


class RunError(Exception):
    """A model run failed or its inputs are missing."""


def fitted(corner):
    """Model parameters and the corner's .param and .temp lines from the model bench's run."""
    folder = FITS / corner
    try:
        parameters = json.loads((folder / "model_parameters.json").read_text())
        header = (folder / "header.spice").read_text()
    except FileNotFoundError as error:
        raise RunError(f"{error.filename} is missing, run signoff sim signoff/clavarn.toml model first") from None
    lines = [line for line in header.splitlines() if line.startswith((".param ", ".temp "))]
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", header, re.M))
    for name in ("vdd", "vref", "rel", "cel", "cload"):
        if name not in params:
            raise RunError(f"{folder / 'header.spice'} sets no {name}")
    return parameters, "\n".join(lines), {key: float(value) for key, value in params.items()}


def model_line(parameters):
    return " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def crossing(peaks, thd, limit=THD_LIMIT):
    """Least amplitude at which THD reaches the limit, interpolated in log amplitude."""
    above = np.nonzero(np.asarray(thd) >= limit)[0]
    if above.size == 0:
        raise RunError(f"THD stays below {limit:g} dBc up to {peaks[-1]:.4g} V peak")
    first = above[0]
    if first == 0:
        raise RunError(f"THD is {thd[0]:.1f} dBc already at {peaks[0]:.4g} V peak")
    position = np.interp(limit, [thd[first - 1], thd[first]], np.log10([peaks[first - 1], peaks[first]]))
    return float(10**position)


def dynamic_range(corner, osdi, root):
    parameters, params, corner_params = fitted(corner)
    folder = root / RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    tones = "\n".join(
        f"alter @vsrc[sin] = [ {corner_params['vref']:g} {peak:.6g} 1k ]\ntran 1u 4m 0 1u\n"
        f"linearize v(src) v(out)\nwrite tone_{index}.raw v(src) v(out)"
        for index, peak in enumerate(PEAKS))
    text = template("sweep", parameters=params, model=model_line(parameters), osdi=osdi, tones=tones)
    values = run("sweep", text, folder)
    if "noise_vrms" not in values:
        raise RunError(f"{folder / 'sweep.log'} has no noise figure")
    noise = values["noise_vrms"]
    thd = []
    for index in range(PEAKS.size):
        try:
            record = read_raw(folder / f"tone_{index}.raw")
        except FileNotFoundError:
            raise RunError(f"{folder / f'tone_{index}.raw'} is missing") from None
        time = np.real(record["time"])
        tail = time >= time[-1] - 2e-3
        thd.append(thd_dbc(time[tail], np.real(record["v(out)"])[tail], F0))
    limit = crossing(PEAKS, thd)
    return noise, thd, limit, 20 * math.log10(limit / math.sqrt(2) / noise)


def settle(corner, osdi, root):
    parameters, params, corner_params = fitted(corner)
    folder = root / RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    tau = 1 / (2 * math.pi * parameters["f_low"])
    tau_in = corner_params["cel"] / parameters["g_in"]  # the electrode's capacitor on PR_in
    vref = corner_params["vref"]
    results = {}
    for case, stop in (("enable", ENABLE_STOP), ("step", STEP_AT + max(ENABLE_STOP, 8 * tau, 8 * tau_in))):
        level = vref + (STEP if case == "step" else 0.0)
        text = template("settle", parameters=params, model=model_line(parameters), osdi=osdi,
                    step_at=f"{STEP_AT:g}", step_end=f"{STEP_AT + 1e-6:.9g}", step_level=f"{level:.9g}",
                    step=f"{stop / 20000:.6g}", stop=f"{stop:.6g}")
        case_folder = folder / case
        case_folder.mkdir(exist_ok=True)
        run("settle", text, case_folder)
        try:
            record = read_raw(case_folder / "settle.raw")
        except FileNotFoundError:
            raise RunError(f"{case_folder / 'settle.raw'} is missing") from None
        results[case] = (np.real(record["time"]), np.real(record["baseline"]) * 1e-3)
    return tau, tau_in, results


def recovery(time, baseline, start, final, band=SETTLED):
    """Time from start until the baseline stays within band of final, or None."""
    outside = np.nonzero((time >= start) & (np.abs(baseline - final) > band))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1] - start)


def at(time, baseline, instant):
    if not time[0] <= instant <= time[-1]:
        raise RunError(f"run from {time[0]:.4g} to {time[-1]:.4g} s misses {instant:.4g} s")
    return float(np.interp(instant, time, baseline))


def commit(root):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write_dynamic_range(root, osdi):
    rows, summary, failures = [], [], []
    for corner in CORNERS:
        try:
            noise, thd, limit, dr = dynamic_range(corner, osdi, root)
        except (RunError, BenchError, RawError, ValueError) as error:
            failures.append((corner, str(error)))
            continue
        rows += [(corner, 2 * peak, value) for peak, value in zip(PEAKS, thd)]
        summary.append((corner, noise * 1e6, 2 * limit * 1e3, dr))
    (root / "build/model").mkdir(parents=True, exist_ok=True)
    with open(root / "build/model/dynamic_range.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("corner", "amplitude_vpp", "thd_dbc"))
        writer.writerows((c, f"{a:.6g}", f"{t:.3f}") for c, a, t in rows)
    with open(root / "build/model/dynamic_range_summary.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("corner", "noise_uvrms", "max_amplitude_mvpp", "dynamic_range_db"))
        writer.writerows((c, f"{n:.4f}", f"{a:.3f}", f"{d:.2f}") for c, n, a, d in summary)

    lines = [
        "# Dynamic range of the model",
        "",
        f"Generated by `make dynamic-range` (python3 -m clavarn.model_runs dynamic-range) at commit {commit(root)}. "
        "Do not edit by hand. Every figure comes from the Verilog-A model alone, with the parameters that "
        "`signoff sim signoff/clavarn.toml model` fitted at each corner on the extracted core.",
        "",
        "The noise floor is the model's input-referred noise from 10 Hz to 10 kHz (.noise, the electrode "
        "resistor noiseless). The largest input is the 1 kHz amplitude at the source at which THD of OUT "
        f"reaches {THD_LIMIT:g} dBc in a transient, found among {PEAKS.size} amplitudes from "
        f"{2 * PEAKS[0] * 1e6:g} uVpp to {2 * PEAKS[-1] * 1e3:g} mVpp. The dynamic range is the rms of that "
        "input over the noise floor.",
        "",
        "| Corner | Noise floor (uVrms) | Input at -40 dBc (mVpp) | Dynamic range (dB) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {c} | {n:.2f} | {a:.1f} | {d:.1f} |" for c, n, a, d in summary]
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {c}: {message}" for c, message in failures]
    (root / "doc/dynamic_range.md").write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


def write_settling(root, osdi):
    rows, table, failures = [], [], []
    for corner in CORNERS:
        try:
            parameters = fitted(corner)[0]
            tau, tau_in, results = settle(corner, osdi, root)
            time, baseline = results["enable"]
            window_end = EN_AT + parameters["window"]
            after_window = at(time, baseline, window_end + 1e-3)
            enable_1s = at(time, baseline, 1.0)
            enable_10s = at(time, baseline, ENABLE_STOP)
            step_time, step_baseline = results["step"]
            peak = at(step_time, step_baseline, STEP_AT + 1e-3)
            step_1s = at(step_time, step_baseline, STEP_AT + 1.0)
            final = 0.0  # PR_in returns IN to VREF behind the electrode's capacitor
            recovered = recovery(step_time, step_baseline, STEP_AT, final)
        except (RunError, BenchError, RawError, ValueError, KeyError) as error:
            failures.append((corner, str(error)))
            continue
        # The records are kept on a log grid of time from EN rising or from the step.
        for case, event in (("enable", EN_AT), ("step", STEP_AT)):
            t, b = results[case]
            grid = np.logspace(-5, math.log10(t[-1] - event), 300)
            rows += [(corner, case, g, b * 1e3) for g, b in zip(grid, np.interp(grid + event, t, b))]
        table.append((corner, parameters["f_low"], tau, tau_in, after_window, enable_1s, enable_10s, peak, step_1s,
                      recovered))
    with open(root / "build/model/settling.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("corner", "case", "time_s", "baseline_mv"))
        writer.writerows((c, k, f"{t:.6g}", f"{b:.5f}") for c, k, t, b in rows)
    with open(root / "build/model/settling_summary.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("corner", "low_pole_hz", "recovery_s"))
        writer.writerows((entry[0], f"{entry[1]:.6g}", "" if entry[-1] is None else f"{entry[-1]:.6g}")
                         for entry in table)

    lines = [
        "# Baseline settling of the model",
        "",
        f"Generated by `make settling` (python3 -m clavarn.model_runs settling) at commit {commit(root)}. "
        "Do not edit by hand. Every figure comes from the Verilog-A model alone, with the parameters that "
        "`signoff sim signoff/clavarn.toml model` fitted at each corner on the extracted core.",
        "",
        "The baseline is OUT - VREF. EN rises at 1 ms with the source at VREF, and the window leaves OUT "
        "with the step that the extracted core shows at the window end. That step decays with the low pole "
        "of one PR_fb element on C1. In the step case the source steps by 10 mV at 0.5 s. OUT jumps by the "
        "gain and falls back towards 10 mV with the low pole, since the gain network is unity at DC, and then "
        "to VREF as PR_in returns IN behind the electrode's 1 nF. Recovery is the time from the step until "
        f"OUT stays within {SETTLED * 1e3:g} mV of VREF. The run lasts eight of the longer time constant. "
        "The model's poles are fitted at 1 kHz, and in its first 20 us after the edge OUT rings by about "
        "15 %. The transistors were not run through this step, so the table starts 1 ms after it.",
        "",
        "| Corner | Low pole (mHz) | PR_fb on C1 (s) | PR_in on the electrode (s) | After the window (mV) "
        "| At 1 s (mV) | At 10 s (mV) | 1 ms after the step (mV) | 1 s after the step (mV) | Recovery (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, f_low, tau, tau_in, window, one, ten, peak, step_1s, recovered in table:
        recovery_text = f"{recovered:.3g}" if recovered is not None else "not within the run"
        lines.append(f"| {corner} | {f_low * 1e3:.3g} | {tau:.3g} | {tau_in:.3g} | {window * 1e3:.2f} | {one * 1e3:.2f} "
                     f"| {ten * 1e3:.2f} | {peak * 1e3:.1f} | {step_1s * 1e3:.1f} | {recovery_text} |")
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {c}: {message}" for c, message in failures]
    (root / "doc/settling.md").write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(prog="python3 -m clavarn.model_runs")
    parser.add_argument("run", choices=("dynamic-range", "settling"))
    arguments = parser.parse_args()
    root = Path.cwd()
    osdi = (root / OSDI).resolve()
    if not osdi.is_file():
        print(f"model_runs: {osdi} is missing, run make model", file=sys.stderr)
        return 1
    if arguments.run == "dynamic-range":
        status = write_dynamic_range(root, osdi)
    else:
        status = write_settling(root, osdi)
    if status:
        print("model_runs: some corners failed, see doc/", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
