from sheet import NFET, NFET_LVT, PFET, Sheet, target

R1_L = 360
R2_L = 1650


def trim_bias(path):
    # the bias was simulated with junction values rounded to three decimals
    s = Sheet("trim_bias", junction_digits=3)
    s.port("iopin", "VDD", "VSS")
    s.port("opin", "VBN", "VBT", "VBC")

    # core
    s.mos(NFET, "VG", "VG", "VSS", "VSS", 4, 4, 1, "core diode, weak inversion", "M1")
    s.mos(NFET, "VP", "VG", "SRC", "VSS", 32, 4, 8, "k = 8 fingers of the core diode", "M2")
    s.resistor("SRC", "VSS", "VSS", R1_L, "sets i_n = (kt/q) ln 8 / r1", "R1")
    s.mos(PFET, "VP", "VP", "VDD", "VDD", 8, 4, 4, "mirror diode, long l for supply", "M3")
    s.mos(PFET, "VG", "VP", "VDD", "VDD", 8, 4, 4, "mirror to core diode", "M4")

    # start-up
    s.mos(PFET, "SU", "VP", "VDD", "VDD", 2, 4, 1, "raises su once the loop runs", "M20")
    s.mim("SU", "VSS", 7, 7, "holds su low through the ramp", "C20")
    s.mos(NFET, "SU", "VSS", "VSS", "VSS", 0.42, 1, 1, "off, defines su unpowered", "M21")
    s.mos(PFET, "VG", "SU", "VDD", "VDD", 0.42, 1, 1, "injects into vg while su is low", "M22")

    # vbn
    s.mos(PFET, "VBN", "VP", "VDD", "VDD", 16, 4, 8, "two i_n copies, fast start", "M5")
    s.mos(NFET, "VBN", "VBN", "VSS", "VSS", 1, 4, 1, "unit diode for vbn", "M6")
    s.mos(NFET, "VBN", "VBN", "VSS", "VSS", 1, 4, 1, "second unit diode for vbn", "M17")
    s.mim("VBN", "VSS", 12, 12, "kickback decoupling", "C1")

    # vgs over r
    s.mos(PFET, "DX", "VP", "VDD", "VDD", 2, 4, 1, "quarter i_n into the vgs device", "M7")
    s.mos(NFET_LVT, "DX", "VX", "VSS", "VSS", 8, 1, 1, "vgs device, ctat vx", "M8")
    s.mos(NFET_LVT, "DY", "DX", "VX", "VSS", 4, 1, 1, "follower drives r2 with vx", "M9")
    s.resistor("VX", "VSS", "VSS", R2_L, "vx / r2, same type as r1", "R2")
    s.mim("DX", "VSS", 7, 7, "compensates the vx loop", "C2")
    s.mos(PFET, "DY", "DY", "VDD", "VDD", 8, 0.5, 8, "ctat mirror diode, short so dy charges fast", "M10")

    # vbt
    s.mos(PFET, "VBT", "VP", "VDD", "VDD", 51.84, 4, 24, "ptat share of i_t, 24 units' worth", "M11")
    s.mos(PFET, "VBT", "DY", "VDD", "VDD", 48, 0.5, 48, "ctat share of i_t, 6 times the ctat branch", "M12")
    s.mos(NFET, "VBT", "VBT", "VSS", "VSS", 113.52, 4, 24,
          "24 fingers of W 4.73 at 100 na, the unit slice at a fifth of its first current", "M13")
    s.mim("VBT", "VSS", 12, 12, "kickback decoupling", "C3")

    # vbc
    s.mos(PFET, "VBC", "VP", "VDD", "VDD", 4, 4, 2, "half i_n", "M14")
    s.mos(NFET, "VBC", "VBC", "STACK", "VSS", 4, 0.5, 1, "tracks the cascode vgs", "M15")
    s.mos(NFET, "STACK", "STACK", "VSS", "VSS", 2, 1, 1, "sets the cascode source margin", "M16")

    # wire loads
    s.load("VBN", "5f", "C30")
    s.load("VBT", "5f", "C31")
    s.load("VBC", "5f", "C32")
    s.write(path)


if __name__ == "__main__":
    trim_bias(target("trim_bias"))
