# ----------------------------------------------------------------------------
# template.py    Row template of the uxel5v library
# ----------------------------------------------------------------------------
"""Row, rail, band and track values shared by every cell, the tap and the fill.

Values are in um, with y measured from the cell's lower edge.
"""

from dataclasses import dataclass, fields

from . import rules as rule_table


@dataclass(frozen=True)
class Template:
    # row and site
    row_height:      float = 4.07
    site_width:      float = 0.48
    site_name:       str   = "uxelhv"

    # rails
    vss_met1:        tuple = (-0.24, 0.24)
    vss_li1:         tuple = (-0.17, 0.17)
    vdd_met1:        tuple = (3.83, 4.31)
    vdd_li1:         tuple = (3.90, 4.24)

    # tracks
    met1_pitch:      float = 0.37
    met1_offset:     float = 0.185
    met1_tracks:     int   = 11
    li1_pitch:       float = 0.48
    li1_offset:      float = 0.0
    met2_pitch:      float = 0.48
    met2_offset:     float = 0.24

    # wells and implants
    nwell_y:         tuple = (1.97, 4.65)
    well_overhang:   float = 0.36
    hvi_y:           tuple = (-0.48, 4.70)
    hvi_overhang:    float = 0.39
    psdm_tap:        tuple = (-0.345, 0.345)
    nsdm_nmos:       tuple = (0.345, 2.175)
    hvntm_y:         tuple = (0.385, 1.665)
    psdm_pmos:       tuple = (2.175, 3.725)
    nsdm_tap:        tuple = (3.725, 4.415)
    tap_implant_overhang: float = 0.155

    # taps
    ptap_y:          tuple = (-0.17, 0.17)
    ntap_y:          tuple = (3.90, 4.24)

    # device bands
    nmos_band:       tuple = (0.60, 1.45)
    pmos_band:       tuple = (2.33, 3.47)
    edge_clearance:  float = 0.19
    gate_length:     float = 0.50
    column_pitch:    float = 0.48

    # gate channel
    poly_licon_window: tuple = (1.67, 2.035)
    pad_licon_y:     tuple = (1.67, 1.84)
    pmos_strap_y:    tuple = (3.58, 3.76)

    # in-cell routing rows
    li1_rows:        tuple = (0.555, 0.925, 1.295, 1.755, 2.125, 2.775, 3.145, 3.515)
    met1_rows:       tuple = (0.555, 0.925, 1.295, 1.665, 2.035, 2.405, 2.775, 3.145, 3.515)
    nmos_contact_rows: tuple = (1.295, 0.925)
    pmos_contact_rows: tuple = (3.145, 2.775)

    @property
    def met1_track_y(self):
        return tuple(round(self.met1_offset + self.met1_pitch * k, 4)
                     for k in range(self.met1_tracks))

    def column_x(self, column):
        """x of device column 0, 1, ... (the first sits one site in)."""
        return round(self.column_pitch * (column + 1), 4)


TEMPLATE = Template()


# ----------------------------------------------------------------------------
# Template checks
# ----------------------------------------------------------------------------

def _measures(t):
    """(what, measured distance, rule name) for every rule the template sets."""
    licon = rule_table.drawn("licon.1")
    gate_edge = t.gate_length / 2
    pad_top = t.pad_licon_y[1] + rule_table.drawn("licon.8")
    widest_pmos = t.pmos_band[1] - t.pmos_band[0]
    pmos_gate_bottom = t.pmos_band[1] - widest_pmos - rule_table.drawn("poly.8")
    rows = sorted(t.li1_rows)
    li1_gaps = [b - a - licon for a, b in zip(rows, rows[1:])]
    return [
        ("P+ tap to NMOS diffusion",          t.nmos_band[0] - t.ptap_y[1],          "difftap.15b"),
        ("hvntm to P+ tap",                   t.hvntm_y[0] - t.ptap_y[1],            "hvntm.6a"),
        ("hvntm below NMOS diffusion",        t.nmos_band[0] - t.hvntm_y[0],         "hvntm.4"),
        ("hvntm above NMOS diffusion",        t.hvntm_y[1] - t.nmos_band[1],         "hvntm.4"),
        ("hvntm to PMOS diffusion",           t.pmos_band[0] - t.hvntm_y[1],         "hvntm.6a"),
        ("hvntm height",                      t.hvntm_y[1] - t.hvntm_y[0],           "hvntm.1"),
        ("hvntm across a shared VSS rail",    2 * t.hvntm_y[0],                      "hvntm.2"),
        ("NMOS diffusion to N-well",          t.nwell_y[0] - t.nmos_band[1],         "difftap.9"),
        ("N-well enclosure of PMOS",          t.pmos_band[0] - t.nwell_y[0],         "difftap.17"),
        ("N-well enclosure of N+ tap, top",   t.nwell_y[1] - t.ntap_y[1],            "difftap.19"),
        ("N-well enclosure of N+ tap, side",  t.well_overhang,                       "difftap.19"),
        ("N-well width",                      t.nwell_y[1] - t.nwell_y[0],           "nwell.1"),
        ("P+ tap to N-well",                  t.nwell_y[0] - t.ptap_y[1],            "difftap.11"),
        ("PMOS diffusion to N+ tap",          t.ntap_y[0] - t.pmos_band[1],          "difftap.3"),
        ("poly licon to NMOS diffusion",      t.poly_licon_window[0] - t.nmos_band[1], "licon.14"),
        ("poly licon to PMOS diffusion",      t.pmos_band[0] - t.poly_licon_window[1], "licon.9 + psdm.5a"),
        ("poly licon to PMOS psdm",           t.psdm_pmos[0] - t.poly_licon_window[1], "licon.9"),
        ("psdm enclosure of PMOS, bottom",    t.pmos_band[0] - t.psdm_pmos[0],       "psd.5a"),
        ("psdm enclosure of PMOS, top",       t.psdm_pmos[1] - t.pmos_band[1],       "psd.5a"),
        ("nsdm enclosure of NMOS, bottom",    t.nmos_band[0] - t.nsdm_nmos[0],       "psd.5a"),
        ("psdm enclosure of P+ tap",          t.psdm_tap[1] - t.ptap_y[1],           "psd.5a"),
        ("nsdm enclosure of N+ tap, bottom",  t.ntap_y[0] - t.nsdm_tap[0],           "psd.5a"),
        ("nsdm enclosure of N+ tap, top",     t.nsdm_tap[1] - t.ntap_y[1],           "psd.5a"),
        ("tap implant beyond the side edge",  t.tap_implant_overhang,                "psd.5a"),
        ("psdm tap strip width",              t.psdm_tap[1] - t.psdm_tap[0],         "nsdm.2"),
        ("nsdm tap strip width",              t.nsdm_tap[1] - t.nsdm_tap[0],         "nsdm.2"),
        ("pad licon inside the window, low",  t.pad_licon_y[0] - t.poly_licon_window[0] + rule_table.MARGIN, None),
        ("pad licon inside the window, high", t.poly_licon_window[1] - t.pad_licon_y[1] + rule_table.MARGIN, None),
        ("licon to gate",                     t.column_pitch - gate_edge - licon / 2, "licon.11"),
        ("diffusion beyond gate",             t.column_pitch - gate_edge + licon / 2 + rule_table.drawn("licon.5a"), "poly.7"),
        ("gate pad to PMOS gate",             pmos_gate_bottom - pad_top,            "poly.2"),
        ("PMOS strap to PMOS diffusion",      t.pmos_strap_y[0] - t.pmos_band[1],    "poly.4"),
        ("PMOS strap to N+ tap",              t.ntap_y[0] - t.pmos_strap_y[1],       "poly.5"),
        ("PMOS strap width",                  t.pmos_strap_y[1] - t.pmos_strap_y[0], "poly.1a"),
        ("first li1 row to VSS rail",         rows[0] - licon / 2 - t.vss_li1[1],    "li.3"),
        ("last li1 row to VDD rail",          t.vdd_li1[0] - rows[-1] - licon / 2,   "li.3"),
        ("li1 rows",                          min(li1_gaps),                         "li.3"),
        ("via landing to VSS rail",           t.met1_rows[0] - licon / 2 - rule_table.drawn("m1.4") - t.vss_met1[1], "m1.2"),
        ("via landing to VDD rail",           t.vdd_met1[0] - t.met1_rows[-1] - licon / 2 - rule_table.drawn("m1.4"), "m1.2"),
    ]


def check(template=TEMPLATE, table=None):
    """Template values that fall below the drawn rule, as readable lines."""
    table = rule_table.RULES if table is None else table
    faults = []
    for what, measured, name in _measures(template):
        limit = rule_table.MARGIN if name is None else table[name].drawn
        if measured + 1e-9 < limit:
            label = name or "margin"
            faults.append(f"{what}: {measured:.3f} um under {label} {limit:.3f} um")
    if template.hvi_overhang < template.well_overhang:
        faults.append("hvi does not cover the N-well at the side edges (nwell.9)")
    if template.hvi_y[0] > template.nwell_y[0] or template.hvi_y[1] < template.nwell_y[1]:
        faults.append("hvi does not cover the N-well (nwell.9)")
    if abs(template.met1_offset * 2 + template.met1_pitch * (template.met1_tracks - 1)
           - template.row_height) > 1e-6:
        faults.append("met1 tracks are not symmetric about the row centre")
    return faults


def values(template=TEMPLATE):
    """Field name and value, in declaration order, for reports."""
    return [(field.name, getattr(template, field.name)) for field in fields(template)]
