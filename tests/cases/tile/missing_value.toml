# Rules file with the Metal1 space left out
# Layout rules of IHP SG13G2 used by the dubiq tiler
#
# Lengths are in um and areas in um2. Layer pairs are [GDS layer, datatype] as
# the kit's KLayout technology maps them. Every value names its rule in the
# SG13G2 Layout Rules.

# Drawing grid, SG13G2 Layout Rules, section 3.1
grid = 0.005

[layers]
# SG13G2 Layout Rules, section 2, layer table
activ = [1, 0]
gatpoly = [5, 0]
cont = [6, 0]
psd = [14, 0]
nwell = [31, 0]
metal1 = [8, 0]
metal1_pin = [8, 2]
metal1_text = [8, 25]
via1 = [19, 0]
metal2 = [10, 0]
metal2_pin = [10, 2]
metal2_text = [10, 25]
via2 = [29, 0]
metal3 = [30, 0]
metal3_pin = [30, 2]
metal3_text = [30, 25]
via3 = [49, 0]
metal4 = [50, 0]
metal4_pin = [50, 2]
metal4_text = [50, 25]
via4 = [66, 0]
metal5 = [67, 0]
metal5_pin = [67, 2]
metal5_text = [67, 25]
mim = [36, 0]
vmim = [129, 0]
topvia1 = [125, 0]
topmetal1 = [126, 0]
topmetal1_pin = [126, 2]
topmetal1_text = [126, 25]

[activ]
space = 0.21                 # SG13G2 Layout Rules, section 5.5, rule Act.b

[gatpoly]
width = 0.13                 # SG13G2 Layout Rules, section 5.8, rule Gat.a
space = 0.18                 # SG13G2 Layout Rules, section 5.8, rule Gat.b
endcap = 0.18                # SG13G2 Layout Rules, section 5.8, rule Gat.c
activ_space = 0.07           # SG13G2 Layout Rules, section 5.8, rule Gat.d

[cont]
size = 0.16                  # SG13G2 Layout Rules, section 5.14, rule Cnt.a
space = 0.18                 # SG13G2 Layout Rules, section 5.14, rule Cnt.b
activ_enclosure = 0.07       # SG13G2 Layout Rules, section 5.14, rule Cnt.c
gatpoly_enclosure = 0.07     # SG13G2 Layout Rules, section 5.14, rule Cnt.d
gatpoly_activ_space = 0.14   # SG13G2 Layout Rules, section 5.14, rule Cnt.e
activ_gatpoly_space = 0.11   # SG13G2 Layout Rules, section 5.14, rule Cnt.f
psd_space = 0.09             # SG13G2 Layout Rules, section 5.14, rule Cnt.g1

[psd]
nwell_activ_enclosure = 0.18 # SG13G2 Layout Rules, section 5.10, rule pSD.c
pwell_activ_enclosure = 0.03 # SG13G2 Layout Rules, section 5.10, rule pSD.c1
nactiv_space = 0.18          # SG13G2 Layout Rules, section 5.10, rule pSD.d
nwell_nactiv_space = 0.03    # SG13G2 Layout Rules, section 5.10, rule pSD.d1
pfet_gate_enclosure = 0.30   # SG13G2 Layout Rules, section 5.10, rule pSD.i
nfet_gate_space = 0.30       # SG13G2 Layout Rules, section 5.10, rule pSD.j
space = 0.31                 # SG13G2 Layout Rules, section 5.10, rule pSD.b

[nwell]
width = 0.62                 # SG13G2 Layout Rules, section 5.1, rule NW.a
space = 0.62                 # SG13G2 Layout Rules, section 5.1, rule NW.b
pactiv_enclosure = 0.31      # SG13G2 Layout Rules, section 5.1, rule NW.c
nactiv_space = 0.31          # SG13G2 Layout Rules, section 5.1, rule NW.d
tie_enclosure = 0.24         # SG13G2 Layout Rules, section 5.1, rule NW.e
substrate_tie_space = 0.24   # SG13G2 Layout Rules, section 5.1, rule NW.f

[metal1]
width = 0.16                 # SG13G2 Layout Rules, section 5.16, rule M1.a
cont_endcap = 0.05           # SG13G2 Layout Rules, section 5.16, rule M1.c1
area = 0.09                  # SG13G2 Layout Rules, section 5.16, rule M1.d
wide_space = 0.22            # SG13G2 Layout Rules, section 5.16, rule M1.e

[metal]
# Metal2 and Metal3
width = 0.20                 # SG13G2 Layout Rules, section 5.17, rule Mn.a
space = 0.21                 # SG13G2 Layout Rules, section 5.17, rule Mn.b
via_enclosure = 0.005        # SG13G2 Layout Rules, section 5.17, rule Mn.c
via_endcap = 0.05            # SG13G2 Layout Rules, section 5.17, rule Mn.c1
area = 0.144                 # SG13G2 Layout Rules, section 5.17, rule Mn.d
wide_space = 0.24            # SG13G2 Layout Rules, section 5.17, rule Mn.e

[via1]
size = 0.19                  # SG13G2 Layout Rules, section 5.19, rule V1.a
metal1_enclosure = 0.01      # SG13G2 Layout Rules, section 5.19, rule V1.c
metal1_endcap = 0.05         # SG13G2 Layout Rules, section 5.19, rule V1.c1

[via2]
size = 0.19                  # SG13G2 Layout Rules, section 5.20, rule Vn.a
metal_enclosure = 0.005      # SG13G2 Layout Rules, section 5.20, rule Vn.c
metal_endcap = 0.05          # SG13G2 Layout Rules, section 5.20, rule Vn.c1

[upper_metal]
# Metal4 and Metal5
width = 0.20                 # SG13G2 Layout Rules, section 5.17, rule Mn.a
space = 0.21                 # SG13G2 Layout Rules, section 5.17, rule Mn.b
via_enclosure = 0.005        # SG13G2 Layout Rules, section 5.17, rule Mn.c
via_endcap = 0.05            # SG13G2 Layout Rules, section 5.17, rule Mn.c1
area = 0.144                 # SG13G2 Layout Rules, section 5.17, rule Mn.d
wide_space = 0.24            # SG13G2 Layout Rules, section 5.17, rule Mn.e

[upper_via]
# Via3 and Via4
size = 0.19                  # SG13G2 Layout Rules, section 5.20, rule Vn.a
space = 0.22                 # SG13G2 Layout Rules, section 5.20, rule Vn.b
metal_enclosure = 0.005      # SG13G2 Layout Rules, section 5.20, rule Vn.c
metal_endcap = 0.05          # SG13G2 Layout Rules, section 5.20, rule Vn.c1

[topvia1]
size = 0.42                  # SG13G2 Layout Rules, section 5.21, rule TV1.a
metal5_enclosure = 0.10      # SG13G2 Layout Rules, section 5.21, rule TV1.c
topmetal1_enclosure = 0.42   # SG13G2 Layout Rules, section 5.21, rule TV1.d

[topmetal1]
width = 1.64                 # SG13G2 Layout Rules, section 5.22, rule TM1.a
space = 1.64                 # SG13G2 Layout Rules, section 5.22, rule TM1.b

[mim]
width = 1.14                 # SG13G2 Layout Rules, section 6.11, rule MIM.a
metal5_enclosure = 0.60      # SG13G2 Layout Rules, section 6.11, rule MIM.c
topmetal1_space = 0.60       # SG13G2 Layout Rules, section 6.11, rule MIM.e
min_area = 1.30              # SG13G2 Layout Rules, section 6.11, rule MIM.f
max_area = 5625.0            # SG13G2 Layout Rules, section 6.11, rule MIM.g

[vmim]
# Vmim replaces TopVia1 inside the MIM and keeps its rules, section 6.11
size = 0.42                  # SG13G2 Layout Rules, section 5.21, rule TV1.a
space = 0.42                 # SG13G2 Layout Rules, section 5.21, rule TV1.b
mim_enclosure = 0.36         # SG13G2 Layout Rules, section 6.11, rule MIM.d
topmetal1_enclosure = 0.42   # SG13G2 Layout Rules, section 5.21, rule TV1.d

[latchup]
substrate_tie_reach = 20.0   # SG13G2 Layout Rules, section 7.2.2, rule LU.b
