from sheet import NFET, NFET_LVT, PFET, PFET_LVT, Sheet, target

CS = 15.6  # um, square MIM
# the top reset is sized for a supply step, which the bottom plate preset to VDD
# carries onto one top only; at W 1 its return left 3 mV between the tops at release
RESET_N = (2.0, 0.15)
RESET_P = (2.0, 0.35)
MUX_N = (1.0, 0.15)
MUX_P = (1.0, 0.35)
TRACK_MAIN_N = 1.0
TRACK_MAIN_P = 2.7
TRACK_AUX = 0.42
PRESET_N = 1.0
PRESET_P = 2.5

INPUTS = ("LINEP", "LINEN", "VCM")
BUSES = ("BUSP", "BUSN")
PHASES = ("PT", "PT_N", "PB", "PB_N", "TRK", "TRK_N", "MUX", "MUX_N")


def sample_net(path):
    s = Sheet("sample_net")
    s.port("iopin", "VDD", "VSS")
    s.port("ipin", *INPUTS)
    s.port("iopin", *BUSES)
    s.port("ipin", *PHASES)

    # sampling caps
    s.mim("TOPP", "BOTP", CS, CS, "sampling cap, top plate to comparator")
    s.mim("TOPN", "BOTN", CS, CS, "sampling cap, twin of the positive side")

    # bottom plate preset
    s.mos(PFET, "BOTP", "PB_N", "VDD", "VDD", PRESET_P, 0.15, reason="bottom preset to vdd, same ron as the nmos")
    s.mos(NFET, "BOTN", "PB", "VSS", "VSS", PRESET_N, 0.15, reason="bottom preset to vss")

    # line tracking
    s.mos(PFET, "BOTP", "TRK_N", "LINEP", "VDD", TRACK_MAIN_P, 0.15, reason="line p, pmos carries near vdd, ron of the nmos")
    s.mos(NFET, "BOTP", "TRK", "LINEP", "VSS", TRACK_AUX, 0.15, reason="minimum nmos half")
    s.mos(NFET, "BOTN", "TRK", "LINEN", "VSS", TRACK_MAIN_N, 0.15, reason="line n, nmos carries near vss")
    s.mos(PFET, "BOTN", "TRK_N", "LINEN", "VDD", TRACK_AUX, 0.15, reason="minimum pmos half")

    # top reset and bus mux
    for top, bus in (("TOPP", "BUSP"), ("TOPN", "BUSN")):
        s.mos(NFET_LVT, top, "PT", "VCM", "VSS", *RESET_N, reason="lvt top reset, settles 650 ff at ss_cold")
        s.mos(PFET_LVT, top, "PT_N", "VCM", "VDD", *RESET_P, reason="lvt top reset, pmos half")
        s.mos(NFET_LVT, bus, "MUX", top, "VSS", *MUX_N, reason="lvt mux, same on both sides")
        s.mos(PFET_LVT, bus, "MUX_N", top, "VDD", *MUX_P, reason="lvt mux, carries tops near 1 v")

    # wire loads
    for net in INPUTS:
        s.load(net, "2f")
    for net in BUSES:
        s.load(net, "4f")
    for net in PHASES:
        s.load(net, "2f")
    s.write(path)


if __name__ == "__main__":
    sample_net(target("sample_net"))
