"""Tests of frost_balun.datasheet's reading of a signoff run."""

import shutil
from pathlib import Path

import pytest

from frost_balun import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE = CASES / "datasheet"
VIEW = "extracted core (C only), reference as schematic"


@pytest.fixture
def run(tmp_path, monkeypatch):
    # a copy of the small run, read from the project's root as make does
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def rows_of(run):
    config = datasheet.read_config(str(CASE / "datasheet.toml"))
    return datasheet.results(str(run), config)[0]


def test_result_lines_known(run):
    print("the small run gives the gain row at tt on the extracted core and the start-up row on the reference alone")
    rows = rows_of(run)
    lines = [datasheet.result_line(row) for row in rows]
    for line in lines:
        print(line)
    assert lines == [
        f"| Differential gain, least in 3.0 to 5.0 GHz | at least 8 dB | 20.08 dB | tt | {VIEW} | sparam/tt | met |",
        "| Smaller reference current at 1 ms | at least 40 uA | 46.726 uA | ss_cold | reference as schematic "
        "| startup/ss_cold | met |"]
    assert [row["project"] for row in rows] == [False, True]


def test_missing_table_fails(run):
    print("a run without spec/table.md must stop")
    (run / "spec" / "table.md").unlink()
    with pytest.raises(SystemExit, match="table.md is missing"):
        rows_of(run)


@pytest.mark.parametrize("line, message", [("gain,tt,twenty,dB,schematic", "line 2 gives 'twenty'"),
                                           ("gain,tt,20.0803,dB", "line 2 has 4 fields"),
                                           ("gain,tt,nan,dB,schematic", "line 2 gives 'nan'"),
                                           ("gain,tt,20.5,dB,schematic", "gives 20.08 as the worst of gain")])
def test_garbled_values_fail(run, line, message):
    print(f"values.csv with '{line}' in place of its first value must stop with '{message}'")
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], line] + lines[2:]) + "\n")
    with pytest.raises(SystemExit, match=message):
        rows_of(run)


def test_garbled_table_fails(run):
    print("a table.md line cut short must stop")
    path = run / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 46.726 | uA | ss_cold |", "| 46.726 |"))
    with pytest.raises(SystemExit, match="line 4 is not a table line of 8 cells"):
        rows_of(run)


def test_missing_run_folder_fails(run):
    print("a worst value whose run folder is gone must stop")
    shutil.rmtree(run / "spec" / "sparam" / "tt")
    with pytest.raises(SystemExit, match="sparam/tt is missing"):
        rows_of(run)


def test_missing_corner_sparam_fails(run):
    print("sparam.txt at tt and only ports.txt at ss_cold: tt reads, ss_cold must stop")
    for corner in ("tt", "ss_cold"):
        (run / "spec" / "sparam" / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "band" / "ports.txt", run / "spec" / "sparam" / corner)
    shutil.copy(CASES / "band" / "sparam.txt", run / "spec" / "sparam" / "tt")
    assert list(datasheet.sparam_by_corner(str(run), ["tt"])) == ["tt"]
    with pytest.raises(SystemExit, match="ss_cold/sparam.txt is missing"):
        datasheet.sparam_by_corner(str(run), ["tt", "ss_cold"])
    assert not (run / "spec" / "sparam" / "tt" / "lna.s3p").exists()


def test_model_rows(run):
    print("no model rows give None; a model row at tt reads the five figures of spec/model/tt")
    rows = [{"figure": "model.gain_error_db", "values": []}]
    assert datasheet.model_figures(str(run), rows) is None
    rows[0]["values"] = [{"where": "tt", "value": 0.4}]
    with pytest.raises(SystemExit, match="model/tt is missing"):
        datasheet.model_figures(str(run), rows)
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    names = datasheet.MODEL_FIGURES
    (folder / "run.log").write_text("".join(f"{name} = {index + 0.5}\n" for index, name in enumerate(names[:-1])))
    with pytest.raises(SystemExit, match="prints no nf_lna_5g_db"):
        datasheet.model_figures(str(run), rows)
    (folder / "post.log").write_text(f"{names[-1]} = 4.5\n")
    assert datasheet.model_figures(str(run), rows) == {"tt": {name: index + 0.5 for index, name in enumerate(names)}}


def test_phase_spread(tmp_path):
    print("an absent spread is None, a garbled one must stop")
    path = tmp_path / "phase_spread.txt"
    assert datasheet.read_spread(str(path)) is None
    path.write_text("phase_imb_deg\n" + "-2.4\n" * 150 + "x\n")
    with pytest.raises(SystemExit, match="line 152 is not a number"):
        datasheet.read_spread(str(path))
    path.write_text("phase\n-2.4\n")
    with pytest.raises(SystemExit, match="header 'phase_imb_deg'"):
        datasheet.read_spread(str(path))


def test_noise_groups():
    print("fingers of the extracted core join by their nets, bench parts by their instance")
    devices = {"x1": ("nfet_01v8", ["d1", "g1", "vss", "vss"]), "x2": ("nfet_01v8", ["vss", "g1", "d1", "vss"]),
               "x3": ("res_high_po_5p73", ["outp", "tapp", "vss"])}
    names = ["m.xlna.xcore.x1.msky130_fd_pr__nfet_01v8", "m.xlna.xcore.x2.msky130_fd_pr__nfet_01v8",
             "r.xlna.xcore.x3.x0.rbody", "r.xcoils.rlg", "m.xmixer.xmp.msky130_fd_pr__nfet_01v8"]
    labels = [datasheet.noise_group(name, devices)[0] for name in names]
    assert labels == ["M1", "M1", "R_D, outp side", "loss of L_g", "mixer load"]


def test_view_reads_parasitics_from_vars(run, tmp_path):
    print("a cell whose parasitics come from [vars] is named by the value there")
    config = datasheet.read_config(str(CASE / "datasheet.toml"))
    config["cells"][0]["parasitics"] = "$parasitics"
    config["vars"] = {"parasitics": "rc"}
    view = datasheet.netlist_view(str(run / "spec" / "sparam" / "tt"), config)
    assert view == "extracted core (R and C), reference as schematic"


def test_power_over_counts_samples(run):
    print("three samples at 7.5, 7.9 and 7.7 mA at 1.8 V: 13.5, 14.22 and 13.86 mW, one above 14 mW")
    for index, current in enumerate((7.5, 7.9, 7.7), start=1):
        folder = run / "spec" / "operating" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"idd_ma = {current}\n")
    power, over, label = datasheet.power_over(str(run), {"where": "tt, sigma/mean of 3 samples"}, 1.8, 14)
    assert power.tolist() == pytest.approx([13.5, 14.22, 13.86])
    assert (over, label) == (1, "operating/tt_sample_1..3")
    (run / "spec" / "operating" / "tt_sample_2" / "run.log").write_text("idd_ma = 7.9\nidd_ma = 8.1\n")
    with pytest.raises(SystemExit, match="prints idd_ma as 7.9, 8.1"):
        datasheet.power_over(str(run), {"where": "tt, sigma/mean of 3 samples"}, 1.8, 14)


PINS = ["vdd", "vss", "rfin", "fb", "vb1", "tapp", "tapn", "outp", "outn", "iref"]


def test_pin_levels_known(run):
    print("the small run's operating bench at tt and ss_cold gives each pin's DC level, vdd and vss the corner's")
    config = datasheet.read_config(str(CASE / "datasheet.toml"))
    operating = datasheet.operating_by_corner(str(run), ["tt", "ss_cold"])
    lines = datasheet.pin_level_table(operating, config, PINS).splitlines()
    for line in lines:
        print(line)
    assert lines == [
        "| pin | tt | ss_cold | unit |",
        "|---|---|---|---|",
        "| vdd | 1.800 | 1.620 | V |",
        "| vss | 0.000 | 0.000 | V |",
        "| rfin | 0.000 | 0.000 | V |",
        "| fb | 0.697 | 0.771 | V |",
        "| vb1 | 0.697 | 0.771 | V |",
        "| tapp | 1.793 | 1.615 | V |",
        "| tapn | 1.793 | 1.615 | V |",
        "| outp | 1.407 | 1.324 | V |",
        "| outn | 1.407 | 1.324 | V |",
        "| iref | 66.2 | 46.8 | uA |"]


@pytest.mark.parametrize("name", ["idd_ma"] + [name for name, _ in datasheet.PIN_LEVELS.values()])
def test_missing_pin_level_fails(run, name):
    print(f"an operating run.log at ss_cold without {name} must stop")
    path = run / "spec" / "operating" / "ss_cold" / "run.log"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{name} = ")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(SystemExit, match=f"ss_cold prints no {name} in its logs"):
        datasheet.operating_by_corner(str(run), ["tt", "ss_cold"])


def test_pin_without_level_fails(run):
    print("a pin that the operating bench does not print must stop")
    config = datasheet.read_config(str(CASE / "datasheet.toml"))
    operating = datasheet.operating_by_corner(str(run), ["tt", "ss_cold"])
    with pytest.raises(SystemExit, match="no DC level of pin enable"):
        datasheet.pin_level_table(operating, config, PINS + ["enable"])


def test_rc_power(run):
    print("7.74807 mA at tt on the rc run: 1.8 V times it, 13.95 mW, on the resistance extraction")
    config = datasheet.read_config(str(CASE / "datasheet.toml"))
    config["cells"][0]["parasitics"] = "rc"
    found = datasheet.rc_power(str(run), config, "tt")
    assert found["power_mw"] == pytest.approx(13.946526)
    assert (found["idd_ma"], found["vdd"], found["run"]) == (7.74807, 1.8, "sparam/tt")
    assert found["view"] == "extracted core (R and C), reference as schematic"
    with pytest.raises(SystemExit, match="has no corner ff_hot"):
        datasheet.rc_power(str(run), config, "ff_hot")
    (run / "spec" / "sparam" / "tt" / "run.log").write_text("gain_min_db = 20.36\n")
    with pytest.raises(SystemExit, match="sparam/tt prints no idd_ma in its logs"):
        datasheet.rc_power(str(run), config, "tt")
