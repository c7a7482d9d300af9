from sheet import NFET, NFET_LVT, PFET, PFET_LVT, Sheet, target

# unit slice and tail sizes
UNIT_W = 0.42
UNIT_L = 7.9
TAIL_FINGERS = 11
TAIL_W = 2
CASCODE_W = 4
DRAIN_CAP = 2


def comparator(path):
    s = Sheet("comparator")
    s.port("iopin", "VDD", "VSS")
    s.port("ipin", "INP", "INN", "CLKC", "VCM", "VBN", "VBT", "VBC")
    s.port("ipin", *[f"T{k}" for k in range(8)])
    s.port("opin", "SN", "RN")

    # input pair and latch
    s.mos(NFET_LVT, "DP", "INP", "TAIL", "VSS", 8, 1, 2, "lvt pair, W L 8 um2 for offset", "M1", (0, 600))
    s.mos(NFET_LVT, "DN", "INN", "TAIL", "VSS", 8, 1, 2, "lvt pair, W L 8 um2 for offset", "M2", (400, 600))
    s.mos(NFET_LVT, "SN", "RN", "DP", "VSS", 1, 0.3, 1,
          "latch nmos, lvt because its source sits high while the drains fall slowly", "M3", (0, 400))
    s.mos(NFET_LVT, "RN", "SN", "DN", "VSS", 1, 0.3, 1,
          "latch nmos, lvt because its source sits high while the drains fall slowly", "M4", (400, 400))
    s.mos(PFET_LVT, "SN", "RN", "VDD", "VDD", 1, 0.35, 1, "latch pmos, lvt to regenerate early", "M5", (0, 200))
    s.mos(PFET_LVT, "RN", "SN", "VDD", "VDD", 1, 0.35, 1, "latch pmos, lvt to regenerate early", "M6", (400, 200))
    s.mos(PFET, "SN", "CLKC", "VDD", "VDD", 0.5, 0.15, 1, "output precharge", "M7", (0, 0))
    s.mos(PFET, "RN", "CLKC", "VDD", "VDD", 0.5, 0.15, 1, "output precharge", "M8", (400, 0))
    s.mos(PFET, "DP", "CLKC", "VDD", "VDD", 1, 0.15, 1,
          "drain precharge, carries tail and slices in reset", "M9", (800, 0))
    s.mos(PFET, "DN", "CLKC", "VDD", "VDD", 1, 0.15, 1,
          "drain precharge, carries tail and slices in reset", "M10", (1200, 0))
    s.mim("DP", "VSS", DRAIN_CAP, DRAIN_CAP, "matched drain capacitance, sets the integration", "C3", (800, 300))
    s.mim("DN", "VSS", DRAIN_CAP, DRAIN_CAP, "matched drain capacitance, sets the integration", "C4", (1200, 300))

    # tail, never switched
    # the tail runs through the pair in reset too, carried by the drain precharge
    # devices, so the pair's source holds its level and shares no charge at the edge
    s.mos(NFET, "TAIL", "NB", "VSS", "VSS", round(TAIL_W * TAIL_FINGERS, 2), 1, TAIL_FINGERS,
          f"tail, {TAIL_FINGERS} fingers of the local diode, wide for headroom at a -200 mV shift",
          "M11", (200, 1000))
    s.mos(NFET, "PB", "VBN", "VSS", "VSS", 1, 4, 1, "unit copy of vbn", "M22", (200, 1600))
    s.mos(PFET, "PB", "PB", "VDD", "VDD", 1, 2, 1, "pmos mirror diode", "M23", (200, 1200))
    s.mos(PFET, "NB", "PB", "VDD", "VDD", 1, 2, 1, "pmos mirror output", "M24", (500, 1200))
    s.mos(NFET, "VSS", "NB", "VSS", "VSS", 20, 5, 4, "decap, holds nb when the tail collapses", "M26", (500, 1900))
    s.mos(NFET, "NB", "NB", "VSS", "VSS", TAIL_W, 1, 1, "local diode, one tail finger", "M25", (500, 1600))

    # trim cascodes
    s.mos(NFET, "DP", "VBC", "SUMP", "VSS", CASCODE_W, 0.5, 2, "trim cascode, inp side", "M19", (1600, 400))
    s.mos(NFET, "DN", "VBC", "SUMN", "VSS", CASCODE_W, 0.5, 2, "trim cascode, inn side", "M20", (2000, 400))
    s.mos(NFET, "VSS", "VBC", "VSS", "VSS", 30, 8, 3,
          "decap, holds vbc while the drains swing under the cascodes", "M105", (1800, 200))

    # slice gate refresh
    # the slice gates sit on their own node and join vbt only late in reset, once the slice
    # drains are back at their level, because the drains collapse after every decision and
    # their channel charge would otherwise pull vbt down by tens of millivolts
    s.mos(PFET, "CLKD", "CLKC", "VDD", "VDD", 0.42, 4, 1, "weak pull-up, slow rise of clkd", "M27", (2400, 1600))
    s.mos(NFET, "CLKD", "CLKC", "VSS", "VSS", 0.42, 0.15, 1, "fast fall of clkd", "M28", (2400, 1800))
    s.mos(NFET, "VSS", "CLKD", "VSS", "VSS", 2, 2, 1, "delay load on clkd", "M29", (2800, 1800))
    s.mos(NFET, "VS", "CLKD", "VBT", "VSS", 0.42, 0.15, 1, "refresh switch, vbt to slice gates", "M21", (2800, 1600))

    # trim slices, never gated
    for k in range(8):
        x = 2400 + 600 * k
        units = 2 ** k
        base = 30 + 10 * k
        s.mos(NFET, f"BIT{k}", "VS", "VSS", "VSS", round(UNIT_W * units, 2), UNIT_L, units,
              f"bit {k}, {units} unit slices" if units > 1 else "bit 0, one unit slice", f"M{base}", (x, 1200))
        s.mos(NFET, "SUMP", f"TB{k}", f"BIT{k}", "VSS", 0.42, 0.15, 1, "steer to inp side",
              f"M{base + 1}", (x, 1000))
        s.mos(NFET, "SUMN", f"T{k}", f"BIT{k}", "VSS", 0.42, 0.15, 1, "steer to inn side",
              f"M{base + 2}", (x + 300, 1000))
        s.mos(PFET, f"TB{k}", f"T{k}", "VDD", "VDD", 0.42, 0.15, 1, "bit inverter", f"M{base + 3}", (x, 600))
        s.mos(NFET, f"TB{k}", f"T{k}", "VSS", "VSS", 0.42, 0.15, 1, "bit inverter", f"M{base + 4}", (x, 800))
    s.write(path)


if __name__ == "__main__":
    comparator(target("comparator"))
