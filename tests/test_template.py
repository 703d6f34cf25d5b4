# ----------------------------------------------------------------------------
# test_template.py    Template and rule table limits
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from uxel_sizer import rules, template
from uxel_sizer.template import TEMPLATE


# ----------------------------------------------------------------------------
# Shipped values
# ----------------------------------------------------------------------------

def test_shipped_template_is_clean():
    assert template.check() == []


def test_shipped_rule_table_is_clean():
    assert rules.check_table() == []


def test_every_rule_carries_the_margin():
    for rule in rules.RULES.values():
        if rule.exact:
            assert rule.drawn == rule.kit_min, rule.name
        else:
            assert rule.drawn + 1e-9 >= rule.kit_min + rules.MARGIN, rule.name


def test_only_cuts_are_exact():
    exact = {rule.name for rule in rules.RULES.values() if rule.exact}
    assert exact == {"licon.1", "ct.1"}


# ----------------------------------------------------------------------------
# Template limits
# ----------------------------------------------------------------------------
# Each case holds a field, its value exactly at the limit, the value 5 nm past
# it and the rule that check() must name.

LIMITS = [
    ("ptap_y",             (-0.17, 0.17),   (-0.17, 0.175),  "hvntm.6a"),
    ("psdm_pmos",          (2.175, 3.725),  (2.17, 3.725),   "licon.9"),
    ("hvntm_y",            (0.385, 1.665),  (0.39, 1.665),   "hvntm.4"),
    ("hvntm_y",            (0.385, 1.665),  (0.385, 1.66),   "hvntm.4"),
    ("hvntm_y",            (0.385, 1.665),  (0.38, 1.665),   "hvntm.6a"),
    ("nwell_y",            (1.97, 4.65),    (1.975, 4.65),   "difftap.17"),
    ("well_overhang",      0.36,            0.355,           "difftap.19"),
    ("poly_licon_window",  (1.67, 2.035),   (1.665, 2.035),  "licon.14"),
    ("pmos_strap_y",       (3.575, 3.76),   (3.57, 3.76),    "poly.4"),
    ("pmos_strap_y",       (3.58, 3.76),    (3.58, 3.755),   "poly.1a"),
    ("tap_implant_overhang", 0.155,         0.15,            "psd.5a"),
    ("met1_rows",          TEMPLATE.met1_rows,
                           (0.55,) + TEMPLATE.met1_rows[1:], "m1.2"),
]


@pytest.mark.parametrize("name, at_limit, past, rule", LIMITS)
def test_value_at_the_limit_passes(name, at_limit, past, rule):
    assert template.check(dataclasses.replace(TEMPLATE, **{name: at_limit})) == []


@pytest.mark.parametrize("name, at_limit, past, rule", LIMITS)
def test_value_past_the_limit_fails(name, at_limit, past, rule):
    faults = template.check(dataclasses.replace(TEMPLATE, **{name: past}))
    assert faults
    assert all(rule in fault for fault in faults), faults


def test_template_follows_the_table_it_is_given():
    table = dict(rules.RULES)
    table["licon.9"] = rules.Rule("licon.9", "poly licon to psdm", 0.115)
    faults = template.check(TEMPLATE, table)
    assert len(faults) == 1 and "licon.9" in faults[0]


# ----------------------------------------------------------------------------
# Rule table faults
# ----------------------------------------------------------------------------

def test_rule_short_of_the_margin_is_reported():
    rule = rules.Rule("li.1", "li1 width", 0.17, drawn=round(0.17 + 0.029, 4))
    faults = rules.check_table({rule.name: rule})
    assert len(faults) == 1 and faults[0].startswith("li.1")


def test_rule_with_the_margin_passes():
    rule = rules.Rule("li.1", "li1 width", 0.17, drawn=0.2)
    assert rules.check_table({rule.name: rule}) == []


def test_oversized_cut_is_reported():
    rule = rules.Rule("licon.1", "licon size, exact", 0.17, drawn=0.175, exact=True)
    faults = rules.check_table({rule.name: rule})
    assert len(faults) == 1 and faults[0].startswith("licon.1")


def test_unknown_rule_name_raises():
    with pytest.raises(KeyError, match="nokit.1"):
        rules.drawn("nokit.1")


# ----------------------------------------------------------------------------
# Starting values of the template
# ----------------------------------------------------------------------------
# The starting implant bands put a poly licon (up to 2.065) inside the
# psdm band (from 1.97) and hvntm 0.175 from a P+ tap that reached 0.21.

def test_starting_implant_bands_break_licon9_and_hvntm6a():
    start = dataclasses.replace(
        TEMPLATE,
        psdm_pmos=(1.97, 3.725),
        nsdm_nmos=(0.345, 1.97),
        poly_licon_window=(1.67, 2.065),
        ptap_y=(-0.21, 0.21),
    )
    faults = template.check(start)
    assert any("licon.9" in fault for fault in faults), faults
    assert any("hvntm.6a" in fault for fault in faults), faults
