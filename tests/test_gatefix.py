"""Tests of frost_balun.gatefix on a hand-written gate net of two fingers between two buses."""

import re
from pathlib import Path

import pytest

from frost_balun import gatefix

CASES = Path(__file__).resolve().parent / "cases" / "gatefix"
MAGIC = CASES / "magic.spice"
PITCH_OHM = 31.6542
HALF_OHM = 372.748
LONG_HALF_OHM = 404.401
CONTACT_OHM = 3.62225


def run(tmp_path, netlist, magic=MAGIC):
    output = tmp_path / "gatefix.spice"
    gatefix.main(["--netlist", str(netlist), "--magic", str(magic), "--output", str(output), "--nets", "g1"])
    return output.read_text()


def resistors(text):
    # {(a, b): ohms} of the Rgatefix cards
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Rgatefix_"):
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def test_known_values(tmp_path, capsys):
    text = run(tmp_path, CASES / "kept.spice")
    found = resistors(text)
    node = "g1__a_10_20{}".format
    # the bus pieces stay as Magic has them
    assert found[tuple(sorted((node("n0"), node("n2"))))] == pytest.approx(PITCH_OHM, rel=1e-5)
    assert found[tuple(sorted((node("n1"), node("n3"))))] == pytest.approx(PITCH_OHM, rel=1e-5)
    assert found[tuple(sorted((node("n2"), node("n4"))))] == pytest.approx(PITCH_OHM / 2, rel=1e-4)
    # equal halves: a third each, so the finger gives a twelfth of its 2 x 372.748 ohm
    assert found[tuple(sorted((node("t0"), node("n0"))))] == pytest.approx(HALF_OHM / 3, rel=1e-5)
    one, two = found[tuple(sorted(("g1", node("n2"))))], found[tuple(sorted(("g1", node("n3"))))]
    assert one * two / (one + two) == pytest.approx((HALF_OHM + LONG_HALF_OHM) / 12, rel=1e-5)
    # the lumped contacts stay as Magic has them
    assert found[tuple(sorted((node("n4"), node("t2"))))] == pytest.approx(CONTACT_OHM, rel=1e-5)
    assert len(found) == 10
    # every other card is kept, in order
    given = (CASES / "kept.spice").read_text().splitlines()
    assert [line for line in text.splitlines() if not line.startswith("Rgatefix_")] == \
        [line for line in given if not re.match(r"Rw[0-9] ", line)]
    printed = capsys.readouterr().out
    assert "g1: 4 finger halves of 2 fingers" in printed


def test_eliminated_nodes(tmp_path, capsys):
    # the same net as signoff writes it, with the bus nodes eliminated: the same gate resistance
    run(tmp_path, CASES / "kept.spice")
    kept = re.findall(r"equal currents: (\S+) ohm before, (\S+) ohm after", capsys.readouterr().out)
    devices, magic_resistors = gatefix.parse(MAGIC)
    links = [(a, b, ohms) for _, a, b, ohms in magic_resistors if a.startswith("a_10_20")]
    names = {"a_10_20.t0": "g1__a_10_20t0", "a_10_20.t1": "g1", "a_10_20.t2": "g1__a_10_20t2"}
    mesh = gatefix.eliminated(links, set(names))
    lines = (CASES / "kept.spice").read_text().splitlines()
    lines = [line for line in lines if not re.match(r"Rw[0-9] ", line)]
    lines[5:5] = [f"Rw{n} {names[a]} {names[b]} {1 / siemens:.6g}" for n, ((a, b), siemens) in enumerate(mesh.items())]
    netlist = tmp_path / "eliminated.spice"
    netlist.write_text("\n".join(lines) + "\n")
    text = run(tmp_path, netlist)
    assert re.findall(r"equal currents: (\S+) ohm before, (\S+) ohm after", capsys.readouterr().out) == kept
    assert set(node for pair in resistors(text) for node in pair) == set(names.values())


def test_other_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="not the same extraction"):
        run(tmp_path, CASES / "other.spice")


def test_garbled_fails(tmp_path):
    with pytest.raises(SystemExit, match="no plain value"):
        run(tmp_path, CASES / "garbled.spice")


def test_missing_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        run(tmp_path, CASES / "missing.spice")


def test_finger_with_one_half_fails(tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text(MAGIC.read_text().replace("R3 a_10_20.t1 a_10_20.n3 404.401\n", ""))
    netlist = tmp_path / "kept.spice"
    netlist.write_text((CASES / "kept.spice").read_text().replace("Rw3 g1 g1__a_10_20n3 404.401\n", ""))
    with pytest.raises(SystemExit, match="not each with two halves"):
        run(tmp_path, netlist, magic)
