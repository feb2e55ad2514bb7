# ------------------------------------------------------------------------------
# bench.py    Model bench: fit, then compare noise and code step
# ------------------------------------------------------------------------------
"""Sets the behavioural model's parameters from transistor block benches at
one corner, runs the model, and prints the comparison as figures.

signoff runs it once for each corner, from the project's root, with the
corner's header and netlists in SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import (FitError, array_unit, density_at, error_db, noise_fit,  # noqa: E402
                 output_fit, pole_fit, read_wrdata, settling_time,
                 shared_noise_fit, slope, step_charge, step_error, value_at)

DECKS = Path(__file__).resolve().parent
UNITS = 8
FULL_SCALE = 40e-6

# Code edges of the step deck, 0 to 7 and back, and the delays after the step
# up at which the model is held to the transistors. The gate line's time
# constant is compared too, and code 7 is held 2 ms, so that a model twice as
# slow as the transistors still settles to 1 % before the step back.
STEP_UP = 10e-6
STEP_DOWN = 2.01e-3
STEP_DELAYS = (10e-6, 100e-6)
SETTLE_BAND = 0.01

SINK_OUTPUTS = ["sink_iv.txt", "sink_iref.txt", "sink_noise.txt", "sink_noise0.txt"]
ARRAY_OUTPUTS = ["array_gm.txt", "array_noise.txt", "array_vy.txt"]
MODEL_OUTPUTS = ["model_iv.txt", "model_noise.txt", "model_noise0.txt"]
LOW_RANGE = {"range": 1}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------------

def set_params(lines, params, label):
    """Deck lines with each of params' .param lines set to its value.

    Every parameter must be set exactly once in the deck.
    """
    lines = list(lines)
    for key, value in params.items():
        pattern = re.compile(rf"\s*\.param\s+{re.escape(key)}\s*=\s*\S+\s*", re.IGNORECASE)
        hits = [k for k, line in enumerate(lines) if pattern.fullmatch(line)]
        if len(hits) != 1:
            raise BenchError(f"{label}: the deck sets {key} {len(hits)} times, not once")
        lines[hits[0]] = f".param {key}={value}\n"
    return lines


def labelled(name, output, label):
    """An output of deck name as it is kept under label."""
    if not output.startswith(name):
        raise BenchError(f"{label}: output {output} is not named after its deck {name}")
    return label + output[len(name):]


def run_deck(name, folder, includes, outputs, label=None, params=None, decks=DECKS):
    """Run decks/name.sp in folder with the includes after its title line.

    The deck, its log and its outputs are saved under label, default name, so
    an output name_x becomes label_x. params sets the deck's own .param lines.
    Returns the figures that the deck echoed as "op_name = value".
    """
    label = label or name
    lines = (Path(decks)/f"{name}.sp").read_text().splitlines(keepends=True)
    body = set_params(lines[1:], params or {}, label)
    deck = [lines[0]] + [f".include {path}\n" for path in includes] + body
    path = folder/f"{label}.sp"
    path.write_text("".join(deck))
    kept = [labelled(name, output, label) for output in outputs]
    for output in outputs + kept:
        (folder/output).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder/f"{label}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {result.returncode}")

    # ngspice goes on after a failed control line, so its log is read too.
    for line in result.stdout.splitlines():
        if re.search(r"\berror\b|singular|too small|no convergence", line, re.IGNORECASE):
            raise BenchError(f"{label}: {line.strip()}")
    for output, kept_output in zip(outputs, kept):
        if not (folder/output).is_file():
            raise BenchError(f"{label}: {output} was not written")
        (folder/output).replace(folder/kept_output)

    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(op_\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{label}: {line.strip()} is not a number") from None
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck}: {name} was not printed")
    return figures[name]


# ------------------------------------------------------------------------------
# Block benches and fits
# ------------------------------------------------------------------------------

def measure(folder, header, netlist, root):
    """Transistor block benches; the model's parameters and the code-7 currents.

    Returns the parameters and the whole sink's code-7 current in each range.
    """
    params = {}
    wired = root/"benches/tusmi_wired.spice"
    includes = [header, netlist, wired]

    # whole sink, both ranges
    # A run under its own label clears the deck's plain output names, so the run
    # kept under the plain names goes last, here and for the model and the line.
    sink_low = run_deck("sink", folder, includes, SINK_OUTPUTS, "sink_low", LOW_RANGE)
    full_low = need(sink_low, "op_iout", "sink_low")

    sink = run_deck("sink", folder, includes, SINK_OUTPUTS)
    vout, (iout,) = read_wrdata(folder/"sink_iv.txt")
    params["iu"], params["go"], params["vk"], params["mk"] = output_fit(vout, iout, UNITS)
    iref, (vref,) = read_wrdata(folder/"sink_iref.txt")
    params["iref_nom"] = need(sink, "op_iref", "sink")
    params["vx"] = need(sink, "op_vx", "sink")
    params["rx"] = slope(iref, vref)
    params["idd"] = need(sink, "op_idd", "sink")
    vg = need(sink, "op_vy", "sink")
    full = need(sink, "op_iout", "sink")
    if abs(2*full_low/full - 1) > 0.05:
        raise BenchError(f"sink_low: {full_low:.4g} A with range high is not half of {full:.4g} A")

    # gate-line filter loaded by the array, codes 7 and 0
    line = folder/"line.spice"
    capacitance = {}
    for label, vcode in (("gateline_code0", "0"), ("gateline", "{vdd}")):
        line.write_text(f".param vg={vg:.10g} vcode={vcode}\n")
        gate = run_deck("gateline", folder, includes + [line], ["gateline_ac.txt"], label)
        params["rf"] = need(gate, "op_rf", label)
        frequency, (response,) = read_wrdata(folder/f"{label}_ac.txt", complex_values=True)
        capacitance[label] = 1/(2*math.pi*params["rf"]*pole_fit(frequency, response))
    params["cg"] = capacitance["gateline"]
    params["cu"] = (capacitance["gateline_code0"] - params["cg"])/(UNITS - 1)

    # array with its gate line held, both ranges
    line.write_text(f".param vg={vg:.10g} rline=1m cline=0 vcode={{vdd}}\n")
    held = run_deck("array", folder, includes + [line], ARRAY_OUTPUTS, "array_held")
    step, (icode,) = read_wrdata(folder/"array_held_gm.txt")
    _, params["gmu"] = array_unit(step, icode, UNITS)
    cgate = need(held, "op_cgate", "array_held")
    frequency, (vy_noise,) = read_wrdata(folder/"array_held_vy.txt")
    params["svw"], params["svf"], params["afv"] = noise_fit(frequency, vy_noise)

    run_deck("array", folder, includes + [line], ARRAY_OUTPUTS, "array_held_low", LOW_RANGE)
    step, (icode,) = read_wrdata(folder/"array_held_low_gm.txt")
    params["iu_low"], params["gmu_low"] = array_unit(step, icode, UNITS)

    # array with the line's own impedance, made quiet, codes 7 and 0, both ranges
    cline = params["cg"] - cgate
    if not 0 < cline < params["cg"]:
        raise BenchError(f"the gates' {cgate:.4g} F does not fit in the line's {params['cg']:.4g} F")
    for suffix, range_params in (("", {}), ("_low", LOW_RANGE)):
        spectra = []
        for label, vcode in ((f"array_loaded{suffix}", "{vdd}"),
                             (f"array_loaded{suffix}_code0", "0")):
            line.write_text(f".param vg={vg:.10g} rline={params['rf']:.10g} cline={cline:.10g} "
                            f"vcode={vcode}\n")
            run_deck("array", folder, includes + [line], ARRAY_OUTPUTS, label, range_params)
            spectra.append(read_wrdata(folder/f"{label}_noise.txt"))
        (frequency, (array_noise,)), (frequency0, (array_noise0,)) = spectra
        if not np.allclose(frequency, frequency0):
            raise BenchError("the array's noise sweeps have other frequencies")
        own, shared = shared_noise_fit(frequency, array_noise, array_noise0, UNITS)
        params[f"sw{suffix}"], params[f"kf{suffix}"], params[f"af{suffix}"] = own
        params[f"sws{suffix}"], params[f"kfs{suffix}"], params[f"afs{suffix}"] = shared

    # code step, whole sink
    time, current = run_step(folder, includes,
                             "XDUT iref out code0 code1 code2 range vdd 0 tusmi", "step_sink")
    check_step(time, current, full, "step_sink")
    params["qu"] = step_charge(time, current, STEP_UP, STEP_DELAYS[0], full,
                               UNITS*params["gmu"], params["rf"]*params["cg"],
                               params["cg"], UNITS - 1)

    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
    return params, full, full_low


def run_step(folder, includes, instance, label):
    """Run the step deck on one device under test; returns its current."""
    dut = folder/f"{label}_dut.spice"
    dut.write_text(f".param tup={STEP_UP:.10g} tdown={STEP_DOWN:.10g}\n{instance}\n")
    run_deck("step", folder, includes + [dut], ["step_iout.txt"], label)
    time, (current,) = read_wrdata(folder/f"{label}_iout.txt")
    return time, current


def check_step(time, current, full, label):
    """The sink must sit at code 0 before the step and reach code 7 after it."""
    start = value_at(time, current, STEP_UP*0.9)
    top = value_at(time, current, STEP_DOWN*0.999)
    if abs(start*UNITS/full - 1) > 0.05:
        raise BenchError(f"{label}: {start:.4g} A before the step is not code 0")
    if abs(top/full - 1) > 0.05:
        raise BenchError(f"{label}: {top:.4g} A before the step back is not code 7")


def step_samples(time, current, delays):
    """Currents at the delays after the step up."""
    return [value_at(time, current, STEP_UP + delay) for delay in delays]


def step_settling(time, current, final):
    """1 % settling time after the step up, from the samples before the step back."""
    before = time < STEP_DOWN
    return settling_time(time[before], current[before], STEP_UP, final, SETTLE_BAND)


def write_params(path, params):
    names = ["iu", "iref_nom", "go", "vk", "mk", "vx", "rx", "gmu", "rf", "cg",
             "cu", "qu", "sw", "kf", "af", "sws", "kfs", "afs", "svw", "svf", "afv", "idd",
             "iu_low", "gmu_low", "sw_low", "kf_low", "af_low", "sws_low", "kfs_low", "afs_low"]
    lines = [".model tusmi_model tusmi\n"]
    lines += [f"+ {name:<8} = {params[name]:.8g}\n" for name in names]
    path.write_text("".join(lines))


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def compare_noise(folder, suffix):
    """Model against transistors at codes 7 and 0, in one range.

    Returns the figures, keyed as printed, and the code-7 spectra.
    """
    frequency, (transistors,) = read_wrdata(folder/f"sink{suffix}_noise.txt")
    model_frequency, (model_noise,) = read_wrdata(folder/f"model{suffix}_noise.txt")
    frequency0, (transistors0,) = read_wrdata(folder/f"sink{suffix}_noise0.txt")
    model_frequency0, (model_noise0,) = read_wrdata(folder/f"model{suffix}_noise0.txt")
    if not (np.allclose(frequency, model_frequency) and np.allclose(frequency0, model_frequency0)):
        raise BenchError(f"the model's noise sweep{suffix} has other frequencies")

    density = {}
    for label, f0 in (("100k", 100e3), ("1k", 1e3)):
        density[f"in{suffix}_{label}"] = density_at(frequency, transistors, f0)*1e12
        density[f"model_in{suffix}_{label}"] = density_at(frequency, model_noise, f0)*1e12
    figures = {
        f"noise{suffix}_error_db": error_db(density[f"model_in{suffix}_100k"],
                                            density[f"in{suffix}_100k"]),
        f"noise{suffix}_error_1k_db": error_db(density[f"model_in{suffix}_1k"],
                                               density[f"in{suffix}_1k"]),
        f"noise{suffix}_error_code0_db": error_db(density_at(model_frequency0, model_noise0, 100e3),
                                                  density_at(frequency0, transistors0, 100e3)),
    }
    figures.update(density)
    return figures, (frequency, transistors, model_noise)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model bench: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()

    try:
        params, full_transistors, full_low_transistors = measure(folder, header, netlist, root)
        write_params(folder/"model_params.spice", params)

        # model, both ranges
        model_low = run_deck("model", folder, [header], MODEL_OUTPUTS, "model_low", LOW_RANGE)
        model = run_deck("model", folder, [header], MODEL_OUTPUTS)
        model_fullscale = need(model, "op_iout", "model")
        model_fullscale_low = need(model_low, "op_iout", "model_low")

        # output noise, range low, then range high
        figures, spectra = compare_noise(folder, "")
        figures_low, spectra_low = compare_noise(folder, "_low")
        figures.update(figures_low)
        figures["model_fullscale_err_pct"] = (model_fullscale/FULL_SCALE - 1)*100
        figures["model_fullscale_low_err_pct"] = (model_fullscale_low/(FULL_SCALE/2) - 1)*100
        figures["iout_low_ua"] = full_low_transistors*1e6

        # code step, 10 us, 100 us and one time constant after it
        tau = params["rf"]*params["cg"]
        delays = STEP_DELAYS + (tau,)
        labels = [f"{delay*1e6:.0f}us" for delay in STEP_DELAYS] + ["tau"]
        time, (current,) = read_wrdata(folder/"step_sink_iout.txt")
        transistor_steps = step_samples(time, current, delays)
        transistor_settle = step_settling(time, current, full_transistors)
        time, current = run_step(folder, [header, folder/"model_params.spice"],
                                 "NDUT iref out code0 code1 code2 range vdd 0 tusmi_model",
                                 "step_model")
        check_step(time, current, model_fullscale, "step_model")
        model_steps = step_samples(time, current, delays)
        model_settle = step_settling(time, current, model_fullscale)

        full = UNITS*params["iu"]
        figures["model_pole_hz"] = 1/(2*math.pi*tau)
        figures["step_kick_pct"] = (transistor_steps[0]/full - 1)*100
        figures["model_step_kick_pct"] = (model_steps[0]/full - 1)*100
        figures["step_tau_us"] = tau*1e6
        for label, transistor_current, model_current in zip(labels, transistor_steps, model_steps):
            figures[f"step_{label}_ua"] = transistor_current*1e6
            figures[f"model_step_{label}_ua"] = model_current*1e6
        figures["step_settle_us"] = transistor_settle*1e6
        figures["model_step_settle_us"] = model_settle*1e6

        # The worst difference is a share of the transistors' own code-7 current
        # at the sink bench's operating point, not of either sample.
        figures["step_error_fs_pct"] = step_error(model_steps, transistor_steps, full_transistors)
    except (BenchError, FitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for suffix, (frequency, transistors, model_noise) in (("", spectra), ("_low", spectra_low)):
        with open(folder/f"noise{suffix}.csv", "w") as handle:
            handle.write("freq_hz,transistors_pa_rthz,model_pa_rthz\n")
            for f, a, b in zip(frequency, transistors, model_noise):
                handle.write(f"{f:.6g},{a*1e12:.6g},{b*1e12:.6g}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # parameters, in the units of the datasheet
    print(f"iu_ua = {params['iu']*1e6:.5f}")
    print(f"go_pct_per_v = {params['go']*100:.4f}")
    print(f"vk_mv = {params['vk']*1e3:.2f}")
    print(f"mk = {params['mk']:.3f}")
    print(f"gmu_us = {params['gmu']*1e6:.3f}")
    print(f"rf_mohm = {params['rf']*1e-6:.4f}")
    print(f"cg_pf = {params['cg']*1e12:.3f}")
    print(f"cu_pf = {params['cu']*1e12:.4f}")
    print(f"qu_fc = {params['qu']*1e15:.2f}")
    print(f"array_white_pa = {math.sqrt(params['sw'])*1e12:.4f}")
    print(f"array_af = {params['af']:.3f}")
    print(f"shared_white_pa = {math.sqrt(params['sws'])*1e12:.4f}")
    print(f"shared_af = {params['afs']:.3f}")
    print(f"iu_low_ua = {params['iu_low']*1e6:.5f}")
    print(f"gmu_low_us = {params['gmu_low']*1e6:.3f}")
    print(f"array_white_low_pa = {math.sqrt(params['sw_low'])*1e12:.4f}")
    print(f"array_af_low = {params['af_low']:.3f}")
    print(f"shared_white_low_pa = {math.sqrt(params['sws_low'])*1e12:.4f}")
    print(f"shared_af_low = {params['afs_low']:.3f}")
    print(f"gate_white_nv = {math.sqrt(params['svw'])*1e9:.3f}")
    print(f"vx_v = {params['vx']:.4f}")
    print(f"rx_kohm = {params['rx']*1e-3:.3f}")
    print(f"idd_ua = {params['idd']*1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
