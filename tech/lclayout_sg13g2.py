"""lclayout technology file for IHP SG13G2 (Itera-Guard). Loaded by lclayout's tech_util.load_tech_file.

Units: database units of 1 nm. Rule names in comments are the kit's (SG13G2_os_layout_rules, KLayout deck).
Placement numbers come from tech/template.yaml, the one source of the template; lclayout's own output
layers are remapped to the kit's in itera_guard.layout.post (klayout.db), so no output writer is used here.
"""
import os
from pathlib import Path

import yaml
from lclayout.layout.layers import *  # noqa: F401,F403  (lclayout's layer names l_*)

# lclayout execs this file without __file__; the generator exports the template path.
_T = yaml.safe_load(Path(os.environ["IG_TEMPLATE"]).read_text())


def _nm(um):
    return int(round(um * 1000))


db_unit = 1e-9
transistor_channel_width_sizing = 1
output_writers = []
output_map = {}

# Cell frame (template): contacted poly pitch and row height.
unit_cell_width = _nm(_T["devices"]["poly_pitch"])          # 720: Cnt.f + Cnt.a + Gat.a, contacted pitch
unit_cell_height = _nm(_T["site"]["height"])                # 4200
gate_length = _nm(_T["devices"]["l_min"])                   # 130 (Gat.a1/a2)
gate_extension = 180                                        # Gat.c end cap
transistor_offset_y = _nm(_T["devices"]["nmos_activ_bottom"])  # 480 (pSD.j from the ptap ring pSD)

routing_grid_pitch_x = unit_cell_width // 2                 # gate and contact columns
grid_offset_x = unit_cell_width // 2
routing_grid_pitch_y = _nm(_T["tracks"]["horizontal"]["pitch"])
grid_offset_y = _nm(_T["tracks"]["horizontal"]["offset"])
# Rails at 0 and H must be grid lines (else the rails get no terminals); between them the Metal1 tracks.
grid_ys = [0] + [grid_offset_y + k * routing_grid_pitch_y for k in range(1, 9)] + [unit_cell_height]

power_rail_width = _nm(_T["rails"]["width"])               # 440
power_layer = [l_metal1]
pin_layer = l_metal1

minimum_gate_width_nfet = 150                               # Act.a
minimum_gate_width_pfet = 150
minimum_pin_width = 160

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'v',
    l_metal1: 'hv',
}

wire_width = {l_poly: 160, l_metal1: 160, l_metal2: 200}
wire_width_horizontal = {l_poly: 160, l_metal1: 160, l_metal2: 200}

via_size = {
    l_ndiff_contact: 160,   # Cnt.a
    l_pdiff_contact: 160,
    l_poly_contact: 160,
    l_via1: 190,            # V1.a
}

minimum_width = {l_poly: 130, l_metal1: 160, l_metal2: 200}

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 70,   # Cnt.c
    (l_pdiffusion, l_pdiff_contact): 70,
    (l_nplus, l_ndiff_contact): 70,
    (l_pplus, l_pdiff_contact): 70,
    (l_poly, l_poly_contact): 70,          # Cnt.d
    (l_metal1, l_ndiff_contact): 50,       # M1.c1 end cap, applied on all sides (lclayout is symmetric)
    (l_metal1, l_pdiff_contact): 50,
    (l_metal1, l_poly_contact): 0,        # M1.c: no side enclosure needed; end caps (M1.c1) made in post.py
    (l_metal1, l_via1): 50,                # V1.c1
    (l_metal2, l_via1): 50,
    (l_nwell, l_pdiffusion): 310,          # NW.c
    (l_pwell, l_ndiffusion): 0,
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): 210,     # Act.b
    (l_pdiffusion, l_pdiffusion): 210,
    (l_ndiffusion, l_pdiffusion): 620,     # NW.c + NW.d across the well edge
    (l_poly, l_poly): 180,                 # Gat.b
    (l_poly, l_ndiffusion): 70,            # Gat.d
    (l_poly, l_pdiffusion): 70,
    (l_poly, l_ndiff_contact): 110,        # Cnt.f
    (l_poly, l_pdiff_contact): 110,
    (l_ndiffusion, l_poly_contact): 140,   # Cnt.e
    (l_pdiffusion, l_poly_contact): 140,
    (l_ndiff_contact, l_ndiff_contact): 180,  # Cnt.b
    (l_pdiff_contact, l_pdiff_contact): 180,
    (l_poly_contact, l_poly_contact): 180,
    (l_ndiff_contact, l_poly_contact): 180,
    (l_pdiff_contact, l_poly_contact): 180,
    (l_metal1, l_metal1): 180,             # M1.b
    (l_metal2, l_metal2): 210,             # M2.b
    (l_via1, l_via1): 220,                 # V1.b
    (l_nwell, l_nwell): 620,               # NW.b
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 620,
}

connectable_layers = {l_nwell}

minimum_notch = {
    l_ndiffusion: 210,
    l_pdiffusion: 210,
    l_poly: 180,
    l_metal1: 180,
    l_metal2: 210,
    l_nwell: 620,
}

min_area = {
    l_metal1: 90000,        # M1.d 0.09 um2
    l_metal2: 144000,       # M2.d 0.144 um2
}

orientation_change_penalty = 100
weights_horizontal = {l_poly: 3, l_metal1: 1, l_metal2: 2}
weights_vertical = {l_poly: 3, l_metal1: 1, l_metal2: 2}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 4000,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
