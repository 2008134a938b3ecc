#!/usr/bin/env python3
"""Random jitter estimate of the locked MDLL from .noise and the line's impulse sensitivity."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

FREF = 25e6
BAND_LOW = 10e3
BAND_HIGH = 12.5e6
SOURCES = ("ring", "ldo", "cp", "bias", "ref", "out")


class BudgetError(Exception):
    pass


# ngspice runs

def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=folder).returncode
    with open(log) as handle:
        output = handle.read()
    if status != 0:
        raise BudgetError(f"ngspice failed on {name}, see {log}")
    for line in output.splitlines():
        if line.lstrip().startswith("Error") or "simulation(s) aborted" in line \
                or "Timestep too small" in line:
            raise BudgetError(f"{name}: ngspice reported '{line.strip()}'")
    return parse_figures(output, name)


def parse_figures(text, source):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z][a-z_0-9]*) = (\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BudgetError(f"{source}: {match.group(1)} is not a number: '{match.group(2)}'")
            if not math.isfinite(value):
                raise BudgetError(f"{source}: {match.group(1)} is not finite")
            values[match.group(1)] = value
    return values


def need(values, name, source):
    if name not in values:
        raise BudgetError(f"{source} printed no {name}")
    return values[name]


def read_raw(path):
    """Real vectors of an ascii raw file, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    names = []
    points = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            index += 1
            while not lines[index].startswith("Values:"):
                names.append(lines[index].split()[1])
                index += 1
            break
        index += 1
    if points is None or not names:
        raise BudgetError(f"{path} is not an ascii raw file")
    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if fields:
            values.append(float(fields[-1]))
    if len(values) != points * len(names):
        raise BudgetError(f"{path} holds {len(values)} values, {points * len(names)} expected")
    table = np.array(values).reshape(points, len(names))
    return {name: table[:, k] for k, name in enumerate(names)}


def device_totals(vectors):
    """Per-device output noise densities, leaving out their component vectors."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(other != name and (other.startswith(name + ".") or other.startswith(name + "_"))
               for other in names):
            totals[name] = vectors[name]
    return totals


def deck_head(context, title):
    return (f"{title}\n.include {context['header']}\n.include {context['netlist']}\n"
            f".include {context['cells']}\n")


# impulse sensitivity of the line: one transient with a small charge kick into the first stage
# output every two periods and a bit, each at a later phase of the period

def isf_deck(context, params, kicks, charge):
    period = 1.0 / (params["n"] * FREF)
    start = 4e-9
    spacing = (2.0 + 1.0 / kicks) * period
    width = 10e-12
    points = ["0 0"]
    for k in range(kicks):
        t = start + k * spacing
        points.append(f"{t:.6e} 0 {t + width / 2:.6e} {2 * charge / width:.6e} {t + width:.6e} 0")
    stop = start + (kicks + 1) * spacing
    text = deck_head(context, "line impulse sensitivity")
    text += line_instance(context, params)
    text += f"ikick 0 xline.s1 pwl({' '.join(points)})\n"
    text += ".control\nset num_threads=1\nsave v(fb) v(vreg)\n"
    text += f"tran 1p {stop:.6e} 0 2p\n"
    text += "set wr_singlescale\nwrdata isf_wave.txt v(fb)\n"
    text += "let vreg_level = v(vreg)[0]\nprint vreg_level\n"
    # period against the supply, for the regulator's noise
    for name, shift in (("low", -0.02), ("high", 0.02)):
        text += f"alter vsup dc = {params['vreg'] + shift}\ntran 5p 9n 0 10p\n"
        text += "meas tran period trig v(fb) val={} td=2n rise=1 targ v(fb) val={} td=2n rise=4\n".format(
            params["vreg"] / 2, params["vreg"] / 2)
        text += f"let period_{name} = period / 3\nprint period_{name}\ndestroy\n"
    text += "quit\n.endc\n.end\n"
    return text, start, spacing


def line_instance(context, params):
    band = int(params["band"])
    text = "xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line\n"
    text += "vvdd vdd 0 {vdd}\n"
    text += f"vsup vsup 0 {params['vreg']}\nrsup vsup vreg 0.5\ncdec vreg 0 2n\n"
    text += "vref ref 0 0\nvsel sel 0 0\n"
    text += f"vctl vctrl 0 {params['vctrl_lock']}\n"
    for bit in (2, 1, 0):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        text += f"vb{bit} band{bit} 0 {level}\n"
    if context["loads"]:
        text += f".include {context['loads']}\nxloads fb tap ref_pd fb_pd vdd 0 delay_line_loads\n"
    text += ".ic v(xline.mux)=0\n"
    return text


def crossings(time, values, level):
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def impulse_sensitivity(folder, kicks_start, spacing, kicks, charge, level):
    """Time shift per charge (s/C) against the kick's phase within the period, from fb's rises."""
    data = np.loadtxt(os.path.join(folder, "isf_wave.txt"))
    if data.ndim != 2 or data.shape[0] < 100:
        raise BudgetError("isf_wave.txt holds no waveform")
    rises = crossings(data[:, 0], data[:, 1], level)
    kick_times = kicks_start + spacing * np.arange(kicks)
    if len(rises) < 10 or rises[-1] < kick_times[-1] + spacing / 2:
        raise BudgetError("too few fb edges after the kicks")
    periods = np.diff(rises)
    period = np.median(periods)
    phases = []
    shifts = []
    for t in kick_times:
        before = rises[rises < t - 0.05 * period]
        after = rises[rises > t + 1.2 * period]
        if len(before) < 2 or len(after) < 1:
            continue
        # the edge just before the kick, extrapolated by whole periods to the first clean edge after it
        last = before[-1]
        first = after[0]
        whole = round((first - last) / period)
        shift = first - last - whole * period
        phases.append(((t - last) / period) % 1.0)
        shifts.append(-shift / charge)
    if len(phases) < 0.8 * kicks:
        raise BudgetError(f"only {len(phases)} of {kicks} kicks could be read")
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order], period


# noise current of one stage at its trip point, the mux node held by an ideal source

def stage_deck(context, params):
    text = deck_head(context, "stage noise at the trip point")
    text += line_instance(context, params)
    text += "vmux xline.mux 0 dc 0.8 ac 0\niprobe 0 xline.s1 dc 0 ac 0\n"
    text += ".control\nset num_threads=1\n"
    text += f"dc vmux 0 {params['vreg']} 0.005\n"
    text += f"meas dc trip when v(xline.s1)={params['vreg'] / 2} fall=1\nprint trip\n"
    text += "alter vmux dc = $&trip\n"
    text += "noise v(xline.s1) vmux dec 10 1k 10g 1\nsetplot noise1\nset filetype=ascii\nwrite stage_noise.raw\n"
    text += "alter vmux ac = 0\nalter iprobe ac = 1\nac dec 10 1k 10g\nlet zmag = abs(v(xline.s1))\n"
    text += "set wr_singlescale\nwrdata stage_z.txt zmag\nquit\n.endc\n.end\n"
    return text


def current_spectrum(folder):
    noise = read_raw(os.path.join(folder, "stage_noise.raw"))
    frequency = noise["frequency"]
    density = noise["onoise_spectrum"]
    z = np.loadtxt(os.path.join(folder, "stage_z.txt"))
    zmag = np.interp(frequency, z[:, 0], z[:, 1])
    current = (density / zmag) ** 2
    return frequency, current


def white_and_flicker(frequency, density):
    """White level and flicker coefficient of a current density, S = white + flicker / f."""
    high = (frequency >= 50e6) & (frequency <= 200e6)
    low = (frequency >= 5e3) & (frequency <= 20e3)
    if not high.any() or not low.any():
        raise BudgetError("the noise sweep does not cover 5 kHz to 200 MHz")
    white = float(np.median(density[high]))
    flicker = float(np.median((density[low] - white) * frequency[low]))
    return white, max(flicker, 0.0)


# regulator and bias: noise at vreg, split by the bias block's devices

def ldo_deck(context, params):
    text = deck_head(context, "regulator noise")
    text += "vvdd vdd 0 {vdd}\nven en_src 0 dc {vdd} ac 1\nren en_src en 1k\n"
    text += "xbias en ibias_ldo ibias_cp vref vcm vdd 0 bias\nxldo en vref ibias_ldo vreg vdd 0 ldo\n"
    text += "xcp_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"
    text += f"rline vreg 0 {params['vreg'] / params['iline']:.4g}\n"
    text += ".options itl1=500 itl6=200\n.control\nset num_threads=1\nop\n"
    text += "noise v(vreg) ven dec 10 1k 100meg 1\nsetplot noise1\nset filetype=ascii\nwrite ldo_noise.raw\n"
    text += "quit\n.endc\n.end\n"
    return text


def regulator_spectra(folder):
    vectors = read_raw(os.path.join(folder, "ldo_noise.raw"))
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    bias = np.zeros_like(total)
    for name, density in device_totals(vectors).items():
        if ".xbias." in name:
            bias += density ** 2
    return frequency, np.maximum(total - bias, 0.0), bias


# pump noise current with up and dn both on, as during the reset overlap

def pump_deck(context, params):
    text = deck_head(context, "pump noise in the reset overlap")
    text += "vvdd vdd 0 {vdd}\nven en_src 0 dc {vdd} ac 1\nren en_src en 1k\n"
    text += "xbias en ibias_ldo ibias_cp vref vcm vdd 0 bias\n"
    text += "xldo_load ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"
    text += "vup up 0 {vdd}\nvdn dn 0 {vdd}\n"
    text += "xpump up dn 0 0 en 0 0 vcm ibias_cp vctrl vdd 0 charge_pump\n"
    text += f"vhold vhold_src 0 {params['vctrl_lock']}\nrhold vhold_src vctrl 1g\nxcap vctrl 0 loop_cap\n"
    text += ".nodeset v(xpump.pbias_slow)=1.05\n"
    text += ".control\nset num_threads=1\nop\nnoise v(vctrl) ven dec 10 100k 100meg 1\n"
    text += "setplot noise1\nset filetype=ascii\nwrite pump_noise.raw\nquit\n.endc\n.end\n"
    return text


# buffers: thermal noise of the last stage while it switches, over its edge

def buffer_deck(context, name, cell, node_in, node_out, load):
    text = deck_head(context, f"{name} buffer noise")
    text += "vvdd vdd 0 {vdd}\n"
    text += f"x{name} in out vdd 0 {cell}\ncload out 0 {load}\n"
    text += f"vforce {node_in} 0 dc 0.9 ac 0\niprobe 0 out dc 0 ac 0\n"
    text += "vin in 0 0\n"
    text += ".csparam half={vdd / 2}\n.control\nset num_threads=1\n"
    text += "dc vforce 0 1.8 0.002\nmeas dc trip when v(out)=$&half cross=1\nprint trip\n"
    text += "alter vforce dc = $&trip\n"
    text += f"noise v(out) vforce dec 10 1meg 10g 1\nsetplot noise1\nset filetype=ascii\nwrite {name}_noise.raw\n"
    text += "alter vforce ac = 0\nalter iprobe ac = 1\nac lin 1 100meg 100meg\n"
    text += "let zout = abs(v(out))\nprint zout\n"
    text += "alter vforce dc = 0\nop\nlet low_level = v(out)\nprint low_level\n"
    text += "quit\n.endc\n.end\n"
    return text


# the locked loop in time, one sample per line period

def flicker_series(rng, count, rate, density):
    """Samples at rate of a process with one-sided density density / f."""
    spectrum = np.fft.rfftfreq(count, 1.0 / rate)
    shape = np.zeros_like(spectrum)
    shape[1:] = np.sqrt(density / spectrum[1:] * rate * count / 2.0)
    phases = rng.standard_normal(len(spectrum)) + 1j * rng.standard_normal(len(spectrum))
    series = np.fft.irfft(shape * phases / math.sqrt(2.0), n=count)
    return series


def colored_series(rng, count, rate, frequency, density):
    spectrum = np.fft.rfftfreq(count, 1.0 / rate)
    shape = np.zeros_like(spectrum)
    inside = spectrum > 0
    shape[inside] = np.sqrt(np.interp(np.log(spectrum[inside]), np.log(frequency), density,
                                      left=density[0], right=0.0) * rate * count / 2.0)
    phases = rng.standard_normal(len(spectrum)) + 1j * rng.standard_normal(len(spectrum))
    return np.fft.irfft(shape * phases / math.sqrt(2.0), n=count)


def simulate(terms, params, cycles, seed):
    """Time error of every output edge of the locked loop with the given noise terms.

    Every cycle of N periods starts at the reference edge, so the ring's accumulated error is
    cleared, and the pump moves vctrl by g / N of the replaced edge's error per period."""
    n = int(params["n"])
    g = params["g"]
    count = cycles * n
    rate = n * FREF
    rng = np.random.default_rng(seed)
    period_error = np.zeros(count)
    if "white" in terms:
        period_error += math.sqrt(terms["white"]) * rng.standard_normal(count)
    if "flicker" in terms:
        period_error += flicker_series(rng, count, rate, terms["flicker"])
    if "supply" in terms:
        frequency, density = terms["supply"]
        period_error += colored_series(rng, count, rate, frequency, density)
    ref_jitter = np.zeros(cycles)
    if "ref" in terms:
        ref_jitter = math.sqrt(terms["ref"]) * rng.standard_normal(cycles)
    pump_charge = np.zeros(cycles)
    if "cp" in terms:
        pump_charge = math.sqrt(terms["cp"]) * rng.standard_normal(cycles)

    # the loop acts on the average period of each cycle
    cycle_errors = period_error.reshape(cycles, n)
    drift = 0.0
    edges = np.zeros((cycles, n))
    for k in range(cycles):
        steps = cycle_errors[k] + drift
        edges[k] = ref_jitter[k] + np.cumsum(steps) - steps
        replaced = ref_jitter[k] + np.sum(steps)
        following = ref_jitter[k + 1] if k + 1 < cycles else 0.0
        error = replaced - following
        drift -= g / n * error + pump_charge[k]
    times = edges.reshape(count)
    if "out" in terms:
        times = times + math.sqrt(terms["out"]) * rng.standard_normal(count)
    return times


def integrated_jitter(times, params):
    """Rms jitter of the edge-time sequence from BAND_LOW to BAND_HIGH, and its phase noise."""
    rate = params["n"] * FREF
    count = len(times)
    segment = 2 ** int(math.floor(math.log2(count / 2)))
    window = np.hanning(segment)
    spectra = []
    for start in range(0, count - segment + 1, segment // 2):
        piece = times[start:start + segment]
        piece = (piece - piece.mean()) * window
        spectra.append(np.abs(np.fft.rfft(piece)) ** 2)
    density = np.mean(spectra, axis=0) * 2.0 / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(segment, 1.0 / rate)
    band = (frequency >= BAND_LOW) & (frequency <= BAND_HIGH)
    jitter = math.sqrt(np.sum(density[band]) * (frequency[1] - frequency[0]))
    phase = density * (2 * math.pi * params["n"] * FREF) ** 2
    return jitter, frequency, phase


def budget(context, params, folder, cycles=16384, seed=1):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    period = 1.0 / (params["n"] * FREF)
    kicks = 20
    charge = 0.2e-15

    print("noise: line impulse sensitivity", flush=True)
    text, kick_start, spacing = isf_deck(context, params, kicks, charge)
    isf_values = run_deck(folder, "isf", text)
    phases, sensitivity, measured = impulse_sensitivity(folder, kick_start, spacing, kicks, charge,
                                                        params["vreg"] / 2)
    mean_h = float(np.mean(sensitivity))
    rms_h = float(math.sqrt(np.mean(sensitivity ** 2)))
    supply_gain = (need(isf_values, "period_high", "isf") - need(isf_values, "period_low", "isf")) / 0.04

    print("noise: stage, regulator, pump and buffers", flush=True)
    run_deck(folder, "stage", stage_deck(context, params))
    frequency, current = current_spectrum(folder)
    white_current, flicker_current = white_and_flicker(frequency, current)
    run_deck(folder, "ldo", ldo_deck(context, params))
    ldo_frequency, ldo_density, bias_density = regulator_spectra(folder)
    run_deck(folder, "pump", pump_deck(context, params))
    pump_vectors = read_raw(os.path.join(folder, "pump_noise.raw"))
    pump_density = np.interp(1e6, pump_vectors["frequency"], pump_vectors["onoise_spectrum"])
    pump_current = (pump_density * 2 * math.pi * 1e6 * params["cloop"]) ** 2
    buffers = {}
    for name, cell, node_in, load in (("ref", "refbuf", "xref.stage2", "40f"),
                                      ("out", "output_buffer", "xout.stage3", "150f")):
        values = run_deck(folder, name, buffer_deck(context, name, cell, node_in, "out", load))
        # thermal current of the last stage, over a 20 to 80 % edge of about 80 ps into its load
        load_value = float(load.rstrip("f")) * 1e-15
        vectors = read_raw(os.path.join(folder, f"{name}_noise.raw"))
        out_density = np.interp(100e6, vectors["frequency"], vectors["onoise_spectrum"])
        current_density = (out_density / need(values, "zout", name)) ** 2
        edge = 80e-12
        slew_current = load_value * 0.6 * 1.8 / edge
        buffers[name] = current_density * edge / 2.0 / slew_current ** 2

    # terms in seconds squared per period (white), or densities of the period error
    stages = 4
    ring_white = stages * rms_h ** 2 * white_current / 2.0 * period
    ring_flicker = stages * mean_h ** 2 * flicker_current * period ** 2
    sensitivity_to_supply = supply_gain
    ldo_supply = (ldo_frequency, ldo_density * sensitivity_to_supply ** 2)
    bias_supply = (ldo_frequency, bias_density * sensitivity_to_supply ** 2)
    # pump: charge noise of one overlap per cycle, as a period change through K_T / C_loop
    charge_variance = pump_current * params["trst"] / 2.0
    cp_term = (params["kt_lock"] / params["cloop"]) ** 2 * charge_variance

    cases = {
        "ring": {"white": ring_white, "flicker": ring_flicker},
        "ldo": {"supply": ldo_supply},
        "cp": {"cp": cp_term},
        "bias": {"supply": bias_supply},
        "ref": {"ref": buffers["ref"]},
        "out": {"out": buffers["out"]},
    }
    results = {}
    spectra = {}
    for name in SOURCES:
        jitter, spectrum_frequency, phase = integrated_jitter(simulate(cases[name], params, cycles, seed), params)
        results[name] = jitter
        spectra[name] = phase
    every = {"white": ring_white, "flicker": ring_flicker, "cp": cp_term,
             "supply": (ldo_frequency, (ldo_density + bias_density) * sensitivity_to_supply ** 2),
             "ref": buffers["ref"], "out": buffers["out"]}
    total, spectrum_frequency, total_phase = integrated_jitter(simulate(every, params, cycles, seed), params)
    spectra["total"] = total_phase

    with open(os.path.join(folder, "phase_noise.csv"), "w") as handle:
        handle.write("frequency," + ",".join(list(SOURCES) + ["total"]) + "\n")
        for k in range(1, len(spectrum_frequency)):
            row = [spectrum_frequency[k]] + [spectra[name][k] for name in list(SOURCES) + ["total"]]
            handle.write(",".join(f"{value:.6e}" for value in row) + "\n")

    details = {
        "isf_mean_ps_per_fc": mean_h * 1e-3,
        "isf_rms_ps_per_fc": rms_h * 1e-3,
        "stage_white_a2_per_hz": white_current,
        "stage_flicker_a2": flicker_current,
        "period_per_vreg_ps_per_v": supply_gain * 1e12,
        "line_period_ps": measured * 1e12,
    }
    return total, results, details


def tt_context(root, folder):
    """Header and netlist of the typical corner, for runs outside sign-off."""
    pdk = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    header = os.path.join(folder, "header.spice")
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {pdk}/continuous/{name}.spice")
    for name in ("corners/tt", "corners/tt/specialized_cells", "rescap/res_typical__cap_typical",
                 "rescap/res_typical__cap_typical__lin"):
        lines.append(f".include {pdk}/{name}.spice")
    lines += [".option seed=1 reltol=1e-4", ".temp 27", ".param vdd=1.8", ".param vreg=1.6"]
    os.makedirs(folder, exist_ok=True)
    with open(header, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    netlist = os.path.join(folder, "netlist.spice")
    with open(netlist, "w") as handle:
        for cell in ("bias", "ldo", "delay_line", "prescaler", "counter", "pfd", "charge_pump",
                     "loop_cap", "refbuf", "clock_switch", "output_buffer"):
            with open(os.path.join(root, "cells", cell + ".spice")) as source:
                handle.write(source.read() + "\n")
    return header, netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cells", required=True, help="standard cells the netlist lacks")
    parser.add_argument("--work", required=True)
    parser.add_argument("--cycles", type=int, default=16384)
    parser.add_argument("parameters", nargs="+", help="name=value pairs of the fitted model")
    arguments = parser.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        params = {}
        for item in arguments.parameters:
            name, _, value = item.partition("=")
            params[name] = float(value)
        params.setdefault("n", 31)
        params.setdefault("vreg", 1.6)
        params.setdefault("iline", 0.29e-3)
        for name in ("band", "vctrl_lock", "g", "cloop", "trst", "kt_lock"):
            if name not in params:
                raise BudgetError(f"parameter {name} is missing")
        for path in (arguments.header, arguments.netlist, arguments.cells):
            if not path or not os.path.isfile(path):
                raise BudgetError(f"cannot read '{path}'")
        loads = os.path.join(root, "benches", "line_loads.spice")
        context = {"header": os.path.abspath(arguments.header), "netlist": os.path.abspath(arguments.netlist),
                   "cells": os.path.abspath(arguments.cells),
                   "loads": loads if os.path.isfile(loads) else ""}
        total, results, details = budget(context, params, os.path.abspath(arguments.work),
                                         arguments.cycles)
    except (BudgetError, OSError, KeyError, ValueError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1
    print("noise: random jitter is an estimate from .noise and the impulse sensitivity function")
    print(f"jitter_ps = {total * 1e12:.4f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {results[name] * 1e12:.4f}")
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
