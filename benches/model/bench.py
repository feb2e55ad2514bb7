# ------------------------------------------------------------------------------
# bench.py    Model bench: fit, then compare noise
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
from fit import (FitError, density_at, error_db, noise_fit, output_fit,  # noqa: E402
                 pole_fit, read_wrdata, shared_noise_fit, slope, step_charge,
                 step_error, value_at)

DECKS = Path(__file__).resolve().parent
UNITS = 8
FULL_SCALE = 40e-6

# Code edges of the step deck, 0 to 7 and back, and the delays after the step
# up at which the model is held to the transistors.
STEP_UP = 10e-6
STEP_DOWN = 1.01e-3
STEP_DELAYS = (10e-6, 100e-6)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------------

def run_deck(name, folder, includes, outputs, label=None, decks=DECKS):
    """Run decks/name.sp in folder with the includes after its title line.

    The deck and its log are saved under label, default name. Returns the
    figures that the deck echoed as "op_name = value".
    """
    label = label or name
    lines = (Path(decks)/f"{name}.sp").read_text().splitlines(keepends=True)
    deck = [lines[0]] + [f".include {path}\n" for path in includes] + lines[1:]
    path = folder/f"{label}.sp"
    path.write_text("".join(deck))
    for output in outputs:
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
    for output in outputs:
        if not (folder/output).is_file():
            raise BenchError(f"{label}: {output} was not written")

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
    """Transistor block benches; the model's parameters and the code-7 current."""
    params = {}
    wired = root/"benches/tusmi_wired.spice"

    # whole sink
    sink = run_deck("sink", folder, [header, netlist, wired],
                    ["sink_iv.txt", "sink_iref.txt", "sink_noise.txt", "sink_noise0.txt"])
    vout, (iout,) = read_wrdata(folder/"sink_iv.txt")
    params["iu"], params["go"], params["vk"], params["mk"] = output_fit(vout, iout, UNITS)
    iref, (vref,) = read_wrdata(folder/"sink_iref.txt")
    params["iref_nom"] = need(sink, "op_iref", "sink")
    params["vx"] = need(sink, "op_vx", "sink")
    params["rx"] = slope(iref, vref)
    params["idd"] = need(sink, "op_idd", "sink")
    vg = need(sink, "op_vy", "sink")

    # gate-line filter loaded by the array, codes 7 and 0
    line = folder/"line.spice"
    capacitance = {}
    for label, vcode in (("gateline", "{vdd}"), ("gateline_code0", "0")):
        line.write_text(f".param vg={vg:.10g} vcode={vcode}\n")
        gate = run_deck("gateline", folder, [header, netlist, wired, line], ["gateline_ac.txt"], label)
        params["rf"] = need(gate, "op_rf", label)
        response_file = folder/f"{label}_ac.txt"
        (folder/"gateline_ac.txt").replace(response_file)
        frequency, (response,) = read_wrdata(response_file, complex_values=True)
        capacitance[label] = 1/(2*math.pi*params["rf"]*pole_fit(frequency, response))
    params["cg"] = capacitance["gateline"]
    params["cu"] = (capacitance["gateline_code0"] - params["cg"])/(UNITS - 1)

    # array with its gate line held
    array_outputs = ["array_gm.txt", "array_noise.txt", "array_vy.txt"]
    line.write_text(f".param vg={vg:.10g} rline=1m cline=0 vcode={{vdd}}\n")
    held = run_deck("array", folder, [header, netlist, wired, line], array_outputs, "array_held")
    step, (icode,) = read_wrdata(folder/"array_gm.txt")
    params["gmu"] = slope(step, icode)/UNITS
    cgate = need(held, "op_cgate", "array_held")
    frequency, (vy_noise,) = read_wrdata(folder/"array_vy.txt")
    params["svw"], params["svf"], params["afv"] = noise_fit(frequency, vy_noise)

    # array with the line's own impedance, made quiet, codes 7 and 0
    cline = params["cg"] - cgate
    if not 0 < cline < params["cg"]:
        raise BenchError(f"the gates' {cgate:.4g} F does not fit in the line's {params['cg']:.4g} F")
    spectra = []
    for label, vcode in (("array_loaded", "{vdd}"), ("array_loaded_code0", "0")):
        line.write_text(f".param vg={vg:.10g} rline={params['rf']:.10g} cline={cline:.10g} "
                        f"vcode={vcode}\n")
        run_deck("array", folder, [header, netlist, wired, line], array_outputs, label)
        noise_file = folder/f"{label}_noise.txt"
        (folder/"array_noise.txt").replace(noise_file)
        spectra.append(read_wrdata(noise_file))
    (frequency, (array_noise,)), (frequency0, (array_noise0,)) = spectra
    if not np.allclose(frequency, frequency0):
        raise BenchError("the array's noise sweeps have other frequencies")
    own, shared = shared_noise_fit(frequency, array_noise, array_noise0, UNITS)
    params["sw"], params["kf"], params["af"] = own
    params["sws"], params["kfs"], params["afs"] = shared

    # code step, whole sink
    time, current = run_step(folder, [header, netlist, wired],
                             "XDUT iref out code0 code1 code2 vdd 0 tusmi", "step_sink")
    full = need(sink, "op_iout", "sink")
    check_step(time, current, full, "step_sink")
    params["qu"] = step_charge(time, current, STEP_UP, STEP_DELAYS[0], full,
                               UNITS*params["gmu"], params["rf"]*params["cg"],
                               params["cg"], UNITS - 1)

    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
    return params, full


def run_step(folder, includes, instance, label):
    """Run the step deck on one device under test; returns its current."""
    dut = folder/f"{label}_dut.spice"
    dut.write_text(f".param tup={STEP_UP:.10g} tdown={STEP_DOWN:.10g}\n{instance}\n")
    run_deck("step", folder, includes + [dut], ["step_iout.txt"], label)
    data = folder/f"{label}.txt"
    (folder/"step_iout.txt").replace(data)
    time, (current,) = read_wrdata(data)
    return time, current


def check_step(time, current, full, label):
    """The sink must sit at code 0 before the step and reach code 7 after it."""
    start = value_at(time, current, STEP_UP*0.9)
    top = value_at(time, current, STEP_DOWN*0.999)
    if abs(start*UNITS/full - 1) > 0.05:
        raise BenchError(f"{label}: {start:.4g} A before the step is not code 0")
    if abs(top/full - 1) > 0.05:
        raise BenchError(f"{label}: {top:.4g} A before the step back is not code 7")


def step_samples(time, current):
    """Currents at the delays after the step up."""
    return [value_at(time, current, STEP_UP + delay) for delay in STEP_DELAYS]


def write_params(path, params):
    names = ["iu", "iref_nom", "go", "vk", "mk", "vx", "rx", "gmu", "rf", "cg",
             "cu", "qu", "sw", "kf", "af", "sws", "kfs", "afs", "svw", "svf", "afv", "idd"]
    lines = [".model tusmi_model tusmi\n"]
    lines += [f"+ {name:<8} = {params[name]:.8g}\n" for name in names]
    path.write_text("".join(lines))


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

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
        params, full_transistors = measure(folder, header, netlist, root)
        write_params(folder/"model_params.spice", params)
        model = run_deck("model", folder, [header],
                         ["model_iv.txt", "model_noise.txt", "model_noise0.txt"])

        frequency, (transistors,) = read_wrdata(folder/"sink_noise.txt")
        model_frequency, (model_noise,) = read_wrdata(folder/"model_noise.txt")
        if not np.allclose(frequency, model_frequency):
            raise BenchError("the model's noise sweep has other frequencies")
        figures = {}
        for label, f0 in (("100k", 100e3), ("1k", 1e3)):
            figures[f"in_{label}"] = density_at(frequency, transistors, f0)*1e12
            figures[f"model_in_{label}"] = density_at(frequency, model_noise, f0)*1e12

        # code 0
        frequency0, (transistors0,) = read_wrdata(folder/"sink_noise0.txt")
        model_frequency0, (model_noise0,) = read_wrdata(folder/"model_noise0.txt")
        code0_error = error_db(density_at(model_frequency0, model_noise0, 100e3),
                               density_at(frequency0, transistors0, 100e3))
        model_fullscale = need(model, "op_iout", "model")

        # code step, model against transistors
        time, (current,) = read_wrdata(folder/"step_sink.txt")
        transistor_steps = step_samples(time, current)
        time, current = run_step(folder, [header, folder/"model_params.spice"],
                                 "NDUT iref out code0 code1 code2 vdd 0 tusmi_model",
                                 "step_model")
        check_step(time, current, model_fullscale, "step_model")
        model_steps = step_samples(time, current)
        full = UNITS*params["iu"]
        kicks = [(sample/full - 1)*100 for sample in (transistor_steps[0], model_steps[0])]

        # The worst difference is a share of the transistors' own code-7 current
        # at the sink bench's operating point, not of either sample.
        step_error_fs = step_error(model_steps, transistor_steps, full_transistors)
    except (BenchError, FitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    with open(folder/"noise.csv", "w") as handle:
        handle.write("freq_hz,transistors_pa_rthz,model_pa_rthz\n")
        for f, a, b in zip(frequency, transistors, model_noise):
            handle.write(f"{f:.6g},{a*1e12:.6g},{b*1e12:.6g}\n")

    print(f"noise_error_db = {error_db(figures['model_in_100k'], figures['in_100k']):.4f}")
    print(f"noise_error_1k_db = {error_db(figures['model_in_1k'], figures['in_1k']):.4f}")
    print(f"noise_error_code0_db = {code0_error:.4f}")
    for name in ("in_100k", "model_in_100k", "in_1k", "model_in_1k"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"model_fullscale_err_pct = {(model_fullscale/FULL_SCALE - 1)*100:.4f}")
    print(f"model_pole_hz = {1/(2*math.pi*params['rf']*params['cg']):.2f}")
    print(f"step_kick_pct = {kicks[0]:.4f}")
    print(f"model_step_kick_pct = {kicks[1]:.4f}")
    for delay, transistor_current, model_current in zip(STEP_DELAYS, transistor_steps, model_steps):
        label = f"{delay*1e6:.0f}us"
        print(f"step_{label}_ua = {transistor_current*1e6:.4f}")
        print(f"model_step_{label}_ua = {model_current*1e6:.4f}")
    print(f"step_error_fs_pct = {step_error_fs:.4f}")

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
    print(f"gate_white_nv = {math.sqrt(params['svw'])*1e9:.3f}")
    print(f"vx_v = {params['vx']:.4f}")
    print(f"rx_kohm = {params['rx']*1e-3:.3f}")
    print(f"idd_ua = {params['idd']*1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
