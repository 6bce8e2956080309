# ---------------------------------------------------------------------------
# bench.py                model fit and settling comparison at one corner
# ---------------------------------------------------------------------------
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))
import fit  # noqa: E402
import waveform  # noqa: E402

OSDI = ROOT / "build" / "model" / "wakefd.osdi"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
HIERARCHICAL = re.compile(r"v\(x[\w]*\.[\w.]*\)", re.IGNORECASE)
TROUBLE = re.compile(r"^\s*(error|fatal)|simulation interrupted|timestep too small|singular matrix",
                     re.IGNORECASE)
MODEL_PORTS = ["vdd", "vss", "iref", "vcm", "sump", "sumn", "outp", "outn", "senp", "senn"]

# openloop is run with ideal loads of two sizes, so that the core's own
# output capacitance can be told from the load
LOADS = (2e-12, 3e-12)

# Cf + C1 + wire load on each summing node, the fixed part of the feedback
# factor's denominator
SUMMING_FIXED = 1.52e-12

# the bench's reference current and its parallel resistance
IREF, RREF = 20e-6, 10e6

# largest distance of a kick's final common mode from vcm, as the settle bench allows
CM_FINAL = 0.02

SWING_CM = "1.2"
SWING_LIMIT = 0.8
ITERATIONS = 8
TOLERANCE = 0.02
MARGIN_TOLERANCE = 1.0

# after the last round a fit within this is kept, and its error printed
ACCEPTED = 0.05


def fail(message):
    raise SystemExit(f"model: error: {message}")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ports(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail(f"cells/{cell}.sp has no .subckt {cell}")
    return match[1].split()


def instance_nets(line, cell):
    fields = line.split()
    names = ports(cell)
    if len(fields) != len(names) + 2 or fields[-1] != cell:
        fail(f"cannot read the {cell} instance '{line.strip()}'")
    return dict(zip(names, fields[1:-1]))


def card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model wakefd_fit wakefd_amp {values}"


def assemble(bench, parameters=None, loads=None):
    """A bench deck with the corner's header and netlist, on the transistors,
    or on the model when parameters are given."""
    source = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    out = [source[0],
           f".include {os.environ['SIGNOFF_HEADER']}",
           f".include {os.environ['SIGNOFF_NETLIST']}"]
    if parameters is not None:
        out.append(card(parameters))
    blocks = {}
    for line in source[1:]:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered == ".include ../cells/wakefd.sp":
            top = "model/top.sp" if parameters is not None else "cells/wakefd.sp"
            out.append(f".include {ROOT / top}")
            continue
        fields = stripped.split()
        if loads is not None and len(fields) >= 4 and fields[3] == "cap_cmim" \
                and fields[0].lower().startswith("xcl"):
            out.append(f"c{fields[0][1:]} {fields[1]} {fields[2]} {loads:g}")
            continue
        if parameters is not None:
            if fields and fields[-1] in ("bias", "ota") and fields[0].lower().startswith("x"):
                blocks[fields[-1]] = instance_nets(stripped, fields[-1])
                if len(blocks) == 2:
                    nets = [blocks["ota"].get(port) or blocks["bias"][port] for port in MODEL_PORTS]
                    out.append(f"namp {' '.join(nets)} wakefd_fit")
                continue
            # the model has no inner nodes to probe
            if HIERARCHICAL.search(line):
                if lowered.startswith((".save", "wrdata")):
                    line = HIERARCHICAL.sub("", line)
                    if len(line.split()) < 2 + lowered.startswith("wrdata"):
                        continue
                else:
                    continue
            if lowered == ".control":
                out.extend([line, f"pre_osdi {OSDI}"])
                continue
        out.append(line)
    if parameters is not None and len(blocks) == 1:
        fail(f"benches/{bench}.sp instantiates only one of bias and ota")
    return "\n".join(out) + "\n"


def printed(output):
    """Figures printed as 'name = value', names in lower case."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def simulate(name, text):
    """Runs one deck in its own folder under the run folder and returns its
    printed figures and the folder."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                             capture_output=True, text=True)
    (folder / "run.log").write_text(process.stdout + process.stderr)
    for line in (process.stdout + process.stderr).splitlines():
        if TROUBLE.search(line):
            fail(f"{name}: ngspice reports '{line.strip()}' ({folder / 'run.log'})")
    if process.returncode != 0:
        fail(f"{name}: ngspice exited {process.returncode} ({folder / 'run.log'})")
    return printed(process.stdout), folder


def need(figures, name, run):
    if name not in figures:
        fail(f"{run} printed no {name}")
    return figures[name]


def table(folder, file, columns):
    names, data = waveform.read(str(folder / file), len(columns),
                                scale=("time", "frequency", "v-sweep"))
    found = waveform.locate(str(folder / file), names, columns)
    return [data[:, found[column]] for column in columns]


# ---------------------------------------------------------------------------
# Measurements, the same on transistors and model
# ---------------------------------------------------------------------------

def openloop(label, parameters=None, loads=LOADS[0]):
    figures, folder = simulate(label, assemble("openloop", parameters, loads))
    frequency, real, imag = table(folder, "openloop_ac.txt", ["frequency", "gain_re", "gain_im"])
    try:
        a0, f1, f2 = fit.two_pole(frequency, real + 1j * imag)
    except fit.FitError as error:
        fail(f"{label}: {error}")
    return {"a0": a0, "f1": f1, "f2": f2, "gbw": a0 * f1,
            "adm_db": need(figures, "adm_db", label), "folder": folder}


def loop(label, parameters=None):
    figures, _ = simulate(label, assemble("loop", parameters))
    return {name: need(figures, name, label)
            for name in ("pm_dm_deg", "fc_dm_mhz", "pm_cm_deg", "fc_cm_mhz")}


def slew(label, parameters=None):
    _, folder = simulate(label, assemble("slew", parameters))
    time, outp, outn, vcm = table(folder, "slew.txt", ["time", "v(outp)", "v(outn)", "v(vcm)"])
    cm = 0.5 * (outp + outn)
    vod = outp - outn
    steps = {"dm_up": (vod, 20e-9, 220e-9), "dm_down": (vod, 220e-9, 420e-9),
             "cm_up": (cm, 523.1e-9, 720e-9), "cm_down": (cm, 723.1e-9, 920e-9)}
    result = {}
    for name, (signal, start, stop) in steps.items():
        try:
            initial, final, duration = fit.transition(time, signal, start, stop)
        except fit.FitError as error:
            fail(f"{label}: {name}: {error}")
        result[name] = duration
        result[name + "_size"] = final - initial

        # a latched loop would be timed against the wrong final level
        if name.startswith("cm_") and abs(final - vcm[time <= stop][-1]) > CM_FINAL:
            fail(f"{label}: {name} ends {(final - vcm[time <= stop][-1]) * 1e3:+.1f} mV "
                 f"from vcm, more than {CM_FINAL * 1e3:g} mV")
    # The transistors must make the step of a gain of 2. The model is judged
    # against the transistors' own step by the fit, which a faulty circuit's
    # shorter step must not stop before the gain is fitted.
    for name in ("dm_up", "dm_down") if parameters is None else ():
        if abs(abs(result[name + "_size"]) - 1.6) > 0.16:
            fail(f"{label}: {name} is a step of {result[name + '_size']:.4g} V, "
                 f"not the 1.6 V that a gain of 2 gives")
    return result


def swing(label, parameters=None):
    _, folder = simulate(label, assemble("cmerr", parameters))
    vod, vocm = table(folder, f"cmerr_{SWING_CM}.txt", ["vod", "vocm"])
    return vod, vocm


def settle(label, parameters=None):
    _, folder = simulate(label, assemble("settle", parameters))
    config = tomllib.loads((ROOT / "signoff" / "wakefd.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "settle")
    options = shlex.split(post)[3:]
    if parameters is not None:
        options = [option for option in options if not option.startswith("--weight")
                   and not option.startswith(("vbp=", "vbn=", "vbt=", "vbi=", "vbpc=", "vbnc="))]
        options.append("--no-lines")
    process = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "settle.py"), "settle.txt", *options],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True)
    if process.returncode != 0:
        fail(f"{label}: settle.py: {process.stderr.strip() or process.stdout.strip()}")
    figures = printed(process.stdout)
    return {side: need(figures, f"t_{side}_ns", label) for side in ("gnd", "vdd")}


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def static_parameters(folder):
    """Swing limits from the open-loop sweep, supply current and reference
    pin from its null point."""
    _, outp, outn = table(folder, "openloop_dc.txt", ["v-sweep", "v(outp)", "v(outn)"])
    vod, supply, reference = table(folder, "openloop_null.txt", ["vod", "i(vsup)", "v(iref)"])
    order = np.argsort(vod)
    current = -np.interp(0.0, vod[order], supply[order])
    level = np.interp(0.0, vod[order], reference[order])
    into_reference = IREF + (float(os.environ["SIGNOFF_VDD"]) - level) / RREF
    return {"vomax": max(outp.max(), outn.max()), "vomin": min(outp.min(), outn.min()),
            "idd": current - into_reference, "riref": level / into_reference}


def misfit(target, model):
    return model / target - 1


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            fail(f"${name} is not set; run this bench through signoff")
    if not OSDI.is_file():
        fail(f"{OSDI} is missing; make builds it")

    # transistors
    wide = {load: openloop(f"transistor_openloop_{index}", loads=load)
            for index, load in enumerate(LOADS)}
    target_loop = loop("transistor_loop")
    target_slew = slew("transistor_slew")
    vod_t, vocm_t = swing("transistor_swing")
    target_settle = settle("transistor_settle")

    # first estimates
    first, second = (wide[load] for load in LOADS)
    try:
        gm, cout = fit.output_capacitance(first["gbw"], LOADS[0], second["gbw"], LOADS[1])
    except fit.FitError as error:
        fail(str(error))
    load = LOADS[0] + cout + 0.35e-12
    parameters = {
        "gm": gm, "islew": abs(target_slew["dm_up_size"]) * 0.6 / target_slew["dm_up"] * load,
        "rout": first["a0"] / gm, "cout": cout, "cin": 0.3e-12, "fp2": first["f2"],
        "gcm": 2 * math.pi * target_loop["fc_cm_mhz"] * 1e6 * load,
        "icmup": abs(target_slew["cm_up_size"]) * 0.6 / target_slew["cm_up"] * load,
        "icmdn": abs(target_slew["cm_down_size"]) * 0.6 / target_slew["cm_down"] * load,
        "fpcm": fit.pole_for_margin(target_loop["fc_cm_mhz"] * 1e6, 1e12, 90.0,
                                    target_loop["pm_cm_deg"]),
        "e0": 0.0, "k2": 0.0}

    # the current an output keeps past its swing limits is not measured; the
    # mean of the loop's two current limits stands for it
    parameters["ibal"] = 0.5 * (parameters["icmup"] + parameters["icmdn"])
    parameters.update(static_parameters(first["folder"]))

    # calibration on the same benches
    secant = fit.Secant()
    for iteration in range(1, ITERATIONS + 1):
        model_open = openloop("model_openloop", parameters)
        model_loop = loop("model_loop", parameters)
        model_slew = slew("model_slew", parameters)
        errors = {
            "gbw": misfit(first["gbw"], model_open["gbw"]),
            "a0": misfit(first["a0"], model_open["a0"]),
            "f2": misfit(first["f2"], model_open["f2"]),
            "fc_dm": misfit(target_loop["fc_dm_mhz"], model_loop["fc_dm_mhz"]),
            "fc_cm": misfit(target_loop["fc_cm_mhz"], model_loop["fc_cm_mhz"]),
            "cm_up": misfit(target_slew["cm_up"], model_slew["cm_up"]),
            "cm_down": misfit(target_slew["cm_down"], model_slew["cm_down"]),
            "dm": misfit(target_slew["dm_up"] + target_slew["dm_down"],
                         model_slew["dm_up"] + model_slew["dm_down"])}
        margin = model_loop["pm_cm_deg"] - target_loop["pm_cm_deg"]
        print(f"fit {iteration}: " + " ".join(f"{name} {value:+.3%}" for name, value in errors.items())
              + f" pm_cm {margin:+.2f} deg", file=sys.stderr)
        # A transistor margin beyond what one pole leaves is matched as
        # closely as the highest pole allows.
        highest = parameters["fpcm"] >= 0.99 * fit.HIGHEST_POLE * model_loop["fc_cm_mhz"] * 1e6
        margin_fitted = abs(margin) < MARGIN_TOLERANCE or (margin < 0 and highest)
        worst = max(abs(value) for value in errors.values())
        if worst < TOLERANCE and margin_fitted:
            break
        if iteration == ITERATIONS:
            if worst < ACCEPTED and margin_fitted:
                break
            fail(f"the fit does not converge within {ITERATIONS} rounds: "
                 + ", ".join(f"{name} {value:+.2%}" for name, value in errors.items())
                 + f", pm_cm {margin:+.2f} deg")
        gm_before = parameters["gm"]
        parameters["gm"] /= 1 + errors["gbw"]
        parameters["rout"] *= gm_before / parameters["gm"] / (1 + errors["a0"])
        parameters["fp2"] /= 1 + errors["f2"]
        parameters["cin"] = fit.input_capacitance(parameters["cin"], SUMMING_FIXED,
                                                  model_loop["fc_dm_mhz"],
                                                  target_loop["fc_dm_mhz"])
        parameters["gcm"] /= 1 + errors["fc_cm"]
        parameters["fpcm"] = fit.pole_for_margin(model_loop["fc_cm_mhz"] * 1e6,
                                                 parameters["fpcm"],
                                                 model_loop["pm_cm_deg"],
                                                 target_loop["pm_cm_deg"])
        for name, error in (("icmup", errors["cm_up"]), ("icmdn", errors["cm_down"]),
                            ("islew", errors["dm"])):
            parameters[name] = secant.step(name, parameters[name], error)
        parameters["ibal"] = 0.5 * (parameters["icmup"] + parameters["icmdn"])

    # common-mode error beyond the model's own
    vod_m, vocm_m = swing("model_swing", parameters)
    order = np.argsort(vod_m)
    try:
        e0, k2, residual = fit.swing_error(
            vod_t, vocm_t - np.interp(vod_t, vod_m[order], vocm_m[order]), SWING_LIMIT)
    except fit.FitError as error:
        fail(str(error))
    parameters["e0"], parameters["k2"] = e0, k2
    (Path(os.environ["SIGNOFF_DIR"]) / "wakefd_fit.model").write_text(card(parameters) + "\n")

    # settling, model against transistors
    model_settle = settle("model_settle", parameters)
    errors = {side: abs(model_settle[side] / target_settle[side] - 1) for side in ("gnd", "vdd")}

    waveform.report([
        ("settle_err_pct", 100 * max(errors.values())),
        ("fit_err_pct", 100 * worst), ("fit_margin_deg", margin),
        ("t_gnd_ns", target_settle["gnd"]), ("t_vdd_ns", target_settle["vdd"]),
        ("t_gnd_model_ns", model_settle["gnd"]), ("t_vdd_model_ns", model_settle["vdd"]),
        ("adm_db", 20 * math.log10(parameters["gm"] * parameters["rout"])),
        ("gm_ms", parameters["gm"] * 1e3), ("rout_mohm", parameters["rout"] * 1e-6),
        ("cout_pf", parameters["cout"] * 1e12), ("cin_pf", parameters["cin"] * 1e12),
        ("fp2_mhz", parameters["fp2"] * 1e-6), ("islew_ma", parameters["islew"] * 1e3),
        ("gcm_ms", parameters["gcm"] * 1e3), ("icmup_ma", parameters["icmup"] * 1e3),
        ("icmdn_ma", parameters["icmdn"] * 1e3), ("fpcm_mhz", parameters["fpcm"] * 1e-6),
        ("e0_mv", e0 * 1e3), ("k2_mv_per_v2", k2 * 1e3), ("swing_fit_mv", residual * 1e3),
        ("ibal_ma", parameters["ibal"] * 1e3), ("vomax_v", parameters["vomax"]), ("vomin_v", parameters["vomin"]),

        ("idd_ma", parameters["idd"] * 1e3), ("riref_kohm", parameters["riref"] * 1e-3)])


if __name__ == "__main__":
    main()
