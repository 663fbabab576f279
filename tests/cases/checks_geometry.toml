# Test cells of the centroid and guard-ring checks, one table per cell, in nm.
#   devices: [text, left, bottom, right, top] of a gate. Poly runs 130 beyond its top and
#            bottom, diff 250 beyond its sides, and the text sits at its centre ("" for none).
#   rects:   [layer, left, bottom, right, top]
#   frames:  [layer, left, bottom, right, top, width], a rectangular ring inside that box
#   texts:   [layer, string, x, y]

# MATCHED PAIR, ABBA row with end dummies
[pair_centred]
devices = [
  ["pair/dummy", -1000, 0, -500, 1000],
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/MB", 2000, 0, 2500, 1000],
  ["pair/MA", 3000, 0, 3500, 1000],
  ["pair/dummy", 4000, 0, 4500, 1000],
]
rects = [["nsdm", -1500, -300, 5000, 1300]]

# the right MA finger 10 nm to the right, so MA's centroid moves one grid step
[pair_one_step]
devices = [
  ["pair/dummy", -1000, 0, -500, 1000],
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/MB", 2000, 0, 2500, 1000],
  ["pair/MA", 3010, 0, 3510, 1000],
  ["pair/dummy", 4000, 0, 4500, 1000],
]
rects = [["nsdm", -1500, -300, 5000, 1300]]

[pair_two_steps]
devices = [
  ["pair/dummy", -1000, 0, -500, 1000],
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/MB", 2000, 0, 2500, 1000],
  ["pair/MA", 3020, 0, 3520, 1000],
  ["pair/dummy", 4000, 0, 4500, 1000],
]
rects = [["nsdm", -1500, -300, 5000, 1300]]

# TWO GROUPS, the first written group one step off and the second two, then the reverse
[two_groups_small_first]
devices = [
  ["alpha/MA", 0, 0, 500, 1000],
  ["alpha/MB", 1000, 0, 1500, 1000],
  ["alpha/MB", 2000, 0, 2500, 1000],
  ["alpha/MA", 3010, 0, 3510, 1000],
  ["beta/MA", 0, 3000, 500, 4000],
  ["beta/MB", 1000, 3000, 1500, 4000],
  ["beta/MB", 2000, 3000, 2500, 4000],
  ["beta/MA", 3020, 3000, 3520, 4000],
]
rects = [["nsdm", -500, -300, 4000, 4300]]

[two_groups_large_first]
devices = [
  ["alpha/MA", 0, 0, 500, 1000],
  ["alpha/MB", 1000, 0, 1500, 1000],
  ["alpha/MB", 2000, 0, 2500, 1000],
  ["alpha/MA", 3020, 0, 3520, 1000],
  ["beta/MA", 0, 3000, 500, 4000],
  ["beta/MB", 1000, 3000, 1500, 4000],
  ["beta/MB", 2000, 3000, 2500, 4000],
  ["beta/MA", 3010, 3000, 3510, 4000],
]
rects = [["nsdm", -500, -300, 4000, 4300]]

# AREA WEIGHTING, MA of a 500 x 1000 and a 1000 x 1000 gate, MB of one gate above them,
# a dummy and an unlabelled gate that the figure must leave out
[weighted]
devices = [
  ["ratio/MA", 0, 0, 500, 1000],
  ["ratio/MA", 2000, 0, 3000, 1000],
  ["ratio/MB", 600, 1500, 1100, 1900],
  ["ratio/dummy", 4000, 0, 4500, 1000],
  ["", 5500, 0, 6000, 1000],
]
rects = [["nsdm", -500, -300, 6500, 2200]]

# a group whose only matched device stands beside a dummy
[single_device]
devices = [
  ["lone/MA", 0, 0, 500, 1000],
  ["lone/dummy", 1000, 0, 1500, 1000],
]
rects = [["nsdm", -500, -300, 2000, 1300]]

# BAD INPUTS
[unlabelled]
devices = [
  ["", 0, 0, 500, 1000],
  ["", 1000, 0, 1500, 1000],
]
rects = [["nsdm", -500, -300, 2000, 1300]]

[bad_text]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair-MB", 1000, 0, 1500, 1000],
]
rects = [["nsdm", -500, -300, 2000, 1300]]

[text_outside]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
]
rects = [["nsdm", -500, -300, 2000, 1300]]
texts = [["text", "pair/MC", 750, 2000]]

[two_texts]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
]
rects = [["nsdm", -500, -300, 2000, 1300]]
texts = [["text", "pair/MA", 1250, 200]]

# MB sits in nwell under psdm, so it is PMOS beside the NMOS MA
[mixed_polarity]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 3000, 0, 3500, 1000],
]
rects = [
  ["nsdm", -500, -300, 1000, 1300],
  ["nwell", 2000, -500, 4500, 1500],
  ["psdm", 2500, -300, 4000, 1300],
]

[no_implant]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
]

# GUARD RINGS around an NMOS pair with a dummy. The tie on the ring's left side runs
# licon, li, mcon, met1 to a vss label.
[ring_tied]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/dummy", 2000, 0, 2500, 1000],
]
rects = [
  ["nsdm", -500, -300, 3000, 1300],
  ["licon", -1435, -1085, -1265, -915],
  ["li", -1500, -1150, -1200, -850],
  ["mcon", -1435, -1085, -1265, -915],
  ["met1", -1600, -1200, -1100, -800],
]
frames = [
  ["tap", -1500, -1500, 4000, 2500, 300],
  ["psdm", -1625, -1625, 4125, 2625, 550],
]
texts = [["met1_label", "vss", -1350, -1000]]

# the top side broken by one 5 nm step
[ring_gap]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/dummy", 2000, 0, 2500, 1000],
]
rects = [
  ["nsdm", -500, -300, 3000, 1300],
  ["tap", -1500, -1500, 4000, -1200],
  ["tap", -1500, -1200, -1200, 2200],
  ["tap", 3700, -1200, 4000, 2200],
  ["tap", -1500, 2200, 1000, 2500],
  ["tap", 1005, 2200, 4000, 2500],
  ["licon", -1435, -1085, -1265, -915],
  ["li", -1500, -1150, -1200, -850],
  ["mcon", -1435, -1085, -1265, -915],
  ["met1", -1600, -1200, -1100, -800],
]
frames = [["psdm", -1625, -1625, 4125, 2625, 550]]
texts = [["met1_label", "vss", -1350, -1000]]

# an n-tap ring in an nwell band around the NMOS pair
[ring_wrong_type]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/dummy", 2000, 0, 2500, 1000],
]
rects = [
  ["nsdm", -500, -300, 3000, 1300],
  ["licon", -1435, -1085, -1265, -915],
  ["li", -1500, -1150, -1200, -850],
  ["mcon", -1435, -1085, -1265, -915],
  ["met1", -1600, -1200, -1100, -800],
]
frames = [
  ["tap", -1500, -1500, 4000, 2500, 300],
  ["nsdm", -1625, -1625, 4125, 2625, 550],
  ["nwell", -1800, -1800, 4300, 2800, 900],
]
texts = [["met1_label", "vss", -1350, -1000]]

# the ring's met1 carries vdd, and the vss met1 beside it has no path to the ring
[ring_untied]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/dummy", 2000, 0, 2500, 1000],
]
rects = [
  ["nsdm", -500, -300, 3000, 1300],
  ["licon", -1435, -1085, -1265, -915],
  ["li", -1500, -1150, -1200, -850],
  ["mcon", -1435, -1085, -1265, -915],
  ["met1", -1600, -1200, -1100, -800],
  ["met1", 5000, 0, 5500, 500],
]
frames = [
  ["tap", -1500, -1500, 4000, 2500, 300],
  ["psdm", -1625, -1625, 4125, 2625, 550],
]
texts = [
  ["met1_label", "vdd", -1350, -1000],
  ["met1_label", "vss", 5250, 250],
]

# tied through via and met2, with the vss label on met2
[ring_met2]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/dummy", 2000, 0, 2500, 1000],
]
rects = [
  ["nsdm", -500, -300, 3000, 1300],
  ["licon", -1435, -1085, -1265, -915],
  ["li", -1500, -1150, -1200, -850],
  ["mcon", -1435, -1085, -1265, -915],
  ["met1", -1600, -1200, -1100, -800],
  ["via", -1425, -1075, -1275, -925],
  ["met2", -2500, -1200, -1100, -800],
]
frames = [
  ["tap", -1500, -1500, 4000, 2500, 300],
  ["psdm", -1625, -1625, 4125, 2625, 550],
]
texts = [["met2_label", "vss", -2300, -1000]]

# a PMOS pair in nwell with an n-tap ring tied to vdd
[ring_pmos]
devices = [
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/dummy", 2000, 0, 2500, 1000],
]
rects = [
  ["nwell", -2000, -2000, 4500, 3000],
  ["psdm", -500, -300, 3000, 1300],
  ["licon", -1435, -1085, -1265, -915],
  ["li", -1500, -1150, -1200, -850],
  ["mcon", -1435, -1085, -1265, -915],
  ["met1", -1600, -1200, -1100, -800],
]
frames = [
  ["tap", -1500, -1500, 4000, 2500, 300],
  ["nsdm", -1625, -1625, 4125, 2625, 550],
]
texts = [["met1_label", "vdd", -1350, -1000]]

# THREE GROUPS. pair_n has a closed tied ring, pair_p has none, and the ring of
# mirror_n leaves its dummy outside.
[three_groups]
devices = [
  ["pair_n/MA", 0, 0, 500, 1000],
  ["pair_n/MB", 1000, 0, 1500, 1000],
  ["pair_p/MA", 10000, 0, 10500, 1000],
  ["pair_p/MB", 11000, 0, 11500, 1000],
  ["mirror_n/MA", 20000, 0, 20500, 1000],
  ["mirror_n/MB", 21000, 0, 21500, 1000],
  ["mirror_n/dummy", 23000, 0, 23500, 1000],
]
rects = [
  ["nsdm", -500, -300, 2000, 1300],
  ["licon", -1435, -1085, -1265, -915],
  ["li", -1500, -1150, -1200, -850],
  ["mcon", -1435, -1085, -1265, -915],
  ["met1", -1600, -1200, -1100, -800],
  ["nwell", 8500, -1500, 13000, 2500],
  ["psdm", 9500, -300, 12000, 1300],
  ["nsdm", 19500, -300, 24000, 1300],
  ["licon", 18565, -1085, 18735, -915],
  ["li", 18500, -1150, 18800, -850],
  ["mcon", 18565, -1085, 18735, -915],
  ["met1", 18400, -1200, 18900, -800],
]
frames = [
  ["tap", -1500, -1500, 3000, 2500, 300],
  ["psdm", -1625, -1625, 3125, 2625, 550],
  ["tap", 18500, -1500, 22500, 2500, 300],
  ["psdm", 18375, -1625, 22625, 2625, 550],
]
texts = [
  ["met1_label", "vss", -1350, -1000],
  ["met1_label", "vss", 18650, -1000],
]

# the centred pair inside a closed tied ring, the cell of the command-line example
[pair_ringed]
devices = [
  ["pair/dummy", -1000, 0, -500, 1000],
  ["pair/MA", 0, 0, 500, 1000],
  ["pair/MB", 1000, 0, 1500, 1000],
  ["pair/MB", 2000, 0, 2500, 1000],
  ["pair/MA", 3000, 0, 3500, 1000],
  ["pair/dummy", 4000, 0, 4500, 1000],
]
rects = [
  ["nsdm", -1500, -300, 5000, 1300],
  ["licon", -2435, -1085, -2265, -915],
  ["li", -2500, -1150, -2200, -850],
  ["mcon", -2435, -1085, -2265, -915],
  ["met1", -2600, -1200, -2100, -800],
]
frames = [
  ["tap", -2500, -1500, 6000, 2500, 300],
  ["psdm", -2625, -1625, 6125, 2625, 550],
]
texts = [["met1_label", "vss", -2350, -1000]]
