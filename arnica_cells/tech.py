"""IHP SG13G2 layers and the drawing rules our generators use.

Every rule value is in nm and comes from the SG13G2 Layout Rules (rev. 0.4); the comment names
the section and the rule. Layer numbers are those of the kit's KLayout layer map.
"""

GRID = 5
DBU_UM = 0.001

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
}

RULES = {
    # 5.1 NWell
    "NW.a": 620,    # NWell width
    "NW.b": 620,    # NWell space or notch, same net
    "NW.b1": 1800,  # PWell width between NWell regions of different nets
    "NW.c": 310,    # NWell enclosure of P+Activ
    "NW.d": 310,    # NWell space to N+Activ outside it
    "NW.e": 240,    # NWell enclosure of an NWell tie
    "NW.f": 240,    # NWell space to a substrate tie
    # 5.3 nBuLay
    "NBL.a": 1000,  # nBuLay width
    "NBL.b": 1500,  # nBuLay space or notch, same net
    "NBL.c": 3200,  # PWell width between nBuLay regions of different nets
    "NBL.d": 2200,  # PWell width between nBuLay and NWell of different nets
    "NBL.e": 1000,  # nBuLay space to unrelated N+Activ
    "NBL.f": 500,   # nBuLay space to unrelated P+Activ
    # nmosi, the NMOS in an isolated PWell (Iso-PWell-Activ = Activ AND nBuLay, not in NWell)
    "nmosi.b": 1240,  # nBuLay enclosure of Iso-PWell-Activ
    "nmosi.c": 390,   # NWell space to Iso-PWell-Activ
    "nmosi.d": 620,   # width of NWell AND nBuLay in the unbroken ring around Iso-PWell-Activ
    # 5.5 Activ
    "Act.a": 150,   # Activ width
    "Act.b": 210,   # Activ space
    "Act.d": 122000,  # Activ area, nm2
    # 5.8 GatPoly
    "Gat.a": 130,   # GatPoly width, also the 1.2 V channel length (Gat.a1, Gat.a2)
    "Gat.b": 180,   # GatPoly space
    "Gat.c": 180,   # GatPoly end cap past Activ
    "Gat.d": 70,    # GatPoly space to Activ
    "Gat.e": 90000,  # GatPoly area, nm2
    # 5.10 pSD
    "pSD.a": 310,   # pSD width
    "pSD.b": 310,   # pSD space or notch
    "pSD.c": 180,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 180,   # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 30,   # pSD space to N+Activ in NWell
    "pSD.i": 300,   # pSD enclosure of a PFET gate
    "pSD.j": 300,   # pSD space to an NFET gate
    "pSD.k": 250000,  # pSD area, nm2
    "pSD.l": 250000,  # pSD enclosed area, nm2
    # EXTBlock (the deck reports these as EXTB.a to EXTB.c)
    "EXTB.a": 310,  # EXTBlock width
    "EXTB.b": 310,  # EXTBlock space or notch
    "EXTB.c": 310,  # EXTBlock space to pSD
    # SalBlock
    "Sal.a": 420,   # SalBlock width
    "Sal.b": 420,   # SalBlock space or notch
    "Sal.c": 200,   # SalBlock extension over Activ or GatPoly
    "Sal.d": 200,   # SalBlock space to unrelated Activ or GatPoly
    "Sal.e": 200,   # SalBlock space to Cont
    # 5.14 Cont
    "Cnt.a": 160,   # Cont width, exact
    "Cnt.b": 180,   # Cont space
    "Cnt.b1": 200,  # Cont space in an array of more than 4 x 4
    "Cnt.c": 70,    # Activ enclosure of Cont
    "Cnt.d": 70,    # GatPoly enclosure of Cont
    "Cnt.e": 140,   # Cont on GatPoly space to Activ
    "Cnt.f": 110,   # Cont on Activ space to GatPoly
    # 5.16 Metal1
    "M1.a": 160,    # Metal1 width
    "M1.b": 180,    # Metal1 space
    "M1.c1": 50,    # Metal1 end-cap enclosure of Cont
    "M1.d": 90000,  # Metal1 area, nm2
    "M1.e": 220,    # Metal1 space beside a line wider than 0.3 um over a run of more than 1 um
    # 5.17 Metal(n=2-5)
    "Mn.a": 200,    # Metal2..5 width
    "Mn.b": 210,    # Metal2..5 space
    "Mn.d": 144000,  # Metal2..5 area, nm2
    "Mn.e": 240,    # Metal2..5 space beside a line wider than 0.39 um over a run of more than 1 um
    "Mn.f": 600,    # Metal2..5 space beside a line wider than 10 um over a run of more than 10 um
    # 5.19 Via1 and 5.20 Via(n=2-4); Vn.a and Vn.c equal V1.a and Mn.c
    "V1.a": 190,    # Via1 width, exact
    "V1.c": 10,     # Metal1 enclosure of Via1
    "V1.b": 220,    # Via1 space, and Vn.b of Via2..4
    "Mn.c": 5,      # Metal(n) enclosure of Via(n-1), and Vn.c
    "Vn.c1": 50,    # Metal(n) end-cap enclosure of Via(n), and of Via1 by Metal1 (V1.c1)
    # Rppd, the unsalicided p+ poly resistor (body = GatPoly AND pSD AND SalBlock)
    "Rppd.a": 500,  # body width
    "Rppd.b": 180,  # pSD enclosure of the body, also pSD.n
    "Rppd.c": 200,  # SalBlock space to a head Cont, exact
    "Rppd.d": 180,  # EXTBlock enclosure of the resistor's GatPoly, heads included
    "Rppd.e": 500,  # SalBlock length, so the shortest body
    # Slits
    "Slt.c": 30000,  # Metal1..5 width without a slit, at most
    # 7.2 Latch-up
    "LU.a": 20000,  # P+Activ in NWell to the nearest NWell tie, at most
    "LU.b": 20000,  # N+Activ in PWell to the nearest pSD-PWell tie, at most
}


def rule(name):
    """A rule value in nm (nm2 for areas)."""
    return RULES[name]


def snap(value_um):
    """A length in um as whole nm on the drawing grid (section 3.1), or an error if it is off grid."""
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm drawing grid (SG13G2 Layout Rules, section 3.1)")
    return nm


def up(nm):
    """Round a length in nm up to the drawing grid."""
    return -(-int(nm) // GRID) * GRID
