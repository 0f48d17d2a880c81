from jolif.geometry import GRID_NM

DBU_UM = 0.001
GRID = GRID_NM

# front end
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
URPM = (79, 20)
POLY_RES = (66, 13)

# contacts and metal
LICON1 = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# text and pins
TEXT = (83, 44)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)

PR_BOUNDARY = (235, 4)

LABEL_LAYERS = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN), MET3: (MET3_LABEL, MET3_PIN),
                MET4: (MET4_LABEL, MET4_PIN)}
