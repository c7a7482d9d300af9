from sheet import NFET, NFET_LVT, PFET, Sheet, target

R1_L = 360
R2_L = 1650
R4_L = 3110

# start-up pull-up, devices in series
PULL_UP_STAGES = 4

# fingers of the vbt diode m13; the trim detector's sink must follow it
# width of one of the 24 fingers of the vbt diode
VBT_FINGER_W = 4.73


def inverter(s, out, inp, reason, names):
    s.mos(PFET, out, inp, "VDD", "VDD", 0.42, 0.15, 1, reason, names[0])
    s.mos(NFET, out, inp, "VSS", "VSS", 0.42, 0.15, 1, None, names[1])


def nand(s, out, first, second, inner, reason, names):
    s.mos(PFET, out, first, "VDD", "VDD", 0.42, 0.15, 1, reason, names[0])
    s.mos(PFET, out, second, "VDD", "VDD", 0.42, 0.15, 1, None, names[1])
    s.mos(NFET, out, first, inner, "VSS", 0.42, 0.15, 1, None, names[2])
    s.mos(NFET, inner, second, "VSS", "VSS", 0.42, 0.15, 1, None, names[3])


def trim_bias(path):
    # the bias was simulated with junction values rounded to three decimals
    s = Sheet("trim_bias", junction_digits=3)
    s.port("iopin", "VDD", "VSS")
    s.port("opin", "VBN", "VBT", "VBC", "READY")

    # core
    s.mos(NFET, "VG", "VG", "VSS", "VSS", 4, 4, 1, "core diode, weak inversion", "M1")
    s.mos(NFET, "VP", "VG", "SRC", "VSS", 32, 4, 8, "k = 8 fingers of the core diode", "M2")
    s.resistor("SRC", "VSS", "VSS", R1_L, "sets i_n = (kt/q) ln 8 / r1", "R1")
    s.mos(PFET, "VP", "VP", "VDD", "VDD", 8, 4, 4, "mirror diode, long l for supply", "M3")
    s.mos(PFET, "VG", "VP", "VDD", "VDD", 8, 4, 4, "mirror to core diode", "M4")

    # start-up
    # su sits high whenever the core carries no current, whatever the supply did before:
    # it is set by currents, and the capacitor only lifts it with a rising supply
    s.mos(NFET, "SU", "VBN", "VSS", "VSS", 6, 4, 6, "six vbn units, pull su low once the mirror runs", "M20")
    stack = ["VDD"] + [f"PU{k}" for k in range(1, PULL_UP_STAGES)] + ["SU"]
    for k in range(PULL_UP_STAGES):
        s.mos(PFET, stack[k + 1], "VSS", stack[k], "VDD", 0.42, 20, 1,
              "weak pull-up, a sixth of what m20 sinks at i_n" if k == 0 else None, f"M{21 + k}")
    s.mim("VDD", "SU", 8, 8, "lifts su with the supply, so every power-up starts from su high", "C5")
    s.mos(NFET, "VP", "SU", "VSS", "VSS", 0.42, 4, 1, "weak injection into the mirror while su is high", "M31")
    inverter(s, "UP", "SU", "core current present", ["M32", "M33"])

    # vbn
    s.mos(PFET, "VBN", "VP", "VDD", "VDD", 16, 4, 8, "two i_n copies, fast start", "M5")
    s.mos(NFET, "VBN", "VBN", "VSS", "VSS", 1, 4, 1, "unit diode for vbn", "M6")
    s.mos(NFET, "VBN", "VBN", "VSS", "VSS", 1, 4, 1, "second unit diode for vbn", "M17")
    s.mim("VBN", "VSS", 12, 12, "kickback decoupling", "C1")

    # vgs over r
    s.mos(PFET, "DX", "VP", "VDD", "VDD", 2, 4, 1, "quarter i_n into the vgs device", "M7")
    s.mos(NFET_LVT, "DX", "VX", "VSS", "VSS", 8, 1, 1, "vgs device, ctat vx", "M8")
    s.link("DX", "DXG", 0.5, 0.5, "loop break point for the stability testbench", "R3")
    s.mos(NFET_LVT, "DY", "DXG", "VX", "VSS", 4, 1, 1, "follower drives r2 with vx", "M9")
    s.resistor("VX", "VSS", "VSS", R2_L, "vx / r2, same type as r1", "R2")
    s.mim("DX", "VSS", 7, 7, "dominant pole of the vx loop, no capacitor on vx", "C2")
    s.mos(PFET, "DY", "DY", "VDD", "VDD", 8, 0.5, 8, "ctat mirror diode, short so dy charges fast", "M10")

    # vbt
    s.mos(PFET, "VBT", "VP", "VDD", "VDD", 51.84, 4, 24, "ptat share of i_t, 24 units' worth", "M11")
    s.mos(PFET, "VBT", "DY", "VDD", "VDD", 48, 0.5, 48, "ctat share of i_t, 6 times the ctat branch", "M12")
    s.mos(NFET, "VBT", "VBT", "VSS", "VSS", round(24 * VBT_FINGER_W, 2), 4, 24,
          "24 fingers of W 4.73 at 100 na, the unit slice at a fifth of its first current", "M13")
    s.mim("VBT", "VSS", 12, 12, "kickback decoupling", "C3")

    # vbt start-up drive
    # trim stays high until vbt carries half its final current; both sides are whole
    # fingers of the devices they copy, so the ratio of two holds over mismatch
    s.mos(PFET, "TRIM", "VP", "VDD", "VDD", 4.32, 4, 2, "a 12th of the ptat share", "M40")
    s.mos(PFET, "TRIM", "DY", "VDD", "VDD", 4, 0.5, 4, "a 12th of the ctat share", "M41")
    s.mos(NFET, "TRIM", "VBT", "VSS", "VSS", round(4 * VBT_FINGER_W, 2), 4, 4,
          "four fingers of m13, twice the sources' share", "M42")
    nand(s, "KICK_T", "TRIM", "UP", "KT", "drive on while trim is short and the core runs",
         ["M43", "M44", "M45", "M46"])
    s.mos(PFET, "VBT", "KICK_T", "VDD", "VDD", 1, 1, 1, "brings the slice gates up, 10 to 40 ua", "M47")

    # vbc
    # the stack runs at eight times the unit density's current so that the cascode
    # gates' drain kicks settle within a few periods instead of pumping VBC for microseconds;
    # both stack devices are lvt, so the trim sums sit about 0.2 V lower (0.32 V at ss_cold)
    # and the low drain meets them only near the end of its fall after a decision
    s.mos(PFET, "VBC", "VP", "VDD", "VDD", 32, 4, 16, "four i_n", "M14")
    s.mos(NFET_LVT, "VBC", "VBC", "STACK", "VSS", 32, 0.5, 8, "lvt, one threshold step under the cascode vgs", "M15")
    s.mos(NFET_LVT, "STACK", "STACK", "VSS", "VSS", 16, 1, 8, "sets the cascode source margin", "M16")

    # vbc start-up drive
    s.mos(PFET, "CASC", "VP", "VDD", "VDD", 2, 4, 1, "half of one stack finger's current", "M50")
    s.mos(NFET_LVT, "CASC", "STACK", "VSS", "VSS", 2, 1.7, 1, "one finger of m16 at l 1.7, twice m50 once vbc settles", "M51")
    nand(s, "KICK_C", "CASC", "UP", "KC", "drive on while vbc is short and the core runs",
         ["M53", "M54", "M55", "M56"])
    s.mos(PFET, "VBC", "KICK_C", "VDD", "VDD", 0.42, 2, 1, "brings the cascode gates up", "M57")

    # ready
    s.mos(PFET, "TD", "VP", "VDD", "VDD", 2, 4, 1, "quarter i_n charges the ready delay", "M60")
    s.mos(NFET, "TD", "SU", "VSS", "VSS", 0.42, 0.15, 1, "clears the delay while the core is off", "M61")
    s.mos(NFET, "TD", "TRIM", "VSS", "VSS", 0.42, 0.15, 1, "clears it while the trim current is short", "M62")
    s.mos(NFET, "TD", "CASC", "VSS", "VSS", 0.42, 0.15, 1, "clears it while vbc is short", "M63")
    s.mim("TD", "VSS", 11, 11, "3 to 6 us from the last clear to ready, past the start-up overshoot", "C4")
    inverter(s, "TDN", "TD", "ready buffer", ["M64", "M65"])

    # supply detector
    # m74 has the supply on its source and sg, i_n on r4 to ground, on its gate, so no
    # resistor degenerates it; the trip is its vsg plus a ptat drop that is nearly free of
    # the resistor corner. sg takes its current from a replica of the m2 branch, because
    # a copy of the mirror diode m3 carries m3's own mismatch into the trip twice
    s.mos(NFET, "SD", "VG", "SRC2", "VSS", 32, 4, 8, "replica of m2, carries the core current", "M71")
    s.resistor("SRC2", "VSS", "VSS", R1_L, "replica of r1", "R5")
    s.mos(PFET, "SD", "SD", "VDD", "VDD", 8, 16, 4, "replica mirror, long for matching", "M72")
    s.mos(PFET, "SG", "SD", "VDD", "VDD", 8, 16, 4, "i_n into the trip resistor", "M73")

    # the long mirror's gates would hold sg near ground, and the supply read good, for
    # microseconds after power-up, so the mirror is held on while the core is off
    s.mos(NFET, "SD", "SU", "VSS", "VSS", 0.42, 0.15, 1, "mirror on while the core is off", "M76")
    s.mim("SG", "VSS", 9, 9, "holds sg through the current dip of a falling supply", "C6")
    s.resistor("SG", "VSS", "VSS", R4_L, "ptat part of the trip, same type as r1", "R4")
    s.mos(PFET, "SOK", "SG", "VDD", "VDD", 5, 0.5, 1, "vsg of the trip, weak inversion at 2 i_n", "M74")
    s.mos(NFET, "SOK", "VBN", "VSS", "VSS", 2, 4, 2, "two i_n, two vbn units", "M75")

    # hysteresis: a second unit joins the sink while the supply reads low, which also
    # pulls sok down as soon as slow starts to rise
    s.mos(NFET, "SOK", "SLOW", "SX", "VSS", 0.42, 0.15, 1, "hysteresis switch", "M90")
    s.mos(NFET, "SX", "VBN", "VSS", "VSS", 0.42, 8, 1, "about 0.2 i_n", "M89")

    nand(s, "SLOW", "SOK", "UP", "SN", "supply low, or the core off and sg at ground",
         ["M79", "M80", "M85", "M86"])
    s.mos(NFET, "TD", "SLOW", "VSS", "VSS", 0.42, 0.15, 1, "clears the delay while the supply is low", "M81")

    # su and slow also gate the output, because the delay capacitor can keep a junction
    # drop through a short power-down and su rises with the supply before the clear takes hold
    s.mos(PFET, "RP", "SU", "VDD", "VDD", 0.42, 0.15, 1, "ready only while su and slow are low", "M66")
    s.mos(PFET, "RQ", "SLOW", "RP", "VDD", 0.42, 0.15, 1, None, "M82")
    s.mos(PFET, "READY", "TDN", "RQ", "VDD", 0.42, 0.15, 1, None, "M67")
    s.mos(NFET, "READY", "TDN", "VSS", "VSS", 0.42, 0.15, 1, None, "M68")
    s.mos(NFET, "READY", "SU", "VSS", "VSS", 0.42, 0.15, 1, None, "M69")
    s.mos(NFET, "READY", "SLOW", "VSS", "VSS", 0.42, 0.15, 1, None, "M83")

    # wire loads
    s.load("VBN", "5f", "C30")
    s.load("VBT", "5f", "C31")
    s.load("VBC", "5f", "C32")
    s.write(path)


if __name__ == "__main__":
    trim_bias(target("trim_bias"))
