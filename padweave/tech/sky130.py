"""Design rules and names of the sky130A kit that the layout generators use.

Lengths are integer nanometres on the 5 nm grid. A via1 is given as Magic
draws it, the 0.15 um cut with its 0.055 um metal enclosure.
"""

KIT = "sky130A"
GRID = 5

# devices
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# standard cells
STD_CELL_PREFIX = "sky130_fd_sc_hd__"

# magic layer types
NWELL = "nwell"
NDIFF = "ndiff"
NDIFF_CONTACT = "ndiffc"
NFET_GATE = "nfet"
PDIFF = "pdiff"
PDIFF_CONTACT = "pdiffc"
PFET_GATE = "pfet"
PFET_LVT_GATE = "pfetlvt"
POLY = "poly"
POLY_CONTACT = "polycont"
NTAP = "nsubdiff"
NTAP_CONTACT = "nsubdiffcont"
PTAP = "psubdiff"
PTAP_CONTACT = "psubdiffcont"
LI = "locali"
MCON = "viali"
MET1 = "metal1"
VIA1 = "via1"
MET2 = "metal2"
VIA2 = "via2"
MET3 = "metal3"
DNWELL = "dnwell"

# layers that carry a net, lowest first, for port labels
ROUTING = (LI, MET1, MET2, MET3)

# gds layer and datatype of the layers that the substrate check reads, as magic writes them
GDS_DNWELL = (64, 18)
GDS_NWELL = (64, 20)
GDS_DIFF = (65, 20)
GDS_TAP = (65, 44)
GDS_NSDM = (93, 44)
GDS_PSDM = (94, 20)
GDS_PR_BOUNDARY = (235, 4)
# the outline of the kit's standard cells in its GDS (areaid.standardc)
GDS_CELL_OUTLINE = (236, 0)

# diffusion and tap (difftap.3, .8, .9, .10, .11)
DIFF_SPACE = 270
NWELL_PDIFF_ENCLOSURE = 180
NDIFF_NWELL_SPACE = 340
NWELL_NTAP_ENCLOSURE = 180
PTAP_NWELL_SPACE = 130

# transistor width and length (difftap.2, poly.1a)
MOS_MIN_WIDTH = 420
MOS_MIN_LENGTH = 150

# n-well (nwell.1)
NWELL_WIDTH = 840

# edges in W of the binned models of nfet_01v8 and pfet_01v8 at every length used here, where
# neighbouring bins disagree; no finger may lie on one
MOS_WIDTH_BIN_EDGES = (550, 1000, 3000, 5000, 7000)

# poly (poly.2, .4, .7, .8)
POLY_SPACE = 210
POLY_DIFF_SPACE = 75
DIFF_GATE_EXTENSION = 250
POLY_GATE_EXTENSION = 130

# lvt gate, as magic checks it (lvtn.3b, poly.1b)
LVT_GATE_SPACE_SD = 415
LVT_MIN_LENGTH = 350

# licon (licon.1, .5c, .7, .8, .8a, .9, .11, .14)
LICON = 170
DIFF_LICON_ENCLOSURE_ONE = 60
TAP_LICON_ENCLOSURE_ONE = 120
POLY_LICON_ENCLOSURE = 50
POLY_LICON_ENCLOSURE_ONE = 80
LICON_GATE_SPACE = 55
POLY_LICON_PDIFF_SPACE = 235
POLY_LICON_DIFF_SPACE = 190

# local interconnect (li.3, .5)
LI_SPACE = 170
LI_LICON_ENCLOSURE_ONE = 80

# mcon (ct.1, .2)
MCON_SIZE = 170
MCON_SPACE = 190

# metal1 (met1.2, .4, .5)
MET1_SPACE = 140
MET1_MCON_ENCLOSURE = 30
MET1_MCON_ENCLOSURE_ONE = 60

# via1 as magic draws it, cut and enclosure together (via.1a, .4a, .5a)
VIA1_SIZE = 260
MET1_VIA1_ENCLOSURE_ONE = 30
MET2_VIA1_ENCLOSURE_ONE = 30

# metal2 (met2.2, .5)
MET2_SPACE = 140

# via2 as magic draws it, cut and metal2 enclosure together (via2.1a, .4, .4a), metal3 (met3.1, .2, .4)
VIA2_SIZE = 280
MET2_VIA2_ENCLOSURE_ONE = 45
MET3_VIA2_ENCLOSURE = 25
MET3_WIDTH = 300
MET3_SPACE = 300

# deep n-well and its n-well ring (dnwell.2, nwell.2a, .5a, .6, .7)
DNWELL_WIDTH = 3000
NWELL_SPACE = 1270
DNWELL_NWELL_INSIDE = 1030
DNWELL_NWELL_OUTSIDE = 400
NWELL_DNWELL_SPACE = 4500

# standard cells: library, site, tap and fill cells, and the tap distance of the kit's OpenLane
# set-up (FP_TAPCELL_DIST)
STDCELL_LIBRARY = "sky130_fd_sc_hd"
STDCELL_SITE = 460
STDCELL_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
STDCELL_FILLS = ("sky130_fd_sc_hd__fill_8", "sky130_fd_sc_hd__fill_4", "sky130_fd_sc_hd__fill_2",
                 "sky130_fd_sc_hd__fill_1")
STDCELL_TAP_DISTANCE = 13000

# half the width of a standard cell's supply rails about the row's edges, and the bottom of its n-well
STDCELL_RAIL = 240
STDCELL_NWELL_BOTTOM = 1305
