"""Kit constant tests"""

import math
import os

import pytest

from dintrel import hand, kitconst, ngspice

RUNS = ngspice.RUNS / "test_kitconst"
STEP = 0.1
TOLERANCE = 0.10


def ekv_current(constants, vgs):
    # Charge-based EKV, (Vp - Vs)/Ut = 2 q + ln q and ic = q^2 + q; its slope is the gm/Id relation of the extraction.
    target = (vgs - constants.vt0) / (constants.n * hand.UT)
    charge = 1.0
    for _ in range(100):
        residual = 2 * charge + math.log(charge) - target
        charge = max(charge - residual / (2 + 1 / charge), charge / 10)
    assert abs(2 * charge + math.log(charge) - target) < 1e-9, f"no charge found for {target:g}"
    ispec = hand.specific_current(constants.n, constants.mu_cox, constants.w, constants.l)
    return ispec * (charge * charge + charge)


@pytest.fixture(scope="module")
def committed():
    return hand.load_constants()


# Generator
def test_committed_view_equals_fresh_run():
    print(f"running dintrel.kitconst in {RUNS / 'fresh'}")
    fresh = kitconst.generate(RUNS / "fresh")
    assert fresh.splitlines()[0] == kitconst.HEADER
    assert hand.KIT_CONSTANTS.read_text() == fresh


def test_constants_sane(committed):
    for device, constants in committed.items():
        print(f"{device}: n {constants.n:g}, mu_cox {constants.mu_cox:g} A/V^2, vt0 {constants.vt0:g} V, "
              f"gm/Id {constants.gm_id:g} /V at vgs {constants.vgs:g} V")
        assert 1.1 < constants.n < 1.8
        assert 0.4 < constants.vt0 < 1.2


def test_ekv_current_matches_second_simulation(committed):
    gates = {device: constants.vgs + STEP for device, constants in committed.items()}
    print(f"direct operating point at vgs + {STEP * 1000:g} mV in {RUNS / 'second'}")
    values = ngspice.run(kitconst.deck(gates), RUNS / "second", expect=kitconst.names())
    for device, constants in committed.items():
        simulated = values[f"{device}_id"]
        predicted = ekv_current(constants, gates[device])
        error = predicted / simulated - 1
        print(f"{device} at vgs {gates[device]:.6f} V: EKV {predicted * 1e6:.4f} uA, "
              f"ngspice {simulated * 1e6:.4f} uA, error {error * 100:+.2f} %")
        assert values[f"{device}_vgs"] == pytest.approx(gates[device], abs=1e-6)
        assert abs(error) < TOLERANCE


def test_ekv_current_limit():
    constants = hand.DeviceConstants("model", 1.4, 170e-6, 0.8, 2.0, 4.0, 1e-6, 1.0, 9.0)
    ispec = hand.specific_current(1.4, 170e-6, 2.0, 4.0)
    # Vp = Vs gives 2 q + ln q = 0, q = 0.42630, ic = 0.60803
    assert ekv_current(constants, 0.8) == pytest.approx(0.60803 * ispec, rel=1e-4)
    assert ekv_current(constants, 0.8 - 10 * 1.4 * hand.UT) == pytest.approx(math.exp(-10) * ispec, rel=1e-3)


# Extraction
def operating_point(**changes):
    values = {"nmos_id": 1e-6, "nmos_vgs": 0.99, "nmos_gm": 8.94e-6, "nmos_gmbs": 3.7e-6, "nmos_vth": 0.80,
              "pmos_id": 1e-6, "pmos_vgs": 1.31, "pmos_gm": 5.67e-6, "pmos_gmbs": 1.89e-6, "pmos_vth": 0.97}
    values.update(changes)
    return values


def test_extract_hand_numbers():
    nmos = kitconst.extract(operating_point())["nmos"]
    n = 1 + 3.7 / 8.94
    ic = ((2 / (n * hand.UT * 8.94) - 1) ** 2 - 1) / 4
    assert nmos["n"] == pytest.approx(n, rel=1e-9)
    assert nmos["mu_cox"] == pytest.approx(1e-6 / (ic * 2 * n * hand.UT ** 2 * 0.5), rel=1e-9)
    assert nmos["vt0"] == 0.80


def test_extract_rejects_wrong_sign():
    with pytest.raises(kitconst.KitConstError, match="pmos gm"):
        kitconst.extract(operating_point(pmos_gm=-5.67e-6))


def test_extract_rejects_gm_id_past_weak_inversion():
    # gm/Id just above 1/(n Ut) for n = 1 + 3.7/8.94
    limit = 1 / ((1 + 3.7 / 8.94) * hand.UT)
    with pytest.raises(hand.HandError, match="weak-inversion limit"):
        kitconst.extract(operating_point(nmos_id=8.94e-6 / (limit * 1.001)))
    kitconst.extract(operating_point(nmos_id=8.94e-6 / (limit * 0.999)))


def test_render_fixed_format():
    text = kitconst.render(kitconst.extract(operating_point()))
    assert text.splitlines()[0] == kitconst.HEADER
    assert "w = 2.0               # um" in text
    assert "id = 1e-06            # A" in text


# Reader
def test_reader_missing_file(tmp_path):
    with pytest.raises(hand.HandError, match="cannot be read"):
        hand.load_constants(tmp_path / "kit_constants.toml")


def test_reader_garbled_file(tmp_path):
    path = tmp_path / "kit_constants.toml"
    path.write_text(hand.KIT_CONSTANTS.read_text().replace("[pmos]", "[pmos"))
    with pytest.raises(hand.HandError, match="not valid TOML"):
        hand.load_constants(path)


def test_reader_missing_key(tmp_path):
    path = tmp_path / "kit_constants.toml"
    lines = hand.KIT_CONSTANTS.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("mu_cox")))
    with pytest.raises(hand.HandError, match="nmos.mu_cox: missing key"):
        hand.load_constants(path)


def test_reader_value_limit(tmp_path):
    path = tmp_path / "kit_constants.toml"
    text = hand.KIT_CONSTANTS.read_text()
    start = text.index("\nvt0 = ") + 1
    end = text.index(" ", start + 6)
    path.write_text(text[:start] + "vt0 = 1e-9" + text[end:])
    assert hand.load_constants(path)["nmos"].vt0 == 1e-9
    path.write_text(text[:start] + "vt0 = 0.0" + text[end:])
    with pytest.raises(hand.HandError, match="nmos.vt0: must be a positive number"):
        hand.load_constants(path)


# Runner
def test_run_returns_printed_and_measured_values():
    deck = ("* generated by tests/test_kitconst.py: RC step\n"
            "v1 a 0 pulse(0 1 1n 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n"
            ".control\ntran 10p 6n\n"
            "meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n"
            "meas tran peak max v(b)\nlet tau = 1k*1p\nprint tau\n.endc\n.end\n")
    values = ngspice.run(deck, RUNS / "rc", expect=["delay", "peak", "tau"])
    print("rc step:", values)
    assert values["tau"] == pytest.approx(1e-9)
    assert values["delay"] == pytest.approx(math.log(2) * 1e-9, rel=0.01)
    assert (RUNS / "rc" / ".spiceinit").read_text().count("num_threads=1") == 1


def test_parse_meas_lines():
    text = ("delay               =  6.931459e-10 targ=  1.693646e-09 trig=  1.000500e-09\n"
            "peak                =  9.998765e-01 at=  1.000000e-08\n"
            "x = 1.5\n"
            "Node  Voltage\nv(a) = nan\nbroken = 1.0 2.0\n")
    assert ngspice.parse(text) == {"delay": 6.931459e-10, "peak": 0.9998765, "x": 1.5}


def test_run_error_line():
    deck = "* generated by tests/test_kitconst.py: unknown subcircuit\nv1 a 0 1\nx1 a 0 nosuch\n" \
           ".control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, RUNS / "unknown_subcircuit")


def test_run_missing_value():
    deck = "* generated by tests/test_kitconst.py: one resistor\nv1 a 0 1\nr1 a 0 1k\n" \
           ".control\nop\nprint v(a)\n.endc\n.end\n"
    assert ngspice.run(deck, RUNS / "resistor", expect=["v(a)"]) == {"v(a)": 1.0}
    with pytest.raises(ngspice.NgspiceError, match="no value for i_r1"):
        ngspice.run(deck, RUNS / "resistor", expect=["v(a)", "i_r1"])


def test_run_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setitem(os.environ, "PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run("* empty\n.end\n", RUNS / "no_ngspice")


def test_models_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.NgspiceError, match="model library"):
        ngspice.models()
