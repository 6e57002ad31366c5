"""Parameters of the real-number model from block runs at the corner, and the model's runner."""

import math
import os
import re
import subprocess
from pathlib import Path

import code_density
import dac_sweep
import spicedeck
from power_total import ReadError, read_figure

ROOT = spicedeck.ROOT
BENCHES = ROOT / "benches"
MODEL = ROOT / "build" / "model" / "yelcap_sar_model"
LEG_COMMON_MODE_V = 0.6
# One run at full scale puts the P leg at 1.2 V and the N leg at 0 V. The legs are
# the same circuit, so each leg's table takes the other leg's reading at the other
# end; the comparator's own mismatch reaches the model through its offset.
CHARGE_INPUT_V = 1.2
RON_POINTS = (("0v1", 0.1), ("0v3", 0.3), ("0v5", 0.5), ("0v7", 0.7), ("0v9", 0.9), ("1v1", 1.1), ("1v2", 1.2))
HOLD_POINTS = (("0", 0.0), ("06", 0.6), ("12", 1.2))
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(RuntimeError):
    pass


# NUMBERS FROM THE NETLISTS

def spice_number(text):
    """A SPICE value such as 3f, 1.2, 25 or 2n."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def element_value(path, name):
    """The value of the two-terminal element NAME in a netlist file."""
    values = re.findall(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)", Path(path).read_text())
    if len(values) != 1:
        raise ModelError(f"{path} has {len(values)} elements named {name}, not one")
    return spice_number(values[0])


# BLOCK RUNS

def decks():
    """The parameter decks of one corner and sample, each with its settings."""
    return {
        "dac_weights": spicedeck.compose(BENCHES / "dac_weights.sp"),
        "bootstrap": spicedeck.compose(BENCHES / "bootstrap.sp"),
        "preamp_noise": spicedeck.compose(BENCHES / "preamp_noise.sp"),
        "comparator_offset": spicedeck.compose(BENCHES / "comparator_offset.sp"),
        "preamp_charge": spicedeck.compose(BENCHES / "preamp_charge.sp", settings={"inputs": f"( {CHARGE_INPUT_V:g} )"}),
    }


def from_logs(logs, temperature_c):
    """The model's parameters from the logs of the parameter decks."""
    try:
        return parameters(logs, temperature_c)
    except (ReadError, ValueError) as error:
        raise ModelError(str(error)) from None


def parameters(logs, temperature_c):
    weights_log, switch_log = logs["dac_weights"], logs["bootstrap"]
    board = BENCHES / "converter_board.sp"
    wire_f = element_value(ROOT / "spice" / "yelcap_sar.spice", "Cw_top_m_p")
    if element_value(ROOT / "spice" / "yelcap_sar.spice", "Cw_top_m_n") != wire_f:
        raise ModelError("the two top_m wire loads differ")

    # TOP_M LOAD
    # The weights bench carries stand-in loads on top_m. The converter carries the
    # sampling switch and the wire instead, and the comparator's own charge is a
    # table of its own, so each side's weights are rescaled to the converter's total.
    standin_f = read_figure(weights_log, "standin_ff") * 1e-15
    switch_f = read_figure(switch_log, "ctop_hold_ff") * 1e-15
    values = {"vref_v": element_value(board, "Vref_board"), "temp_c": temperature_c,
              "source_ohm": element_value(board, "Rinp"), "noise_on": 1}
    if element_value(board, "Rinn") != values["source_ohm"]:
        raise ModelError("the two input legs have different source resistances")
    context = {"standin_ff": standin_f * 1e15, "switch_ff": switch_f * 1e15, "wire_ff": wire_f * 1e15}
    for side, prefix in (("n", "weight"), ("p", "weight_p")):
        bench_f = read_figure(weights_log, f"ctop_{side}_ff") * 1e-15
        total_f = bench_f - standin_f + switch_f + wire_f
        scale = bench_f / total_f
        values[f"ctop_{side}_f"] = total_f
        for bit, weight_mv in enumerate(dac_sweep.weights_from_log(weights_log, prefix=prefix)):
            values[f"weight_{side}_{bit}_v"] = weight_mv * 1e-3 * scale
        context[f"weights_bench_ctop_{side}_ff"] = bench_f * 1e15
        context[f"weights_scale_{side}"] = scale

    # SAMPLING SWITCH
    values["ron_count"] = len(RON_POINTS)
    for index, (label, vin) in enumerate(RON_POINTS):
        values[f"ron_vin_{index}_v"] = vin
        values[f"ron_{index}_ohm"] = read_figure(switch_log, f"ron_{label}_ohm")
    values["pedestal_count"] = values["leak_count"] = len(HOLD_POINTS)
    for index, (label, vin) in enumerate(HOLD_POINTS):
        values[f"pedestal_vin_{index}_v"] = values[f"leak_vin_{index}_v"] = vin
        values[f"pedestal_{index}_v"] = read_figure(switch_log, f"pedestal_vin{label}_mv") * 1e-3
        values[f"leak_{index}_a"] = read_figure(switch_log, f"leak_vin{label}_na") * 1e-9

    # COMPARATOR
    values["offset_v"] = read_figure(logs["comparator_offset"], "offset_mv") * 1e-3
    values["noise_v"] = read_figure(logs["preamp_noise"], "input_noise_mv") * 1e-3
    charge_log = logs["preamp_charge"]
    if read_figure(charge_log, "input_v_1") != CHARGE_INPUT_V:
        raise ModelError(f"the charge bench's input is not {CHARGE_INPUT_V} V")
    high_leg = read_figure(charge_log, "charge_p_fc_1") * 1e-15
    low_leg = read_figure(charge_log, "charge_n_fc_1") * 1e-15
    values["charge_count"] = 2
    for index, (vin, charge) in enumerate(((LEG_COMMON_MODE_V - CHARGE_INPUT_V / 2, low_leg),
                                           (LEG_COMMON_MODE_V + CHARGE_INPUT_V / 2, high_leg))):
        values[f"charge_vin_{index}_v"] = vin
        values[f"charge_p_{index}_c"] = values[f"charge_n_{index}_c"] = charge
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    return values, context


UNITS = (("_ohm", "ohm"), ("_v", "V"), ("_f", "F"), ("_a", "A"), ("_c", "C"))


def unit(name):
    if name == "temp_c":
        return "C"
    for suffix, label in UNITS:
        if name.endswith(suffix):
            return label
    return ""


def report(values, context):
    """Every parameter with its unit, as lines that are not figures."""
    lines = [f"model parameter {name}: {value:.6g} {unit(name)}".rstrip() for name, value in values.items()]
    lines.append("model parameter noise_v is the preamplifier's .noise estimate, input-referred")
    lines += [f"model load {name}: {value:.6g}" for name, value in context.items()]
    kt = 1.380649e-23 * (values["temp_c"] + 273.15)
    for side in ("p", "n"):
        lines.append(f"model kT/C of side {side}: {math.sqrt(kt / values[f'ctop_{side}_f']) * 1e6:.2f} uV rms")
    return lines


def write_parameters(values, path):
    path.write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))
    return path


# MODEL RUNS

def run_model(params, folder, name, stimulus, conversions, seed, minutes=10):
    """Codes of one model run; stimulus holds the plusargs of the stimulus, without the plus."""
    if not MODEL.exists():
        raise ModelError(f"{MODEL} is not built; run make model")
    codes = Path(folder) / f"{name}.codes"
    arguments = [str(MODEL), f"+params={params}", f"+codes={codes}", f"+seed={seed}", f"+conversions={conversions}"]
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model ran past {minutes} minutes") from None
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{name}: the model failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-300:]}")
    try:
        values = code_density.read_codes(codes).tolist()
    except code_density.MeasurementError as error:
        raise ModelError(f"{name}: {error}") from None
    if len(values) != conversions:
        raise ModelError(f"{name}: {len(values)} codes for {conversions} conversions")
    return values


def block_runs(folder, extra=None):
    """Simulate the parameter decks, and any extra decks, one after the other. Returns the
    model's parameter file and the logs."""
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise ModelError("SIGNOFF_TEMP is not set; run this through signoff")
    logs = spicedeck.run({**decks(), **(extra or {})}, folder)
    values, context = from_logs(logs, float(temperature))
    for line in report(values, context):
        print(line)
    return write_parameters(values, Path(folder) / "model_parameters.txt"), logs


def noise_seed():
    """The model's noise seed, fixed for each mismatch sample."""
    return 1 + int(os.environ.get("SIGNOFF_SEED") or 0)
