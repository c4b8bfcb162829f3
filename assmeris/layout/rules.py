GRID_NM = 5

# Values in um, named after the rule in the SkyWater sky130 design rule manual
RULES = {
    # WELLS AND DIFFUSION
    "diff/tap.2": 0.42,
    "diff/tap.10": 0.18,

    # POLY
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,

    # LICON
    "licon.1": 0.17,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.14": 0.19,

    # LOCAL INTERCONNECT
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,

    # MCON AND MET1
    "mcon.1": 0.17,
    "mcon.2": 0.19,
    "met1.1": 0.14,
    "met1.2": 0.14,
    "met1.4": 0.03,
    "met1.5": 0.06,
    "met1.6": 0.083,

    # VIA AND MET2
    "via.1a": 0.15,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "met2.1": 0.14,
    "met2.2": 0.14,
    "met2.5": 0.085,
    "met2.6": 0.0676,

    # VIA2 AND MET3
    "via2.1a": 0.2,
    "via2.4": 0.04,
    "via2.4a": 0.085,
    "met3.1": 0.3,
    "met3.2": 0.3,
    "met3.4": 0.065,
    "met3.6": 0.24,

    # VIA3 AND MET4
    "via3.1": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "met4.1": 0.3,
    "met4.3": 0.065,
    "met4.4a": 0.24,

    # MIM CAPACITOR
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.11": 1.34,

    # POLY RESISTOR
    "poly.9": 0.48,
    "licon.1b": 0.19,
    "licon.1c": 2.0,
    "licon.2c": 0.51,
    "rpm.1b": 0.35,
    "rpm.1c": 0.69,
    "rpm.1d": 1.41,
    "rpm.1e": 2.85,
    "rpm.1f": 5.73,
}

# The kit's nfet_01v8, pfet_01v8 and pfet_01v8_lvt models bin L up to 20.2 um
MAX_SEGMENT_UM = 20.0


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in the rules table") from None


def nm(value_um):
    """Round a length in um to the manufacturing grid, in integer nm."""
    steps = round(value_um * 1000 / GRID_NM)
    return steps * GRID_NM


def rule_nm(name):
    return nm(rule(name))
