# ladder class: minimum-width met1 from Magic's per-micron values
# calibrate fits each class's threshold on its fit cases; the held-out
# cases never enter a fit

[[driver]]
cell = "sky130_fd_sc_hd__buf_8"
input = "A"
output = "X"
inverting = false

[[driver]]
cell = "sky130_fd_sc_hd__inv_2"
input = "A"
output = "Y"
inverting = true

[[case]]
name = "ladder_m1_l200"
class = "ladder"
form = "uniform"
layer = "met1"
width_um = 0.14
length_um = 200
load_ff = 5
slew_ps = 50
role = "fit"
ci = true

[[case]]
name = "ladder_m1_l1000"
class = "ladder"
form = "uniform"
layer = "met1"
width_um = 0.14
length_um = 1000
load_ff = 10
slew_ps = 80
role = "fit"
ci = false

[[case]]
name = "ladder_m1_w028_l1500"
class = "ladder"
form = "uniform"
layer = "met1"
width_um = 0.28
length_um = 1500
load_ff = 2
slew_ps = 30
role = "fit"
ci = false

[[case]]
name = "ladder_m1_strap_l1000"
class = "ladder"
form = "strapped"
layer = "met1"
width_um = 0.14
partner_width_um = 0.28
length_um = 1000
strap_pitch_um = 250
strap_length_um = 1.0
load_ff = 5
slew_ps = 50
role = "fit"
ci = false

[[case]]
name = "ladder_m1_l2000"
class = "ladder"
form = "uniform"
layer = "met1"
width_um = 0.14
length_um = 2000
load_ff = 1
slew_ps = 20
role = "held_out"
ci = true

[[case]]
name = "ladder_m1_strap_l2000"
class = "ladder"
form = "strapped"
layer = "met1"
width_um = 0.14
partner_width_um = 0.28
length_um = 2000
strap_pitch_um = 500
strap_length_um = 1.0
load_ff = 5
slew_ps = 50
role = "held_out"
ci = true

# straps every 250 um, so that TICER at the fitted threshold joins the
# driver port to a strap loop by star-delta
[[case]]
name = "ladder_m1_strap_p250_l2000"
class = "ladder"
form = "strapped"
layer = "met1"
width_um = 0.14
partner_width_um = 0.28
length_um = 2000
strap_pitch_um = 250
strap_length_um = 1.0
load_ff = 2
slew_ps = 30
role = "held_out"
ci = true

# bus class: a victim in the middle of five parallel lines, layouts in
# tests/cases/bus made by `oxbow-reduce generate`

[[case]]
name = "bus_m1_w028_s028_l500"
class = "bus"
layer = "met1"
width_um = 0.28
spacing_um = 0.28
length_um = 500
load_ff = 5
slew_ps = 50
role = "fit"
ci = false

[[case]]
name = "bus_m2_w014_s042_l200"
class = "bus"
layer = "met2"
width_um = 0.14
spacing_um = 0.42
length_um = 200
load_ff = 5
slew_ps = 50
role = "fit"
ci = true

[[case]]
name = "bus_m1_w014_s014_l300"
class = "bus"
layer = "met1"
width_um = 0.14
spacing_um = 0.14
length_um = 300
load_ff = 2
slew_ps = 30
role = "fit"
ci = false

[[case]]
name = "bus_m2_w014_s021_l1500"
class = "bus"
layer = "met2"
width_um = 0.14
spacing_um = 0.21
length_um = 1500
load_ff = 10
slew_ps = 80
role = "fit"
ci = false

[[case]]
name = "bus_m1_s014_l1000"
class = "bus"
layer = "met1"
width_um = 0.14
spacing_um = 0.14
length_um = 1000
load_ff = 5
slew_ps = 50
role = "held_out"
ci = true

[[case]]
name = "bus_m1_s014_l2000"
class = "bus"
layer = "met1"
width_um = 0.14
spacing_um = 0.14
length_um = 2000
load_ff = 2
slew_ps = 30
role = "held_out"
ci = true

[[case]]
name = "bus_m2_s014_l1000"
class = "bus"
layer = "met2"
width_um = 0.14
spacing_um = 0.14
length_um = 1000
load_ff = 10
slew_ps = 80
role = "held_out"
ci = true

[[case]]
name = "bus_m2_s014_l2000"
class = "bus"
layer = "met2"
width_um = 0.14
spacing_um = 0.14
length_um = 2000
load_ff = 5
slew_ps = 50
role = "held_out"
ci = true

# crossing class: a met2 victim over orthogonal met1 lines, 0.14 um wide and
# 1 um past the victim on each side, one every pitch_um; layouts in
# tests/cases/crossing

[[case]]
name = "crossing_m2_w014_p40_l1000"
class = "crossing"
layer = "met2"
width_um = 0.14
pitch_um = 40
length_um = 1000
load_ff = 5
slew_ps = 50
role = "fit"
ci = false

[[case]]
name = "crossing_m2_w028_p20_l200"
class = "crossing"
layer = "met2"
width_um = 0.28
pitch_um = 20
length_um = 200
load_ff = 5
slew_ps = 50
role = "fit"
ci = true

[[case]]
name = "crossing_m2_w014_p5_l300"
class = "crossing"
layer = "met2"
width_um = 0.14
pitch_um = 5
length_um = 300
load_ff = 2
slew_ps = 30
role = "fit"
ci = false

[[case]]
name = "crossing_m2_w021_p25_l1500"
class = "crossing"
layer = "met2"
width_um = 0.21
pitch_um = 25
length_um = 1500
load_ff = 10
slew_ps = 80
role = "fit"
ci = false

[[case]]
name = "crossing_m2_w014_p10_l500"
class = "crossing"
layer = "met2"
width_um = 0.14
pitch_um = 10
length_um = 500
load_ff = 10
slew_ps = 80
role = "held_out"
ci = true

[[case]]
name = "crossing_m2_w014_p20_l2000"
class = "crossing"
layer = "met2"
width_um = 0.14
pitch_um = 20
length_um = 2000
load_ff = 2
slew_ps = 30
role = "held_out"
ci = true

# via_chain class: a victim that changes between met1 and met2 every
# pitch_um through one or two vias; layouts in tests/cases/via_chain

[[case]]
name = "via_chain_w014_p100_v1_l1000"
class = "via_chain"
layer = "met1"
width_um = 0.14
pitch_um = 100
vias = 1
length_um = 1000
load_ff = 5
slew_ps = 50
role = "fit"
ci = false

[[case]]
name = "via_chain_w014_p50_v2_l500"
class = "via_chain"
layer = "met1"
width_um = 0.14
pitch_um = 50
vias = 2
length_um = 500
load_ff = 5
slew_ps = 50
role = "fit"
ci = true

[[case]]
name = "via_chain_w014_p20_v2_l300"
class = "via_chain"
layer = "met1"
width_um = 0.14
pitch_um = 20
vias = 2
length_um = 300
load_ff = 2
slew_ps = 30
role = "fit"
ci = false

[[case]]
name = "via_chain_w014_p200_v1_l1500"
class = "via_chain"
layer = "met1"
width_um = 0.14
pitch_um = 200
vias = 1
length_um = 1500
load_ff = 10
slew_ps = 80
role = "fit"
ci = false

[[case]]
name = "via_chain_w014_p25_v1_l1000"
class = "via_chain"
layer = "met1"
width_um = 0.14
pitch_um = 25
vias = 1
length_um = 1000
load_ff = 10
slew_ps = 80
role = "held_out"
ci = true

[[case]]
name = "via_chain_w014_p100_v2_l2000"
class = "via_chain"
layer = "met1"
width_um = 0.14
pitch_um = 100
vias = 2
length_um = 2000
load_ff = 2
slew_ps = 30
role = "held_out"
ci = true

# fill class: a met1 victim with two rows of floating square met1 tiles above
# it, or on both sides, on a square grid of pitch tile_um / sqrt(density);
# layouts in tests/cases/fill

[[case]]
name = "fill_m1_w014_t2_g05_d25_s2_l1000"
class = "fill"
layer = "met1"
width_um = 0.14
tile_um = 2
gap_um = 0.5
density = 0.25
sides = 2
length_um = 1000
load_ff = 5
slew_ps = 50
role = "fit"
ci = false

[[case]]
name = "fill_m1_w014_t1_g1_d40_s1_l500"
class = "fill"
layer = "met1"
width_um = 0.14
tile_um = 1
gap_um = 1
density = 0.4
sides = 1
length_um = 500
load_ff = 5
slew_ps = 50
role = "fit"
ci = true

[[case]]
name = "fill_m1_w014_t4_g2_d70_s1_l1500"
class = "fill"
layer = "met1"
width_um = 0.14
tile_um = 4
gap_um = 2
density = 0.7
sides = 1
length_um = 1500
load_ff = 10
slew_ps = 80
role = "fit"
ci = false

[[case]]
name = "fill_m1_w014_t05_g03_d30_s2_l300"
class = "fill"
layer = "met1"
width_um = 0.14
tile_um = 0.5
gap_um = 0.3
density = 0.3
sides = 2
length_um = 300
load_ff = 2
slew_ps = 30
role = "fit"
ci = false

[[case]]
name = "fill_m1_w014_t3_g3_d50_s2_l2000"
class = "fill"
layer = "met1"
width_um = 0.14
tile_um = 3
gap_um = 3
density = 0.5
sides = 2
length_um = 2000
load_ff = 2
slew_ps = 30
role = "held_out"
ci = true

[[case]]
name = "fill_m1_w014_t05_g02_d60_s1_l200"
class = "fill"
layer = "met1"
width_um = 0.14
tile_um = 0.5
gap_um = 0.2
density = 0.6
sides = 1
length_um = 200
load_ff = 10
slew_ps = 80
role = "held_out"
ci = true

# spacing sweep, extraction only: the victim's coupling must fall as the spacing grows; layouts in tests/cases/sweep

[sweep]
layer = "met1"
width_um = 0.14
length_um = 100
spacings_um = [0.14, 0.28, 0.5, 1, 2, 4, 7]
