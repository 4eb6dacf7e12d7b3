from pathlib import Path

COMMON_MODE = 0.24
RON_STEP = 0.01


def corner_guard(f_lo):
    """Netlist and control lines that stop a run whose corner f_lo is not the one the bench was built for."""
    netlist = [".csparam f_corner = {f_lo}"]
    control = [
        f"if abs(f_corner / {f_lo:.12g} - 1) > 1e-9",
        f'  echo "error: the corner sets f_lo = $&f_corner Hz, but this bench was built for {f_lo:.12g} Hz"',
        "  quit 1",
        "end",
    ]
    return netlist, control


def switch_deck(f_lo, common_mode=COMMON_MODE):
    """R_on of each switch, and the capacitance the bank adds to RF at f_lo with all switches off.

    Four copies of the bank each have one switch on, with RF and the capacitor
    node RON_STEP apart about the common mode. A fifth copy, all gates low,
    takes a 1 V AC drive on RF against AC-grounded capacitor nodes.
    """
    guard_netlist, guard_control = corner_guard(f_lo)
    low = common_mode - RON_STEP / 2
    high = common_mode + RON_STEP / 2
    lines = ["switch bench: on resistance and RF capacitance of switch_bank", ""]
    lines += guard_netlist
    lines.append("vhi vhi 0 dc {vdd}")
    for on in range(1, 5):
        gates = " ".join("vhi" if index == on else "0" for index in range(1, 5))
        caps = " ".join(f"c{on}_{index}" for index in range(1, 5))
        lines.append(f"xon{on} {caps} {gates} rf{on} 0 switch_bank")
        lines.append(f"vrf{on} rf{on} 0 dc {high:g}")
        for index in range(1, 5):
            lines.append(f"vc{on}_{index} c{on}_{index} 0 dc {low:g}")
    lines.append("xoff coff coff coff coff 0 0 0 0 rfoff 0 switch_bank")
    lines.append(f"vcoff coff 0 dc {common_mode:g}")
    lines.append(f"vrfoff rfoff 0 dc {common_mode:g} ac 1")
    lines += ["", ".control", *guard_control, "op"]
    for on in range(1, 5):
        lines.append(f"let ron{on} = {RON_STEP:g} / abs(i(vrf{on}))")
    lines.append("let ron = max(max(ron1, ron2), max(ron3, ron4))")
    for on in range(1, 5):
        lines.append(f'echo "ron{on}_ohm = $&ron{on}"')
    lines += [
        'echo "ron_ohm = $&ron"',
        f"ac lin 1 {f_lo:.12g} {f_lo:.12g}",
        f"let crf = abs(imag(i(vrfoff))) / (2 * pi * {f_lo:.12g}) * 1e15",
        'echo "c_rf_ff = $&crf"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_noise_deck(f_lo, c_b, common_mode=COMMON_MODE):
    """Noise at RF of the conducting switch alone at f_lo, LO1 held high, every other source quiet.

    Each capacitor node is held at the common mode through 1 Gohm, whose noise
    the capacitor shorts at RF.
    """
    guard_netlist, guard_control = corner_guard(f_lo)
    lines = ["switch_noise bench: RF noise of one conducting switch of switch_bank", ""]
    lines += guard_netlist
    lines.append("vhi vhi 0 dc {vdd}")
    lines.append("xdut c1 c2 c3 c4 vhi 0 0 0 rf 0 switch_bank")
    lines.append(f"vcm cm 0 dc {common_mode:g}")
    for index in range(1, 5):
        lines.append(f"cb{index} c{index} 0 {c_b:g}")
        lines.append(f"rbias{index} c{index} cm 1g")
    lines.append("cload rf 0 {c_load}")
    lines.append("vin in 0 dc 0 ac 1")
    lines.append("rin in rf 1e12")
    lines += [
        "",
        ".control",
        *guard_control,
        f"noise v(rf) vin lin 3 {0.9 * f_lo:.12g} {1.1 * f_lo:.12g}",
        "setplot noise1",
        "let psd = onoise_spectrum[1] * onoise_spectrum[1] * 1e18",
        'echo "switch_noise_aV2_per_Hz = $&psd"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_switch_benches(folder, f_lo, c_b):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in (("switch", switch_deck(f_lo)), ("switch_noise", switch_noise_deck(f_lo, c_b))):
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths
