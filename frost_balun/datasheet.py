"""Datasheet of frost-balun from the last signoff run."""

import argparse
import contextlib
import csv
import io
import json
import math
import os
import re
import shutil
import sys
import tempfile
import time
import tomllib

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from frost_balun import measure
from frost_balun.model import read_fixture

CONFIG = os.path.join("signoff", "frost-balun.toml")
RUN = os.path.join("build", "signoff", "frost-balun")
RC_CONFIG = os.path.join("signoff", "lna_rc.toml")
RC_RUN = os.path.join("build", "signoff", "lna_rc")
OUTPUT = os.path.join("doc", "datasheet.md")
SPREAD = os.path.join("build", "model", "phase_spread.txt")
PENDING = os.path.join("signoff", "pending")
README = "README.md"
FIXTURE = os.path.join("bench", "fixture.sp")
TOP = os.path.join("circuit", "lna.sp")
CORE_NETLIST = os.path.join("circuit", "lna_core.sp")
COMMAND = "make datasheet"
GENERATOR = "python3 -m frost_balun.datasheet"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_FIGURES = ["gain_model_db", "gain_lna_db", "gain_error_db", "nf_model_5g_db", "nf_lna_5g_db"]
PARASITICS = {"c": "C only", "rc": "R and C", "r": "R only"}
NOISE_ROWS = 8
PLOT_BAND = (1e9, 8e9)
DPI = 100

LABELS = {
    "gain": "Differential gain, least in 3.0 to 5.0 GHz",
    "s11": "S11, largest in band",
    "nf": "Noise figure, largest in band",
    "amplitude_imbalance": "Amplitude imbalance, largest in band",
    "phase_imbalance": "Phase imbalance, largest in band",
    "phase_imbalance_3sigma": "Phase imbalance at 4 GHz, mean and 3 sigma of the samples",
    "power": "Total power, bias included",
    "function_typ": "Transient gain of a 4 GHz tone at tt",
    "function": "Transient gain of a 4 GHz tone",
    "stability": "Stability factor mu, 0.1 to 20 GHz",
    "kick": "Later over earlier peak after kicks into outp, vb1 and the supply",
    "startup": "Reference current after a 1 ms supply ramp, over a 1 ns step",
    "model_agreement": "Model gain at 4 GHz less the transistors' gain",
    "nf_typ": "Noise figure at tt",
    "iip3": "IIP3 at tt",
    "area": "Area of the drawn core",
    "startup_off": "Start-up branch current over iref at 1 ms",
    "startup_alive": "Smaller reference current at 1 ms",
    "bias_startup": "Supply current after a 1 ms ramp, over the operating point's",
    "bias_startup_alive": "Supply current after a 1 ms ramp",
    "bias_restart": "vb3 after a dead cascode-bias start, over the operating point's",
    "vb3_headroom": "Headroom across the vb3 source PMOS",
    "supply_current_spread": "Supply current, sigma over mean of the samples",
    "nf_mismatch": "Noise figure, worst mismatch sample",
    "s11_mismatch": "S11, worst mismatch sample",
    "vb3_headroom_mismatch": "vb3 headroom, worst mismatch sample",
    "nf_gate_resistance": "Noise figure with 0.13 dB per ohm of drawn gate resistance",
    "gate_resistance": "M1's whole gate resistance",
    "resistor_noise": "Noise of a lone res_high_po over 4kTR",
    "nf_margin": "Noise figure at ss_hot, held 0.3 dB inside the limit",
    "supply_current": "Supply current at tt",
    "step_6db": "The -6 dB step at 4 GHz, against high gain",
    "step_12db": "The -12 dB step at 4 GHz, against high gain",
    "step_flatness": "Each step's largest departure from its 4 GHz value in band",
    "s11_step": "S11 in each step, largest in band",
    "amplitude_imbalance_step": "Amplitude imbalance in each step, largest in band",
    "phase_imbalance_step": "Phase imbalance in each step, largest in band",
    "stability_step": "Stability factor mu in each step, 0.1 to 20 GHz",
    "supply_current_step": "Supply current in each step over high gain's",
    "nf_step_6db": "Noise figure in the -6 dB step, largest in band",
    "nf_step_12db": "Noise figure in the -12 dB step, largest in band",
    "power_step": "Total power in the -6 and -12 dB steps",
    "model_step": "Model gain at 4 GHz less the transistors' in each step",
    "step_vb3_dip": "vb3's dip through a walk to -12 dB and back",
    "step_d1_headroom": "d1 above M1's saturation voltage through the walks",
    "step_mixer_cm": "Common mode at the mixer's gates through the walks",
    "step_walked": "Outputs' DC rise at -12 dB",
    "logic_bench": "gain_ctrl outputs that differ from its reference model",
    "logic_reset": "gain_ctrl outputs unknown or floating after reset",
}

# figures that the drawn geometry gives, not a simulation of the core alone
GEOMETRY_VIEWS = {
    "noise.m1_gate_ohm": "drawn layout (gate geometry)",
    "noise.nf_gate_db": "{view}, plus the drawn gate resistance",
}

# the extracted core's devices by gate and channel nets, or by the two ends of a resistor
DEVICE_NAMES = {
    ("g1", ("d1", "vss")): "M1",
    ("xstages_g2", ("d2", "vss")): "M2",
    ("xbalancer_g3", ("d1", "outn")): "M3",
    ("xbalancer_g4", ("d2", "outp")): "M4",
    ("outn", "tapn"): "R_D, outn side",
    ("outp", "tapp"): "R_D, outp side",
    ("fb", "g1"): "R_F",
}
BENCH_NAMES = {
    "xcoils.rlg": "loss of L_g",
    "xcoils.rl2": "loss of L2",
    "xcoils.rl1n": "loss of L1",
    "xcoils.rl1p": "loss of L1",
    "xlna.xreference": "reference",
    "xmixer": "mixer load",
}

PINS = {
    "rfin": ("in", "RF input, 50 ohm in band", "antenna pad through L_g ({lg}), pad as in Operating conditions"),
    "fb": ("in", "feedback return to M1's gate through R_F", "top of the transformer secondary L2 ({l2})"),
    "vb1": ("out", "bias of M1, decoupled to vss inside the core", "other end of L2, which carries M1's bias to fb"),
    "tapp": ("out", "load of outp, through R_D", "one end of the transformer primary L1 ({l1} in all, k {k} to L2)"),
    "tapn": ("out", "load of outn, through R_D", "other end of L1, whose center tap is vdd"),
    "outp": ("out", "differential output, positive", "one gate of the mixer RF pair through a 1 pF MIM"),
    "outn": ("out", "differential output, negative", "other gate of the mixer RF pair through a 1 pF MIM"),
    "vdd": ("supply", "{vdd_low:g} to {vdd_high:g} V", "supply, and the center tap of L1, as in Operating conditions"),
    "vss": ("ground", "the only ground, taps the substrate", "ground, as in Operating conditions"),
    "iref": ("inside", "{iref} from the reference into the mirrors' input diode at tt",
             "reference to lna_core, inside the IP"),
}


# each pin's DC level as the operating bench prints it, with its unit; vdd and vss are the corner's supply and ground
PIN_LEVELS = {
    "rfin": ("v_rfin", "V"),
    "fb": ("v_fb", "V"),
    "vb1": ("v_vb1", "V"),
    "tapp": ("v_tapp", "V"),
    "tapn": ("v_tapn", "V"),
    "outp": ("v_outp", "V"),
    "outn": ("v_outn", "V"),
    "iref": ("iref_ua", "uA"),
}


def fail(message):
    raise SystemExit(f"datasheet: error: {message}")


def say(message):
    print(f"datasheet: {message}", flush=True)


# configuration

def read_toml(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        fail(f"{path} can't be read: {error}")


def read_config(path):
    # the configuration with its included files, each spec row marked with the file that holds it
    top = read_toml(path)
    included = top.get("include", [])
    included = [included] if isinstance(included, str) else included
    config = {"corners": [], "specs": [], "cells": [], "vars": top.get("vars", {})}
    for source in included + [path]:
        data = top if source == path else read_toml(source)
        config["corners"] += data.get("corner", [])
        config["cells"] += data.get("cell", [])
        config["specs"] += [dict(row, source=source) for row in data.get("spec", [])]
    if not config["corners"] or not config["specs"]:
        fail(f"{path} and its included files give no corner or no spec row")
    for row in config["specs"]:
        if "name" not in row or "figure" not in row:
            fail(f"a spec row in {row['source']} has no name or no figure")
    return config


# signoff's outputs

def read_report(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        fail(f"{path} is missing; 'signoff run {CONFIG}' writes it")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        fail(f"{path} can't be read ({error})")
    if not isinstance(report, dict) or not {"verdict", "version"} <= report.keys():
        fail(f"{path} gives no verdict or no signoff version")
    report["time"] = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(path)))
    return report


def split_cells(line):
    # one line of a markdown table, without its outer bars
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_results_table(path):
    # signoff's spec/table.md: one line a row, in the order of the configuration
    if not os.path.isfile(path):
        fail(f"{path} is missing; 'signoff run {CONFIG}' writes it")
    lines = [line for line in open(path).read().splitlines() if line.strip()]
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_HEADER:
        fail(f"{path} does not begin with the header '| {' | '.join(TABLE_HEADER)} |'")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            fail(f"{path} line {number} is not a table line of {len(TABLE_HEADER)} cells")
        row = dict(zip(TABLE_HEADER, cells))
        for key in ("Worst", "Least", "Greatest"):
            if row[key]:
                try:
                    float(row[key])
                except ValueError:
                    fail(f"{path} line {number} gives '{row[key]}' as {key}, which is not a number")
        rows.append(row)
    return rows


def read_values(path):
    # signoff's spec/values.csv: row, where, value, unit, netlist
    if not os.path.isfile(path):
        fail(f"{path} is missing; 'signoff run {CONFIG}' writes it")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        fail(f"{path} does not begin with the header '{','.join(VALUES_HEADER)}'")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            fail(f"{path} line {number} has {len(fields)} fields, expected {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            fail(f"{path} line {number} gives '{fields[2]}' as the value of {fields[0]}")
        values.append({"row": fields[0], "where": fields[1], "value": value, "unit": fields[3], "netlist": fields[4]})
    return values


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def read_figures(folder):
    # 'name = number' lines of a bench run's run.log and post.log, or a command bench's command.log,
    # as signoff reads them
    if not any(os.path.isfile(os.path.join(folder, name)) for name in ("run.log", "command.log")):
        fail(f"{os.path.join(folder, 'run.log')} is missing")
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        log = os.path.join(folder, name)
        if os.path.isfile(log):
            for line in open(log, errors="replace"):
                match = FIGURE_LINE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def figure(folder, name):
    values = read_figures(folder).get(name, [])
    if not values:
        fail(f"{folder} prints no {name} in its logs")
    if len(set(values)) > 1 or not math.isfinite(values[0]):
        fail(f"{folder} prints {name} as {', '.join(f'{value:g}' for value in values)}")
    return values[0]


# a point of a table.md 'Where': a corner, then the parameters of a row's 'at' as NAME=VALUE
POINT = r"(\w+(?: \w+=[\w.+-]+)*)"


def point_where(corner, changes=()):
    # a corner with some parameters changed, written as signoff writes it in table.md and values.csv
    return " ".join([corner, *(f"{name}={value}" for name, value in dict(changes).items())])


def parse_point(point):
    # the corner and the parameters of a point such as 'ss_hot gain_step=2'
    if not re.fullmatch(POINT, point):
        fail(f"'{point}' is not a corner with NAME=VALUE parameters")
    corner, *changes = point.split(" ")
    return corner, dict(change.split("=", 1) for change in changes)


def point_folder(point):
    # a point's run folder as signoff names it: each character but a letter, digit, _ . + or - becomes _
    return re.sub(r"[^\w.+-]", "_", point)


def run_folder(run, bench, where):
    # the bench's run folder (or folders) that a table.md or values.csv 'Where' names
    spec = os.path.join(run, "spec", bench)
    statistic = re.fullmatch(POINT + r", \S+ of (\d+) samples", where)
    sample = re.fullmatch(POINT + r" sample (\d+)", where)
    if statistic:
        point, count = point_folder(statistic.group(1)), int(statistic.group(2))
        names = [f"{point}_sample_{index}" for index in range(1, count + 1)]
        label = f"{bench}/{point}_sample_1..{count}"
    elif sample:
        names = [f"{point_folder(sample.group(1))}_sample_{sample.group(2)}"]
        label = f"{bench}/{names[0]}"
    elif re.fullmatch(POINT, where):
        names = [point_folder(where)]
        label = f"{bench}/{names[0]}"
    else:
        fail(f"'{where}' names no run folder of {bench}: it is neither a corner with NAME=VALUE parameters, "
             "nor one with a sample, nor a statistic of samples")
    folders = [os.path.join(spec, name) for name in names]
    missing = [folder for folder in folders if not os.path.isdir(folder)]
    if missing:
        fail(f"{missing[0]} is missing ({len(missing)} of {len(folders)} run folders of {bench} at {where})")
    return folders, label


def netlist_view(folder, config):
    # which netlists a run simulated, from the headers of its cells.spice
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        fail(f"{path} is missing, so the run's view can't be told")
    headers = [line[2:].strip() for line in open(path) if line.startswith("* ")][1:]
    parts = []
    for header in headers:
        cell = header.split(",")[0]
        if header.endswith("extracted by Magic"):
            parasitics = next((entry.get("parasitics", "") for entry in config["cells"] if entry["name"] == cell), "")
            if parasitics.startswith("$"):
                parasitics = config["vars"].get(parasitics[1:], parasitics)
            parts.append(f"extracted {'core' if cell == 'lna_core' else cell} ({PARASITICS.get(parasitics, parasitics)})")
        elif cell == "lna_core":
            parts.append("core as schematic")
        else:
            parts.append(f"{cell} as schematic")
    return ", ".join(parts) if parts else "bench devices only, no IP netlist"


# the results table

def number(text):
    return float(text) if text else None


def results(run, config):
    # each spec row with its limit, worst value, corner, view and run folder
    table = read_results_table(os.path.join(run, "spec", "table.md"))
    values = read_values(os.path.join(run, "spec", "values.csv"))
    if len(table) != len(config["specs"]):
        fail(f"{run}/spec/table.md has {len(table)} rows, the configuration {len(config['specs'])}; "
             f"the run is older than the configuration, so run 'signoff run {CONFIG}' again")
    names = {row["name"] for row in config["specs"]}
    stray = sorted({entry["row"] for entry in values} - names)
    if stray:
        fail(f"{run}/spec/values.csv holds row {stray[0]}, which the configuration does not have")

    rows = []
    for spec, line in zip(config["specs"], table):
        name = spec["name"]
        if line["Row"] not in (spec.get("about", name), name):
            fail(f"{run}/spec/table.md has '{line['Row']}' where the configuration has row {name}")
        entries = [entry for entry in values if entry["row"] == name]
        worst = number(line["Worst"])
        bench = spec["figure"].split(".")[0]
        if bench.startswith("$"):
            bench = config["vars"].get(bench[1:], bench)
        row = {"name": name, "label": LABELS.get(name, line["Row"]), "limit": line["Limit"], "unit": line["Unit"],
               "worst": line["Worst"], "where": line["Where"], "status": line["Status"].replace(" on the schematic", ""),
               "least": line["Least"], "greatest": line["Greatest"], "values": entries, "figure": spec["figure"],
               "stretch": spec.get("stretch", False), "statistic": spec.get("statistic"),
               "project": not spec["source"].endswith(".limits.toml"), "run": "not run", "view": "none"}

        # the worst value must be one that values.csv holds
        if worst is None:
            if entries:
                fail(f"{run}/spec/table.md gives no worst value of {name}, but values.csv holds {len(entries)}")
        elif not any(math.isclose(worst, entry["value"], rel_tol=2e-4, abs_tol=1e-12) for entry in entries):
            fail(f"{run}/spec/table.md gives {worst:g} as the worst of {name}, which values.csv does not hold")

        # view and run folder
        if spec["figure"].startswith("model."):
            row["view"] = "model"
        if worst is not None:
            if bench in {entry["name"] for entry in config["cells"]}:
                if not os.path.isdir(os.path.join(run, "cells", bench)):
                    fail(f"{run}/cells/{bench} is missing, though values.csv holds the area of {bench}")
                row["view"], row["run"] = "drawn layout", f"cells/{bench}"
            elif row["view"] != "model":
                folders, row["run"] = run_folder(run, bench, line["Where"])
                view = netlist_view(folders[0], config)
                row["view"] = GEOMETRY_VIEWS.get(spec["figure"], "{view}").format(view=view)
            else:
                row["run"] = run_folder(run, bench, line["Where"])[1]
        rows.append(row)
    return rows, values


def worst_text(row):
    if not row["worst"]:
        return "not measured"
    if row["statistic"] == "3sigma" and row["least"] and row["greatest"]:
        text = f"{row['least']} to {row['greatest']}"
    else:
        text = row["worst"]
    return f"{text} {row['unit']}".strip()


def limit_text(row):
    return f"{row['limit']} {row['unit']}".strip() if row["limit"] != "no limit" else "none"


def result_line(row):
    label = row["label"] + (" (stretch)" if row["stretch"] and "stretch" not in row["label"] else "")
    return (f"| {label} | {limit_text(row)} | {worst_text(row)} | {row['where'] or 'none'} | "
            f"{row['view']} | {row['run']} | {row['status']} |")


def rc_line(row, c_rows):
    # a row of the resistance extraction beside the same row of the capacitance extraction
    twin = next((other for other in c_rows if other["name"] == row["name"]), None)
    c_text = f"{worst_text(twin)}, {twin['where']}" if twin and twin["worst"] else "none"
    return (f"| {row['label']} | {limit_text(row)} | {c_text} | {worst_text(row)} | {row['where'] or 'none'} | "
            f"{row['run']} | {row['status']} |")


def missed_text(missed):
    # one line a row not met, with its worst value where it has one
    lines = []
    for row in missed:
        found = f"{worst_text(row)} ({row['where']}), limit {limit_text(row)}" if row["worst"] else f"limit {limit_text(row)}"
        lines.append(f"- {row['label']} (`{row['name']}`): {row['status']}, {found}.")
    return "\n".join(lines) if lines else "None."


def power_over(run, row, vdd, limit):
    # the sampled supply currents at tt, as operating-point power, and how many exceed the power limit
    folders, label = run_folder(run, "operating", row["where"])
    power = np.array([figure(folder, "idd_ma") * vdd for folder in folders])
    return power, int((power > limit).sum()), label


# bench outputs at each corner

def corner_names(config):
    return [corner["name"] for corner in config["corners"]]


def operating_by_corner(run, corners):
    # the operating bench's supply current and each pin's DC level at each corner
    names = ["idd_ma"] + [name for name, _ in PIN_LEVELS.values()]
    return {corner: {name: figure(os.path.join(run, "spec", "operating", corner), name) for name in names}
            for corner in corners}


def rc_power(run, config, corner):
    # power of an rc run at one corner: its vdd times the sparam bench's supply current, which the rc rows judge
    folder = os.path.join(run, "spec", "sparam", corner)
    vdd = next((entry["vdd"] for entry in config["corners"] if entry["name"] == corner), None)
    if vdd is None:
        fail(f"the configuration of {run} has no corner {corner}")
    current = figure(folder, "idd_ma")
    return {"idd_ma": current, "power_mw": vdd * current, "vdd": vdd, "view": netlist_view(folder, config),
            "run": f"sparam/{corner}"}


# the gain step

STEP_PARAMETER = "gain_step"
STEP_LABELS = {0: "high gain", 1: "-6 dB", 2: "-12 dB"}
# c times 1 ps, in mm
MM_PER_PS = 299792458 * 1e-12 * 1e3

# each figure of the gain-step table: bench, printed name, label, unit, digits, and which value
# over the corners it gives (least, greatest, or both as a range); step_only figures are
# measured against high gain from the same run, so high gain has none
STEP_FIGURES = [
    ("sparam", "gain_4g_db", "Differential gain at 4 GHz, least", "dB", 2, "least", False),
    ("sparam", "step_4g_db", "Step at 4 GHz against high gain", "dB", 2, "range", True),
    ("sparam", "step_flat_db", "Flatness: the step's largest departure from its 4 GHz value across 3.0 to 5.0 GHz",
     "dB", 2, "greatest", True),
    ("noise", "nf_max_db", "Noise figure, largest in band", "dB", 2, "greatest", False),
    ("sparam", "s11_max_db", "S11, largest in band", "dB", 2, "greatest", False),
    ("sparam", "amp_imb_max_db", "Amplitude imbalance, largest in band", "dB", 2, "greatest", False),
    ("sparam", "phase_imb_max_deg", "Phase imbalance, largest in band", "deg", 2, "greatest", False),
    ("sparam", "group_delay_ps", "Differential group delay, mean across 3.0 to 5.0 GHz", "ps", 1, "range", False),
    ("sparam", "group_delay_ripple_ps", "Group delay ripple across 3.0 to 5.0 GHz (greatest less least)", "ps", 1,
     "greatest", False),
    ("sparam", "delay_change_ps", "Group delay change against high gain, largest in band", "ps", 1, "greatest", True),
    ("sparam", "idd_ratio", "Supply current over high gain's", "", 3, "range", True),
]


def step_pattern():
    # the run folder of a corner in gain step N, as a pattern
    return point_folder(point_where("CORNER", {STEP_PARAMETER: "N"}))


def gain_steps(config):
    # high gain (no step asked for) and each gain step that a row's 'at' asks for, with its label
    found = []
    for spec in config["specs"]:
        values = spec.get("at", {}).get(STEP_PARAMETER, [])
        for value in values if isinstance(values, list) else [values]:
            if value not in found:
                found.append(value)
    if not found:
        fail(f"no row of the configuration asks for {STEP_PARAMETER} in its 'at'")
    return [(None, step_label(None))] + [(value, step_label(value)) for value in sorted(found)]


def step_label(value):
    # the label of a gain step as a point's parameter gives it (None: high gain)
    if value is None:
        return STEP_LABELS[0]
    try:
        number = float(value)
    except ValueError:
        number = float("nan")
    if number not in STEP_LABELS or number == 0:
        fail(f"{STEP_PARAMETER} = {value} is not one of the steps 1 and 2")
    return STEP_LABELS[int(number)]


def step_point(corner, step):
    return point_where(corner, {} if step is None else {STEP_PARAMETER: step})


def step_figures(run, config, values):
    # each figure of STEP_FIGURES in each step at each corner, from its run folder, checked
    # against any values.csv entry of a row with that figure at that point; and the view of each bench
    figures = {spec["name"]: spec["figure"] for spec in config["specs"]}
    held = {}
    for entry in values:
        held.setdefault((figures[entry["row"]], entry["where"]), []).append(entry)
    table, views = {}, {}
    for step, _ in gain_steps(config):
        for corner in corner_names(config):
            point = step_point(corner, step)
            for bench, name, _, _, _, _, step_only in STEP_FIGURES:
                if step_only and step is None:
                    continue
                folders, label = run_folder(run, bench, point)
                value = figure(folders[0], name)
                for entry in held.get((f"{bench}.{name}", point), []):
                    if not math.isclose(value, entry["value"], rel_tol=2e-4, abs_tol=1e-4):
                        fail(f"{label} prints {name} = {value:g}, but values.csv gives {entry['value']:g} for row "
                             f"{entry['row']} there; the run folder and the table are of different runs")
                table[(step, corner, name)] = (value, label)
                views.setdefault(bench, set()).add(netlist_view(folders[0], config))
    for bench, found in views.items():
        if len(found) != 1:
            fail(f"the {bench} runs of the gain steps in {run} simulated different views: {'; '.join(sorted(found))}")
    return table, {bench: found.pop() for bench, found in views.items()}


def step_cell(found, step, corners, name, unit, digits, pick):
    # one cell of the gain-step table: the value over the corners, with the corner it is at
    values = [(found[(step, corner, name)][0], corner) for corner in corners]
    least, greatest = min(values), max(values)
    unit = f" {unit}" if unit else ""
    if pick == "range" and f"{least[0]:.{digits}f}" == f"{greatest[0]:.{digits}f}":
        return f"{least[0]:.{digits}f}{unit} at every corner"
    if pick == "range":
        return f"{least[0]:.{digits}f} ({least[1]}) to {greatest[0]:.{digits}f}{unit} ({greatest[1]})"
    value, corner = least if pick == "least" else greatest
    text = f"{value:.{digits}f}{unit}"
    if name == "delay_change_ps":
        text += f" ({value * MM_PER_PS:.1f} mm)"
    return f"{text}, {corner}"


def step_table(found, config):
    # figures down, steps across
    steps = gain_steps(config)
    corners = corner_names(config)
    lines = []
    for bench, name, label, unit, digits, pick, step_only in STEP_FIGURES:
        cells = ["-" if step_only and step is None else step_cell(found, step, corners, name, unit, digits, pick)
                 for step, _ in steps]
        runs = " and ".join(f"`{bench}/{folder}`" for folder in
                            (["CORNER"] if not step_only else []) + [step_pattern()])
        lines.append(f"| {label} | {' | '.join(cells)} | {bench}.{name} | {runs} |")
    return table(["figure"] + [label for _, label in steps] + ["printed as", "run"], lines)


def power_by_step(run, config, rows):
    # tran.power_mw at tt in high gain and each step, from values.csv, with its run folder and view
    found = []
    for row in rows:
        if row["figure"] != "tran.power_mw":
            continue
        for entry in row["values"]:
            if not re.fullmatch(POINT, entry["where"]):
                continue
            corner, changes = parse_point(entry["where"])
            if corner != "tt" or set(changes) - {STEP_PARAMETER}:
                continue
            label = step_label(changes.get(STEP_PARAMETER))
            folders, run_label = run_folder(run, "tran", entry["where"])
            if label not in [item[0] for item in found]:
                found.append((label, entry["value"], run_label, netlist_view(folders[0], config)))
    order = list(STEP_LABELS.values())
    return sorted(found, key=lambda item: order.index(item[0]))


def sparam_by_corner(run, corners):
    # gain, S11 and imbalance curves from each corner's sparam.txt, read from a copy of the run folder
    curves = {}
    for corner in corners:
        folder = os.path.join(run, "spec", "sparam", corner)
        with tempfile.TemporaryDirectory(prefix="datasheet_") as scratch:
            for name in ("sparam.txt", "ports.txt"):
                if not os.path.isfile(os.path.join(folder, name)):
                    fail(f"{os.path.join(folder, name)} is missing")
                shutil.copy(os.path.join(folder, name), scratch)
            try:
                with contextlib.redirect_stdout(io.StringIO()):
                    frequency, _, _, found = measure.sparam_curves(scratch)
            except SystemExit as error:
                raise SystemExit(str(error).replace(scratch, folder)) from None
        curves[corner] = (frequency, found)
        say(f"read {folder}/sparam.txt ({len(frequency)} points)")
    return curves


def nf_by_corner(run, corners):
    curves = {}
    for corner in corners:
        path = os.path.join(run, "spec", "noise", corner, "nf.txt")
        curves[corner] = measure.read_table(path, measure.NF_HEADER)
        say(f"read {path}")
    return curves


def extracted_devices(folder):
    # the extracted core's devices as (model, nets) by instance name, from the run's cells.spice
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    devices = {}
    inside = False
    for line in open(path).read().replace("\n+", " ").splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "lna_core"]:
            inside = True
        elif inside and fields[:1] and fields[0].lower() == ".ends":
            break
        elif inside and fields and fields[0][0] in "Xx":
            nodes = [field for field in fields[1:] if "=" not in field]
            devices[fields[0].lower()] = (nodes[-1].removeprefix("sky130_fd_pr__"), nodes[:-1])
    return devices


def noise_group(name, devices):
    # the part of the design that one element of the noise summary belongs to
    parts = name.split(".")[1:]
    if parts[:2] == ["xlna", "xcore"] and len(parts) > 2 and parts[2] in devices:
        model, nodes = devices[parts[2]]
        key = (nodes[1], tuple(sorted((nodes[0], nodes[2])))) if len(nodes) == 4 else tuple(sorted(nodes[:2]))
        plain = (f"{model}, gate {nodes[1]}, {key[1][0]} to {key[1][1]}" if len(nodes) == 4
                 else f"{model}, {key[0]} to {key[1]}")
        return DEVICE_NAMES.get(key, plain), model
    path = ".".join(parts)
    for prefix, label in BENCH_NAMES.items():
        if path == prefix or path.startswith(prefix + "."):
            return label, None
    # a schematic core: its block and instance
    keep = [part for part in parts if not part.startswith(("msky130", "rbody")) and part != "x0"]
    return ".".join(keep[2:] if keep[:2] == ["xlna", "xcore"] else keep), None


def noise_by_corner(run, corners):
    # each group's share of F - 1 at 5 GHz, checked against the NF that nf.txt gives there
    breakdown = {}
    for corner in corners:
        folder = os.path.join(run, "spec", "noise", corner)
        shares = measure.noise_ranking(folder)
        devices = extracted_devices(folder)
        groups = {}
        for share, name in shares:
            label, model = noise_group(name, devices)
            total, count, models = groups.get(label, (0.0, 0, set()))
            groups[label] = (total + share, count + 1, models | ({model} if model else set()))
        excess = sum(share for share, _ in shares)
        nf = measure.read_table(os.path.join(folder, "nf.txt"), measure.NF_HEADER)
        nf_5g = float(np.interp(5e9, nf[:, 0], nf[:, 1]))
        if abs(10 * np.log10(1 + excess) - nf_5g) > 0.02:
            fail(f"{folder}/noise_5g.txt adds up to {10 * np.log10(1 + excess):.3f} dB, nf.txt gives "
                 f"{nf_5g:.3f} dB at 5 GHz; one of them is cut short")
        breakdown[corner] = {"groups": groups, "excess": excess, "nf_5g": nf_5g}
        say(f"read {folder}/noise_5g.txt ({len(shares)} elements, F - 1 = {excess:.3f})")
    return breakdown


def phase_samples(run, row):
    # the signed phase imbalance of every sample of the 3-sigma row
    folders, label = run_folder(run, row["figure"].split(".")[0], row["where"])
    samples = np.array([figure(folder, row["figure"].split(".")[1]) for folder in folders])
    low, high = samples.mean() - 3 * samples.std(ddof=1), samples.mean() + 3 * samples.std(ddof=1)
    bounds = sorted(entry["value"] for entry in row["values"])
    if len(bounds) != 2 or not np.allclose([low, high], bounds, rtol=1e-6, atol=1e-9):
        fail(f"the {len(samples)} samples of {label} give {low:.4f} to {high:.4f}, values.csv gives "
             f"{', '.join(f'{bound:.4f}' for bound in bounds)}")
    say(f"read {len(samples)} samples of {label}")
    return samples, label


def read_spread(path):
    # the model's long spread of the phase imbalance: a header line, then one number a line
    if not os.path.isfile(path):
        return None
    lines = open(path).read().splitlines()
    if not lines or lines[0].split() != ["phase_imb_deg"]:
        fail(f"{path} does not begin with the header 'phase_imb_deg'")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            value = float(line)
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            fail(f"{path} line {number} is not a number")
        values.append(value)
    if len(values) < 100:
        fail(f"{path} holds {len(values)} values, too few for a spread")
    return np.array(values)


def model_figures(run, rows):
    # the model bench's figures at each point of its rows (a corner, or a corner in a gain step),
    # or None when the run had no model rows
    model_rows = [row for row in rows if row["figure"].startswith("model.") and row["values"]]
    if not model_rows:
        return None
    points = []
    for row in model_rows:
        points += [entry["where"] for entry in row["values"] if entry["where"] not in points]
    table = {}
    for point in points:
        folders, _ = run_folder(run, "model", point)
        if len(folders) != 1:
            fail(f"values.csv holds model rows at '{point}', which names {len(folders)} run folders, not one")
        table[point] = {name: figure(folders[0], name) for name in MODEL_FIGURES}
    return table


# the project's own files

def subckt_ports(path, name):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    for line in open(path):
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return [field for field in fields[2:] if "=" not in field]
    fail(f"{path} has no .subckt {name}")


def fixture_params(path):
    # the coils of the bench fixture, as the model reads them
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    try:
        return read_fixture(path)
    except ValueError as error:
        fail(str(error))


def readme_overview(path):
    # the README's first paragraph and its block diagram
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    text = open(path).read()
    paragraphs = [block.strip() for block in text.split("\n\n") if block.strip()]
    intro = next((block for block in paragraphs if not block.startswith(("#", "```"))), None)
    diagram = re.search(r"```\n(.*?)```", text, re.S)
    if intro is None or diagram is None:
        fail(f"{path} has no first paragraph or no block diagram")
    return intro, diagram.group(1).rstrip("\n")


# gain_ctrl

GAIN_CTRL = os.path.join("logic", "gain_ctrl.sv")
# the AGC's clock, as the architecture's section "Gain-control logic" gives it
CLOCK_HZ = 125e6
# the walk moves half a unit a clock: a unit's twin turns on a clock before its output device lets go
CLOCKS_PER_UNIT = 2
# each code with the RTL parameter that gives its units steered to the taps (none: high gain)
CODES = [("00", None, "high gain"), ("01", "STEP6", "-6 dB"), ("10", "STEP12", "-12 dB"), ("11", "STEP12", "-12 dB")]
WALKS = [("high gain", "-6 dB"), ("high gain", "-12 dB"), ("-6 dB", "-12 dB")]
DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}
GAIN_CTRL_PINS = {
    "clk": "the AGC's clock, {clock_mhz:g} MHz; the registers see it only on a load or during a walk, through a "
           "clock gate of the kit's cells",
    "rst_n": "power-up reset, active low and asynchronous: selects high gain at once, with no walk",
    "code": "gain code, taken on a load: {codes}",
    "load": "takes code on a rising clock edge where it is high",
    "busy": "high while a walk is under way",
    "en_out_n": "to the core: the gate-feed switch of each of the {units} units' output device, low while that "
                "device is on",
    "en_tap_n": "to the core: the gate-feed switch of each unit's twin, which drains into the transformer tap, low "
                "while the twin is on",
}
# not ports of the RTL: the supply and ground of its cells
GAIN_CTRL_SUPPLIES = [("dvdd", "supply", "the logic's own 1.8 V, apart from the LNA's vdd"),
                      ("dvss", "ground", "the logic's own ground, apart from the LNA's vss")]


def verilog_module(path, name):
    # a module's parameters (name: integer default) and ports (name, direction, width or None),
    # from its ANSI header
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", open(path).read(), flags=re.S)
    header = re.search(rf"\bmodule\s+{name}\s*(?:#\s*\(([^()]*)\))?\s*\(([^()]*)\)\s*;", text)
    if header is None:
        fail(f"{path} has no module {name} with a header of parameters and ports that can be read")
    parameters = {}
    for item in filter(str.strip, (header.group(1) or "").split(",")):
        match = re.fullmatch(r"\s*parameter\s+(?:int\s+|integer\s+)?(\w+)\s*=\s*(\d+)\s*", item)
        if match is None:
            fail(f"{path}: the parameter '{' '.join(item.split())}' of {name} is not 'parameter NAME = INTEGER'")
        parameters[match.group(1)] = int(match.group(2))
    ports = []
    for item in header.group(2).split(","):
        match = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+|logic\s+)?(?:\[([^\]:]+):([^\]]+)\]\s*)?(\w+)\s*",
                             item)
        if match is None:
            fail(f"{path}: the port '{' '.join(item.split())}' of {name} is not 'DIRECTION [wire] [HIGH:LOW] NAME'")
        direction, high, low, port = match.groups()
        width = None if high is None else (verilog_number(high, parameters, path), verilog_number(low, parameters, path))
        ports.append((port, direction, width))
    return parameters, ports


def verilog_number(expression, parameters, path):
    # a bus bound such as UNITS-1, from integers, parameters, + and -
    terms = re.findall(r"[+-]|\w+", expression)
    if "".join(terms) != "".join(expression.split()) or not terms:
        fail(f"{path}: the bus bound '{expression.strip()}' is not a sum of integers and parameters")
    total, sign = 0, 1
    for term in terms:
        if term in "+-":
            sign = 1 if term == "+" else -1
        elif term.isdigit():
            total += sign * int(term)
        elif term in parameters:
            total += sign * parameters[term]
        else:
            fail(f"{path}: the bus bound '{expression.strip()}' names {term}, which is no parameter of the module")
    return total


def gain_ctrl_pins(path):
    # each pin with its direction and function, in the order of the RTL's ports, then the supplies
    parameters, ports = verilog_module(path, "gain_ctrl")
    unknown = ([port for port, _, _ in ports if port not in GAIN_CTRL_PINS]
               + [pin for pin in GAIN_CTRL_PINS if pin not in [port for port, _, _ in ports]])
    if unknown:
        fail(f"the ports of gain_ctrl in {path} and the datasheet's pin table differ in {', '.join(unknown)}")
    if "UNITS" not in parameters:
        fail(f"{path} gives gain_ctrl no parameter UNITS")
    fill = {"clock_mhz": CLOCK_HZ / 1e6, "units": parameters["UNITS"],
            "codes": ", ".join(f"{code} {label}" for code, _, label in CODES)}
    lines = []
    for port, direction, width in ports:
        name = port if width is None else f"{port}[{width[0]}:{width[1]}]"
        lines.append(f"| {name} | {DIRECTIONS[direction]} | {GAIN_CTRL_PINS[port].format(**fill)} |")
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in GAIN_CTRL_SUPPLIES]
    return lines, parameters


def walks(parameters, path):
    # each walk out of high gain and between the steps: its code, units, clocks and time
    units, codes = {}, {}
    for code, parameter, label in CODES:
        if parameter is not None and parameter not in parameters:
            fail(f"{path} gives gain_ctrl no parameter {parameter}, the units steered at {label}")
        units[label] = 0 if parameter is None else parameters[parameter]
        codes[label] = f"{codes[label]} or {code}" if label in codes else code
    found = []
    for start, end in WALKS:
        moved = abs(units[end] - units[start])
        clocks = CLOCKS_PER_UNIT * moved
        found.append({"from": start, "to": end, "code": codes[end], "units": moved, "clocks": clocks,
                      "ns": clocks / CLOCK_HZ * 1e9})
    return found


def read_pending(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    return [line for line in open(path).read().splitlines() if line.strip()]


# plots

def corner_colors(corners):
    palette = ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange", "tab:green", "tab:purple"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def save(figure_handle, path):
    # one legend above the axes, where no curve or limit runs
    handles, labels = figure_handle.axes[0].get_legend_handles_labels()
    figure_handle.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize=8, frameon=False)
    figure_handle.tight_layout(rect=(0, 0, 1, 0.94))
    FigureCanvasAgg(figure_handle).print_png(path, metadata={"Software": None})
    size = os.path.getsize(path)
    if size > 200_000:
        fail(f"{path} is {size // 1000} kB, over the 200 kB that a plot may take")
    say(f"wrote {path} ({size // 1000} kB)")


def plot_sparam(curves, colors, path, pairs, limits):
    figure_handle = Figure(figsize=(7, 2.6 * len(pairs)), dpi=DPI)
    axes = figure_handle.subplots(len(pairs), 1, sharex=True)
    for axis, (key, label), limit in zip(axes, pairs, limits):
        for corner, (frequency, found) in curves.items():
            keep = (frequency >= PLOT_BAND[0]) & (frequency <= PLOT_BAND[1])
            axis.plot(frequency[keep] / 1e9, found[key][keep], color=colors[corner], label=corner, linewidth=1.2)
        axis.axvspan(3, 5, color="0.92", zorder=0)
        axis.hlines(limit, 3, 5, colors="0.3", linestyles="dashed", linewidth=1)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("frequency (GHz)")
    save(figure_handle, path)


def plot_nf(curves, colors, path, limit, stretch):
    figure_handle = Figure(figsize=(7, 3.4), dpi=DPI)
    axis = figure_handle.subplots()
    for corner, data in curves.items():
        axis.plot(data[:, 0] / 1e9, data[:, 1], color=colors[corner], label=corner, linewidth=1.2, marker=".")
    axis.axhline(limit, color="0.3", linestyle="dashed", linewidth=1)
    if stretch is not None:
        axis.axhline(stretch, color="0.5", linestyle="dotted", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, linewidth=0.3)
    save(figure_handle, path)


def plot_histogram(samples, spread, path):
    figure_handle = Figure(figsize=(7, 3.4), dpi=DPI)
    axis = figure_handle.subplots()
    mean, sigma = samples.mean(), samples.std(ddof=1)
    low, high = min(samples.min(), mean - 3.2 * sigma), max(samples.max(), mean + 3.2 * sigma)
    if spread is not None:
        low, high = min(low, np.percentile(spread, 0.05)), max(high, np.percentile(spread, 99.95))
    bins = np.linspace(low, high, 26)
    axis.hist(samples, bins=bins, color="tab:blue", alpha=0.7, label=f"{len(samples)} samples")
    if spread is not None:
        counts, _ = np.histogram(spread, bins=bins)
        axis.stairs(counts * len(samples) / len(spread), bins, color="tab:red", linewidth=1.4,
                    label=f"model, {len(spread)} draws scaled to {len(samples)}")
    axis.vlines([mean - 3 * sigma, mean + 3 * sigma], 0, 1, transform=axis.get_xaxis_transform(),
                colors="0.3", linestyles="dashed", linewidth=1, label="mean and 3 sigma of the samples")
    axis.set_xlabel("phase imbalance at 4 GHz (deg)")
    axis.set_ylabel("samples per bin")
    axis.grid(True, linewidth=0.3)
    save(figure_handle, path)


# the document

def table(header, lines):
    return "\n".join(["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + lines)


def corner_table(config):
    lines = []
    for corner in config["corners"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{passives} |")
    return table(["corner", "process", "vdd", "temperature", "resistors and MIMs"], lines)


def per_corner_table(rows, corners):
    lines = []
    for row in rows:
        where = {entry["where"]: entry["value"] for entry in row["values"]}
        if sorted(where) == sorted(corners) and len(row["values"]) == len(corners):
            cells = " | ".join(f"{where[corner]:.4g}" for corner in corners)
            lines.append(f"| {row['label']} | {cells} | {row['unit']} |")
    return table(["figure"] + corners + ["unit"], lines)


def pin_level_table(operating, config, pins):
    # each pin's DC level at each corner: vdd and vss from the corner, the rest from the operating bench
    corners = corner_names(config)
    lines = []
    for pin in pins:
        if pin == "vdd":
            cells, unit = [f"{corner['vdd']:.3f}" for corner in config["corners"]], "V"
        elif pin == "vss":
            cells, unit = ["0.000" for corner in corners], "V"
        elif pin in PIN_LEVELS:
            name, unit = PIN_LEVELS[pin]
            digits = 1 if unit == "uA" else 3
            cells = [f"{round(operating[corner][name], digits) + 0.0:.{digits}f}" for corner in corners]
        else:
            fail(f"the datasheet has no DC level of pin {pin}")
        lines.append(f"| {pin} | {' | '.join(cells)} | {unit} |")
    return table(["pin"] + corners + ["unit"], lines)


def noise_table(breakdown, corners):
    # the largest groups at any corner, then the rest, F - 1 and the NF at 5 GHz
    largest = {}
    for corner in corners:
        for label, (share, _, _) in breakdown[corner]["groups"].items():
            largest[label] = max(largest.get(label, 0.0), share)
    shown = sorted(largest, key=largest.get, reverse=True)[:NOISE_ROWS]
    lines = []
    for label in shown:
        counts = {breakdown[corner]["groups"].get(label, (0, 0, set()))[1] for corner in corners}
        models = set().union(*(breakdown[corner]["groups"].get(label, (0, 0, set()))[2] for corner in corners))
        pieces = "fingers" if any(model.startswith(("nfet", "pfet")) for model in models) else "devices"
        detail = f" ({', '.join(sorted(models))}, {max(counts)} {pieces})" if models else ""
        cells = " | ".join(f"{breakdown[corner]['groups'].get(label, (0.0,))[0]:.3f}" for corner in corners)
        lines.append(f"| {label}{detail} | {cells} |")
    rest = " | ".join(f"{breakdown[corner]['excess'] - sum(breakdown[corner]['groups'].get(label, (0.0,))[0] for label in shown):.3f}"
                      for corner in corners)
    lines.append(f"| all others | {rest} |")
    lines.append("| F - 1 | " + " | ".join(f"{breakdown[corner]['excess']:.3f}" for corner in corners) + " |")
    lines.append("| NF at 5 GHz (dB) | " + " | ".join(f"{breakdown[corner]['nf_5g']:.2f}" for corner in corners) + " |")
    return table(["share of F - 1"] + corners, lines)


def bound(config, name, key):
    spec = next((spec for spec in config["specs"] if spec["name"] == name), {})
    if key not in spec:
        fail(f"the configuration has no row {name} with a {key}, which the plots need")
    return spec[key]


def find_row(rows, name):
    row = next((row for row in rows if row["name"] == name), None)
    if row is None:
        fail(f"the configuration has no row {name}, which the datasheet needs")
    return row


def changed_inputs(report):
    # source files that differ from those the run hashed (the drawn GDS carries a time stamp, so it is left out)
    import hashlib
    changed = []
    for path, digest in sorted(report.get("inputs", {}).items()):
        if path.startswith("build" + os.sep):
            continue
        if not os.path.isfile(path) or hashlib.sha256(open(path, "rb").read()).hexdigest() != digest:
            changed.append(path)
    return changed


def write_datasheet(options):
    run = options.run
    config = read_config(options.config)
    corners = corner_names(config)
    report = read_report(run)
    rows, values = results(run, config)
    say(f"read {len(rows)} rows and {len(values)} values from {run}/spec (signoff {report['version']}, "
        f"{report['verdict']}, {report['time']})")
    pending = read_pending(PENDING)
    intro, diagram = readme_overview(README)
    coils = fixture_params(FIXTURE)
    ports = subckt_ports(TOP, "lna")
    core_ports = subckt_ports(CORE_NETLIST, "lna_core")
    pins = ports + [port for port in core_ports if port not in ports]
    unknown = [pin for pin in pins if pin not in PINS] + [pin for pin in PINS if pin not in pins]
    if unknown:
        fail(f"the ports of {TOP} and {CORE_NETLIST} and the datasheet's pin table differ in {', '.join(unknown)}")

    # figures at each corner
    operating = operating_by_corner(run, corners)
    power = {corner: figure(os.path.join(run, "spec", "tran", corner), "power_mw") for corner in corners}
    sparam = sparam_by_corner(run, corners)
    nf = nf_by_corner(run, corners)
    breakdown = noise_by_corner(run, corners)
    phase_row = find_row(rows, "phase_imbalance_3sigma")
    samples, sample_label = phase_samples(run, phase_row)
    spread = read_spread(options.spread)
    if spread is None:
        say(f"{options.spread} is absent ('make model' writes it), so the phase histogram is drawn without the model's spread")
    else:
        say(f"read {len(spread)} draws of the model's phase spread from {options.spread}")
    rc_config = read_config(options.rc_config)
    rc_report = read_report(options.rc_run)
    rc_rows, rc_values = results(options.rc_run, rc_config)
    say(f"read {len(rc_rows)} rows from {options.rc_run}/spec (signoff {rc_report['version']}, "
        f"{rc_report['verdict']}, {rc_report['time']})")
    rc_tt = rc_power(options.rc_run, rc_config, "tt")
    steps, step_views = step_figures(options.rc_run, rc_config, rc_values)
    say(f"read the gain steps' figures from {options.rc_run}/spec")
    step_power = power_by_step(run, config, rows)
    control_pins, control_parameters = gain_ctrl_pins(options.gain_ctrl)
    control_walks = walks(control_parameters, options.gain_ctrl)
    model = model_figures(run, rows)
    if model is None:
        say("values.csv holds no model rows, so the model bench was not in this run")

    # plots
    doc = os.path.dirname(options.output) or "."
    colors = corner_colors(corners)
    plot_sparam(sparam, colors, os.path.join(doc, "datasheet_gain_s11.png"),
                [("gain_db", "gain (dB)"), ("s11_db", "S11 (dB)")],
                [bound(config, "gain", "min"), bound(config, "s11", "max")])
    plot_nf(nf, colors, os.path.join(doc, "datasheet_nf.png"), bound(config, "nf", "max"), bound(config, "nf_typ", "max"))
    plot_sparam(sparam, colors, os.path.join(doc, "datasheet_imbalance.png"),
                [("amp_imb_db", "amplitude imbalance (dB)"), ("phase_imb_deg", "phase imbalance (deg)")],
                [bound(config, "amplitude_imbalance", "max"), bound(config, "phase_imbalance", "max")])
    plot_histogram(samples, spread, os.path.join(doc, "datasheet_phase_mismatch.png"))

    # text
    view = find_row(rows, "gain")["view"]
    made_by = f"the signoff run of {report['time']}"
    changed = changed_inputs(report)
    if changed:
        say(f"these inputs changed since the run: {', '.join(changed)}")
    lines = [
        "# frost-balun datasheet",
        "",
        f"This file is generated by `{COMMAND}` (`{GENERATOR}`) from the last `signoff run {options.config}`. "
        f"Its report, `{run}/report.json` (signoff {report['version']}), was written at {report['time']} "
        f"with the verdict SIGNOFF {report['verdict']}. Edit frost_balun/datasheet.py, not this file.",
    ]
    if changed:
        lines += ["", f"These inputs have changed since that run: {', '.join(changed)}. The figures below are the run's."]
    if report.get("not_run"):
        lines += ["", f"That run left out {', '.join(map(str, report['not_run']))}."]

    lines += ["", "## Overview", "", intro, "", "```", diagram, "```", "",
              "The IP is `lna` (circuit/lna.sp), which holds the drawn core `lna_core` and the constant-gm reference. "
              "The reference is simulated from its schematic. L_g, the transformer and the mixer are outside the IP. "
              f"Unless its view says otherwise, every figure below has the view \"{view}\": the drawn core's "
              "capacitance extraction, with the reference's schematic.", ""]

    iref = operating[corners[0]]["iref_ua"]
    vdds = [corner["vdd"] for corner in config["corners"]]
    fill = {"lg": f"{coils['lg'] * 1e9:.3g} nH", "l1": f"{coils['l1'] * 1e9:.3g} nH", "l2": f"{coils['l2'] * 1e9:.3g} nH",
            "k": f"{coils['kcoil']:g}", "vdd_low": min(vdds), "vdd_high": max(vdds), "iref": f"{iref:.0f} uA"}
    pin_lines = [f"| {pin} | {PINS[pin][0]} | {PINS[pin][1].format(**fill)} | {PINS[pin][2].format(**fill)} |"
                 for pin in pins]
    lines += ["## Pins", "",
              table(["pin", "direction", "function", "connects to"], pin_lines), "",
              "L_g and the transformer can be on-chip or off-chip coils. Sign-off holds them to the lumped values of "
              f"bench/fixture.sp, each with the series loss of Q = {coils['qcoil']:g} at {coils['fqcoil'] / 1e9:g} GHz, "
              "and each primary half is coupled to L2 by k/sqrt(2). Each output drives one gate of a Gilbert mixer RF "
              "pair (nfet_01v8, 40 um by 0.15 um, gates at 0.8 V through 20 kohm, 2 mA tail), which draws nothing "
              "from vdd. The drawn core has rfin, fb, vb1, tapn, outn, outp and tapp on met5 at its top edge, and iref "
              "and vdd on met4 and vss on met5 at its bottom edge. iref joins the core to the reference and is not a "
              "pin of `lna`.",
              "", "### DC level of each pin", "",
              pin_level_table(operating, config, pins), "",
              "Each level comes from the operating point of the operating bench at that corner "
              f"({', '.join(f'operating.{name}' for name, _ in PIN_LEVELS.values())}), of {made_by}. View: {view}. "
              "vdd is the corner's supply and vss the ground. iref is the current that the reference drives into the "
              "core. The reference stays a schematic, so until it is drawn here you must draw it yourself when you "
              "integrate the LNA.", ""]

    lines += ["## Operating conditions", "",
              "Every row holds at each of these corners unless it names fewer. The input is driven from 50 ohm, "
              "and there is no trim.", "",
              "Every figure takes the antenna pad with no pad or ESD capacitance, and vdd (with the center tap of L1) "
              "and vss ideal at the core's pins, as bench/fixture.sp and the benches set them. A pad of 300 fF takes "
              "S11 past its limit at ss_hot, and 0.5 nH in each of vdd and vss takes the phase imbalance past its "
              "limit there, so you must absorb the pad's capacitance into the input match and keep the supply and "
              "ground returns well below that. No bench simulates either case.", "",
              corner_table(config), ""]

    header = ["figure", "limit", "worst", "corner", "view", "run", "status"]
    lines += ["## Results", "",
              f"Each row gives the worst value over the corners (and mismatch samples) of {made_by}. The run column is "
              f"the bench's run folder under `{run}/spec/`, and the view column gives what that bench simulated. "
              "signoff's own table says \"schematic\" in its netlist column, but in this configuration lna_core is its "
              "capacitance extraction, and only the reference is a schematic.", "",
              "Rows of the specification:", "",
              table(header, [result_line(row) for row in rows if not row["project"]]), "",
              "Rows of the project, which hold the bias, the start-up, the mismatch and the drawn gate:", "",
              table(header, [result_line(row) for row in rows if row["project"]]), ""]

    rc_made_by = f"the signoff run of {rc_report['time']} (`signoff run {options.rc_config}`, SIGNOFF {rc_report['verdict']})"
    lines += ["### On the resistance extraction", "",
              f"The RF rows are held on the drawn core's resistance-and-capacitance extraction too, by {rc_made_by}. "
              f"View: {find_row(rc_rows, 'gain')['view']}. The extraction carries the drawn gate, its fingers included, so "
              "the noise row there adds nothing to the noise figure (noise.nf_max_db). The capacitance column repeats the worst value of the "
              f"same row above, where it has one. The run column is under `{options.rc_run}/spec/`.", "",
              table(["figure", "limit", "capacitance extraction", "resistance extraction", "corner", "run", "status"],
                    [rc_line(row, rows) for row in rc_rows]), ""]

    lines += ["### At each corner", "", per_corner_table(rows, corners), "",
              "![Gain and S11 against frequency](datasheet_gain_s11.png)", "",
              "Gain (differential output over half the source EMF) and S11 against frequency at the five corners, "
              f"from each corner's sparam.txt of {made_by} (`spec/sparam/CORNER`). View: {view}. "
              "The band is shaded, and the dashed lines are the limits.", "",
              "![Amplitude and phase imbalance against frequency](datasheet_imbalance.png)", "",
              "Amplitude and phase imbalance against frequency at the five corners, from the same sparam.txt files "
              f"of {made_by}. View: {view}. The dashed lines are the limits in band.", ""]

    view_text = ("; ".join(f"{bench} runs, {found}" for bench, found in step_views.items())
                 if len(set(step_views.values())) > 1 else next(iter(step_views.values())))
    step_labels = ", ".join(f"{value} for {label}" for value, label in gain_steps(rc_config) if value is not None)
    lines += ["## Gain step", "",
              "A two-bit code on gain_ctrl (see the gain-control pins below) sets the gain to high gain, -6 dB or "
              f"-12 dB. The table gives each step on the resistance extraction, by {rc_made_by}. View: {view_text}. "
              f"Each cell is taken over the {len(rc_config['corners'])} corners and names the corner where it is; a "
              "range gives the least and the greatest value. Each figure is what the bench prints under the name "
              f"in the \"printed as\" column, read from the run folders under `{options.rc_run}/spec/` in the run "
              f"column, where CORNER is the cell's corner and N is the step ({step_labels}).", "",
              step_table(steps, rc_config), "",
              "The rows that hold the steps to their limits are in the table of the resistance extraction above. "
              "In a step, the sparam bench simulates high gain in the same run, so the step, its flatness, the group "
              "delay change and the supply current ratio are taken against high gain at the same corner. The group "
              "delay is minus the derivative of the differential gain's phase with respect to angular frequency. "
              f"A delay is converted to a length at the speed of light: 1 ps is {MM_PER_PS:.2f} mm of one-way path.",
              ""]
    if step_power:
        power_text = ", ".join(f"{value:.2f} mW at {label} (`spec/{run_label}`)"
                               for label, value, run_label, _ in step_power)
        lines += [f"Power at tt on the capacitance extraction, from the tran bench's mean supply power with a -40 dBm "
                  f"tone (tran.power_mw) of {made_by}: {power_text}. View: {step_power[0][3]}. It is held to "
                  + " and ".join(f"{limit_text(row)} by the {row['name']} row" for row in rows
                                 if row["figure"] == "tran.power_mw") + ".", ""]

    walk_lines = [f"| {walk['from']} to {walk['to']} | {walk['code']} | {walk['units']} | {walk['clocks']} | "
                  f"{walk['ns']:g} ns |" for walk in control_walks]
    lines += ["## Gain-control pins and timing", "",
              f"`gain_ctrl` ({options.gain_ctrl}) is the synchronous block that sets the gain step. It takes the "
              f"code on a load and walks the {control_parameters['UNITS']} units of the steered width from the "
              "present step to the new one, half a unit a clock: in each unit the twin that takes over turns on a "
              "clock before the device that it takes over from turns off, so d1 and d2 never lose their common-gate "
              "width. Its pins, from the RTL's port list with the bus widths from its parameters:", "",
              table(["pin", "direction", "function"], control_pins), "",
              "dvdd and dvss are not ports of the RTL: they are the supply and ground of its cells.", "",
              "### Walks", "",
              table(["walk", "code", "units", "clocks", f"time at {CLOCK_HZ / 1e6:g} MHz"], walk_lines), "",
              f"The units come from the RTL's parameters STEP6 and STEP12 ({control_parameters['STEP6']} and "
              f"{control_parameters['STEP12']} of {control_parameters['UNITS']} units), at {CLOCKS_PER_UNIT} clocks "
              "a unit. The clocks are counted from the rising edge that takes the code: the walk's first move is on "
              "the next edge, and its last move that many clocks after the edge that took the code. A walk back to "
              "a higher gain takes as long as the same walk out. A code taken during a walk is taken from where the "
              "walk stands.", "",
              "busy rises just after the edge that takes a new code and falls just after the walk's last edge, so it "
              "is high for the whole walk. While busy and load are both low, the clock gate holds the registers' "
              "clock still, so no clock edge reaches the core.", "",
              "rst_n is asynchronous and active low. It sets the code to 00, every output device on and every twin "
              "off at once, with no clock: high gain with no walk. Because that moves the outputs' DC level in one "
              "jump, reset is for power-up only. To return to high gain in use, load code 00, which walks like any "
              "other change. Code 11, which the AGC does not use, selects -12 dB as code 10 does.", ""]

    power_row, spread_row = find_row(rows, "power"), find_row(rows, "supply_current_spread")
    tt_vdd = next(corner["vdd"] for corner in config["corners"] if corner["name"] == "tt")
    sampled, over, sampled_label = power_over(run, spread_row, tt_vdd, bound(config, "power", "max"))
    rc_cells = {"tt": f"{rc_tt['power_mw']:.2f} mW"}
    lines += ["## Power and supply current", "",
              table(["corner", "vdd", "supply current", "power", "power on the resistance extraction", "iref"],
                    [f"| {corner['name']} | {corner['vdd']:g} V | {operating[corner['name']]['idd_ma']:.3f} mA | "
                     f"{power[corner['name']]:.2f} mW | {rc_cells.get(corner['name'], '-')} | "
                     f"{operating[corner['name']]['iref_ua']:.1f} uA |"
                     for corner in config["corners"]]), "",
              "Supply current and iref come from the operating bench (operating.idd_ma, operating.iref_ua) and power "
              f"from the tran bench's mean supply power with a -40 dBm tone (tran.power_mw), of {made_by}. View: {view}. "
              f"The specification bounds power at tt only, to {limit_text(power_row)}. Over the mismatch samples at "
              f"tt, the supply current's sigma over mean is {float(spread_row['worst']):.2%}, against "
              f"{bound(config, 'supply_current_spread', 'max'):.0%} at most. Taken as the operating point's supply "
              f"current times {tt_vdd:g} V, {over} of those {len(sampled)} samples draw more than "
              f"{limit_text(power_row)} (worst {sampled.max():.2f} mW, `spec/{sampled_label}`); the power row "
              "judges the nominal circuit.", "",
              "The power on the resistance extraction is given at tt only. It is computed as "
              f"{rc_tt['vdd']:g} V times the supply current of {rc_tt['idd_ma']:.3f} mA that the sparam bench's operating point "
              f"draws there (sparam.idd_ma, which the supply_current row of {options.rc_config} judges), from "
              f"`{options.rc_run}/spec/{rc_tt['run']}` of {rc_made_by}. View: {rc_tt['view']}.", ""]

    lines += ["## Noise", "",
              "![Noise figure against frequency](datasheet_nf.png)", "",
              f"Noise figure against frequency at the five corners, from each corner's nf.txt of {made_by} "
              f"(`spec/noise/CORNER`). View: {view}. The dashed line is the limit, and the dotted one the stretch "
              "goal at tt.", "",
              f"The table splits F - 1 at 5 GHz by device, from each corner's noise_5g.txt of the same run. "
              f"View: {view}. The extraction writes each transistor finger and resistor piece as a device of its own, so the shares are "
              "added up by the gate and channel nets of a transistor, or the two ends of a resistor.", "",
              noise_table(breakdown, corners), ""]

    if spread is None:
        spread_note = (f"The model's long spread is not drawn, because {options.spread} was absent when this file "
                       "was generated.")
    else:
        spread_note = (f"The red line is the model's long spread ({len(spread)} draws from {options.spread}, written "
                       "by `make model`; view: model), scaled to the same count.")
    lines += ["## Mismatch", "",
              "![Phase imbalance over the mismatch samples](datasheet_phase_mismatch.png)", "",
              f"Signed phase imbalance at 4 GHz of the {len(samples)} fixed-seed mismatch samples at tt, from "
              f"phase_imb_deg in each run.log of {made_by} (`spec/{sample_label}`). View: {phase_row['view']}. "
              f"{spread_note} The dashed lines are the mean ({samples.mean():.2f} deg) plus and minus 3 sigma "
              f"(sigma {samples.std(ddof=1):.3f} deg), and the limit is {limit_text(phase_row)}.", ""]

    lines += ["## Model agreement", ""]
    if model is None:
        lines += ["The model bench was not in this run: values.csv holds no model rows, so the model's agreement "
                  "with the transistors is not given here.", ""]
    else:
        model_lines = [f"| {point} | " + " | ".join(f"{found[name]:.2f}" for name in MODEL_FIGURES) + " |"
                       for point, found in model.items()]
        held = [f"{limit_text(row)} ({row['name']})" for row in rows
                if row["figure"] == "model.gain_error_db" and row["values"]]
        lines += [table(["corner", "model gain (dB)", "LNA gain (dB)", "gain error (dB)", "model NF at 5 GHz (dB)",
                         "LNA NF at 5 GHz (dB)"], model_lines), "",
                  f"Gain at 4 GHz and NF at 5 GHz of the model (view: model) beside those of the LNA ({view}), from "
                  f"the model bench of {made_by} (`spec/model/CORNER`, and `spec/model/{step_pattern()}` for a corner "
                  f"in a gain step). The gain error is held to {' and '.join(held)}.", ""]

    area = find_row(rows, "area")
    lines += ["## Area", "",
              f"The drawn core's bounding box is {worst_text(area)} (area row, view: {area['view']}). The reference "
              "stays a schematic and is not counted. The specification reports area and does not bound it.", "",
              "![The drawn core](lna_core.png)", "",
              "The drawn core from `make png`, with the mirrors and their filter MIMs at the bottom and the RF block "
              "above them, its pins on the top edge.", ""]

    missed = [row for row in rows if not row["status"].startswith(("met", "measured"))]
    rc_missed = [row for row in rc_rows if not row["status"].startswith(("met", "measured"))]
    lines += ["## Not met", "",
              f"Rows that {made_by} did not meet:", "",
              missed_text(missed), "",
              f"Rows that {rc_made_by} did not meet, on the resistance extraction:", "",
              missed_text(rc_missed), "",
              f"What is still open, as {PENDING} gives it:", "",
              "```", *pending, "```", ""]

    with open(options.output, "w") as handle:
        handle.write("\n".join(lines))
    say(f"wrote {options.output} ({len(rows)} rows, {len(missed)} not met; {len(rc_rows)} rows on the resistance "
        f"extraction, {len(rc_missed)} not met)")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write doc/datasheet.md and its plots from the last "
                                     "'signoff run' of the project's configuration.")
    parser.add_argument("--run", default=RUN, help=f"the run's folder (default {RUN})")
    parser.add_argument("--config", default=CONFIG, help=f"the configuration that the run used (default {CONFIG})")
    parser.add_argument("--output", default=OUTPUT, help=f"the datasheet to write (default {OUTPUT})")
    parser.add_argument("--rc-run", default=RC_RUN, help=f"the run's folder of the resistance extraction (default {RC_RUN})")
    parser.add_argument("--rc-config", default=RC_CONFIG, help=f"its configuration (default {RC_CONFIG})")
    parser.add_argument("--gain-ctrl", default=GAIN_CTRL, help=f"gain_ctrl's RTL (default {GAIN_CTRL})")
    parser.add_argument("--spread", default=SPREAD, help=f"the model's phase spread (default {SPREAD})")
    write_datasheet(parser.parse_args(arguments))


if __name__ == "__main__":
    sys.exit(main())
