# Test case: the kit vendor's measured inductor L3 2n0 (tests/fixtures/ihp-inductor-l3-2n0), drawn by
# kimcoil's symmetric generator, for the model's external check (architecture sec. 6a). The model is
# run on it without the [shield] table (the vendor's has no shield; the generator still wants one).
#
# Vendor's figures: `python -m kimcoil.measure.silicon --layout layout-l3-2n0.gds` on the vendor's
# layout (IHP-Open-PDK, ihp-sg13g2/libs.tech/openems/testcase/SG13_Octagon_L2n0/gds/L_2n0.gds,
# commit e3362bf4, Apache License 2.0; not in the project), record in l3_2n0_vendor.json beside
# this file. kimcoil's: `python -m kimcoil.layout.spiral tests/cases/silicon/l3_2n0.toml OUT`,
# OUT/geom/l3_2n0.json. Lengths on the centre line, um; 0 the ring centre.
#
# | row | item                    | vendor L3 2n0                            | kimcoil l3_2n0 (this file)                |
# |-----|-------------------------|------------------------------------------|-------------------------------------------|
# | 1   | d_out across flats      | 254                                      | 254                                       |
# | 2   | w / s / N / d_in        | 12 / 3 / 2 / 200                         | 12 / 3 / 2 / 200                          |
# | 3   | crossing                | one, top, TopMetal1, 12 wide, 45 deg     | the same shape, mirrored                  |
# |     |                         | over w + s, outer-left to inner-right    | (inner-left to outer-right)               |
# | 4   | TopVia2                 | 4 landings x 36 cuts (6 x 6, 0.9 um,     | 4 x 36 (6 x 6, 0.9 um, pitch 1.96)        |
# |     |                         | pitch 1.97)                              |                                           |
# | 5   | leads                   | TopMetal1, from the inner ring's bottom, | TopMetal2 from the outer ring's bottom,   |
# |     |                         | under the outer ring; x = +-28.2 (56.4   | x = +-15 (30 apart, gap 18): 28 on        |
# |     |                         | apart, gap 44.4); end 30 below the outer | TopMetal2 + 8 on the TopMetal1 pad to the |
# |     |                         | edge: 51 each to the ring's centre line  | marker edge 30 below the outer edge: 36   |
# |     |                         |                                          | each (+ 2 stub beyond, not in the model)  |
# | 6   | centre tap              | none drawn (12 x 12 box on 27/0 at the   | TopMetal2 lead, inner ring's bottom to    |
# |     |                         | outer ring's bottom midpoint)            | the marker (LC, open in the two-port)     |
# | 7   | path LA -> LB           | 1562.45 (area / w: 1562.43)              | 1558.86: 3.6 shorter (0.23 %)             |
# | 8   |   on TopMetal1          | 142.67 (leads 102, crossing 40.67)       | 56.67 (pads 16, crossing 40.67)           |
# | 9   |   on TopMetal2          | 1419.78                                  | 1502.19                                   |
#
# What the lead difference does, by hand (against the measured 1.660 nH, 1.858 ohm: -1/Y12 at
# 2.4 GHz, mean of the dies, `python -m kimcoil.measure.silicon tests/fixtures/ihp-inductor-l3-2n0`):
#
# | row | figure                                   | vendor    | kimcoil   | vendor - kimcoil     |
# |-----|------------------------------------------|-----------|-----------|----------------------|
# | 10  | lead pair 2 (Lbar - M), pH               | 43.87     | 23.90     | +19.97 (+1.2 %)      |
# | 11  | whole path, Greenhouse, nH               | 1.6960    | 1.7021    | -0.0062 (-0.36 %)    |
# | 12  | lead pair R, squares x sheet, ohm        | 0.153     | 0.075     | +0.078               |
# | 13  | whole path R (DC, no vias), ohm          | 1.515     | 1.462     | +0.053 (+3.7 %)      |
# | 14  | TopVia2, 4 x 1.1 ohm / 36, ohm           | 0.122     | 0.122     | 0                    |
#
# 10: two parallel strips, w 12, opposite currents; Lbar (Grover, Rosa; thesis eq. 2-1) =
#     (mu0/2pi) l (ln(2l/(w+t)) + 1/2 + (w+t)/(3l)); M of two parallel filaments (Grover) =
#     (mu0/2pi) l (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l). Vendor l 51, d 56.4, TopMetal1 t 2:
#     Lbar 26.29 pH, M 4.35 pH. kimcoil l 36, d 30, t 3 (TopMetal2's, taken for the 8 um on
#     TopMetal1 too): Lbar 15.89 pH, M 3.94 pH. kimcoil.formulas.greenhouse on the same lead
#     segments (GMD for d): 43.84 and 23.78 pH.
# 11: kimcoil.formulas.greenhouse on each path's centre lines (l3_2n0_vendor.json; OUT/geom). The
#     vendor's inner ring is open over 56.4 um, kimcoil's outer ring over 30 um: that outweighs the
#     longer lead pair, and kimcoil's drawing carries +0.36 % L against the vendor's.
# 12, 13: kit ITF sheet resistance, TopMetal2 0.011 ohm/sq, TopMetal1 0.018 ohm/sq. Leads: vendor
#     102/12 = 8.5 sq TopMetal1; kimcoil 16/12 sq TopMetal1 + 56/12 sq TopMetal2. The rings: the
#     vendor's hold 26.4 um less TopMetal2 (-0.024 ohm). kimcoil's drawing holds 3.5 % less DC R
#     than the vendor's.
# 14: kit ITF, RPV 1.1 ohm a TopVia2 cut; same count in both.
#
# lead_um 30 puts kimcoil's ports on the vendor's lead ends (30 below the outer edge); the generator
# fixes the leads' x (+-(w + s)), layer (TopMetal2) and ring (outer). stub_um 2 holds the 2 um pin.
# shield.margin_um 4 lets lead_um 30 reach past the shield (lead >= margin + 1 + 2 w).

[cell]
name = "l3_2n0"
kit = "ihp-sg13g2"

[spiral]
shape = "symmetric"
turns = 2
d_out_um = 254.0   # outer edge to outer edge across flats (vendor: 254)
w_um = 12.0        # TopMetal2 width (vendor: 12)
s_um = 3.0         # turn spacing (vendor: 3)
lead_um = 30.0     # outer ring's outer edge to the IND marker's bottom edge (vendor's leads end 30 below)
stub_um = 2.0      # leads beyond the marker edge, carrying the cell's pins

[shield]           # required by the generator; the model of this case is run without it
finger_um = 1.5
slot_um = 0.5
spine_um = 1.5
margin_um = 4.0

[tap]
width_um = 1.0
gap_um = 2.0
strap_um = 1.5
