"""The long mismatch spread of the output imbalance at 4 GHz, from the nodal model ('make model').

1. The model bench's nominal run at tt gives the model's parameters (model_params.json) and
   the RF devices of the extracted core, by role, with their finger and leg counts.
2. One ngspice run with the mismatch header of a signoff sample run holds COPIES copies of
   each finger kind, resistor leg and MIM at the LNA's operating point; each copy draws its
   own mismatch from the kit, as each drawn finger of the extracted core does.
3. Each model sample draws every finger and leg of every role from those copies, sums them
   into the role, and solves the network at 4 GHz for the amplitude and phase imbalance.
The mismatch bench's 100 fixed-seed transistor samples at tt are read for comparison.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from frost_balun import model, modelbench
from frost_balun.modelbench import fail

SIM = Path("build/signoff/frost-balun.sim.model/spec/model")
MISMATCH = Path("build/signoff/frost-balun.sim.mismatch/spec/mismatch")
LIMIT_DEG = 6.0
GROUP = 100
MOS_KEYS = ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb", "csb", "id")
# each common-gate device carries the current of the common-source device below it
STACKED = {"m3": "m1", "m4": "m2"}


def carrying(nominal):
    """The balancer's devices that are on (M3's and M4's fixed parts and the units the step has
    on), each with the common-source device whose current it carries; an off device carries none."""
    return {role: STACKED[role[:2]] for role in nominal
            if role[:2] in STACKED and nominal[role]["id"] > 1e-3 * nominal[STACKED[role[:2]]]["id"]}


def write_copies(path, mos, passives, copies, bias):
    """COPIES copies of each finger kind and each passive kind, ports held at the LNA's voltages.

    Kinds that are the same device held at the same voltages, such as the balancer's units
    that the step has alike, share one set of copies. Returns the kinds and, for each, the
    kind whose copies it draws from.
    """
    lines = ["* copies of each RF finger kind, resistor leg and MIM, written by frost_balun.spread"]
    kinds, pools, first = {}, {}, {}
    for name, role, count, (instance, drain, ports) in modelbench.kinds(mos, passives):
        kinds[name] = (role, count, "passive" if drain is None else "mos")
        held = ports + ([] if drain is None else [modelbench.held(f"{name}d", drain)])
        # the instance and the voltages it is held at, without the kind's own name
        key = re.sub(r"\{(\w+)\}", lambda match: repr(bias[match.group(1)]), " ".join([instance] + held).replace(name, "@"))
        pools[name] = first.setdefault(key, name)
        if pools[name] == name:
            lines += held + [f"x{name}_{k:03d} {instance}" for k in range(copies)]
    # the mixer load: both sides of each copy draw their own mismatch
    lines += [modelbench.held("mixoutp", "outp"), modelbench.held("mixoutn", "outn")]
    lines += [f"xmix_{k:03d} mixoutp mixoutn 0 mixer_load" for k in range(copies)]
    kinds["mix"], pools["mix"] = ("mix", 1, "mixer"), "mix"
    Path(path).write_text("\n".join(lines) + "\n")
    return kinds, pools


def copy_values(devices, kinds, pools, copies):
    """For each kind, an array of its copies' values: MOS_KEYS for fingers, R or C for passives."""
    values = {}
    for name, (role, _, sort) in kinds.items():
        if pools[name] != name:
            continue
        rows = []
        for k in range(copies):
            prefix = f"x{name}_{k:03d}."
            if sort == "mixer":
                for side in ("p", "n"):
                    finger = modelbench.finger_values(modelbench.shown(devices, f"m.{prefix}xm{side}."), prefix + side)
                    rows.append([finger[key] for key in MOS_KEYS] +
                                [modelbench.under(devices, f"c.{prefix}xc{side}.", "capacitance")])
            elif sort == "mos":
                finger = modelbench.finger_values(modelbench.shown(devices, "m." + prefix), prefix[:-1])
                rows.append([finger[key] for key in MOS_KEYS])
            elif role.startswith("c"):
                rows.append([modelbench.under(devices, "c." + prefix, "capacitance")])
            else:
                rows.append([modelbench.under(devices, "r." + prefix, "resistance")])
        values[name] = np.array(rows)
    return {name: values[pool] for name, pool in pools.items()}


def current_slopes(kinds, values, nominal):
    """d log g / d log Id of gm, gds and gmbs of M1, M2 and each balancer device that is on,
    fitted over its copies."""
    slopes = {}
    for name, (role, _, sort) in kinds.items():
        if (role in ("m1", "m2") or role in carrying(nominal)) and role not in slopes:
            current = np.log(values[name][:, MOS_KEYS.index("id")])
            slopes[role] = {key: float(np.polyfit(current, np.log(values[name][:, MOS_KEYS.index(key)]), 1)[0])
                            for key in ("gm", "gds", "gmbs")}
    return slopes


def draw(nominal, kinds, values, slopes, generator):
    """One model sample: every finger, leg and MIM drawn from the copies of its kind."""
    p = dict(nominal)
    totals = {}
    for name, (role, count, sort) in kinds.items():
        picked = values[name][generator.integers(0, len(values[name]), count)]
        if sort == "mixer":
            for side in ("p", "n"):
                row = values[name][generator.integers(0, len(values[name]))]
                p[f"mix{side}"] = {**nominal[f"mix{side}"], **dict(zip(MOS_KEYS, row[:-1]))}
                p[f"cmix{side}"] = row[-1]
        elif sort == "mos":
            totals.setdefault(role, np.zeros(len(MOS_KEYS)))
            totals[role] = totals[role] + picked.sum(axis=0)
        elif role.startswith("c"):
            totals[role] = totals.get(role, 0.0) + picked.sum()
        else:
            totals[role] = totals.get(role, 0.0) + np.sum(1 / picked)   # conductance of the legs
    for role, total in totals.items():
        if role in modelbench.MOS_ROLES:
            p[role] = {**nominal[role], **dict(zip(MOS_KEYS, total))}
        elif role.startswith("c"):
            p[role] = total
        else:
            p[role] = 1 / total
    # the replica's current is forced, so its gate voltage, which is M1's and M2's, moves
    # to undo its fingers' mismatch, and both branches' currents move by the same ratio
    shift = nominal["replica"]["id"] / p["replica"]["id"]
    for role in ("m1", "m2"):
        scaled = {key: p[role][key] * shift ** slopes[role][key] for key in ("gm", "gds", "gmbs")}
        p[role] = {**p[role], **scaled, "id": p[role]["id"] * shift}
    # M3 and M4 carry the current that M1 and M2 set, whatever their own threshold: the
    # conductances of each of their devices that is on follow that current along its own gm-Id slope
    for upper, lower in carrying(nominal).items():
        ratio = p[lower]["id"] / nominal[lower]["id"]
        for key in ("gm", "gds", "gmbs"):
            p[upper][key] = nominal[upper][key] * ratio ** slopes[upper][key]
    return p


def transistor_samples(directory, expected):
    """phase_imb_deg and amp_imb_db of each tt sample of the mismatch bench."""
    runs = sorted(Path(directory).glob("tt_sample_*/run.log"), key=lambda path: int(path.parent.name.split("_")[-1]))
    if len(runs) != expected:
        fail(f"{directory} holds {len(runs)} tt samples of the mismatch bench, expected {expected}; "
             f"run 'signoff sim signoff/frost-balun.toml mismatch --corner tt --samples {expected}'")
    rows = []
    for path in runs:
        text = path.read_text()
        found = [re.search(rf"^{name} = (\S+)$", text, re.M) for name in ("phase_imb_deg", "amp_imb_db")]
        try:
            rows.append([float(match.group(1)) for match in found])
        except (AttributeError, ValueError):
            fail(f"{path} has no readable phase_imb_deg and amp_imb_db")
    return np.array(rows)


def three_sigma(values):
    return values.mean() - 3 * values.std(ddof=1), values.mean() + 3 * values.std(ddof=1)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m frost_balun.spread", description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=10000, help="model samples (default 10000)")
    parser.add_argument("--copies", type=int, default=200, help="mismatch copies of each kind (default 200)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's draws (default 1)")
    parser.add_argument("--out", default="build/model", help="output folder (default build/model)")
    options = parser.parse_args(arguments)
    if options.samples < 10 * GROUP:
        fail(f"at least {10 * GROUP} samples are needed for the spread of the {GROUP}-sample statistic")

    nominal_run, sample_run = SIM / "tt", SIM / "tt_sample_1"
    for path in (nominal_run / "model_params.json", nominal_run / "bias.sp", sample_run / "header.spice"):
        if not path.is_file():
            fail(f"{path} is missing; run 'signoff sim signoff/frost-balun.toml model --corner tt --samples 2'")
    if "MC_MM_SWITCH=1" not in (sample_run / "header.spice").read_text():
        fail(f"{sample_run / 'header.spice'} does not switch the kit's mismatch on")
    nominal = modelbench.load(nominal_run / "model_params.json")
    mos, passives, _ = modelbench.read_core(nominal_run / "cells.spice")
    modelbench.check_core(mos, passives)

    # the copies, in one ngspice run under the sample run's mismatch header
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text((sample_run / "header.spice").read_text())
    (out / "bias.sp").write_text((nominal_run / "bias.sp").read_text())
    (out / "fixture.sp").write_text((model.ROOT / "bench" / "fixture.sp").read_text())
    kinds, pools = write_copies(out / "copies.sp", mos, passives, options.copies,
                                modelbench.read_params(nominal_run / "bias.sp"))
    deck = out / "model_spread.sp"
    deck.write_text((model.ROOT / "bench" / "model_spread.sp").read_text())
    modelbench.run_ngspice(out, deck.name, ["spread_show.txt"])
    values = copy_values(modelbench.read_show(out / "spread_show.txt"), kinds, pools, options.copies)
    for name, array in values.items():
        first = array[:, 0]  # gm, or the passive's value
        if pools[name] == name:
            print(f"{name}: {len(array)} copies, sigma/mean of its {'gm' if array.shape[1] > 1 else 'value'} "
                  f"{first.std(ddof=1) / abs(first.mean()):.4f}")
        else:
            print(f"{name}: draws from the copies of {pools[name]}")

    slopes = current_slopes(kinds, values, nominal)
    for role, slope in slopes.items():
        print(f"{role}: " + ", ".join(f"d log {key} / d log Id {value:.3f}" for key, value in slope.items()))

    # the model's samples
    generator = np.random.default_rng(options.seed)
    result = np.array([model.imbalance(draw(nominal, kinds, values, slopes, generator), 4e9)
                       for _ in range(options.samples)])
    amplitude, phase = result[:, 0], result[:, 1]
    (out / "phase_spread.txt").write_text("phase_imb_deg\n" + "".join(f"{value:.6f}\n" for value in phase))

    groups = phase[: len(phase) // GROUP * GROUP].reshape(-1, GROUP)
    low = groups.mean(axis=1) - 3 * groups.std(axis=1, ddof=1)
    high = groups.mean(axis=1) + 3 * groups.std(axis=1, ddof=1)
    transistors = transistor_samples(MISMATCH, GROUP)

    lines = [
        f"model samples: {options.samples} (seed {options.seed}, {options.copies} copies of each kind)",
        f"model phase imbalance at 4 GHz: mean {phase.mean():.3f} deg, sigma {phase.std(ddof=1):.3f} deg, "
        f"3-sigma {three_sigma(phase)[0]:.3f} to {three_sigma(phase)[1]:.3f} deg against +-{LIMIT_DEG:g} deg",
        f"model amplitude imbalance at 4 GHz: mean {amplitude.mean():.4f} dB, sigma {amplitude.std(ddof=1):.4f} dB",
        f"the {GROUP}-sample 3-sigma statistic over {len(groups)} groups of the model's samples: "
        f"lower end {low.mean():.3f} deg (sigma {low.std(ddof=1):.3f}, {low.min():.3f} to {low.max():.3f}), "
        f"upper end {high.mean():.3f} deg (sigma {high.std(ddof=1):.3f}, {high.min():.3f} to {high.max():.3f}); "
        f"{np.sum((low < -LIMIT_DEG) | (high > LIMIT_DEG))} of {len(groups)} groups outside +-{LIMIT_DEG:g} deg",
        f"transistors, {len(transistors)} fixed-seed samples of the mismatch bench at tt: phase mean "
        f"{transistors[:, 0].mean():.3f} deg, sigma {transistors[:, 0].std(ddof=1):.3f} deg, 3-sigma "
        f"{three_sigma(transistors[:, 0])[0]:.3f} to {three_sigma(transistors[:, 0])[1]:.3f} deg; amplitude mean "
        f"{transistors[:, 1].mean():.4f} dB, sigma {transistors[:, 1].std(ddof=1):.4f} dB",
    ]
    (out / "spread_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {out / 'phase_spread.txt'} and {out / 'spread_summary.txt'}")


if __name__ == "__main__":
    sys.exit(main())
