# ----------------------------------------------------------------------------
# rules.py    Drawn rule table for the 5 V device layout
# ----------------------------------------------------------------------------
"""Every spacing, width and enclosure that the generator draws.

Each entry carries the rule name as the kit's decks spell it, the kit's
minimum for the MV (g5v0d10v5) devices and the value that is drawn, which is
the minimum plus MARGIN. Cuts (licon, mcon) have one legal size and are drawn
at exactly that size. Lengths are in um.
"""

from dataclasses import dataclass

MARGIN = 0.03


@dataclass(frozen=True)
class Rule:
    name: str
    about: str
    kit_min: float
    drawn: float = None
    exact: bool = False

    def __post_init__(self):
        if self.drawn is None:
            size = self.kit_min if self.exact else self.kit_min + MARGIN
            object.__setattr__(self, "drawn", round(size, 4))


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

_TABLE = [
    # diffusion and tap
    Rule("difftap.14",         "MV diffusion width",                      0.29),
    Rule("difftap.2",          "transistor width",                        0.42),
    Rule("difftap.15a",        "MV diffusion spacing",                    0.30),
    Rule("difftap.15b",        "MV N+ diffusion to MV P+ tap",            0.37),
    Rule("difftap.3",          "MV diffusion to MV tap",                  0.27),
    Rule("difftap.9",          "N+ diffusion to N-well",                  0.34),
    Rule("difftap.11",         "P+ tap to N-well",                        0.13),
    Rule("difftap.17",         "N-well enclosure of MV P+ diffusion",     0.33),
    Rule("difftap.19",         "N-well enclosure of MV N+ tap",           0.33),

    # poly
    Rule("poly.1a",            "poly width",                              0.15),
    Rule("poly.2",             "poly spacing",                            0.21),
    Rule("poly.4",             "poly to diffusion",                       0.075),
    Rule("poly.5",             "poly to tap",                             0.055),
    Rule("poly.7",             "diffusion extension beyond gate",         0.25),
    Rule("poly.8",             "poly extension beyond diffusion",         0.13),
    Rule("poly.13",            "MV gate length",                          0.50),

    # licon
    Rule("licon.1",            "licon size, exact",                       0.17, exact=True),
    Rule("licon.2",            "licon spacing",                           0.17),
    Rule("licon.5a",           "diffusion enclosure of licon",            0.04),
    Rule("licon.5c",           "diffusion enclosure of licon, one way",   0.06),
    Rule("licon.7",            "tap enclosure of licon, one way",         0.12),
    Rule("licon.8",            "poly enclosure of licon",                 0.05),
    Rule("licon.8a",           "poly enclosure of licon, one way",        0.08),
    Rule("licon.9",            "poly licon to psdm",                      0.11),
    Rule("licon.11",           "diffusion licon to gate",                 0.055),
    Rule("licon.14",           "poly licon to diffusion",                 0.19),
    Rule("licon.9 + psdm.5a",  "poly licon to P+ diffusion",              0.235),
    Rule("licon.15",           "npc enclosure of poly licon",             0.10),
    Rule("licon.4",            "diffusion licon to npc",                  0.09),
    Rule("npc.1",              "npc width",                               0.27),

    # li1, mcon and met1
    Rule("li.1",               "li1 width",                               0.17),
    Rule("li.3",               "li1 spacing",                             0.17),
    Rule("li.5",               "li1 enclosure of licon, one way",         0.08),
    Rule("ct.1",               "mcon size, exact",                        0.17, exact=True),
    Rule("ct.2",               "mcon spacing",                            0.19),
    Rule("m1.1",               "met1 width",                              0.14),
    Rule("m1.2",               "met1 spacing",                            0.14),
    Rule("m1.4",               "met1 enclosure of mcon",                  0.03),
    Rule("m1.5",               "met1 enclosure of mcon, one way",         0.06),

    # implants and wells
    Rule("nsdm.2",             "implant width",                           0.38),
    Rule("psd.5a",             "implant enclosure of diffusion",          0.125),
    Rule("hvntm.1",            "hvntm width",                             0.70),
    Rule("hvntm.2",            "hvntm spacing",                           0.70),
    Rule("hvntm.4",            "hvntm enclosure of MV N+ diffusion",      0.185),
    Rule("hvntm.6a",           "hvntm to P+ diffusion or tap",            0.185),
    Rule("hvi.1",              "hvi width",                               0.60),
    Rule("nwell.1",            "N-well width",                            0.84),
    Rule("nwell.8",            "HV N-well spacing",                       2.00),
]

RULES = {rule.name: rule for rule in _TABLE}

# Areas are checked at the kit's minimum: a margin in um does not apply.
LI1_MIN_AREA = 0.0561
MET1_MIN_AREA = 0.083


def drawn(name):
    """Drawn value of one rule, in um."""
    try:
        return RULES[name].drawn
    except KeyError:
        raise KeyError(f"rule {name!r} is not in the rule table") from None


def check_table(table=None):
    """Entries whose drawn value falls below the kit's minimum plus MARGIN."""
    table = RULES if table is None else table
    faults = []
    for rule in table.values():
        if rule.kit_min <= 0:
            faults.append(f"{rule.name}: kit minimum {rule.kit_min} is not positive")
        if rule.exact:
            if abs(rule.drawn - rule.kit_min) > 1e-9:
                faults.append(f"{rule.name}: cut drawn {rule.drawn}, the kit's size is {rule.kit_min}")
        elif rule.drawn + 1e-9 < rule.kit_min + MARGIN:
            faults.append(f"{rule.name}: drawn {rule.drawn} under {rule.kit_min} + {MARGIN}")
    return faults
