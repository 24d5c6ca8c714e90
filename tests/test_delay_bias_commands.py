"""Command benches of the reference core and the current trim"""

import importlib.util
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from dintrel import hand, kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "delay_bias"
RUNS = ngspice.RUNS / "test_delay_bias_commands"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CORE = (4.0, hand.resistor_section("1p41", 5.0, 12, "series"), 2.0, 4.0)
FET_CORNERS = ["tt", "ss", "ff", "sf", "fs"]
MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors"]
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / "delay_bias" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hand_bench = load_bench("hand")
trimreach = load_bench("trimreach")


def row_limits(path, name):
    rows = tomllib.loads((ROOT / path).read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


# A header as signoff writes it for a corner run, or for a mismatch sample with its seed
def signoff_header(folder, fet="tt", res="nom", seed=1, mismatch=False, combined=None):
    combined = combined or kit.pdk_root() / "sky130A" / "libs.tech" / "combined"
    tag = RESCAP[res]
    cap = "nom" if res == "nom" else res
    lines = [
        f"* test corner {fet} res {res}{f' sample {seed}' if mismatch else ''}",
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{fet}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
        *(f".include {combined}/continuous/{name}.spice" for name in MODEL_FILES),
        f".include {combined}/corners/{fet}.spice",
        f".include {combined}/corners/{fet}/specialized_cells.spice",
        f".include {combined}/rescap/res_{tag}__cap_{tag}.spice",
        f".include {combined}/rescap/res_{tag}__cap_{tag}__lin.spice",
        f".option seed={seed}",
        ".temp 27",
        ".param vdd=3.3",
        "",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines))
    return path


def stand_in(folder, name, **values):
    text = (CASES / name).read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value:.9g}", text, flags=re.MULTILINE)
        assert count == 1, f"{name} holds no .param {key}"
    path = folder / name
    path.write_text(text)
    return path


def environment(folder, header, netlist, corner="tt_3v30", process="tt"):
    shutil.rmtree(folder, ignore_errors=True)
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3",
            "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}


def run_bench(bench, env, capsys):
    status = bench.main(env)
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, [(name, float(value)) for name, value in FIGURE.findall(output.out)], output.err


@pytest.fixture
def block(monkeypatch):
    monkeypatch.setattr(hand_bench, "block_inputs", lambda: CORE)


def hand_current():
    return hand.core_current_charge(CORE[0], CORE[1], hand.load_constants()["nmos"], CORE[2], CORE[3])


def interpolated_current():
    return hand.core_current(CORE[0], CORE[1], hand.load_constants()["nmos"], CORE[2], CORE[3])


# Charge-based relation
def test_charge_drop_slope_is_the_gm_over_id_relation():
    n = hand.load_constants()["nmos"].n
    for ic in (0.01, 1.0, 5.96, 100.0):
        step = 1e-6
        slope = (hand.charge_drop(ic * math.exp(step)) - hand.charge_drop(ic * math.exp(-step))) / (2 * step)
        expected = 1 / (n * hand.gm_over_id(ic, n))
        print(f"ic {ic:g}: d(drop)/d(ln ic) {slope * 1e3:.5f} mV, 1/(n gm/Id) {expected * 1e3:.5f} mV")
        assert slope == pytest.approx(expected, rel=1e-6)


def test_core_voltage_charge_hand_point():
    # ic 6 and 1.5: q = 2 and (sqrt(7) - 1) / 2
    second = (math.sqrt(7) - 1) / 2
    expected = hand.UT * (2 * (2 - second) + math.log(2 / second))
    assert hand.core_voltage_charge(6.0, 4) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(83.86e-3, rel=1e-3)


def resistance_for(ic, k):
    device = hand.load_constants()["nmos"]
    spec = hand.specific_current(device.n, device.mu_cox, 2.0, 4.0)
    return hand.core_voltage_charge(ic, k) / (ic * spec), ic * spec


# Each limit holds within its tolerance where it should, and a case just past it lies outside: the ln q term fades
# only as 1/sqrt(ic) toward the square law
CHARGE_WEAK_TOLERANCE = 0.01
CHARGE_STRONG_TOLERANCE = 0.015


@pytest.mark.parametrize("ic, holds", [(0.01, True), (0.02, False)])
def test_core_current_charge_weak_inversion_limit(ic, holds):
    resistance, current = resistance_for(ic, 4)
    found = hand.core_current_charge(4, resistance, hand.load_constants()["nmos"], 2.0, 4.0)
    weak = hand.core_current_weak(4, resistance)
    print(f"ic {ic:g}: charge-based {found * 1e9:.3f} nA, weak-inversion form {weak * 1e9:.3f} nA")
    assert found == pytest.approx(current, rel=1e-6)
    assert (abs(found / weak - 1) <= CHARGE_WEAK_TOLERANCE) == holds


@pytest.mark.parametrize("ic, holds", [(1e4, True), (8e3, False)])
def test_core_current_charge_strong_inversion_limit(ic, holds):
    device = hand.load_constants()["nmos"]
    resistance, current = resistance_for(ic, 4)
    found = hand.core_current_charge(4, resistance, device, 2.0, 4.0)
    strong = hand.core_current_strong(4, resistance, device, 2.0, 4.0)
    print(f"ic {ic:g}: charge-based {found * 1e6:.4f} uA, strong-inversion form {strong * 1e6:.4f} uA")
    assert found == pytest.approx(current, rel=1e-6)
    assert (abs(found / strong - 1) <= CHARGE_STRONG_TOLERANCE) == holds


@pytest.mark.parametrize("k, resistance, word", [(1, 89e3, "more than one unit"), (4, 0.0, "not positive")])
def test_core_current_charge_refusals(k, resistance, word):
    with pytest.raises(hand.HandError, match=word):
        hand.core_current_charge(k, resistance, hand.load_constants()["nmos"], 2.0, 4.0)


def test_core_current_unchanged():
    assert interpolated_current() == pytest.approx(0.820057e-6, rel=1e-5)


# Hand bench
def hand_run(tmp_path, capsys, sr_volts, name="hand"):
    folder = RUNS / name
    netlist = stand_in(tmp_path, "hand_core.spice", sr_volts=sr_volts)
    header = signoff_header(tmp_path)
    print(f"running the hand bench with SR at {sr_volts * 1e3:.3f} mV in {folder}")
    return run_bench(hand_bench, environment(folder, header, netlist), capsys)


def test_hand_bench_at_a_known_point(tmp_path, capsys, block):
    status, figures, _ = hand_run(tmp_path, capsys, 0.085, "known_point")
    values = dict(figures)
    assert status == 0
    assert [name for name, _ in figures] == ["beta_err_pct", "i_hand_ua", "i_sim_ua", "core_mv", "i_interp_ua",
                                             "interp_err_pct"]

    # The probe chain of 12 units at 85 mV, by the kit's resistor formula
    expected = 0.085 / CORE[1]
    print(f"i_sim {values['i_sim_ua']:.5f} uA, hand calculation {expected * 1e6:.5f} uA")
    assert values["i_sim_ua"] * 1e-6 == pytest.approx(expected, rel=2e-3)
    assert values["core_mv"] == pytest.approx(85.0, abs=1e-3)
    assert values["i_hand_ua"] * 1e-6 == pytest.approx(hand_current(), rel=1e-4)
    assert values["beta_err_pct"] == pytest.approx(100 * abs(hand_current() / expected - 1), abs=0.2)
    assert values["beta_err_pct"] == pytest.approx(100 * abs(values["i_hand_ua"] / values["i_sim_ua"] - 1),
                                                   abs=1e-3)
    assert values["i_interp_ua"] * 1e-6 == pytest.approx(interpolated_current(), rel=1e-4)


@pytest.mark.parametrize("side", [1, -1], ids=["hand_high", "hand_low"])
@pytest.mark.parametrize("config, row, error_pct", [
    ("signoff/delay_bias.limits.toml", "hand_beta_current", 14.9), ("signoff/delay_bias.limits.toml",
                                                                    "hand_beta_current", 15.1),
    ("signoff/delay_bias.toml", "hand_beta_tight", 4.9), ("signoff/delay_bias.toml", "hand_beta_tight", 5.1),
], ids=["under", "over", "tight_under", "tight_over"])
def test_hand_bench_at_the_limit(tmp_path, capsys, block, side, config, row, error_pct):
    limit = row_limits(config, row)["max"]
    simulated = hand_current() / (1 + side * error_pct / 100)
    status, figures, _ = hand_run(tmp_path, capsys, simulated * CORE[1], f"limit_{side}_{error_pct}")
    values = dict(figures)
    assert status == 0
    assert values["beta_err_pct"] == pytest.approx(error_pct, abs=0.02)
    assert (values["beta_err_pct"] <= limit) == (error_pct < limit)


def test_hand_bench_fails_with_the_core_off(tmp_path, capsys, block):
    status, figures, errors = hand_run(tmp_path, capsys, 0.005, "core_off")
    assert status == 1
    assert figures == []
    assert "core is off" in errors


@pytest.mark.parametrize("case", ["netlist_missing", "header_missing", "ports_wrong", "ports_before_the_units",
                                  "netlist_garbled", "header_nokit", "input_unset"])
def test_hand_bench_fails_on_broken_inputs(tmp_path, capsys, block, case):
    netlist = stand_in(tmp_path, "hand_core.spice", sr_volts=0.085)
    header = signoff_header(tmp_path / "kit")
    if case == "netlist_missing":
        netlist = tmp_path / "absent.spice"
    elif case == "header_missing":
        header = tmp_path / "absent_header.spice"
    elif case == "ports_wrong":
        netlist.write_text(netlist.read_text().replace("TRIM4 IREF", "IREF TRIM4"))
    elif case == "ports_before_the_units":
        text = netlist.read_text()
        units = " IBIAS PTRIM0 PTRIM1 PTRIM2 PTRIM3 VC1 VC2 SMP\n+ START1 START2 OUT1 OUT2"
        assert units in text
        netlist.write_text(text.replace(units, ""))
    elif case == "netlist_garbled":
        text = netlist.read_text()
        assert "rload IREF VSS 1meg" in text
        netlist.write_text(text.replace("rload IREF VSS 1meg", "xload IREF VSS nosuchcell"))
    elif case == "header_nokit":
        header = signoff_header(tmp_path / "nokit", combined=tmp_path / "nokit" / "libs.tech" / "combined")
    env = environment(RUNS / f"broken_{case}", header, netlist)
    if case == "input_unset":
        del env["SIGNOFF_HEADER"]
    print(f"running the hand bench on the case {case}")
    status, figures, errors = run_bench(hand_bench, env, capsys)
    assert status == 1
    assert figures == []
    assert "hand: error:" in errors


def test_hand_bench_fails_without_the_block_module(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "dintrel.blocks.delay_bias", None)
    status, figures, errors = hand_run(tmp_path, capsys, 0.085, "no_block")
    assert status == 1
    assert figures == []
    assert "hand inputs cannot be read" in errors


def test_hand_bench_fails_when_the_chain_differs_from_the_block(tmp_path, capsys, monkeypatch):
    thirteen = hand.resistor_section("1p41", 5.0, 13, "series")
    monkeypatch.setattr(hand_bench, "block_inputs", lambda: (4.0, thirteen, 2.0, 4.0))
    status, figures, errors = hand_run(tmp_path, capsys, 0.085, "chain_differs")
    assert status == 1
    assert figures == []
    assert "probe chain" in errors


# Trim search
@pytest.mark.parametrize("currents, code", [
    ([1.90, 1.97, 2.02, 2.10], 2),
    ([1.90, 1.99, 2.02, 2.10], 1),
    ([2.10, 2.02, 1.99, 1.90], 2),
    ([2.10, 2.01, 1.97, 1.90], 1),
    ([1.98, 2.02], 0),
])
def test_nearest_code(currents, code):
    assert trimreach.nearest([current * 1e-6 for current in currents]) == code


@pytest.mark.parametrize("crossing, code", [(14.3, 14), (14.7, 15)], ids=["lower_nearer", "upper_nearer"])
def test_search_on_a_stand_in(tmp_path, crossing, code):
    lsb = 2.0e-6 / (36 + crossing)
    netlist = stand_in(tmp_path, "trim_array.spice", lsb_amps=lsb)
    header = signoff_header(tmp_path, res="high")
    folder = RUNS / f"search_{code}"
    shutil.rmtree(folder, ignore_errors=True)
    print(f"searching a stand-in of {lsb * 1e9:.3f} nA a code in {folder}")
    found, current, _ = trimreach.search(header, netlist, folder)
    print(f"code {found} gives {current * 1e6:.5f} uA, expected code {code}")
    assert found == code
    assert current == pytest.approx(lsb * (36 + code), rel=1e-6)


def test_search_solves_a_false_code_again(tmp_path, capsys, monkeypatch):
    read = trimreach.read_sweep

    def spoiled(path):
        points = read(path)
        points[9] = dict(points[9], **{"v(xdut.sr)": -0.8, "i(viref)": 42e-6})
        return points

    monkeypatch.setattr(trimreach, "read_sweep", spoiled)
    lsb = 2.0e-6 / (36 + 9.2)
    netlist = stand_in(tmp_path, "trim_array.spice", lsb_amps=lsb)
    header = signoff_header(tmp_path, res="low")
    folder = RUNS / "false_code"
    shutil.rmtree(folder, ignore_errors=True)
    found, current, _ = trimreach.search(header, netlist, folder)
    output = capsys.readouterr().out
    print(output)
    assert "code 9 ended with V(SR) at -800.0 mV in the sweep" in output
    assert found == 9
    assert current == pytest.approx(lsb * 45, rel=1e-6)
    assert "xdut.sr" in (folder / "code9" / "solve1" / "deck.sp").read_text()


def test_trimreach_bench_prints_every_fet_corner(tmp_path, capsys):
    lsb = 2.0e-6 / (36 + 20.3)
    netlist = stand_in(tmp_path, "trim_array.spice", lsb_amps=lsb)
    header = signoff_header(tmp_path, res="high", seed=3, mismatch=True)
    folder = RUNS / "every_corner"
    print(f"running the trimreach bench in {folder}")
    status, figures, _ = run_bench(trimreach, environment(folder, header, netlist, "tt_rchi_3v30"), capsys)
    assert status == 0
    assert [name for name, _ in figures] == [name for corner in FET_CORNERS for name in ("iref_ua", f"code_{corner}")]
    limits = row_limits("signoff/delay_bias.toml", "trim_reach")
    for name, value in figures:
        if name == "iref_ua":
            assert value == pytest.approx(lsb * 56e6, abs=1e-5)
            assert limits["min"] <= value <= limits["max"]
        else:
            assert value == 20

    # Each model set swaps the FET corner and keeps the resistor corner and the draw
    # Only the first corner powers up; the others start from its seed
    for corner in FET_CORNERS:
        assert (folder / "trimreach" / corner / "power_up1").is_dir() == (corner == "tt")
        text = (folder / "trimreach" / corner / "header.spice").read_text()
        assert f"continuous/parameters_fet_{corner}.spice" in text
        assert f"corners/{corner}/specialized_cells.spice" in text
        assert "parameters_res_high.spice" in text
        assert ".param MC_MM_SWITCH=1" in text and ".option seed=3" in text
        assert len(re.findall(r"parameters_fet_\w+\.spice", text)) == 1


def test_trimreach_bench_reports_a_code_out_of_reach(tmp_path, capsys):
    lsb = 1.9e-6 / (36 + 31)
    netlist = stand_in(tmp_path, "trim_array.spice", lsb_amps=lsb)
    header = signoff_header(tmp_path, res="high")
    status, figures, _ = run_bench(trimreach, environment(RUNS / "out_of_reach", header, netlist), capsys)
    limits = row_limits("signoff/delay_bias.toml", "trim_reach")
    assert status == 0
    assert dict(figures)["code_tt"] == 31
    assert all(value < limits["min"] for name, value in figures if name == "iref_ua")


def test_trimreach_fet_corner_reaches_the_cell(tmp_path, capsys):
    netlist = tmp_path / "trim_device.spice"
    netlist.write_text((CASES / "trim_device.spice").read_text())
    header = signoff_header(tmp_path, res="low")
    folder = RUNS / "fet_corners"
    print(f"running the trimreach bench on an NMOS stand-in in {folder}")
    status, figures, _ = run_bench(trimreach, environment(folder, header, netlist, "tt_rclo_3v30"), capsys)
    codes = {name[5:]: value for name, value in figures if name.startswith("code_")}
    print("codes:", codes)
    assert status == 0
    assert codes["sf"] < codes["ff"] < codes["tt"] < codes["ss"] < codes["fs"]


def test_model_set_keeps_the_mismatch_draw(tmp_path):
    header = signoff_header(tmp_path, res="high", seed=7, mismatch=True)
    control = ["op", "let first = @m.xfirst.msky130_fd_pr__nfet_g5v0d10v5[vth]",
               "let second = @m.xsecond.msky130_fd_pr__nfet_g5v0d10v5[vth]", "let offset = second - first",
               "print first offset"]
    found = {}
    for corner in FET_CORNERS:
        corner_header = tmp_path / f"{corner}.spice"
        corner_header.write_text(trimreach.model_set(header, corner))
        deck = "\n".join(["* two equal NMOS under mismatch", f".include {corner_header}", "vd d 0 1.0", "vg g 0 1.0",
                          "xfirst d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4",
                          "xsecond d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4",
                          ".control", "set numdgt=10", *control, ".endc", ".end", ""])
        found[corner] = ngspice.run(deck, RUNS / f"draw_{corner}", expect=["first", "offset"])
        print(f"{corner}: vth {found[corner]['first'] * 1e3:.2f} mV, offset {found[corner]['offset'] * 1e3:.4f} mV")
    assert abs(found["tt"]["offset"]) > 1e-4
    assert found["ss"]["first"] > found["tt"]["first"] > found["ff"]["first"]
    for corner in FET_CORNERS:
        assert found[corner]["offset"] == pytest.approx(found["tt"]["offset"], abs=2e-6)


def nokit_header(tmp_path):
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    header = signoff_header(tmp_path, combined=combined)
    for pattern in trimreach.FET_INCLUDES:
        path = combined / pattern.format("tt")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* tt\n")
    return header, combined


def test_model_set_names_a_missing_corner_file(tmp_path):
    header, combined = nokit_header(tmp_path)
    assert "parameters_fet_tt.spice" in trimreach.model_set(header, "tt")
    with pytest.raises(trimreach.BenchError, match=re.escape(str(combined / "continuous/parameters_fet_ss.spice"))):
        trimreach.model_set(header, "ss")


def test_trimreach_bench_fails_on_a_missing_corner_file(tmp_path, capsys):
    header, combined = nokit_header(tmp_path)
    netlist = stand_in(tmp_path, "trim_array.spice", lsb_amps=40e-9)
    status, figures, errors = run_bench(trimreach, environment(RUNS / "nokit", header, netlist), capsys)
    assert status == 1
    assert "iref_ua" not in dict(figures)
    assert "nokit" in errors


@pytest.mark.parametrize("text, word", [
    (".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n", "includes no"),
    (".include /a/continuous/parameters_fet_tt.spice\n.include /b/continuous/parameters_fet_tt.spice\n", "2 times"),
])
def test_model_set_refuses_a_header_it_cannot_change(tmp_path, text, word):
    header = tmp_path / "header.spice"
    header.write_text("* header\n" + text)
    with pytest.raises(trimreach.BenchError, match=word):
        trimreach.model_set(header, "ss")


@pytest.mark.parametrize("case", ["core_off", "core_off_at_code_9", "netlist_missing", "netlist_garbled",
                                  "process_unknown"])
def test_trimreach_bench_fails_on_broken_inputs(tmp_path, capsys, case):
    netlist = stand_in(tmp_path, "trim_array.spice", lsb_amps=40e-9, sr_volts=0.005 if case == "core_off" else 0.085,
                       off_code=9 if case == "core_off_at_code_9" else -1)
    header = signoff_header(tmp_path, res="low")
    process = "tt"
    if case == "netlist_missing":
        netlist = tmp_path / "absent.spice"
    elif case == "netlist_garbled":
        text = netlist.read_text()
        assert "biref VDD IREF" in text
        netlist.write_text(text.replace("biref VDD IREF", "xiref VDD IREF nosuchcell"))
    elif case == "process_unknown":
        process = "nokit"
    print(f"running the trimreach bench on the case {case}")
    status, figures, errors = run_bench(trimreach, environment(RUNS / f"broken_{case}", header, netlist,
                                                              process=process), capsys)
    assert status == 1
    assert "iref_ua" not in dict(figures)
    assert "trimreach: error:" in errors
    assert case != "core_off_at_code_9" or "at code 9" in errors


def ascii_raw(path, names, points):
    lines = ["Title: * stand-in", f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_raw(path, codes=32):
    points = [(code, code, (40 + code) * 1e-8, 0.085) for code in range(codes)]
    return ascii_raw(path, ["v(v-sweep)", "v(code)", "i(viref)", "v(xdut.sr)"], points)


def test_read_sweep(tmp_path):
    points = trimreach.read_sweep(sweep_raw(tmp_path / "states.raw"))
    assert [point["i(viref)"] for point in points] == pytest.approx([(40 + code) * 1e-8 for code in range(32)])


@pytest.mark.parametrize("case, word", [("short", "not 0 to 31"), ("missing", "no state was written")])
def test_read_sweep_refuses_a_bad_table(tmp_path, case, word):
    path = tmp_path / "states.raw"
    if case == "short":
        sweep_raw(path, codes=31)
    with pytest.raises(trimreach.BenchError, match=word):
        trimreach.read_sweep(path)


def test_read_points_refuses_a_garbled_state(tmp_path):
    state = ascii_raw(tmp_path / "state.raw", ["time", "v(xdut.sr)"], [(1e-4, 0.085)])
    assert trimreach.read_points(state) == [{"time": 1e-4, "v(xdut.sr)": 0.085}]
    state.write_text(state.read_text() + "\t0.1\n")
    with pytest.raises(trimreach.BenchError, match="do not fill"):
        trimreach.read_points(state)
    state.write_text("Title: * stand-in\nVariables:\n")
    with pytest.raises(trimreach.BenchError, match="unreadable"):
        trimreach.read_points(state)


# A cell whose SR ends the power-up in the false state for the listed shunt capacitances
def false_state_deck(false_for):
    def build(sources, control, cshunt):
        volts = -0.8 if cshunt in false_for else 0.085
        return "\n".join(["* power-up stand-in", ".subckt cell vdd", f"vsr sr 0 {volts}", "rsr sr vdd 1meg", ".ends",
                          f"vdd vdd 0 {sources[0]}", "xdut vdd cell", ".control", *control, ".endc", ".end", ""])
    return build


def test_power_ups_skip_a_false_state(capsys):
    first = trimreach.POWER_UPS[0][0]
    label, nodesets = next(trimreach.power_ups(false_state_deck({first}), (3.3,), RUNS / "power_up_again"))
    output = capsys.readouterr().out
    print(output)
    assert "power-up 1" in output and "-800.0 mV" in output
    assert label.startswith("power-up 2")
    assert dict(nodesets)["xdut.sr"] == pytest.approx(0.085)


def test_power_ups_run_out_when_every_attempt_is_false():
    shunts = {cshunt for cshunt, _ in trimreach.POWER_UPS}
    assert list(trimreach.power_ups(false_state_deck(shunts), (3.3,), RUNS / "power_up_false")) == []


def test_first_solution_moves_to_the_next_seed(tmp_path):
    def solve(nodesets, run):
        if nodesets == "bad":
            raise trimreach.BenchError("V(SR) is -800.000 mV")
        return run.name

    seeds = [("seed a", "bad"), ("seed b", "good"), ("seed c", "good")]
    assert trimreach.first_solution(iter(seeds), solve, tmp_path) == ("solve2", ("seed b", "good"))
    with pytest.raises(trimreach.BenchError, match="seed a failed: V.SR. is -800"):
        trimreach.first_solution(iter(seeds[:1]), solve, tmp_path)
    with pytest.raises(trimreach.BenchError, match="every power-up ended"):
        trimreach.first_solution(iter([]), solve, tmp_path)
