from birch_lattice import tech
from birch_lattice.devices.mos import check_size
from birch_lattice.netlist import NAME

MODEL = "cap_cmim"


def check_dimensions(width, length):
    check_size("width", width, tech.MIM_WIDTH)
    check_size("length", length, tech.MIM_WIDTH)
    if width * length > tech.MIM_AREA_MAX + 1e-6:
        raise ValueError(f"{width} x {length} um is {width * length:g} um2, above the {tech.MIM_AREA_MAX:g} um2 "
                         f"of one cap_cmim")


def instance_line(name, top, bottom, width, length):
    """SPICE line of one cap_cmim, the TopMetal1 plate first, written from the parameters alone."""
    if not isinstance(name, str) or not NAME.match(name) or not name.upper().startswith("X"):
        raise ValueError(f"bad instance name {name!r}: it must start with X, as the kit's cap_cmim is a subcircuit")
    for net in (top, bottom):
        if not isinstance(net, str) or not NAME.match(net):
            raise ValueError(f"bad net name {net!r} on {name}")
    check_dimensions(width, length)
    return f"{name} {top} {bottom} {MODEL} w={width:g}u l={length:g}u"
