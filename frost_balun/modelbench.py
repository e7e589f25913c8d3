"""The model bench: the nodal model against the transistors at one corner.

signoff runs 'python3 -m frost_balun.modelbench' once for each corner in the project's root,
with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP set, and SIGNOFF_GAIN_STEP
on a row run at a gain step. In SIGNOFF_DIR it
1. runs bench/model_lna.sp: the LNA with the extracted core in that step, its operating point,
   and the transistors' differential gain and noise figure;
2. runs bench/model_blocks.sp: one finger of each kind of each RF transistor, the balancer's
   output devices and twins each on its own, one leg of each resistor, each MIM and the mixer
   load, with their ports held at the LNA's operating point, for the small-signal values and
   each finger's drain noise;
3. builds the nodal model from those values, the finger and leg counts and the wiring
   capacitance of the extracted netlist, and prints the model's gain at 4 GHz beside the
   transistors', gain_error_db, and both noise figures at 5 GHz.
A failed simulation, a missing or garbled output, or a block the netlist lacks exits non-zero.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from frost_balun import model

ROOT = model.ROOT
GAIN_HZ = 4e9
NOISE_HZ = 5e9
CORE = "lna_core"

LVT = "sky130_fd_pr__nfet_01v8_lvt"

# extracted net names of the core and the model's nodes; every other net is a bias, switch
# or supply net, an AC ground of the model
NODES = {"rfin": "rfin", "g1": "g1", "d1": "d1", "d2": "d2", "xstages_g2": "g2",
         "xbalancer_g3": "g3", "xbalancer_g4": "g4", "outn": "outn", "outp": "outp",
         "tapn": "tapn", "tapp": "tapp", "fb": "fb"}

# each RF transistor role: kit device, gate net, drain net, source net (extracted names)
MOS_ROLES = {
    "m1": (LVT, "g1", "d1", "vss"),
    "m2": (LVT, "xstages_g2", "d2", "vss"),
    "m3": (LVT, "xbalancer_g3", "outn", "d1"),
    "m4": (LVT, "xbalancer_g4", "outp", "d2"),
    # M1's copy in the mirrors, whose gate voltage is vb1 and vb2: not in the network,
    # but its mismatch moves both branches' bias in the long spread
    "replica": (LVT, "xmirrors_replica", "xmirrors_tail", "vss"),
}
# each passive role by the two nets it joins
PASSIVE_ROLES = {
    "cin": {"g1", "rfin"}, "cb": {"xstages_g2", "d1"}, "cc3": {"xbalancer_g3", "d2"},
    "cc4": {"xbalancer_g4", "d1"}, "rf": {"fb", "g1"}, "rdn": {"outn", "tapn"},
    "rdp": {"outp", "tapp"}, "rb2": {"xstages_g2", "vb2"},
    # C_D across each side's R_D, the outn side's with C_O in it
    "cdn": {"outn", "tapn"}, "cdp": {"outp", "tapp"},
    # the fixed parts' feeds, from vb3buf, the follower's copy of vb3
    "rg3": {"vb3buf", "xbalancer_g3"}, "rg4": {"vb3buf", "xbalancer_g4"},
}
# roles the model takes only where the extracted core has them
OPTIONAL_ROLES = {"cdn", "cdp"}
# the voltage (a .param of bias.sp) each net is held at in the block deck
HELD = {"g1": "vg1", "d1": "vd1", "d2": "vd2", "xstages_g2": "vvb2", "xbalancer_g3": "vg3",
        "xbalancer_g4": "vg4", "outn": "voutn", "outp": "voutp", "tapn": "vtapn",
        "tapp": "vtapp", "fb": "vfb", "rfin": "0", "vss": "0", "vb2": "vvb2", "vb3": "vvb3", "vb3buf": "vvb3buf",
        "xmirrors_replica": "vreplica", "xmirrors_tail": "vtail"}

# the balancer's units: each output device and twin with its gate, its C_C from the opposite
# source and its feed from its switch node (so<k> for the output devices, st<k> for the twins),
# each gate and switch node held at its own voltage
for name, drain, source, opposite in model.UNIT_DEVICES:
    kind, unit = name[1], name[2:]
    gate, switch = f"xbalancer_g{name}", f"xbalancer_s{kind}{unit}"
    NODES[gate] = f"g{name}"
    MOS_ROLES[f"m{name}"] = (LVT, gate, drain, source)
    PASSIVE_ROLES[f"cc{name}"] = {gate, opposite}
    PASSIVE_ROLES[f"rg{name}"] = {switch, gate}
    HELD[gate], HELD[switch] = f"vg{name}", f"vs{kind}{unit}"

MOS_SHOW = ("id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs")


def fail(message):
    raise SystemExit(f"modelbench: error: {message}")


def text_of(path):
    if not Path(path).is_file():
        fail(f"{path} is missing")
    return Path(path).read_text()


# ---------------------------------------------------------------------------------------------
# The extracted netlist
# ---------------------------------------------------------------------------------------------

def core_lines(path):
    """Lines of the lna_core subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text_of(path).splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == CORE:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if words[0] == "+" and lines:
                lines[-1] += " " + " ".join(words[1:])
            elif not raw.startswith("*"):
                lines.append(" ".join(words))
    fail(f"{path} holds no complete .subckt {CORE}")


def read_core(path):
    """The RF devices of the extracted core by role, and its wiring capacitance.

    Returns (mos, passives, wiring): mos[role] is a list of (count, parameter text with the
    drain first); passives[role] a list of (count, kit device, parameter text); wiring maps a
    pair of model nodes to farads.
    """
    mos, passives = defaultdict(lambda: defaultdict(int)), defaultdict(lambda: defaultdict(int))
    wiring = defaultdict(float)
    for line in core_lines(path):
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                fail(f"{path}: capacitor line '{line}' is garbled")
            try:
                farad = model.spice_number(words[3])
            except ValueError:
                fail(f"{path}: capacitor line '{line}' has no value")
            a, b = (NODES.get(net, model.GROUND) for net in words[1:3])
            if a != b:
                wiring[tuple(sorted((a, b)))] += farad
        elif kind == "X":
            device = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if device is None:
                fail(f"{path}: '{line}' instantiates no kit device")
            position = words.index(device)
            nets, params = words[1:position], words[position + 1:]
            if "fet" in device:
                classify_mos(mos, device, nets, params)
            else:
                # C_D and R_D's legs join the same two nets: a role's first letter names its kind
                role = next((name for name, pair in PASSIVE_ROLES.items()
                             if set(nets[:2]) == pair and name.startswith("c") == ("cap_" in device)), None)
                if role:
                    passives[role][(device, " ".join(params))] += 1
    return mos, passives, dict(wiring)


def classify_mos(mos, device, nets, params):
    if len(nets) != 4:
        fail(f"a {device} with {len(nets)} terminals")
    drain, gate, source, _ = nets
    for role, (kind, role_gate, role_drain, role_source) in MOS_ROLES.items():
        if device != kind or gate != role_gate or {drain, source} != {role_drain, role_source}:
            continue
        values = dict(word.split("=", 1) for word in params)
        if drain != role_drain:
            # drawn source first: its area and perimeter belong to the other end
            values["ad"], values["as"] = values.get("as"), values.get("ad")
            values["pd"], values["ps"] = values.get("ps"), values.get("pd")
        text = " ".join(f"{key}={values[key]}" for key in ("w", "l", "ad", "as", "pd", "ps") if values.get(key))
        mos[role][text] += 1


def check_core(mos, passives):
    missing = [role for role in MOS_ROLES if role not in mos] + \
              [role for role in PASSIVE_ROLES if role not in passives and role not in OPTIONAL_ROLES]
    if missing:
        fail(f"the extracted {CORE} has no {', '.join(missing)}")


# ---------------------------------------------------------------------------------------------
# The decks
# ---------------------------------------------------------------------------------------------

def held(name, net):
    """A source holding a node at a net's voltage in the LNA."""
    value = HELD.get(net)
    if value is None:
        fail(f"no held voltage for net {net}")
    return f"v{name} {name} 0 {{{value}}}" if value != "0" else f"v{name} {name} 0 0"


def kinds(mos, passives):
    """Each finger kind and passive kind of the extracted core with its instance name.

    Yields (name, role, count, instance): the instance line's nodes are name + d, g, s, b
    (the body on the source node for the balancer's devices, which sit in their own p-wells),
    or name + 1, 2 for a passive, and held() holds each at its net's voltage.
    """
    for role, variants in mos.items():
        kind, gate, drain, source = MOS_ROLES[role]
        for number, (params, count) in enumerate(sorted(variants.items())):
            name = f"{role}{chr(ord('a') + number)}"
            body = "s" if role.startswith(("m3", "m4")) else "b"
            ports = [held(f"{name}g", gate), held(f"{name}s", source), held(f"{name}b", "vss")]
            yield name, role, count, (f"{name}d {name}g {name}s {name}{body} {kind} {params}", drain, ports)
    for role, variants in passives.items():
        a, b = sorted(PASSIVE_ROLES[role])
        for number, ((device, params), count) in enumerate(sorted(variants.items())):
            name = f"{role}{chr(ord('a') + number)}"
            extra = " 0" if "res_" in device else ""
            yield name, role, count, (f"{name}1 {name}2{extra} {device} {params}", None,
                                      [held(f"{name}1", a), held(f"{name}2", b)])


def write_fingers(path, mos, passives):
    """The device part of the block deck: instances, held ports and the noise chain."""
    lines = ["* one finger of each kind of each RF transistor, one leg of each resistor and",
             "* each MIM of the extracted core, written by frost_balun.modelbench"]
    chain = "0"
    names = {"mos": {}, "passive": {}}
    for name, role, count, (instance, drain, ports) in kinds(mos, passives):
        lines += [f"* {role}: {count} like this one", f"x{name} {instance}"] + ports
        if drain is None:
            names["passive"][name] = (role, count)
            continue
        # the drain held through a 0 V sensor, whose current the chain turns into volts
        names["mos"][name] = (role, count)
        lines += [held(f"{name}h", drain), f"vsense{name} {name}h {name}d 0",
                  f"h{name} {name}n {chain} vsense{name} 1"]
        chain = f"{name}n"
    lines += ["* the mixer load with its inputs held at the outputs' voltage",
              "xmix mixoutp mixoutn 0 mixer_load", held("mixoutp", "outp"), held("mixoutn", "outn"),
              f"enoise noise_sum 0 {chain} 0 1"]
    Path(path).write_text("\n".join(lines) + "\n")
    return names


def run_ngspice(directory, deck, outputs):
    log = Path(directory) / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if status.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses", text, re.M):
        fail(f"ngspice failed on {deck} (exit {status.returncode}); see {log}")
    for name in outputs:
        if not (Path(directory) / name).is_file():
            fail(f"{deck} wrote no {name}; see {log}")


# ---------------------------------------------------------------------------------------------
# The outputs
# ---------------------------------------------------------------------------------------------

def read_params(path):
    """'.param name=value' lines of bias.sp."""
    values = {}
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        if line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
        try:
            value = float(match.group(2)) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            fail(f"{path} line {number} is not '.param name=number'")
        values[match.group(1)] = value
    for name in sorted(set(HELD.values()) - {"0"}):
        if name not in values:
            fail(f"{path} gives no {name}")
    return values


def read_step(path):
    """The gain step that the LNA deck ran, from its 'gain_step N' line in step.txt."""
    words = text_of(path).split()
    try:
        step = float(words[1]) if len(words) == 2 and words[0] == "gain_step" else float("nan")
    except ValueError:
        step = float("nan")
    if not np.isfinite(step):
        fail(f"{path} must hold exactly one line 'gain_step N'")
    return step


def steered_units(bias):
    """The units whose twins the LNA's operating point has on, from their gate voltages.

    A gate is on when it sits above half of vb3; exactly one device of each unit must be on,
    and M3's and M4's units must agree.
    """
    on = {name: bias[f"vg{name}"] > bias["vvb3buf"] / 2 for name, *_ in model.UNIT_DEVICES}
    steered = {"3": [], "4": []}
    for unit in range(model.UNITS):
        for side in steered:
            output, twin = on[f"{side}o{unit}"], on[f"{side}t{unit}"]
            if output == twin:
                fail(f"unit {unit} of M{side} has {'both' if output else 'neither'} of its output device "
                     f"and twin on in the LNA's operating point")
            if twin:
                steered[side].append(unit)
    if steered["3"] != steered["4"]:
        fail(f"M3 steers units {steered['3']} and M4 units {steered['4']}")
    return steered["3"]


def read_show(path):
    """Device parameters from ngspice 'show' tables: {device name: {parameter: value}}."""
    devices, columns = {}, []
    for line in text_of(path).splitlines():
        words = line.split()
        if not words:
            columns = []
            continue
        if words[0] == "device":
            columns = words[1:]
            for name in columns:
                devices.setdefault(name, {})
        elif columns and words[0] != "model":
            try:
                numbers = [float(text) for text in words[1:]]
            except ValueError:
                numbers = []
            if len(numbers) != len(columns) or not all(np.isfinite(numbers)):
                fail(f"{path}: the row '{line.strip()}' does not give a number for each of {len(columns)} devices")
            for name, value in zip(columns, numbers):
                devices[name][words[0]] = value
    if not devices:
        fail(f"{path} holds no device table")
    return devices


def read_noise(path):
    """Each element's output noise density from 'print all' of a noise run."""
    values = {}
    for line in text_of(path).splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                fail(f"{path}: '{line}' is not 'name = number'")
            if not np.isfinite(values[words[0]]):
                fail(f"{path}: '{line}' is not a finite number")
    if "onoise_spectrum" not in values:
        fail(f"{path} has no onoise_spectrum")
    return values


def read_curve(path, column):
    from frost_balun.measure import read_table
    header = ["frequency"] + column
    return read_table(str(path), header)


def under(devices, prefix, parameter):
    """Sum of a parameter over the devices whose name begins with prefix."""
    found = [values[parameter] for name, values in devices.items()
             if name.startswith(prefix) and parameter in values]
    if not found:
        fail(f"the block run shows no {parameter} under {prefix}")
    return float(sum(found))


def finger_values(device, name):
    """One finger's small-signal values from its 'show' table.

    ngspice gives cgs, cgd and cgb as derivatives of the gate charge (negative off the
    diagonal) without the overlaps, which it gives apart as cgso, cgdo and cgbo.
    """
    if device is None or any(field not in device for field in MOS_SHOW):
        fail(f"the block run shows no complete operating point for {name}")
    return {"gm": device["gm"], "gds": device["gds"], "gmbs": device["gmbs"],
            "cgs": -device["cgs"] + device["cgso"], "cgd": -device["cgd"] + device["cgdo"],
            "cgb": -device["cgb"] + device["cgbo"], "cdb": device["capbd"], "csb": device["capbs"],
            "id": device["id"]}


def shown(devices, prefix):
    return next((values for key, values in devices.items() if key.startswith(prefix)), None)


def mos_values(devices, noise, name, count):
    """One finger's small-signal values and drain noise, times its count."""
    finger = finger_values(shown(devices, f"m.x{name}."), f"x{name}")
    density = sum(value for key, value in noise.items()
                  if key.startswith(f"onoise.m.x{name}.") and key.count(".") == 3)
    if not density > 0:
        fail(f"the block noise run lists no noise of x{name}")
    finger["noise"] = density**2
    return {key: value * count for key, value in finger.items()}


def add_mos(total, part):
    for key, value in part.items():
        total[key] = total.get(key, 0.0) + value


def parameters(directory, names, wiring, temperature):
    """The model's parameters from the block run."""
    devices = read_show(Path(directory) / "blocks_show.txt")
    noise = read_noise(Path(directory) / "blocks_noise.txt")
    p = {"fixture": model.read_fixture(Path(directory) / "fixture.sp"), "temperature": temperature,
         "wiring": wiring, "ground_caps": defaultdict(float)}
    for name, (role, count) in names["mos"].items():
        add_mos(p.setdefault(role, {}), mos_values(devices, noise, name, count))
    for name, (role, count) in names["passive"].items():
        if role.startswith("c"):
            p[role] = p.get(role, 0.0) + count * under(devices, f"c.x{name}.", "capacitance")
        else:
            # legs in parallel; each leg's body capacitance split between its two ends
            p[role] = 1 / (1 / p.get(role, np.inf) + count / under(devices, f"r.x{name}.", "resistance"))
            body = count * under(devices, f"c.x{name}.", "capacitance") / 2
            for net in PASSIVE_ROLES[role]:
                p["ground_caps"][(NODES.get(net, model.GROUND), model.GROUND)] += body
    # the mixer load: its pair, coupling capacitors, gate and drain resistors
    for side in ("p", "n"):
        p[f"mix{side}"] = mixer_mos(devices, side)
        p[f"cmix{side}"] = under(devices, f"c.xmix.xc{side}.", "capacitance")
        p[f"rgmix{side}"] = under(devices, f"r.xmix.xrg{side}.", "resistance")
        p[f"rdmix{side}"] = under(devices, f"r.xmix.xrd{side}.", "resistance")
    p["ground_caps"] = dict(p["ground_caps"])
    return p


def mixer_mos(devices, side):
    """The mixer's transistor; its channel noise is left out of the model."""
    return {**finger_values(shown(devices, f"m.xmix.xm{side}."), f"the mixer's xm{side}"), "noise": 0.0}


# ---------------------------------------------------------------------------------------------
# The bench
# ---------------------------------------------------------------------------------------------

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            fail(f"{name} is not set; signoff runs this bench")
        values[name] = os.environ[name]
    return values


def write_step(path, step):
    """step.sp: gain_step from signoff's SIGNOFF_GAIN_STEP, or the fixture's where none is asked for."""
    lines = ["* the gain step of this run, written by frost_balun.modelbench"]
    if step is None:
        lines.append("* none asked for, so the fixture's gain_step stands")
    else:
        try:
            value = float(step)
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            fail(f"SIGNOFF_GAIN_STEP is '{step}', not a number")
        lines.append(f".param gain_step={value:g}")
    Path(path).write_text("\n".join(lines) + "\n")


def check_step(step_path, asked, bias):
    """The step the LNA deck ran is the one asked for, and its units are steered as one."""
    step = read_step(step_path)
    if asked is not None and step != float(asked):
        fail(f"the LNA deck ran gain step {step:g}, but signoff asked for {asked}")
    steered = steered_units(bias)
    if (step == 0) != (not steered):
        fail(f"gain step {step:g} with units {steered or 'none'} steered to the taps")
    print(f"modelbench: gain step {step:g}, units steered to the taps: "
          f"{' '.join(str(unit) for unit in steered) or 'none'}")


def prepare(directory, header, netlist):
    """Signoff's header and cells, the fixture and the two decks, side by side in the run folder."""
    directory = Path(directory)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice"),
                         (ROOT / "bench" / "fixture.sp", "fixture.sp"),
                         (ROOT / "bench" / "model_lna.sp", "model_lna.sp"),
                         (ROOT / "bench" / "model_blocks.sp", "model_blocks.sp")):
        if not Path(source).is_file():
            fail(f"{source} is missing")
        if Path(source).resolve() != (directory / name).resolve():
            shutil.copyfile(source, directory / name)


def bench():
    env = environment()
    directory = Path(env["SIGNOFF_DIR"])
    prepare(directory, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    mos, passives, wiring = read_core(directory / "cells.spice")
    check_core(mos, passives)
    for role in MOS_ROLES:
        print(f"{role}: " + ", ".join(f"{count} x ({params})" for params, count in sorted(mos[role].items())))

    # the transistors in the step asked for, then the blocks at their operating point
    asked = os.environ.get("SIGNOFF_GAIN_STEP") or None
    write_step(directory / "step.sp", asked)
    run_ngspice(directory, "model_lna.sp", ["bias.sp", "step.txt", "lna_gain.txt", "lna_nf.txt"])
    check_step(directory / "step.txt", asked, read_params(directory / "bias.sp"))
    names = write_fingers(directory / "fingers.sp", mos, passives)
    run_ngspice(directory, "model_blocks.sp", ["blocks_show.txt", "blocks_noise.txt"])
    p = parameters(directory, names, wiring, float(env["SIGNOFF_TEMP"]) + 273.15)
    save(directory / "model_params.json", p)

    gain_curve = read_curve(directory / "lna_gain.txt", ["real(gain)", "imag(gain)"])
    nf_curve = read_curve(directory / "lna_nf.txt", ["nf_db"])
    if os.environ.get("SIGNOFF_SEED"):
        # one finger's mismatch would stand for every finger of its role
        print("modelbench: a mismatch sample, so only the transistors' figures are printed; "
              "the model's spread is 'make model'")
        figures = {"gain_lna_db": lna_gain(gain_curve), "nf_lna_5g_db": float(at(nf_curve, NOISE_HZ)[1])}
    else:
        figures = compare(p, gain_curve, nf_curve)
    for name, value in figures.items():
        if not np.isfinite(value):
            fail(f"{name} came out as {value}")
        print(f"{name} = {value:.4f}")


def at(curve, frequency):
    index = np.flatnonzero(np.abs(curve[:, 0] - frequency) < 1e3)
    if len(index) != 1:
        fail(f"the transistors' sweep has no point at {frequency / 1e9:g} GHz")
    return curve[index[0]]


def lna_gain(gain_curve):
    row = at(gain_curve, GAIN_HZ)
    return 20 * np.log10(abs(row[1] + 1j * row[2]))


def compare(p, gain_curve, nf_curve):
    lna_gain_db = lna_gain(gain_curve)
    model_gain_db = model.gain_db(p, GAIN_HZ)
    nf_db, shares = model.noise_figure(p, NOISE_HZ)
    print(f"model at {NOISE_HZ / 1e9:g} GHz: F - 1 = {sum(shares.values()):.4f}")
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:8]:
        print(f"  share {share:.4f}  {name}")
    return {"gain_model_db": model_gain_db, "gain_lna_db": lna_gain_db,
            "gain_error_db": abs(model_gain_db - lna_gain_db),
            "s11_model_4g_db": model.s11_db(p, GAIN_HZ),
            "nf_model_5g_db": nf_db, "nf_lna_5g_db": float(at(nf_curve, NOISE_HZ)[1])}


def save(path, p):
    def plain(value):
        if isinstance(value, dict):
            return {("|".join(key) if isinstance(key, tuple) else key): plain(item) for key, item in value.items()}
        return float(value)
    Path(path).write_text(json.dumps(plain(p), indent=1) + "\n")


def load(path):
    """Parameters saved by a bench run (model_params.json)."""
    def unpack(value, pairs):
        if isinstance(value, dict):
            return {(tuple(key.split("|")) if pairs else key): unpack(item, False) for key, item in value.items()}
        return value
    raw = json.loads(Path(path).read_text())
    return {key: unpack(value, key in ("wiring", "ground_caps")) for key, value in raw.items()}


if __name__ == "__main__":
    sys.exit(bench())
