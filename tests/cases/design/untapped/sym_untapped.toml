# kimcoil test input: the two-turn reference (tests/cases/reference/sym_n2.toml) without its centre
# tap, centre_tap = false: kit device inductor2, ports LA and LB. tests/test_sym_untapped.py draws it
# as it stands and redrawn with N = 1 to 4 turns (doc/spirals.rst, section 10).

[cell]
name = "sym_untapped"
kit = "ihp-sg13g2"

[spiral]
shape = "symmetric"
centre_tap = false # no tap: no LC lead, landings, underpass or cuts
turns = 2
d_out_um = 200.0   # outer edge to outer edge across flats
w_um = 8.0         # TopMetal2 width (TM2.a: 2.00 um min)
s_um = 2.0         # turn spacing (TM2.b: 2.00 um min)
lead_um = 30.0     # outer ring's outer edge to the IND marker's bottom edge
stub_um = 6.0      # leads beyond the marker edge, carrying the cell's pins

[shield]
finger_um = 1.5    # Metal1 finger width
slot_um = 0.5      # slot between fingers (M1.b: 0.18 um min)
spine_um = 1.5     # connector width of each comb's spine
margin_um = 6.0    # shield outline beyond the spiral's outer edge

[tap]
width_um = 1.0     # ptap strip height, above the marker
gap_um = 2.0       # marker edge to the tap
strap_um = 1.5     # least width of the shield's strap to the tap
