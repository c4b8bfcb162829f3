GRID_NM = 5

# Values in um, named after the rule in the SkyWater sky130 design rule manual
RULES = {
    # WELLS AND DIFFUSION
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "diff/tap.1": 0.15,
    "diff/tap.2": 0.42,
    "diff/tap.3": 0.27,
    "diff/tap.8": 0.18,
    "diff/tap.10": 0.18,
    "diff/tap.11": 0.13,

    # POLY
    "poly.1a": 0.15,
    "poly.1b": 0.35,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,

    # LICON
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.235,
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
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "met2.1": 0.14,
    "met2.2": 0.14,
    "met2.4": 0.055,
    "met2.5": 0.085,
    "met2.6": 0.0676,

    # VIA2 AND MET3
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,
    "via2.4a": 0.085,
    "met3.1": 0.3,
    "met3.2": 0.3,
    "met3.3d": 0.4,
    "met3.4": 0.065,
    "met3.6": 0.24,

    # VIA3 AND MET4
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "met4.1": 0.3,
    "met4.2": 0.3,
    "met4.3": 0.065,
    "met4.4a": 0.24,
    "met4.5b": 0.4,

    # MIM CAPACITOR
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.8": 0.14,
    "capm.11": 1.34,

    # LATCH-UP
    "LU.3": 15.0,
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
