#!/usr/bin/env python3
"""Knitag model parameters from block simulations"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
STEP = 1e-9
PE_CHARGE = 0.144e-12
K_TH = 0.2 / 0.945
PEAK_CYCLE = 32
CYCLE = 25e-9

# Parameter names in the order of the file, as the model reads them
NAMES = [
    "charge_gain_v", "csa_decay_s", "csa_rise_s", "pz_zero_s", "pz_pole_s",
    "biquad1_omega_rad_s", "biquad1_q", "biquad2_omega_rad_s", "biquad2_q", "last_pole_s", "last_gain",
    "vbl_v", "baseline_offset_v", "az_pedestal_v", "threshold_pedestal_v", "alpha", "az_drift_v_s",
    "pk_pedestal_v", "pk_drift_v_s", "comparator_offset_v", "probe_lag_s", "q_unit_a", "q_cap_f",
]


class ExtractionError(RuntimeError):
    pass


# Sections of the model, stepped exactly as model/knitag_channel.sv steps them

def lag_step(y, input_last, input_now, tau):
    h = STEP / (2.0 * tau)
    return (y * (1.0 - h) + h * (input_last + input_now)) / (1.0 + h)


def biquad_step(y, slope, input_last, input_now, omega, q):
    a = STEP / 2.0
    damping = a * omega / q
    spring = a * a * omega * omega
    slope_next = (slope * (1.0 - damping - spring) + a * omega * omega * (input_last + input_now - 2.0 * y)) / (
        1.0 + damping + spring)
    return y + a * (slope + slope_next), slope_next


def csa_response(gain, decay, rise, current):
    """CSA output for anode current samples one step apart."""
    out = np.empty(len(current))
    charge = csa = input_last = charge_last = 0.0
    for k, sample in enumerate(current):
        input_now = decay * gain * sample / PE_CHARGE
        charge = lag_step(charge, input_last, input_now, decay)
        input_last = input_now
        csa = lag_step(csa, charge_last, charge, rise)
        charge_last = charge
        out[k] = csa
    return out


def shaper_response(pz_zero, pz_pole, omega1, q1, omega2, q2, last_pole, last_gain, csa):
    """Shaper output above its baseline for CSA output samples one step apart."""
    out = np.empty(len(csa))
    pz_state = pz_last = 0.0
    b1 = s1 = b1_last = 0.0
    b2 = s2 = b2_last = 0.0
    last = last_last = 0.0
    for k, sample in enumerate(csa):
        pz_now = (pz_pole / pz_zero - 1.0) * sample
        pz_state = lag_step(pz_state, pz_last, pz_now, pz_pole)
        pz_last = pz_now
        pz_out = sample + pz_state
        b1, s1 = biquad_step(b1, s1, b1_last, pz_out, omega1, q1)
        b1_last = pz_out
        b2, s2 = biquad_step(b2, s2, b2_last, b1, omega2, q2)
        b2_last = b1
        last = lag_step(last, last_last, last_gain * b2, last_pole)
        last_last = last_gain * b2
        out[k] = last
    return out


def fit(residual, start, iterations=150):
    """Levenberg-Marquardt on the logarithms of positive parameters, limited by count."""
    x = np.log(np.asarray(start, dtype=float))
    r = residual(np.exp(x))
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for j in range(len(x)):
            shifted = x.copy()
            shifted[j] += 1e-6
            jacobian[:, j] = (residual(np.exp(shifted)) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = residual(np.exp(x + step))
            trial_cost = float(trial @ trial)
            if trial_cost < cost:
                improved = True
                break
            damping *= 4.0
        if not improved:
            break
        relative = (cost - trial_cost) / cost
        x, r, cost = x + step, trial, trial_cost
        damping = max(damping / 3.0, 1e-9)
        if relative < 1e-10:
            break
    return np.exp(x), math.sqrt(cost / len(r))


# Simulations

def spice_init(folder):
    """ngspice start-up file of the kit, one thread a run."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        if not (osdi / f"{name}.osdi").is_file():
            raise ExtractionError(f"missing {osdi / name}.osdi")
        lines.append(f"osdi {osdi / name}.osdi")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def inline(path, seen=()):
    """A project deck with its project includes read in and $ROOT resolved."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not match[1].startswith("/"):
            included = ROOT / match[1]
            if included in seen:
                raise ExtractionError(f"{included} includes itself")
            lines += inline(included, seen + (included,))[1:]
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def simulate(folder, deck, header, netlist, params=None):
    """Run one deck with the corner's header and netlist; return its log."""
    source = Path(deck) if Path(deck).is_absolute() else MODEL / deck
    deck = source.name
    lines = inline(source)
    netlist_text = Path(netlist).read_text()
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if ".subckt sg13g2_buf_1 " not in netlist_text.lower().replace("\t", " "):
        stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        head.append(f".include {stdcell}")
    head += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    run_deck = folder / deck
    run_deck.write_text("\n".join(head + lines[1:]) + "\n")
    print(f"model: simulating {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / (deck + ".log")).write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted", log):
        raise ExtractionError(f"{deck} failed, see {folder / (deck + '.log')}")
    return log


def printed(log, name):
    """The last value ngspice printed under a name."""
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
    if not values:
        raise ExtractionError(f"no {name} in the log")
    try:
        value = float(values[-1])
    except ValueError as error:
        raise ExtractionError(f"unreadable {name} = {values[-1]}") from error
    if not math.isfinite(value):
        raise ExtractionError(f"{name} = {values[-1]} is not a number")
    return value


def read_table(path, columns):
    """Columns of a wrdata table with vector names."""
    if not path.is_file():
        raise ExtractionError(f"missing {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 100:
        raise ExtractionError(f"{path} does not hold {columns} columns of a transient")
    return data.T


# Blocks

def pulse_current(times, start, charge_pe):
    """The testbenches' 5 ns anode pulse with 1 ns ramps."""
    amplitude = charge_pe * PE_CHARGE / 5e-9
    corners = [start, start + 1e-9, start + 5e-9, start + 6e-9]
    return np.interp(times, corners, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def chain_parameters(folder, header, netlist):
    """CSA gain and decay, and the shaper's poles fitted to its 1 pe pulse."""
    simulate(folder, "chain.sp", header, netlist)
    time, csa, shaper, vbl = read_table(folder / "chain.txt", 4)
    start = 1e-6
    before = time < start - 10e-9
    csa_base, shaper_base, vbl_level = csa[before][-1], shaper[before][-1], vbl[before][-1]

    # Sample as the model steps, half a step after the edges
    samples = np.arange(start - 100e-9, start + 4.9e-6, STEP) + STEP / 2
    current = pulse_current(samples, start, 1.0)
    csa_samples = np.interp(samples, time, csa) - csa_base
    shaper_samples = np.interp(samples, time, shaper) - shaper_base

    # Fit the CSA to its own output
    def csa_residual(p):
        return csa_response(p[0], p[1], p[2], current) - csa_samples
    csa_fit, csa_rms = fit(csa_residual, [0.09, 1.5e-6, 30e-9])
    print(f"model: CSA fit {csa_fit}, residual {csa_rms * 1e3:.3f} mV RMS", flush=True)

    # Fit the shaper to its response to the transistor CSA's output
    def shaper_residual(p):
        return shaper_response(*p, csa_samples) - shaper_samples
    start_values = [csa_fit[1], 200e-9, 1 / 150e-9, 0.7, 1 / 180e-9, 0.9, 60e-9, 10.0]
    shaper_fit, shaper_rms = fit(shaper_residual, start_values)
    peak = shaper_samples.max()
    print(f"model: shaper fit {shaper_fit}, residual {100 * shaper_rms / peak:.3f}% of the peak RMS", flush=True)
    if shaper_rms > 0.01 * peak:
        raise ExtractionError(f"shaper fit residual {100 * shaper_rms / peak:.2f}% of the peak, over 1%")

    parameters = dict(zip(NAMES[:3], csa_fit))
    parameters.update(zip(NAMES[3:11], shaper_fit))
    parameters["vbl_v"] = vbl_level
    parameters["baseline_offset_v"] = shaper_base - vbl_level
    return parameters, {"shaper_fit_rms_pct": 100 * shaper_rms / peak, "csa_fit_rms_mv": 1e3 * csa_rms}


def core_parameters(folder, header, netlist, baseline):
    """Holds, threshold summing and comparator offset of tag_core."""
    log = simulate(folder, "core.sp", header, netlist,
                   {"baseline": baseline, "vth_pe1": K_TH, "vth_trip": K_TH * 0.3, "peak_cycle": PEAK_CYCLE})
    return core_values(log)


def core_values(log):
    """Core parameters from the core run's log, with the comparator offset that is left over."""
    names = ["az_pedestal_v", "threshold_pedestal_v", "alpha", "az_drift_v_s", "pk_pedestal_v", "pk_drift_v_s"]
    parameters = {name: printed(log, name) for name in names}

    # Count holds, pedestals, drift and alpha at the trip, and call the rest offset
    trip = printed(log, "trip_step_v")
    vth_trip = printed(log, "vth_trip_level")
    az_hold = printed(log, "az_hold_to_strobe_s")
    pk_hold = printed(log, "pk_hold_to_strobe_s")
    peak_side = trip + parameters["pk_pedestal_v"] + parameters["pk_drift_v_s"] * pk_hold
    baseline_side = (parameters["az_pedestal_v"] + parameters["threshold_pedestal_v"]
                     + parameters["alpha"] * vth_trip + parameters["az_drift_v_s"] * az_hold)
    parameters["comparator_offset_v"] = peak_side - baseline_side
    return parameters


def probe_parameters(folder, header, netlist):
    """Probe buffer lag into the tester load."""
    log = simulate(folder, "probe.sp", header, netlist)
    return {"probe_lag_s": printed(log, "probe_lag_s")}


def charge_step_parameters(folder, header, netlist):
    """Unit current of qth_dac and its C_q, from the step of code 63 less that of code 0."""
    log = simulate(folder, "qth.sp", header, netlist)
    return {name: printed(log, name) for name in ("q_unit_a", "q_cap_f")}


def write_parameters(path, parameters, corner):
    missing = [name for name in NAMES if name not in parameters or not math.isfinite(parameters[name])]
    if missing:
        raise ExtractionError(f"no value for {', '.join(missing)}")
    lines = [f"# Knitag model parameters at {corner}, generated by model/extract.py from block simulations"]
    lines += [f"{name} = {parameters[name]:.9g}" for name in NAMES]
    path.write_text("\n".join(lines) + "\n")


def extract(folder, header, netlist, corner):
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    parameters, quality = chain_parameters(folder, header, netlist)
    parameters.update(core_parameters(folder, header, netlist, parameters["vbl_v"] + parameters["baseline_offset_v"]))
    parameters.update(probe_parameters(folder, header, netlist))
    parameters.update(charge_step_parameters(folder, header, netlist))
    write_parameters(folder / "knitag.params", parameters, corner)
    return parameters, quality


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    args = parser.parse_args()
    for name in ("folder", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"no {name}: give --{name} or run under signoff")
    parameters, quality = extract(Path(args.folder), args.header, args.netlist, args.corner)
    for name in NAMES:
        print(f"{name} = {parameters[name]:.6g}")
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ExtractionError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
