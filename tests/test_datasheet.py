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


# rows with 'at', and the gain step

STEP_CASE = CASES / "gain_step"
RC_VIEW = "extracted core (R and C), reference as schematic"


@pytest.fixture
def step_run(tmp_path, monkeypatch):
    # a copy of the small run with high gain and two gain steps at tt and ss_hot
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "run"
    shutil.copytree(STEP_CASE / "run", folder)
    return folder


def step_config():
    return datasheet.read_config(str(STEP_CASE / "gain_step.toml"))


@pytest.mark.parametrize("where, names, label", [
    ("tt", ["tt"], "sparam/tt"),
    ("ss_hot gain_step=2", ["ss_hot_gain_step_2"], "sparam/ss_hot_gain_step_2"),
    ("tt gain_step=2.0", ["tt_gain_step_2.0"], "sparam/tt_gain_step_2.0"),
    ("tt temp=-40 vdd=1.0", ["tt_temp_-40_vdd_1.0"], "sparam/tt_temp_-40_vdd_1.0"),
    ("ss_hot sample 3", ["ss_hot_sample_3"], "sparam/ss_hot_sample_3"),
    ("ss_hot gain_step=1 sample 3", ["ss_hot_gain_step_1_sample_3"], "sparam/ss_hot_gain_step_1_sample_3"),
    ("tt gain_step=1, sigma/mean of 2 samples", ["tt_gain_step_1_sample_1", "tt_gain_step_1_sample_2"],
     "sparam/tt_gain_step_1_sample_1..2"),
])
def test_run_folder_points(tmp_path, where, names, label):
    print(f"'{where}' names the run folders {', '.join(names)}")
    for name in names:
        (tmp_path / "spec" / "sparam" / name).mkdir(parents=True)
    folders, found = datasheet.run_folder(str(tmp_path), "sparam", where)
    assert folders == [str(tmp_path / "spec" / "sparam" / name) for name in names]
    assert found == label


@pytest.mark.parametrize("where", ["ss hot", "tt, gain_step=2", "tt gain_step=", "tt gain_step=1 sample x",
                                   "tt gain step=1", "", "tt gain_step=1,"])
def test_run_folder_unmapped_fails(tmp_path, where):
    print(f"'{where}' maps to no run folder and must stop")
    (tmp_path / "spec" / "sparam" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="names no run folder of sparam"):
        datasheet.run_folder(str(tmp_path), "sparam", where)


def test_results_with_at_rows(step_run):
    print("rows with 'at' find their worst value's run folder, named CORNER_gain_step_N")
    rows = datasheet.results(str(step_run), step_config())[0]
    found = {row["name"]: (row["where"], row["run"], row["view"]) for row in rows}
    for name, entry in found.items():
        print(name, entry)
    assert found["step_12db"] == ("tt gain_step=2", "sparam/tt_gain_step_2", RC_VIEW)
    assert found["nf_step_12db"] == ("ss_hot gain_step=2", "noise/ss_hot_gain_step_2", RC_VIEW)
    assert found["nf_mismatch"] == ("ss_hot sample 2", "noise/ss_hot_sample_2", RC_VIEW)


def test_results_missing_step_folder_fails(step_run):
    print("the worst value's run folder of a step gone must stop")
    shutil.rmtree(step_run / "spec" / "sparam" / "ss_hot_gain_step_1")
    with pytest.raises(SystemExit, match="sparam/ss_hot_gain_step_1 is missing"):
        datasheet.results(str(step_run), step_config())


def test_gain_steps():
    print("high gain and the steps 1 and 2 that the rows' 'at' ask for; a step 3 must stop")
    config = step_config()
    assert datasheet.gain_steps(config) == [(None, "high gain"), (1, "-6 dB"), (2, "-12 dB")]
    config["specs"][-1]["at"] = {"gain_step": 3}
    with pytest.raises(SystemExit, match="gain_step = 3 is not one of the steps 1 and 2"):
        datasheet.gain_steps(config)
    config["specs"] = [spec for spec in config["specs"] if "at" not in spec]
    with pytest.raises(SystemExit, match="no row of the configuration asks for gain_step"):
        datasheet.gain_steps(config)


def test_step_table_known(step_run):
    print("the small run's gain-step table: worst corners, ranges, and nothing against high gain at high gain")
    config = step_config()
    values = datasheet.read_values(str(step_run / "spec" / "values.csv"))
    found, views = datasheet.step_figures(str(step_run), config, values)
    assert views == {"sparam": RC_VIEW, "noise": RC_VIEW}
    lines = datasheet.step_table(found, config).splitlines()
    for line in lines:
        print(line)
    both, steps = "`sparam/CORNER` and `sparam/CORNER_gain_step_N`", "`sparam/CORNER_gain_step_N`"
    assert lines == [
        "| figure | high gain | -6 dB | -12 dB | printed as | run |",
        "|---|---|---|---|---|---|",
        f"| Differential gain at 4 GHz, least | 19.60 dB, ss_hot | 13.35 dB, ss_hot | 7.66 dB, ss_hot | "
        f"sparam.gain_4g_db | {both} |",
        f"| Step at 4 GHz against high gain | - | -6.25 (ss_hot) to -6.23 dB (tt) | -11.94 (ss_hot) to -11.75 dB (tt) | "
        f"sparam.step_4g_db | {steps} |",
        f"| Flatness: the step's largest departure from its 4 GHz value across 3.0 to 5.0 GHz | - | 0.27 dB, tt | "
        f"0.33 dB, tt | sparam.step_flat_db | {steps} |",
        "| Noise figure, largest in band | 5.26 dB, ss_hot | 6.90 dB, ss_hot | 10.70 dB, ss_hot | noise.nf_max_db | "
        "`noise/CORNER` and `noise/CORNER_gain_step_N` |",
        f"| S11, largest in band | -8.86 dB, ss_hot | -11.16 dB, ss_hot | -12.21 dB, ss_hot | sparam.s11_max_db | {both} |",
        f"| Amplitude imbalance, largest in band | 0.39 dB, ss_hot | 1.06 dB, ss_hot | 1.71 dB, ss_hot | "
        f"sparam.amp_imb_max_db | {both} |",
        f"| Phase imbalance, largest in band | 1.92 deg, ss_hot | 2.50 deg, ss_hot | 3.23 deg, ss_hot | "
        f"sparam.phase_imb_max_deg | {both} |",
        f"| Differential group delay, mean across 3.0 to 5.0 GHz | 61.2 (tt) to 63.5 ps (ss_hot) | "
        f"75.0 (tt) to 77.0 ps (ss_hot) | 85.0 (tt) to 87.2 ps (ss_hot) | sparam.group_delay_ps | {both} |",
        f"| Group delay ripple across 3.0 to 5.0 GHz (greatest less least) | 10.1 ps, ss_hot | 13.0 ps, ss_hot | "
        f"17.4 ps, ss_hot | sparam.group_delay_ripple_ps | {both} |",
        f"| Group delay change against high gain, largest in band | - | 15.5 ps (4.6 mm), ss_hot | "
        f"30.0 ps (9.0 mm), ss_hot | sparam.delay_change_ps | {steps} |",
        f"| Supply current over high gain's | - | 0.997 (ss_hot) to 1.004 (tt) | 1.009 at every corner | "
        f"sparam.idd_ratio | {steps} |"]


def test_step_figures_against_values(step_run):
    print("a run folder that prints another value than values.csv holds at that point must stop")
    path = step_run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("amplitude_imbalance_step,ss_hot gain_step=2,1.71",
                                             "amplitude_imbalance_step,ss_hot gain_step=2,1.2"))
    values = datasheet.read_values(str(path))
    with pytest.raises(SystemExit, match="ss_hot_gain_step_2 prints amp_imb_max_db = 1.71, but values.csv gives 1.2"):
        datasheet.step_figures(str(step_run), step_config(), values)


@pytest.mark.parametrize("bench, folder, name", [("noise", "tt_gain_step_1", "nf_max_db"),
                                                 ("sparam", "ss_hot_gain_step_2", "delay_change_ps"),
                                                 ("sparam", "tt", "group_delay_ps")])
def test_step_figures_missing_fails(step_run, bench, folder, name):
    print(f"{bench}/{folder} without {name} must stop")
    for log in (step_run / "spec" / bench / folder).glob("*.log"):
        log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(name)))
    values = datasheet.read_values(str(step_run / "spec" / "values.csv"))
    with pytest.raises(SystemExit, match=f"{folder} prints no {name} in its logs"):
        datasheet.step_figures(str(step_run), step_config(), values)


def test_step_folder_missing_fails(step_run):
    print("a step's noise run gone must stop")
    shutil.rmtree(step_run / "spec" / "noise" / "tt_gain_step_2")
    values = datasheet.read_values(str(step_run / "spec" / "values.csv"))
    with pytest.raises(SystemExit, match="noise/tt_gain_step_2 is missing"):
        datasheet.step_figures(str(step_run), step_config(), values)


def test_model_rows_in_steps(run):
    print("a model row at 'tt gain_step=2' reads spec/model/tt_gain_step_2")
    names = datasheet.MODEL_FIGURES
    rows = [{"figure": "model.gain_error_db", "values": [{"where": "tt gain_step=2", "value": 0.03}]}]
    with pytest.raises(SystemExit, match="model/tt_gain_step_2 is missing"):
        datasheet.model_figures(str(run), rows)
    folder = run / "spec" / "model" / "tt_gain_step_2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {index + 0.5}\n" for index, name in enumerate(names)))
    assert datasheet.model_figures(str(run), rows) == {
        "tt gain_step=2": {name: index + 0.5 for index, name in enumerate(names)}}


def test_power_by_step(run):
    print("tran.power_mw at tt in high gain and both steps, in that order; a sample and another corner are left out")
    rows = [{"name": "power", "figure": "tran.power_mw", "values": [{"where": "tt", "value": 13.9}]},
            {"name": "power_step", "figure": "tran.power_mw",
             "values": [{"where": "tt gain_step=2", "value": 14.01}, {"where": "tt gain_step=1", "value": 13.95},
                        {"where": "ss_cold gain_step=1", "value": 12.0}, {"where": "tt sample 1", "value": 13.8}]}]
    for name in ("tt", "tt_gain_step_1", "tt_gain_step_2"):
        folder = run / "spec" / "tran" / name
        folder.mkdir(parents=True)
        shutil.copy(run / "spec" / "sparam" / "tt" / "cells.spice", folder)
    config = datasheet.read_config(str(CASE / "datasheet.toml"))
    found = datasheet.power_by_step(str(run), config, rows)
    assert found == [("high gain", 13.9, "tran/tt", VIEW), ("-6 dB", 13.95, "tran/tt_gain_step_1", VIEW),
                     ("-12 dB", 14.01, "tran/tt_gain_step_2", VIEW)]


# gain_ctrl

GAIN_CTRL_CASE = CASES / "gain_ctrl"


def test_gain_ctrl_pins_of_the_rtl(monkeypatch):
    print("gain_ctrl's pins from the project's RTL, then its supplies")
    monkeypatch.chdir(ROOT)
    lines, parameters = datasheet.gain_ctrl_pins(datasheet.GAIN_CTRL)
    for line in lines:
        print(line)
    assert [line.split(" | ")[0:2] for line in lines] == [
        ["| clk", "in"], ["| rst_n", "in"], ["| code[1:0]", "in"], ["| load", "in"], ["| busy", "out"],
        [f"| en_out_n[{parameters['UNITS'] - 1}:0]", "out"], [f"| en_tap_n[{parameters['UNITS'] - 1}:0]", "out"],
        ["| dvdd", "supply"], ["| dvss", "ground"]]
    assert "00 high gain, 01 -6 dB, 10 -12 dB, 11 -12 dB" in lines[2]


def test_walks_of_a_small_header():
    print("six units, 3 at -6 dB: 6 clocks (48 ns) out to -6 dB, 12 (96 ns) to -12 dB, 6 between them")
    lines, parameters = datasheet.gain_ctrl_pins(str(GAIN_CTRL_CASE / "short_walk.sv"))
    assert parameters == {"UNITS": 6, "STEP6": 3, "STEP12": 6}
    assert lines[5].startswith("| en_out_n[5:0] | out | to the core: the gate-feed switch of each of the 6 units'")
    found = [(walk["from"], walk["to"], walk["code"], walk["units"], walk["clocks"], walk["ns"])
             for walk in datasheet.walks(parameters, "short_walk.sv")]
    assert found == [("high gain", "-6 dB", "01", 3, 6, 48.0), ("high gain", "-12 dB", "10 or 11", 6, 12, 96.0),
                     ("-6 dB", "-12 dB", "10 or 11", 3, 6, 48.0)]
    with pytest.raises(SystemExit, match="no parameter STEP6"):
        datasheet.walks({"UNITS": 6, "STEP12": 6}, "short_walk.sv")


@pytest.mark.parametrize("name, message", [("no_busy.sv", "pin table differ in busy"),
                                           ("bad_bound.sv", "names WIDTH, which is no parameter"),
                                           ("bad_port.sv", "the port 'inout' of gain_ctrl is not"),
                                           ("absent.sv", "absent.sv is missing")])
def test_gain_ctrl_header_fails(name, message):
    print(f"{name} must stop with '{message}'")
    with pytest.raises(SystemExit, match=message):
        datasheet.gain_ctrl_pins(str(GAIN_CTRL_CASE / name))


def test_gain_ctrl_without_module_fails(tmp_path):
    print("a file without a module gain_ctrl must stop")
    path = tmp_path / "other.sv"
    path.write_text("module other (input wire a);\nendmodule\n")
    with pytest.raises(SystemExit, match="has no module gain_ctrl"):
        datasheet.gain_ctrl_pins(str(path))


def test_missed_text(step_run):
    print("the small run's rows not met: the steps' amplitude imbalance, with its worst value and point")
    rows = datasheet.results(str(step_run), step_config())[0]
    missed = [row for row in rows if not row["status"].startswith(("met", "measured"))]
    assert datasheet.missed_text(missed) == ("- Amplitude imbalance in each step, largest in band "
                                             "(`amplitude_imbalance_step`): missed, 1.71 dB (ss_hot gain_step=2), "
                                             "limit at most 0.5 dB.")
    assert datasheet.missed_text([]) == "None."
