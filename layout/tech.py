"""sky130A rules the generators draw to, in nm, as Magic's sky130A deck states them for its abstract layers
(a Magic contact type is drawn as the area of its cut array; via1/via2 are drawn with their metal border).
Names follow the rule manual (periphery rules). Every generator takes its numbers from here.
"""
# diffusion / tap
DIFF_W = 150          # difftap.1
DIFF_S = 270          # difftap.3
TAP_DIFF_S = 130      # difftap.9 (tap to diff of the other type, not abutting) -> drawn with more
NWELL_ENC_PDIFF = 180  # nwell.5a
NWELL_S_NDIFF = 340   # difftap.8 (ndiff to nwell)
NWELL_ENC_NTAP = 180
NWELL_W = 840
NWELL_S = 1270
# poly
POLY_W = 150
POLY_S = 210
POLY_EXT = 130        # poly.8 endcap past diff
DIFF_EXT = 250        # poly.7 diff past gate
POLY_DIFF_S = 75      # poly.4
# licon
LICON = 170
LICON_S = 170
LICON_GATE_S = 55     # licon.11
DIFF_ENC_LICON = 40   # licon.5a
DIFF_ENC_LICON_1 = 60  # licon.5c (one direction)
TAP_ENC_LICON_1 = 120  # licon.7 (one direction)
POLY_ENC_LICON = 50   # licon.8
POLY_ENC_LICON_1 = 80  # licon.8a (one direction)
PC_DIFF_S = 190       # licon.14
PC_PDIFF_S = 235      # Magic: pc to p-diffusion
# li
LI_W = 170
LI_S = 170
LI_ENC_LICON_1 = 80   # li.5 (one direction)
# mcon / met1
MCON = 170
MCON_S = 190
M1_ENC_MCON = 30
M1_ENC_MCON_1 = 60
M1_W = 140
M1_S = 140
M1_AREA = 83000       # nm^2 / 1000 -> 0.083 um^2 (checked in um^2 below)
# via1 (Magic draws it with its 55 nm border: 260 min)
VIA1 = 260
VIA1_S = 60           # drawn-to-drawn
M1_ENC_VIA1_1 = 30    # beyond the drawn via, one direction
M2_ENC_VIA1_1 = 30
M2_W = 140
M2_S = 140
# via2 (drawn with 40 nm border: 280 min)
VIA2 = 280
VIA2_S = 120
M2_ENC_VIA2_1 = 45
M3_ENC_VIA2 = 25
M3_W = 300
M3_S = 300
# via3 (drawn with 60 nm border: 320 min)
VIA3 = 320
VIA3_S = 80
M3_ENC_VIA3_1 = 30
M4_ENC_VIA3 = 5
M4_W = 300
M4_S = 300
