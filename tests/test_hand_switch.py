import math

import pytest

from birch_lattice.npath import hand, process


@pytest.fixture(scope="module")
def switch():
    return hand.switch.size_switch()


def corner_header(title, name):
    setting = process.CORNERS[name]
    return "\n".join([title, f".lib cornerMOSlv.lib mos_{setting.process}", f".temp {setting.temperature:g}", ""])


def device(name, drain, gate, source, switch):
    return f"{name} {drain} {gate} {source} 0 sg13_lv_nmos w={switch.width:g} l={switch.length:g} ng={switch.fingers}\n"


# against ngspice

def test_ron_matches_ngspice_at_ss_cold(switch, tmp_path):
    vdd = process.CORNERS["ss_cold"].vdd
    deck = (corner_header("switch on resistance", "ss_cold")
            + f"vg lo 0 {vdd:g}\nvd rf 0 0.245\nvs ck 0 0.235\n"
            + device("xsw", "rf", "lo", "ck", switch)
            + process.control(["op", "let ron = 0.01 / (-i(vd))"], ["ron"]))
    simulated = process.run_ngspice(deck, tmp_path, ["ron"])["ron"]

    assert hand.switch.switch_ron(switch.width, switch.length, "ss_cold") == pytest.approx(simulated, rel=0.10)


def test_bank_cap_matches_ngspice_at_tt(switch, tmp_path):
    omega = 2 * math.pi * 1e6
    deck = (corner_header("switch bank on RF, all off", "tt")
            + "vrf drive 0 dc 0.24 ac 1\nvprobe drive rf 0\nvck ck 0 0.24\nvlo lo 0 0\n"
            + "".join(device(f"xsw{index}", "rf", "lo", "ck", switch) for index in range(1, 5))
            + process.control(["ac lin 1 1e6 1e6", f"let cbank = imag(i(vprobe)) / {omega:.10g}"], ["cbank"]))
    simulated = process.run_ngspice(deck, tmp_path, ["cbank"])["cbank"]

    assert hand.switch.switch_bank_rf_cap(switch.finger_width, switch.fingers, "tt") == pytest.approx(simulated, rel=0.05)


# bad inputs

@pytest.mark.parametrize("width, length, corner, message", [
    (0.0, 0.13e-6, "ss_cold", "width must be positive"),
    (-4.8e-6, 0.13e-6, "ss_cold", "width must be positive"),
    (4.8e-6, 0.0, "ss_cold", "length must be positive"),
    (4.8e-6, -0.13e-6, "ss_cold", "length must be positive"),
    (4.8e-6, 0.26e-6, "ss_cold", "hold only for L"),
    (4.8e-6, 0.13e-6, "nokit", "unknown corner"),
    (4.8e-6, 0.13e-6, "warm", "unknown corner"),
    (4.8023e-6, 0.13e-6, "ss_cold", "off the 5 nm grid"),
])
def test_switch_ron_rejects(width, length, corner, message):
    with pytest.raises(ValueError, match=message):
        hand.switch.switch_ron(width, length, corner)


@pytest.mark.parametrize("finger_width, fingers, corner, message", [
    (0.0, 2, "tt", "finger width must be positive"),
    (-2.4e-6, 2, "tt", "finger width must be positive"),
    (2.4e-6, 0, "tt", "at least one finger"),
    (2.4e-6, -2, "tt", "at least one finger"),
    (2.4e-6, 3, "tt", "must be even"),
    (2.4e-6, 2.0, "tt", "whole number"),
    (0.25e-6, 2, "tt", "below the 0.3 um minimum"),
    (2.4012e-6, 2, "tt", "off the 5 nm grid"),
    (2.4e-6, 2, "warm", "unknown corner"),
])
def test_bank_cap_rejects(finger_width, fingers, corner, message):
    with pytest.raises(ValueError, match=message):
        hand.switch.switch_bank_rf_cap(finger_width, fingers, corner)


def test_size_switch_rejects_unknown_corner_and_tiny_c_rf():
    with pytest.raises(ValueError, match="unknown corner"):
        hand.switch.size_switch(corner="nokit")
    with pytest.raises(ValueError, match="leaves nothing"):
        hand.switch.size_switch(c_rf=hand.switch.RF_LOAD)


# sizing

def test_size_switch_meets_tau_at_ss_cold(switch):
    r_on = hand.switch.switch_ron(switch.width, switch.length, "ss_cold")
    assert switch.r_on == pytest.approx(r_on)
    assert switch.tau == pytest.approx(r_on * 45e-15)
    assert switch.tau < 25e-12
    assert switch.tau <= (1 - hand.switch.TAU_HEADROOM) * 25e-12
    assert switch.bank_cap == pytest.approx(hand.switch.switch_bank_rf_cap(switch.finger_width, switch.fingers, "ss_cold"))

    narrower = switch.finger_width - hand.switch.FINGER_STEP
    assert hand.switch.switch_ron(narrower * switch.fingers, switch.length, "ss_cold") * 45e-15 > \
        (1 - hand.switch.TAU_HEADROOM) * 25e-12


def test_size_switch_fails_just_past_the_bank_budget():
    budget = 45e-15 - hand.switch.RF_LOAD
    steps = 3
    while hand.switch.switch_bank_rf_cap((steps + 1) * hand.switch.FINGER_STEP, 2, "ss_cold") <= budget:
        steps += 1
    widest = steps * hand.switch.FINGER_STEP
    floor = hand.switch.switch_ron(2 * widest, process.LENGTH, "ss_cold") * 45e-15

    largest = hand.switch.size_switch(tau_max=floor, headroom=0.0)
    assert largest.finger_width == pytest.approx(widest)
    assert largest.bank_cap <= budget

    with pytest.raises(ValueError, match="does not fit"):
        hand.switch.size_switch(tau_max=floor * 0.999, headroom=0.0)


def test_table_lists_every_corner(capsys):
    hand.table.main()
    printed = capsys.readouterr().out
    for corner in process.CORNERS:
        assert f"switch R_on, {corner} " in printed
        assert f"switch bank on RF, {corner} " in printed
