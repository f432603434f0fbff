# ------------------------------------------------------------------------------
# cell_table.py  Device sizes of the slope-buffer leaf cells
# ------------------------------------------------------------------------------
#
# Sizes are in um. Pin names are those of the kit symbols (MOS D G S B,
# res_high_po P M B, cap_mim_m3_1 c0 c1). The resistor and capacitor take no nf.
# After an edit, run `make schematics` and commit the regenerated .sch and .sym.

# ------------------------------------------------------------------------------
# Ports, in subcircuit order
# ------------------------------------------------------------------------------

PORTS = {
    "sb_bias":   [("VDD", "inout"), ("VSS", "inout"), ("NB", "out"), ("PB", "out")],
    "sb_core":   [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"),
                  ("NB", "in"), ("N1A", "out"), ("X", "out")],
    "sb_output": [("VDD", "inout"), ("VSS", "inout"), ("X", "in"), ("OUT", "out"),
                  ("NB", "in")],
    "sb_comp":   [("X", "inout"), ("N1A", "inout"), ("VSS", "inout")],
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

DEVICES = {
    "sb_bias": [
        # name   kind            pins                           W     L    nf    reason
        ("MB1",  "nfet",         "D=NB   G=NB   S=VSS  B=VSS",  5,    4,   1,    "reference diode, unit of every NB sink (10 uA)"),
        ("MB2A", "nfet",         "D=PB   G=NB   S=RS   B=VSS",  5,    4,   1,    "one of four units, K = 4"),
        ("MB2B", "nfet",         "D=PB   G=NB   S=RS   B=VSS",  5,    4,   1,    "one of four units, K = 4"),
        ("MB2C", "nfet",         "D=PB   G=NB   S=RS   B=VSS",  5,    4,   1,    "one of four units, K = 4"),
        ("MB2D", "nfet",         "D=PB   G=NB   S=RS   B=VSS",  5,    4,   1,    "one of four units, K = 4"),
        ("RB",   "res_high_po",  "P=VSS  M=RS   B=VSS",         1.41, 68,  None, "sets 10 uA a branch"),
        ("MB3",  "pfet",         "D=NB   G=PB   S=VDD  B=VDD",  16,   4,   1,    "mirror into the reference diode"),
        ("MB4",  "pfet",         "D=PB   G=PB   S=VDD  B=VDD",  16,   4,   1,    "PB diode, unit of every PB source"),
        ("MS1",  "nfet",         "D=PB   G=SU   S=VSS  B=VSS",  1,    1,   1,    "start-up device, pulls PB low while SU is high"),
        ("MS2A", "pfet",         "D=SU   G=VSS  S=P1   B=VDD",  0.42, 20,  1,    "weak pull-up, three in series for about 1.4 uA"),
        ("MS2B", "pfet",         "D=P1   G=VSS  S=P2   B=VDD",  0.42, 20,  1,    "weak pull-up"),
        ("MS2C", "pfet",         "D=P2   G=VSS  S=VDD  B=VDD",  0.42, 20,  1,    "weak pull-up"),
        ("MS3",  "nfet",         "D=SU   G=NB   S=VSS  B=VSS",  5,    4,   1,    "senses NB and overpowers the pull-up once biased"),
    ],
    "sb_core": [
        # name   kind            pins                           W     L    nf    reason
        ("M1",   "nfet",         "D=N1A  G=INP  S=TAIL B=TAIL", 10,   4,   2,    "input pair, 40 um2 for 1.8 mV sigma; W/L 2.5 keeps gm1 low against the Lee g; shared p-well in deep n-well tied to TAIL"),
        ("M2",   "nfet",         "D=N1B  G=INN  S=TAIL B=TAIL", 10,   4,   2,    "input pair, as M1"),
        ("M16",  "nfet",         "D=TAIL G=NB   S=VSS  B=VSS",  10,   4,   2,    "tail, two units (20 uA)"),
        ("M3",   "pfet",         "D=N1A  G=N1A  S=VDD  B=VDD",  32,   6,   20,   "Lee diode, 20 units of 1.6 um in the two outer rows of the Lee array, 192 um2 for the latch margin"),
        ("M4",   "pfet",         "D=N1B  G=N1B  S=VDD  B=VDD",  32,   6,   20,   "Lee diode, 20 units of 1.6 um in the two inner rows of the Lee array"),
        ("M5",   "pfet",         "D=N1B  G=N1A  S=VDD  B=VDD",  28.8, 6,   18,   "Lee cross device, 18 units of 1.6 um beside M3 for 0.9 of the diode, 173 um2"),
        ("M6",   "pfet",         "D=N1A  G=N1B  S=VDD  B=VDD",  28.8, 6,   18,   "Lee cross device, 18 units of 1.6 um beside M4"),
        ("M7",   "nfet",         "D=VDD  G=N1A  S=FA   B=FA",   16,   0.5, 4,    "follower, four units of 4 um in its own p-well in deep n-well, body to source; wide and short for a pole far above the crossover"),
        ("M8",   "nfet",         "D=VDD  G=N1B  S=FB   B=FB",   16,   0.5, 4,    "follower, as M7"),
        ("M9",   "nfet",         "D=FA   G=NB   S=VSS  B=VSS",  10,   4,   2,    "follower sink, two units (20 uA) for follower gm"),
        ("M10",  "nfet",         "D=FB   G=NB   S=VSS  B=VSS",  10,   4,   2,    "follower sink, as M9"),
        ("M11",  "nfet",         "D=XM   G=FB   S=T2   B=VSS",  20,   2,   2,    "stage-2 pair, long L for gain"),
        ("M12",  "nfet",         "D=X    G=FA   S=T2   B=VSS",  20,   2,   2,    "stage-2 pair; gate from the N1A follower so X inverts N1A"),
        ("M13",  "pfet",         "D=XM   G=XM   S=VDD  B=VDD",  15,   1.5, 4,    "mirror diode, W/L 10 for X headroom, small gate area for a mirror pole far above the crossover"),
        ("M14",  "pfet",         "D=X    G=XM   S=VDD  B=VDD",  15,   1.5, 4,    "mirror output"),
        ("M15",  "nfet",         "D=T2   G=NB   S=VSS  B=VSS",  20,   4,   4,    "stage-2 tail, four units (40 uA)"),
    ],
    "sb_output": [
        # name   kind            pins                           W     L    nf    reason
        ("M18",  "nfet",         "D=VDD  G=X    S=SM   B=SM",   7,    0.5, 1,    "string follower, 1/14.3 of M21 and drain at VDD like M21, so DIBL matches; own p-well in deep n-well"),
        ("M19",  "pfet",         "D=GP   G=GP   S=SM   B=SM",   35,   1,   2,    "string diode, 1/14.3 of M22; L = 1 um keeps DIBL small at its lower Vsd; own n-well"),
        ("M20",  "nfet",         "D=GP   G=NB   S=VSS  B=VSS",  10,   4,   2,    "string sink, two NB units (20 uA)"),
        ("M21",  "nfet",         "D=VDD  G=X    S=OUT  B=OUT",  100,  0.5, 10,   "output NMOS follower, own p-well in deep n-well"),
        ("M22",  "pfet",         "D=VSS  G=GP   S=OUT  B=OUT",  500,  1,   10,   "output PMOS follower, own n-well, L as M19"),
    ],
    "sb_comp": [
        # name   kind            pins                           W     L    nf    reason
        ("CC",   "cap_mim_m3_1", "c0=N1A c1=RZ",                31,   31,  None, "Miller capacitor, about 1.9 pF; metal 3 bottom plate on the driven side"),
        ("RZ",   "res_high_po",  "P=X    M=RZ   B=VSS",         1.41, 6,   None, "series resistor, about 1.7 kOhm; tracks R_B, so Rz times gm holds over corners"),
    ],
}

# ------------------------------------------------------------------------------
# Wire and well loads to VSS
# ------------------------------------------------------------------------------

WIRE_LOADS = {
    "sb_bias": [
        # name      net     value   reason
        ("CW_NB",   "NB",   "20f",  "estimated wire"),
        ("CW_PB",   "PB",   "20f",  "estimated wire"),
    ],
    # drawn in Magic: the extracted netlist carries the wiring
    "sb_core": [],
    "sb_output": [
        # name      net     value   reason
        ("CW_SM",   "SM",   "20f",  "estimated wire"),
        ("CW_GP",   "GP",   "30f",  "estimated wire"),
        ("CW_OUT",  "OUT",  "150f", "estimated wire plus the M21 p-well"),
    ],
    "sb_comp": [
        # name      net     value   reason
        ("CW_RZ",   "RZ",   "30f",  "estimated wire plus the metal 3 plate"),
    ],
}
