"""Tests of the nodal model (frost_balun.model) and the readers of its bench (modelbench, spread)."""

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from frost_balun import model, modelbench, spread

CASES = Path(__file__).resolve().parent / "cases" / "model"
BOLTZMANN = 1.380649e-23


def ideal(rf, gm=0.05, cgs=0.3e-12, rd=100.0):
    """Section II's network: M1 and M2 as gm and cgs, the balancer as gm alone in its fixed
    parts, its units present with neither gm nor capacitance, C_B and C_C far larger than
    the devices, lossless coils, no wiring and a mixer load of next to nothing.
    Returns the nodal model's parameters and Section II's."""
    zero = dict(gm=0.0, gds=0.0, gmbs=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0, noise=0.0)
    fixture = dict(lg=1.7e-9, l1=1.5e-9, l2=7e-9, kcoil=0.6, qcoil=1e9, fqcoil=4e9)
    p = {"fixture": fixture, "temperature": 1e-9, "wiring": {}, "ground_caps": {},
         "m1": {**zero, "gm": gm, "cgs": cgs}, "m2": {**zero, "gm": gm, "cgs": cgs},
         "m3": {**zero, "gm": gm}, "m4": {**zero, "gm": gm},
         "mixp": {**zero, "csb": 1e-18}, "mixn": {**zero, "csb": 1e-18},
         "rf": rf, "rdn": rd, "rdp": rd, "rb2": 1e12, "rg3": 1e12, "rg4": 1e12,
         "rgmixp": 1e6, "rgmixn": 1e6, "rdmixp": 1e6, "rdmixn": 1e6,
         "cin": 6e-12, "cb": 1e-6, "cc3": 1e-6, "cc4": 1e-6, "cmixp": 1e-21, "cmixn": 1e-21}
    for name, *_ in model.UNIT_DEVICES:
        p.update({f"m{name}": dict(zero), f"rg{name}": 1e12, f"cc{name}": 1e-6})
    section2 = dict(gm1=gm, cgs1=cgs, cgs12=cgs, rd=rd, rf=rf, lg=fixture["lg"], cin=p["cin"],
                    l1=fixture["l1"], l2=fixture["l2"], k=fixture["kcoil"])
    return p, section2


@pytest.mark.parametrize("frequency", [3e9, 4e9, 5e9])
def test_large_feedback_resistor_meets_section2(frequency):
    # with R_F at 100 kohm the closed forms (7) to (13) hold, and the nodal model meets them
    p, section2 = ideal(1e5)
    assert model.input_impedance(p, frequency) == pytest.approx(
        complex(model.section2_input_impedance(frequency, section2)), rel=1e-3)
    assert model.gain(p, frequency) == pytest.approx(complex(model.section2_gain(frequency, section2)), rel=1e-3)


def test_small_feedback_resistor_leaves_section2():
    # at 100 ohm equation (8) no longer holds: the closed forms give less than half the nodal gain
    p, section2 = ideal(100.0)
    assert abs(model.gain(p, 4e9)) > 1.5 * abs(model.section2_gain(4e9, section2))


def test_open_loop_gain_by_hand():
    # with the loop open (R_F very large): Z_in = 1/sC_in + sL_g + 1/sC_gs1, and the transresistance
    # is gm1^2 / (sC (gm1 + sC)) times the primary's 2 R_D + sL1 (M2's cgs takes its share at d1)
    p, _ = ideal(1e9)
    s = 2j * math.pi * 4e9
    gm, cgs, fixture = 0.05, 0.3e-12, p["fixture"]
    z_in = 1 / (s * p["cin"]) + s * fixture["lg"] + 1 / (s * cgs)
    a_ro = gm**2 / (s * cgs * (gm + s * cgs)) * (2 * 100.0 + s * fixture["l1"])
    assert model.input_impedance(p, 4e9) == pytest.approx(z_in, rel=1e-4)
    assert model.transresistance(p, 4e9) == pytest.approx(a_ro, rel=1e-4)


def test_every_unit_device_has_its_own_gate_feed_and_cc():
    # 8 units a side, each an output device into the output and a twin into the tap past R_D,
    # on that side's source, each gate with its own feed and its own C_C from the opposite source
    transistors = {role: nodes for role, *nodes in model.TRANSISTORS}
    resistors = {role: (a, b) for role, a, b in model.RESISTORS}
    capacitors = {role: (a, b) for role, a, b in model.CAPACITORS}
    assert len(model.UNIT_DEVICES) == 32
    assert transistors["m3o0"] == ["outn", "g3o0", "d1", "d1"]
    assert transistors["m3t7"] == ["tapn", "g3t7", "d1", "d1"]
    assert transistors["m4o5"] == ["outp", "g4o5", "d2", "d2"]
    assert transistors["m4t2"] == ["tapp", "g4t2", "d2", "d2"]
    assert resistors["rg4t2"] == ("g4t2", model.GROUND) and capacitors["cc4t2"] == ("g4t2", "d1")
    assert capacitors["cc3o6"] == ("g3o6", "d2")
    gates = [nodes[1] for role, nodes in transistors.items() if role[:2] in ("m3", "m4")]
    assert len(gates) == len(set(gates)) == 34


@pytest.mark.parametrize("share", [1.0, 0.5, 0.25])
def test_steered_current_skips_r_d_by_hand(share):
    # loop open: with a share a of each side's common-gate gm at the output and the rest in a
    # twin, the output sees a I through R_D and the whole I through half the primary, so the
    # transresistance is gm1^2 / (sC (gm1 + sC)) times 2 a R_D + sL1
    p, _ = ideal(1e9)
    s = 2j * math.pi * 4e9
    gm, cgs, fixture = 0.05, 0.3e-12, p["fixture"]
    p["m3"]["gm"] = p["m4"]["gm"] = share * gm
    p["m3t0"]["gm"] = p["m4t0"]["gm"] = (1 - share) * gm
    a_ro = gm**2 / (s * cgs * (gm + s * cgs)) * (2 * share * 100.0 + s * fixture["l1"])
    assert model.transresistance(p, 4e9) == pytest.approx(a_ro, rel=1e-4)


def test_off_twin_loads_its_nodes():
    # an off twin keeps its capacitances on its gate, d1 and tapn (body on source): the network
    # is the one with plain capacitors in their place, and not the one without them
    p, _ = ideal(1e3)
    off = copy.deepcopy(p)
    off["m3t5"].update(gm=2e-14, cgs=3e-15, cgb=1e-15, cgd=5e-15, cdb=80e-15)
    plain = copy.deepcopy(p)
    plain["m3t5"]["gm"] = 2e-14
    plain["wiring"] = {("d1", "g3t5"): 4e-15, ("g3t5", "tapn"): 5e-15, ("d1", "tapn"): 80e-15}
    assert model.gain(off, 4e9) == pytest.approx(model.gain(plain, 4e9), rel=1e-9)
    assert model.input_impedance(off, 4e9) == pytest.approx(model.input_impedance(plain, 4e9), rel=1e-9)
    assert abs(model.gain(off, 4e9) / model.gain(p, 4e9) - 1) > 1e-3


def test_gain_over_half_the_emf_with_input_far_from_50_ohm():
    # Z_in is near -96j ohm here, so the specification's gain, 2 A_RO,CL / (50 + Z_in), and the
    # pin-voltage gain of equation (13), A_RO,CL / Z_in, are about 5 dB apart
    p, _ = ideal(1e5)
    z_in, a_ro = model.input_impedance(p, 4e9), model.transresistance(p, 4e9)
    assert abs(z_in - 50) > 90
    assert model.gain(p, 4e9) == pytest.approx(2 * a_ro / (50 + z_in), rel=1e-12)
    assert abs(model.gain(p, 4e9)) / abs(a_ro / z_in) == pytest.approx(abs(2 * z_in / (50 + z_in)), rel=1e-9)
    # and the same figure from the source's side: the EMF behind 50 ohm, the output over half of it
    net = model.build_network(p, 4e9)
    net.resistor("pad", model.GROUND, 50.0)
    y = net.matrix()
    drive = np.zeros(len(y), complex)
    drive[net.index("pad")] = 1.0 / 50.0
    v = np.linalg.solve(y, drive)
    assert (v[net.index("outp")] - v[net.index("outn")]) / 0.5 == pytest.approx(model.gain(p, 4e9), rel=1e-6)


def test_noise_of_m1_alone_by_hand():
    # only M1's drain noise: it stands for a gate voltage i_n / gm1, which the source reaches
    # through (R_S + Z_in) and 1 / sC_gs1; resistors are at (nearly) 0 K
    p, _ = ideal(1e9)
    density = 1e-23
    p["m1"]["noise"] = density
    s = 2j * math.pi * 5e9
    z_in = model.input_impedance(p, 5e9)
    expected = 1 + density / 0.05**2 * abs((50 + z_in) * s * 0.3e-12) ** 2 / (4 * BOLTZMANN * 290 * 50)
    nf_db, shares = model.noise_figure(p, 5e9)
    assert 10 ** (nf_db / 10) == pytest.approx(expected, rel=1e-6)
    assert max(shares, key=shares.get) == "m1"


def test_resistor_noise_counts_at_the_circuit_temperature():
    # R_F's share doubles when its temperature doubles
    p, _ = ideal(1e3)
    p["temperature"] = 300.0
    share_300 = model.noise_figure(p, 5e9)[1]["rf"]
    p["temperature"] = 600.0
    assert model.noise_figure(p, 5e9)[1]["rf"] == pytest.approx(2 * share_300, rel=1e-9)


def test_imbalance_sign_follows_the_side():
    # more gm in M4 moves the phase one way, the same excess in M3 the other, and a symmetric network
    # (M2 driven as M1 is, through a large C_B) has the two outputs apart by the same amounts
    p, _ = ideal(1e3)
    p["m3"]["cgs"] = p["m4"]["cgs"] = 20e-15
    base = model.imbalance(p, 4e9)
    high4, high3 = copy.deepcopy(p), copy.deepcopy(p)
    high4["m4"]["gm"] *= 1.05
    high3["m3"]["gm"] *= 1.05
    assert np.sign(model.imbalance(high4, 4e9)[1] - base[1]) == -np.sign(model.imbalance(high3, 4e9)[1] - base[1])
    assert np.sign(model.imbalance(high4, 4e9)[0] - base[0]) == -np.sign(model.imbalance(high3, 4e9)[0] - base[0])


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_gain_error_is_a_magnitude_both_ways(offset):
    p, _ = ideal(1e3)
    model_db = model.gain_db(p, 4e9)
    lna = 10 ** ((model_db - offset) / 20)
    curve = np.array([[3e9, lna, 0.0], [4e9, lna, 0.0], [5e9, lna, 0.0]])
    nf = np.array([[3e9, 3.0], [4e9, 3.0], [5e9, 3.0]])
    figures = modelbench.compare(p, curve, nf)
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["gain_model_db"] - figures["gain_lna_db"] == pytest.approx(offset, abs=1e-9)


def test_core_roles_and_a_finger_drawn_source_first():
    mos, passives, wiring = modelbench.read_core(CASES / "core.spice")
    modelbench.check_core(mos, passives)
    # X0 drain first and X1 source first are the same finger once the drain is put first
    assert dict(mos["m1"]) == {"w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58": 2}
    assert sum(mos["m2"].values()) == 2 and sum(mos["replica"].values()) == 1
    assert sum(passives["rf"].values()) == 2
    # both orders of a capacitor's nets add up; a bias net counts as AC ground
    assert wiring[("0", "g1")] == pytest.approx(55e-15)
    assert wiring[("d1", "g1")] == pytest.approx(12.5e-15)
    assert wiring[("outn", "outp")] == pytest.approx(2.5e-15)
    assert ("0", "0") not in wiring


def test_core_units_and_their_passives():
    mos, passives, wiring = modelbench.read_core(CASES / "core.spice")
    # unit 0's output device of M3: two fingers, one drawn source first, the same once the drain is first
    assert dict(mos["m3o0"]) == {"w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58": 2}
    assert dict(mos["m4t7"]) == {"w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58": 1}
    assert sum(mos["m3"].values()) == 1 and sum(mos["m3t0"].values()) == 1
    assert dict(passives["cc3t0"]) == {("sky130_fd_pr__cap_mim_m3_1", "l=13.4 w=1.84"): 1}
    # a feed is found from either end: gate to switch node or switch node to gate
    assert sum(passives["rg4o3"].values()) == 1 and sum(passives["rg4t2"].values()) == 1
    # a unit's gate is a node of the model; a switch node is an AC ground
    assert wiring[("d2", "g3t0")] == pytest.approx(1e-15)
    assert wiring[("g3t0", "tapn")] == pytest.approx(0.5e-15)
    assert wiring[("0", "g4o1")] == pytest.approx(3e-15)


@pytest.mark.parametrize("dropped, message", [
    ("xbalancer_g4t5 d2", "no m4t5"),
    ("xbalancer_g3o2 xbalancer_so2", "no rg3o2"),
    ("xbalancer_g4t6 d1 sky130_fd_pr__cap_mim", "no cc4t6"),
])
def test_core_without_a_unit_device_or_passive_fails(tmp_path, dropped, message):
    lines = (CASES / "core.spice").read_text().splitlines()
    kept = [line for line in lines if dropped not in line]
    assert len(kept) < len(lines)
    (tmp_path / "core.spice").write_text("\n".join(kept) + "\n")
    mos, passives, _ = modelbench.read_core(tmp_path / "core.spice")
    with pytest.raises(SystemExit, match=message):
        modelbench.check_core(mos, passives)


def test_core_without_a_block_fails():
    mos, passives, _ = modelbench.read_core(CASES / "core_no_m2.spice")
    with pytest.raises(SystemExit, match="no m2"):
        modelbench.check_core(mos, passives)


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt reference vdd vss iref\n.ends reference\n")
    with pytest.raises(SystemExit, match="no complete .subckt lna_core"):
        modelbench.read_core(path)


def test_show_table_is_read():
    devices = modelbench.read_show(CASES / "show.txt")
    assert devices["m.xm1b.msky130_fd_pr_"]["gm"] == pytest.approx(0.000236339)
    assert modelbench.under(devices, "r.xrfa.", "resistance") == pytest.approx(101.7107)


@pytest.mark.parametrize("name, message", [
    ("show_garbled.txt", "does not give a number"),
    ("absent.txt", "is missing"),
])
def test_garbled_or_missing_show_table_fails(name, message):
    with pytest.raises(SystemExit, match=message):
        modelbench.read_show(CASES / name)


def test_off_twin_keeps_its_capacitance():
    # unit 5 in gain step 1: the output device on, the twin off with its gate at 0 V; the twin's
    # gm is what its gate voltage gives, next to nothing, while its capacitances stay
    devices = modelbench.read_show(CASES / "show.txt")
    on = modelbench.finger_values(modelbench.shown(devices, "m.xm3o5a."), "xm3o5a")
    off = modelbench.finger_values(modelbench.shown(devices, "m.xm3t5a."), "xm3t5a")
    assert off["gm"] == pytest.approx(1.90523e-14) and off["gm"] < 1e-9 * on["gm"]
    assert off["cgs"] == pytest.approx(1.2628e-17 + 7.43365e-16)
    assert off["cdb"] == pytest.approx(on["cdb"], rel=0.1)
    assert off["cgs"] + off["cgd"] + off["cgb"] > 0.5 * (on["cgs"] + on["cgd"] + on["cgb"])


def test_steered_units_from_the_operating_point():
    bias = modelbench.read_params(CASES / "bias_step.sp")
    assert modelbench.steered_units(bias) == [0, 1, 2, 3, 4]
    assert bias["vg3t5"] < 1e-3 and bias["vg3o5"] > 1.0


@pytest.mark.parametrize("changes, message", [
    ({"vg3t6": 1.19951}, "unit 6 of M3 has both"),
    ({"vg4o7": 0.0}, "unit 7 of M4 has neither"),
    ({"vg4o2": 1.19951, "vg4t2": 0.0}, "M3 steers units"),
])
def test_units_steered_apart_fail(changes, message):
    bias = {**modelbench.read_params(CASES / "bias_step.sp"), **changes}
    with pytest.raises(SystemExit, match=message):
        modelbench.steered_units(bias)


def test_step_that_did_not_reach_the_deck_fails(tmp_path):
    # signoff asks for step 2, but the deck ran with the fixture's gain_step
    (tmp_path / "step.txt").write_text("gain_step 0\n")
    bias = modelbench.read_params(CASES / "bias_step.sp")
    with pytest.raises(SystemExit, match="ran gain step 0, but signoff asked for 2.0"):
        modelbench.check_step(tmp_path / "step.txt", "2.0", bias)
    # step 0 with units steered is as wrong
    with pytest.raises(SystemExit, match="gain step 0 with units"):
        modelbench.check_step(tmp_path / "step.txt", None, bias)
    (tmp_path / "step.txt").write_text("gain_step 1\n")
    modelbench.check_step(tmp_path / "step.txt", "1.0", bias)


@pytest.mark.parametrize("text", ["", "gain_step\n", "gain_step one\n", "gain_step 1\ngain_step 2\n", "step 1\n"])
def test_garbled_step_fails(tmp_path, text):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(SystemExit, match="exactly one line 'gain_step N'"):
        modelbench.read_step(tmp_path / "step.txt")


def test_step_is_set_after_the_fixture(tmp_path):
    modelbench.write_step(tmp_path / "step.sp", "2.0")
    assert ".param gain_step=2" in (tmp_path / "step.sp").read_text().splitlines()
    modelbench.write_step(tmp_path / "step.sp", None)
    assert all(line.startswith("*") for line in (tmp_path / "step.sp").read_text().splitlines())
    with pytest.raises(SystemExit, match="not a number"):
        modelbench.write_step(tmp_path / "step.sp", "two")


def test_incomplete_operating_point_fails():
    devices = modelbench.read_show(CASES / "show.txt")
    with pytest.raises(SystemExit, match="no complete operating point"):
        modelbench.finger_values(modelbench.shown(devices, "m.xm1a."), "xm1a")


def test_noise_run_without_spectrum_fails():
    with pytest.raises(SystemExit, match="no onoise_spectrum"):
        modelbench.read_noise(CASES / "noise_no_spectrum.txt")


@pytest.mark.parametrize("name, message", [("bias_nan.sp", "line 3"), ("absent.sp", "is missing")])
def test_bad_operating_point_fails(name, message):
    with pytest.raises(SystemExit, match=message):
        modelbench.read_params(CASES / name)


def test_bias_without_a_voltage_fails(tmp_path):
    path = tmp_path / "bias.sp"
    path.write_text(".param vg1=0.77\n")
    with pytest.raises(SystemExit, match="gives no"):
        modelbench.read_params(path)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        modelbench.bench()


def test_parameters_survive_saving(tmp_path):
    p, _ = ideal(1e3)
    p["wiring"] = {("d1", "g1"): 1e-14}
    modelbench.save(tmp_path / "p.json", p)
    loaded = modelbench.load(tmp_path / "p.json")
    assert loaded["wiring"] == {("d1", "g1"): 1e-14}
    assert model.gain(loaded, 4e9) == pytest.approx(model.gain(p, 4e9), rel=1e-12)


def test_transistor_samples_are_read_in_order():
    samples = spread.transistor_samples(CASES / "mismatch", 2)
    assert samples.tolist() == [[-2.31, 0.04], [-2.45, 0.05]]


@pytest.mark.parametrize("folder, expected, message", [
    ("mismatch", 3, "holds 2 tt samples"),
    ("mismatch_garbled", 1, "no readable"),
])
def test_missing_or_garbled_transistor_samples_fail(folder, expected, message):
    with pytest.raises(SystemExit, match=message):
        spread.transistor_samples(CASES / folder, expected)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 10.0], [10.0, 3.0, 2.0, 1.0]])
def test_three_sigma_in_both_orders(values):
    low, high = spread.three_sigma(np.array(values))
    sigma = np.std(values, ddof=1)
    assert (low, high) == pytest.approx((4.0 - 3 * sigma, 4.0 + 3 * sigma))


@pytest.mark.parametrize("node, sign", [("outp", -1), ("outn", 1)])
def test_loaded_output_lags(node, sign):
    # the ideal network is balanced; 100 fF more on one output makes that output lag, and the
    # signed phase imbalance is positive when outp leads, as the mismatch bench prints it
    p, _ = ideal(1e3)
    p["m3"]["cgs"] = p["m4"]["cgs"] = 20e-15
    assert model.imbalance(p, 4e9) == pytest.approx((0.0, 0.0), abs=1e-5)
    p["wiring"] = {("0", node): 100e-15}
    assert np.sign(model.imbalance(p, 4e9)[1]) == sign
