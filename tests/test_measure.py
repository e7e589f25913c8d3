"""Tests of frost_balun.measure against synthetic bench outputs with known answers."""

import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from frost_balun import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def copy_case(name, tmp_path):
    # work on a copy, because the sparam mode writes lna.s3p beside its input
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def mixed_mode_mu(z):
    # mu of input to differential with common mode in 25 ohm, as the usual mixed-mode conversion gives
    network = skrf.Network(frequency=skrf.Frequency.from_f(1e9 * (1 + np.arange(len(z))), unit="hz"),
                           s=skrf.network.z2s(z, z0=50), z0=50)
    network.renumber([0, 1, 2], [2, 0, 1])
    network.se2gmm(p=1)
    return measure.mu_factor(network.s[:, [2, 0]][:, :, [2, 0]])


def test_imbalance_known(tmp_path):
    print("1 dB and 10 degree pair gives amp_imb_max_db 1.000 and phase_imb_max_deg 10.0 within 1e-3")
    figures = measure.sparam(copy_case("imbalance", tmp_path))
    print(f"amp {figures['amp_imb_max_db']:.6f} dB, phase {figures['phase_imb_max_deg']:.6f} deg")
    assert figures["amp_imb_max_db"] == pytest.approx(1.0, abs=1e-3)
    assert figures["phase_imb_max_deg"] == pytest.approx(10.0, abs=1e-3)


def test_imbalance_swapped(tmp_path):
    print("the same pair with outp and outn swapped gives the same imbalances")
    figures = measure.sparam(copy_case("imbalance_swapped", tmp_path))
    print(f"amp {figures['amp_imb_max_db']:.6f} dB, phase {figures['phase_imb_max_deg']:.6f} deg")
    assert figures["amp_imb_max_db"] == pytest.approx(1.0, abs=1e-3)
    assert figures["phase_imb_max_deg"] == pytest.approx(10.0, abs=1e-3)


def test_gain_by_hand(tmp_path):
    print("Z11 = 20-30j, Z21 = 120+40j, Z31 = -100-50j: gain 2|Z21-Z31|/|50+Z11| and S11 by hand within 1e-3 dB")
    gain = 20 * math.log10(2 * abs(220 + 90j) / abs(70 - 30j))
    s11 = 20 * math.log10(abs(-30 - 30j) / abs(70 - 30j))
    figures = measure.sparam(copy_case("gain_hand", tmp_path))
    print(f"gain {figures['gain_4g_db']:.4f} dB against {gain:.4f} dB, s11 {figures['s11_max_db']:.4f} dB against {s11:.4f} dB")
    assert figures["gain_4g_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(s11, abs=1e-3)


@pytest.mark.parametrize("name, rising, band_edge, mu_edge", [("worst_low", False, 3.0, 0.1),
                                                             ("worst_high", True, 5.0, 20.0)])
def test_worst_at_each_end(tmp_path, name, rising, band_edge, mu_edge):
    print(f"{name}: the worst gain, S11 and imbalances fall at {band_edge} GHz and the least mu at {mu_edge} GHz")
    figures = measure.sparam(copy_case(name, tmp_path))
    frequency = make_cases.FREQUENCY / 1e9
    z = make_cases.ramp(rising)
    z11, z21, z31 = z[:, 0, 0], z[:, 1, 0], z[:, 2, 0]
    expected = {"gain_min": 20 * np.log10(np.abs(2 * (z21 - z31) / (50 + z11))),
                "s11_max": 20 * np.log10(np.abs((z11 - 50) / (z11 + 50))),
                "amp_imb_max": np.abs(20 * np.log10(np.abs(z21 / z31))),
                "phase_imb_max": 180 - np.abs(np.degrees(np.angle(z21 / z31))),
                "mu_min": mixed_mode_mu(z)}
    units = {"gain_min": "db", "s11_max": "db", "amp_imb_max": "db", "phase_imb_max": "deg", "mu_min": ""}
    for figure, values in expected.items():
        edge = mu_edge if figure == "mu_min" else band_edge
        other = (20.0 if edge == 0.1 else 0.1) if figure == "mu_min" else 8.0 - edge
        at_edge = values[np.isclose(frequency, edge)][0]
        at_other = values[np.isclose(frequency, other)][0]
        printed = figures[f"{figure}_{units[figure]}".rstrip("_")]
        print(f"{figure}: {printed:.4f} at {figures[figure + '_at_ghz']} GHz, {at_other:.4f} at {other} GHz")
        assert at_edge != pytest.approx(at_other, abs=1e-2)
        assert printed == pytest.approx(at_edge, abs=1e-4)
        assert figures[figure + "_at_ghz"] == pytest.approx(edge)


def test_cblock_removed(tmp_path):
    print("the same circuit written with and without blocking capacitors gives the same figures")
    with_cblock = measure.sparam(copy_case("imbalance", tmp_path))
    without = measure.sparam(copy_case("imbalance_no_cblock", tmp_path))
    for name, value in with_cblock.items():
        if not name.endswith("_at_ghz"):
            print(f"{name}: {value:.6f} and {without[name]:.6f}")
            assert value == pytest.approx(without[name], abs=1e-6)

    print("and leaving the capacitors in moves mu, so the comparison can fail")
    kept = copy_case("imbalance", tmp_path / "kept")
    (kept / "ports.txt").write_text("cblock none\n")
    assert abs(measure.sparam(kept)["mu_min"] - with_cblock["mu_min"]) > 1e-2


def test_mu_with_common_mode_coupling(tmp_path):
    print("Z11 -5 ohm, Zcc 50 ohm, Z1c Zc1 -750 ohm2: mu < 1 with the mixer load, > 1 with common mode in 25 ohm")
    zm = np.array([[-5, 0, 30], [200, 60 - 20j, 0], [-25, 0, 50]], complex)
    # with no reverse transfer mu is (1 - |S11|^2) / (|S22| |1 - |S11|^2|), so its sign follows |S11| against 1
    s22 = abs((60 - 20j - 100) / (60 - 20j + 100))
    mu_open = -1 / s22
    mu_terminated = 1 / s22

    figures = measure.sparam(copy_case("mu_common_mode", tmp_path))
    alternative = mixed_mode_mu(make_cases.from_mixed(zm)[None])[0]
    print(f"mu_min {figures['mu_min']:.4f} (hand {mu_open:.4f}), 25 ohm alternative {alternative:.4f} (hand {mu_terminated:.4f})")
    assert figures["mu_min"] < 1
    assert figures["mu_min"] == pytest.approx(mu_open, abs=1e-4)
    assert alternative > 1
    assert alternative == pytest.approx(mu_terminated, abs=1e-4)


def test_touchstone_written(tmp_path):
    print("lna.s3p holds the S-parameters of sparam.txt")
    folder = copy_case("imbalance", tmp_path)
    measure.sparam(folder)
    network = skrf.Network(str(folder / "lna.s3p"))
    data = np.loadtxt(folder / "sparam.txt", skiprows=1)
    print(f"{len(network.f)} points, S21 at 0.1 GHz {network.s[0, 1, 0]:.6f}")
    assert np.allclose(network.f, data[:, 0])
    assert np.allclose(network.s[:, 1, 0], data[:, 3] + 1j * data[:, 4], atol=1e-8)
    assert np.allclose(network.s[:, 0, 2], data[:, 13] + 1j * data[:, 14], atol=1e-8)


def test_band_edges(tmp_path, capsys):
    print("gain 3 dB down at 2.5 and 5.5 GHz gives those edges, and a flat gain gives the swept limits")
    figures = measure.sparam(copy_case("band", tmp_path))
    assert figures["band_low_ghz"] == pytest.approx(2.5, abs=1e-4)
    assert figures["band_high_ghz"] == pytest.approx(5.5, abs=1e-4)
    assert figures["gain_4g_db"] == pytest.approx(20 * math.log10(2 * 400 / 100), abs=1e-3)

    flat = measure.sparam(copy_case("gain_hand", tmp_path))
    output = capsys.readouterr().out
    assert (flat["band_low_ghz"], flat["band_high_ghz"]) == (pytest.approx(0.1), pytest.approx(20.0))
    assert "band_low_ghz: the gain stays within 3 dB" in output and " = " not in output
    print(f"edges {figures['band_low_ghz']:.4f} and {figures['band_high_ghz']:.4f} GHz, flat case "
          f"{flat['band_low_ghz']} and {flat['band_high_ghz']} GHz")


@pytest.mark.parametrize("name, message", [("cut_row", "ends in the middle of a row"),
                                           ("cut_sweep", "no point within 1 MHz of 20 GHz"),
                                           ("missing_ports", "ports.txt is missing"),
                                           ("garbled_header", "has the header"),
                                           ("nan", "holds nan in column S_2_1")])
def test_broken_sparam_fails(tmp_path, name, message):
    print(f"{name} must stop with '{message}'")
    with pytest.raises(SystemExit, match=message):
        measure.sparam(copy_case(name, tmp_path))


def test_step_against_high_gain(tmp_path):
    print("outputs scaled by -6 dB at 4 GHz, tilted 0.5 dB to each band edge and delayed 10 ps against high gain")
    figures = measure.sparam(copy_case("step", tmp_path))
    print(f"step {figures['step_4g_db']:.6f} dB, flatness {figures['step_flat_db']:.6f} dB, "
          f"delay change {figures['delay_change_ps']:.6f} ps, delay {figures['group_delay_ps']:.6f} ps")
    assert figures["step_4g_db"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["step_flat_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["delay_change_ps"] == pytest.approx(10.0, abs=1e-6)
    assert figures["group_delay_ps"] == pytest.approx(10.0, abs=1e-6)
    assert figures["group_delay_ripple_ps"] == pytest.approx(0.0, abs=1e-6)


def test_high_gain_has_no_step(tmp_path):
    print("a run at high gain prints its group delay and no step figures")
    figures = measure.sparam(copy_case("imbalance", tmp_path))
    assert "step_4g_db" not in figures and "group_delay_ps" in figures


@pytest.mark.parametrize("name, message", [("step_no_high", "sparam_high.txt is missing"),
                                           ("step_garbled", "gain_step N")])
def test_broken_step_fails(tmp_path, name, message):
    print(f"{name} must fail with '{message}'")
    with pytest.raises(SystemExit, match=message):
        measure.sparam(copy_case(name, tmp_path))


def test_command_line(tmp_path):
    print("the command prints 'name = number' lines and exits non-zero on a cut file with no figure")
    good = subprocess.run([sys.executable, "-m", "frost_balun.measure", "sparam", "--dir", str(copy_case("imbalance", tmp_path))],
                          cwd=ROOT, capture_output=True, text=True)
    figures = [line for line in good.stdout.splitlines() if " = " in line]
    assert good.returncode == 0 and len(figures) == 15
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d+", line) for line in figures)

    bad = subprocess.run([sys.executable, "-m", "frost_balun.measure", "sparam"],
                         cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(copy_case("cut_row", tmp_path))))
    print(bad.stderr.strip())
    assert bad.returncode != 0 and " = " not in bad.stdout and "middle of a row" in bad.stderr


def tran_gain():
    # outputs 50 mV at 30 degrees and -45 mV at 25 degrees over half of a 6.32 mV EMF
    differential = abs(50e-3 * cmath.exp(1j * math.radians(30)) + 45e-3 * cmath.exp(1j * math.radians(25)))
    return 20 * math.log10(differential / (6.32e-3 / 2)), differential * 1e3


@pytest.mark.parametrize("name", ["tran", "tran_swapped"])
def test_tran_gain(name):
    gain, amplitude = tran_gain()
    print(f"{name}: 4 GHz tone with offsets and a second harmonic gives {gain:.4f} dB within 0.01 dB")
    figures = measure.tran(CASES / name, 4e9)
    print(f"gain {figures['gain_db']:.4f} dB, amplitude {figures['out_amp_mv']:.4f} mV against {amplitude:.4f} mV")
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["out_amp_mv"] == pytest.approx(amplitude, rel=1e-3)


@pytest.mark.parametrize("name, message", [("tran_short", "at least 3 ns is needed"),
                                           ("tran_coarse", "coarser than 1/20 of the period")])
def test_tran_bad_record_fails(name, message):
    print(f"{name} must stop with '{message}'")
    with pytest.raises(SystemExit, match=message):
        measure.tran(CASES / name, 4e9)


def test_iip3_cubic():
    a1, a3 = 10.0, 1000.0 / 3
    amplitude = math.sqrt(4 * a1 / (3 * a3))
    expected = 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)
    print(f"y = {a1} x - {a3:.2f} x^3 gives IIP3 {expected:.3f} dBm of EMF in 50 ohm within 0.2 dB, IM3 slope 3")
    figures = measure.iip3(CASES / "iip3", (3.9e9, 4.1e9))
    print(f"iip3 {figures['iip3_dbm']:.3f} dBm, at the high level {figures['iip3_hi_dbm']:.3f} dBm, slope {figures['im3_slope']:.4f}")
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["iip3_hi_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)


def test_iip3_missing_file_fails(tmp_path):
    print("iip3 with iip3_hi.txt missing must stop")
    shutil.copy(CASES / "iip3" / "iip3_lo.txt", tmp_path)
    with pytest.raises(SystemExit, match="iip3_hi.txt is missing"):
        measure.iip3(tmp_path, (3.9e9, 4.1e9))


def test_noise_shares_ranked(capsys):
    print("a MOS total of 4 nV and a resistor of 2 nV over a 2e-17 reference give shares 0.8 and 0.2, larger first")
    measure.noise_shares(str(CASES / "noise_shares"))
    lines = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("  share")]
    assert [(float(line[1]), line[2]) for line in lines] == [
        (pytest.approx(0.8), "m.xbig.msky130_fd_pr__nfet_01v8"), (pytest.approx(0.2), "rsmall")]


def test_noise_shares_keep_names_that_extend_others():
    print("rw1, rw10 and rw100 (and MOS x1 and x10) are each an element: all five shares are kept, "
          "and rw1_thermal, rw1_1overf and x1's .id and .1overf are parts, not elements")
    shares = measure.noise_ranking(str(CASES / "noise_prefix"))
    assert [name for _, name in shares] == [
        "m.xlna.xcore.x1.msky130_fd_pr__nfet_01v8", "r.xlna.xcore.rw1", "r.xlna.xcore.rw10",
        "m.xlna.xcore.x10.msky130_fd_pr__nfet_01v8", "r.xlna.xcore.rw100"]
    assert [share for share, _ in shares] == [pytest.approx(value) for value in (0.36, 0.25, 0.16, 0.04, 0.01)]


@pytest.mark.parametrize("name, message", [("noise_no_reference", "no usable 'noise reference'"),
                                           ("missing_ports", "noise_5g.txt is missing")])
def test_noise_shares_bad_input_fails(name, message):
    print(f"{name} must fail with '{message}'")
    with pytest.raises(SystemExit, match=message):
        measure.noise_shares(str(CASES / name))


def test_gate_cost_adds_drawn_resistance(capsys):
    print("a largest NF of 4.2 dB and 0.5 + 0.3 ohm of gate resistance give 4.2 + 0.13 * 0.8 = 4.304 dB")
    figures = measure.gate_cost(str(CASES / "gate_cost"), str(CASES / "gate_cost" / "lna_core.figures"))
    assert figures["nf_gate_db"] == pytest.approx(4.304, abs=1e-6)
    assert (figures["m1_gate_ohm"], figures["m2_gate_ohm"]) == (0.5, 0.3)


@pytest.mark.parametrize("figures, message", [("gate_cost_garbled", "line 3 is not 'name = number'"),
                                              ("gate_cost_no_m2", "gives no m2_gate_ohm"),
                                              ("missing_ports", "is missing; 'make gds' draws the core")])
def test_gate_cost_bad_figures_fail(figures, message):
    print(f"{figures} must fail with '{message}'")
    with pytest.raises(SystemExit, match=message):
        measure.gate_cost(str(CASES / "gate_cost"), str(CASES / figures / "lna_core.figures"))


def test_noise_without_gate_cost(capsys):
    print("--no-gate lists the shares alone; without it a folder with no nf.txt must stop")
    measure.main(["noise", "--dir", str(CASES / "noise_shares"), "--no-gate"])
    out = capsys.readouterr().out
    assert "share" in out and "nf_gate_db" not in out
    with pytest.raises(SystemExit, match="nf.txt"):
        measure.main(["noise", "--dir", str(CASES / "noise_shares")])
