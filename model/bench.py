import atexit
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from measure.load_step import step_start, undershoot
from measure.loop import phase_margin
from measure.psrr import psrr_db
from measure.ripple import statistics
from measure.waveform import MeasureError
from model import fit, record

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

STEP_S = 10e-6
TRANSISTOR_STEP_S = step_start(ROOT / "bench" / "load_step.sp")
RECORD_SEED = 7
# make record lengthens the record outside CI
RECORD_S = float(os.environ.get("BLEVREG_RECORD_S", "1.05e-3"))
RIPPLE_START_S = 50e-6
LOOP_LOADS = ["1e-4", "1e-3", "5e-3"]
FIT_LOAD = "1e-4"                   # the step's starting load, whose crossing sets ea's capacitance
SENSE_CURRENTS = ["0", "5e-5"]
ERRORS = ["0", "0.03", "0.4"]
SMALL_ERROR = 0.03
CAP_VSG = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]
SENSE_DRAIN_V = 1.0                 # the sense reference's diode, about
CLOAD_NOMINAL = 1e-9                # cap_mim_m3_1 of 500 by 1000 um, nominal
LINEAR_PARAMETERS = {               # sizes of the drawn core, scaled with the corner's MIM
    "cc": 1.6e-12,
    "cd": 4e-12,
    "cea_vin": 0.35e-12,
}
DESIGN_PARAMETERS = {               # not extracted: the circuit's own ratios and estimates
    "beta": 1.2 / 1.8,
    "vref": 1.2,
    "dead_zone": 0.3,
    "fol_gain": 7,
    "tau_fol": 200e-9,
    "det_gain": 10,
    "cx": 0.2e-12,
    "cds": 0.1e-12,
    "cm_det": 30e-15,
    "is_cas": 20e-6,
    "n_cas": 1.4,
    "is_det": 2e-6,
    "n_det": 1.4,
}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FAILED = re.compile(r"^(error|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# SETTING UP

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff, once a corner")
    return value


def number(name):
    try:
        return float(setting(name))
    except ValueError:
        raise BenchError(f"{name} is not a number: {os.environ[name]!r}") from None


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"placeholders left in a deck: {', '.join(sorted(set(left)))}")
    return text


def bench_deck(name, header, netlist):
    """A testbench of bench/ as it stands, with the corner's header and netlist in place of its cells."""
    lines = (ROOT / "bench" / name).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = (ROOT / "bench" / words[1]).resolve()
            if target.parent.name == "circuit" and target.name != "blevreg.spice":
                continue
            out += target.read_text().splitlines()
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def corner_lines(header):
    """The header's temperature and parameters, for the model decks, which need no kit models."""
    keep = [line for line in Path(header).read_text().splitlines()
            if re.match(r"\.(temp|param|option)\b", line, re.IGNORECASE)]
    if not any(line.lower().startswith(".temp") for line in keep):
        raise BenchError(f"{header} sets no temperature")
    return "\n".join(keep) + "\n"


# RUNNING NGSPICE

class Run:
    def __init__(self, folder, name, text):
        self.folder = folder
        self.name = name
        (folder / f"{name}.sp").write_text(text)
        self.log = folder / f"{name}.log"
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                            stdout=log, stderr=subprocess.STDOUT)

    def stop(self):
        """Ends the simulation if the bench stops before waiting for it."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def wait(self):
        status = self.process.wait()
        text = self.log.read_text(errors="replace")
        problem = FAILED.search(text)
        if status != 0 or problem:
            reason = problem.group(0).strip() if problem else f"exit status {status}"
            raise BenchError(f"ngspice failed on {self.name}.sp ({reason}); see {self.log}")
        return text


def simulate(folder, name, text):
    return Run(folder, name, text).wait()


def echoed(text, tag, columns):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            if len(words) != columns + 1:
                raise BenchError(f"a '{tag}' line has {len(words) - 1} values, not {columns}: {line!r}")
            rows.append([float(word) for word in words[1:]])
    if not rows:
        raise BenchError(f"no '{tag}' line in the log")
    return np.array(rows)


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{name} is not printed")
    return float(found[-1])


# BLOCK EXTRACTION

def pass_device(folder, values, vdd, ut):
    text = simulate(folder, "pass", fill((DECKS / "pass.sp").read_text(), dict(
        values, VSENSE=SENSE_DRAIN_V, GATE_HIGH=f"{vdd - 0.3:.4f}", GATE_LOW=f"{vdd - 2.2:.4f}",
        CAP_VSG=" ".join(f"{v:g}" for v in CAP_VSG), VDD=vdd)))
    gate, (drain, sense) = waveform.read(folder / "pass_1v8.txt", 2)
    gate_low, (drain_low, _) = waveform.read(folder / "pass_1v5.txt", 2)
    if not np.allclose(gate, gate_low):
        raise BenchError("the two pass sweeps differ in their gate points")
    vsg = vdd - gate
    vsd = vdd - 1.8
    lam = fit.channel_modulation(drain_low, drain, vdd - 1.5, vsd)
    specific, slope, threshold, error = fit.fit_ekv(vsg, drain, ut)
    keep = drain > 10e-6
    ratio = float(np.median(sense[keep] / drain[keep]))

    caps = echoed(text, "gate_cap", 3)
    order = np.argsort(caps[:, 0])
    caps = caps[order]
    at = [fit.ekv_current(v, specific, slope, threshold, ut) for v in caps[:, 0]]
    between = (np.array(at) >= 0.1e-3) & (np.array(at) <= 5e-3)
    if not np.any(between):
        between = np.argsort(np.abs(np.log(np.array(at) / 1e-3)))[:2]
    cgate = float(np.mean(caps[between, 1]))
    cdrain = float(np.mean(caps[between, 2]))
    cload = float(echoed(text, "load_cap", 1)[0, 0])
    return {
        "is_pass": specific / (1 + lam * vsd),
        "n_pass": slope,
        "vt0_pass": threshold,
        "lambda_pass": lam,
        "sense_ratio": ratio,
        "cgs_pass": cgate - cdrain,
        "cgd_pass": cdrain,
        "cload": cload,
    }, {"pass_fit_error_pct": 100 * (math.exp(error) - 1)}


def ota_block(text, ut):
    rows = echoed(text, "ota", 7)

    def row(sense, error):
        match = rows[(np.isclose(rows[:, 0], float(sense))) & (np.isclose(rows[:, 1], float(error)))]
        if len(match) != 1:
            raise BenchError(f"no single OTA point at sense {sense} and error {error}")
        return match[0]

    base, loaded = row(0, 0), row(SENSE_CURRENTS[1], 0)
    boosted, boosted_loaded = row(0, ERRORS[2]), row(SENSE_CURRENTS[1], ERRORS[2])
    small = row(0, SMALL_ERROR)
    sense = float(SENSE_CURRENTS[1])
    tail_fix = base[2]
    boost = boosted[2] / tail_fix
    k_boost = 1 - 1 / boost
    if not 0 < k_boost < 1:
        raise BenchError(f"the OTA boost of {boost:.3g} gives no bounded tail")
    slope = fit.fit_pair_slope(SMALL_ERROR, small[2] / tail_fix, k_boost, DESIGN_PARAMETERS["dead_zone"], ut)
    tail_share = (loaded[2] - base[2]) / sense
    limit = fit.fit_tail_limit(loaded[2] / (1 - k_boost), boosted_loaded[2])
    fol_gain = DESIGN_PARAMETERS["fol_gain"]
    fol_fix = base[5] - fol_gain * base[2]
    fol_share = ((loaded[5] - fol_gain * loaded[2]) - fol_fix) / sense
    return {
        "tail_fix": tail_fix,
        "tail_share": tail_share,
        "tail_max": limit,
        "k_boost": k_boost,
        "n_pair": slope,
        "cb_fix": base[3],
        "cb_share": (loaded[3] - base[3]) / sense,
        "i_floor": base[4],
        "fol_fix": max(fol_fix, 0.0),
        "fol_share": max(fol_share, 0.0),
        "i_det": base[6],
    }, {"ota_boost": boost}


def crossings(folder, prefix, loads):
    found = {}
    for load in loads:
        f, (gain,) = waveform.read(folder / f"{prefix}{load}", 1, complex_values=True)
        waveform.require_frequency(f)
        found[load] = phase_margin(f, gain)
    return found


# MODEL

def parameter_file(path, parameters):
    lines = [".model blevreg_fit blevreg"]
    lines += [f"+ {name}={value:.6g}" for name, value in sorted(parameters.items())]
    lines += [".subckt blevreg_model vin vout vss gate pgate",
              "nreg vin vout vss gate pgate blevreg_fit",
              ".ends blevreg_model"]
    path.write_text("\n".join(lines) + "\n")


class Model:
    def __init__(self, folder, values):
        self.folder = folder
        self.values = values
        self.count = 0

    def run(self, deck, parameters, extra=None):
        self.count += 1
        name = f"parameters_{self.count}.spice"
        parameter_file(self.folder / name, parameters)
        return simulate(self.folder, deck, fill((DECKS / f"{deck}.sp").read_text(),
                                                dict(self.values, PARAMETERS=name, **(extra or {}))))

    def crossing(self, parameters, load):
        self.run("model_loop", parameters, {"LOADS": load})
        return crossings(self.folder, "model_loop", [load])[load]


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    vdd = number("SIGNOFF_VDD")
    temp = number("SIGNOFF_TEMP")
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    osdi = folder / "blevreg.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "blevreg.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed: {built.stderr.strip() or built.stdout.strip()}")
    (folder / "corner.spice").write_text(corner_lines(header))
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CORNER": "corner.spice", "OSDI": osdi}

    # TRANSISTOR LOAD STEP, in a second process beside the block simulations
    step_run = Run(folder, "load_step", bench_deck("load_step.sp", header, netlist))
    atexit.register(step_run.stop)

    # BLOCKS
    parameters = dict(DESIGN_PARAMETERS)
    pass_parameters, figures = pass_device(folder, values, vdd, ut)
    parameters.update(pass_parameters)
    cap_scale = parameters["cload"] / CLOAD_NOMINAL
    parameters.update({name: value * cap_scale for name, value in LINEAR_PARAMETERS.items()})
    parameters.update({"is_fol": parameters["is_pass"] / 10, "n_fol": parameters["n_pass"],
                       "vt0_fol": parameters["vt0_pass"]})

    ota_text = simulate(folder, "ota", fill((DECKS / "ota.sp").read_text(), dict(
        values, SENSE=" ".join(SENSE_CURRENTS), ERROR=" ".join(ERRORS))))
    ota_parameters, ota_figures = ota_block(ota_text, ut)
    parameters.update(ota_parameters)
    figures.update(ota_figures)

    loop_text = bench_deck("loop.sp", header, netlist)
    loop_text = re.sub(r"^foreach load .*$", "foreach load " + " ".join(LOOP_LOADS), loop_text, flags=re.MULTILINE)
    simulate(folder, "loop", loop_text)
    transistor_loop = crossings(folder, "loop", LOOP_LOADS)

    step_text = step_run.wait()

    # MODEL: ea's capacitance from the crossing at the fit load
    model = Model(folder, values)
    target = transistor_loop[FIT_LOAD][1]
    cea = fit.log_bisect(lambda c: model.crossing(dict(parameters, cea=c), FIT_LOAD)[1],
                         target, 0.05e-12, 20e-12, rising=False, steps=14)
    parameters["cea"] = cea
    model.run("model_loop", parameters, {"LOADS": " ".join(LOOP_LOADS)})
    model_loop = crossings(folder, "model_loop", LOOP_LOADS)
    parameter_file(folder / "parameters.spice", parameters)

    # LOAD STEP, transistors and model
    if printed(step_text, "enabled") != 1:
        raise BenchError("the transistor load step did not start from the enabled, regulating state")
    t, (vout,) = waveform.read(folder / "load_step.txt", 1)
    waveform.require_time(t)
    _, transistor_dip = undershoot(t, vout, TRANSISTOR_STEP_S)
    model.run("model_step", parameters)
    t, (vout,) = waveform.read(folder / "model_step.txt", 1)
    waveform.require_time(t)
    model_base, model_dip = undershoot(t, vout, STEP_S)

    # SUPPLY REJECTION, model
    model.run("model_psrr", parameters)
    f, (vout_ac, _, vin_ac) = waveform.read(folder / "model_psrr.txt", 3, complex_values=True)
    waveform.require_frequency(f)
    model_psrr = psrr_db(f, vout_ac, vin_ac, 1e5)

    # LOAD RECORD
    times, currents = record.load_record(RECORD_SEED, RECORD_S)
    record.write_pwl(folder / "load_record.txt", times, currents)
    model.run("model_ripple", parameters, {"RECORD": "load_record.txt", "STEP": "2n", "STOP": f"{RECORD_S:g}"})
    t, (vout,) = waveform.read(folder / "model_ripple.txt", 1)
    ripple = statistics(t, vout, RIPPLE_START_S)

    figures.update({
        "undershoot_err_pct": 100 * abs(model_dip - transistor_dip) / transistor_dip,
        "undershoot_transistors_mv": transistor_dip * 1e3,
        "undershoot_model_mv": model_dip * 1e3,
        "model_vout": model_base,
        "model_psrr_100k_db": model_psrr,
        "ripple_rms_mv": ripple["ripple_rms_mv"],
        "ripple_pp_mv": ripple["ripple_pp_mv"],
        "ripple_p999_mv": ripple["ripple_p999_mv"],
        "sense_ratio": parameters["sense_ratio"],
        "record_mean_ma": float(np.sum((currents[1:] + currents[:-1]) * np.diff(times)) / 2 / times[-1] * 1e3),
    })
    for load in LOOP_LOADS:
        tag = f"{float(load) * 1e3:g}ma".replace(".", "p")
        figures[f"crossing_{tag}_mhz"] = transistor_loop[load][1] / 1e6
        figures[f"model_crossing_{tag}_mhz"] = model_loop[load][1] / 1e6
    for name in ["is_pass", "n_pass", "vt0_pass", "cgs_pass", "cgd_pass", "cload",
                 "tail_fix", "tail_share", "k_boost", "n_pair", "cb_fix", "cb_share", "cea"]:
        figures[f"param_{name}"] = parameters[name]
    waveform.report(figures)
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        raise SystemExit(1) from None
