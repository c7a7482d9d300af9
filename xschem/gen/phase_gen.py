from sheet import NFET, PFET, Sheet, target

# logic
WN = 0.42
WP = 0.42
L = 0.15

# delay cells
STARVE_LN = 10
STARVE_STACK = 2
STARVE_LP = 5
STARVE_W = 0.42
RESTORE_L = 1.0
CLK_CELLS = 4
STEP_CELLS = 2
GAP_CELLS = 3

# clkc driver
DRIVE_WN = 0.42
DRIVE_WP = 0.84


class Logic:
    def __init__(self, sheet):
        self.s = sheet
        self.nets = 0

    def net(self, tag):
        self.nets += 1
        return f"{tag}{self.nets}"

    def inv(self, a, y, wn=WN, wp=WP, reason=None):
        self.s.mos(NFET, y, a, "VSS", "VSS", wn, L, reason=reason or "inverter pull-down")
        self.s.mos(PFET, y, a, "VDD", "VDD", wp, L, reason="inverter pull-up")

    def nand(self, a, b, y, reason):
        s = self.s
        mid = self.net("nd")
        s.mos(NFET, y, a, mid, "VSS", WN, L, reason=reason)
        s.mos(NFET, mid, b, "VSS", "VSS", WN, L, reason="nand pull-down")
        s.mos(PFET, y, a, "VDD", "VDD", WP, L, reason="nand pull-up")
        s.mos(PFET, y, b, "VDD", "VDD", WP, L, reason="nand pull-up")

    def nor(self, a, b, y, reason):
        s = self.s
        mid = self.net("nr")
        s.mos(NFET, y, a, "VSS", "VSS", WN, L, reason=reason)
        s.mos(NFET, y, b, "VSS", "VSS", WN, L, reason="nor pull-down")
        s.mos(PFET, mid, a, "VDD", "VDD", 2 * WP, L, reason="nor stack, double width")
        s.mos(PFET, y, b, mid, "VDD", 2 * WP, L, reason="nor stack, double width")

    def tgate(self, a, y, gn, gp, reason):
        self.s.mos(NFET, y, gn, a, "VSS", WN, L, reason=reason)
        self.s.mos(PFET, y, gp, a, "VDD", WP, L, reason="pass gate pmos")

    def tinv(self, a, y, en, en_n, reason):
        s = self.s
        pm = self.net("tp")
        nm = self.net("tn")
        s.mos(PFET, pm, a, "VDD", "VDD", WP, L, reason=reason)
        s.mos(PFET, y, en_n, pm, "VDD", WP, L, reason="keeper enable")
        s.mos(NFET, y, en, nm, "VSS", WN, L, reason="keeper enable")
        s.mos(NFET, nm, a, "VSS", "VSS", WN, L, reason="keeper pull-down")

    # starved inverter into a long restoring inverter, non-inverting
    def delay(self, a, y, reason=None):
        s = self.s
        slow = self.net("dly")
        pm = self.net("dp")
        nm = self.net("dn")
        s.mos(PFET, pm, "VSS", "VDD", "VDD", STARVE_W, STARVE_LP, reason=reason or "starver sets the delay")
        s.mos(PFET, slow, a, pm, "VDD", WP, L, reason="delay switch")
        s.mos(NFET, slow, a, nm, "VSS", WN, L, reason="delay switch")
        below = nm
        for k in range(STARVE_STACK):
            nxt = "VSS" if k == STARVE_STACK - 1 else self.net("ds")
            s.mos(NFET, below, "VDD", nxt, "VSS", STARVE_W, STARVE_LN, reason="starver, two of l 10 in series")
            below = nxt
        s.mos(NFET, y, slow, "VSS", "VSS", WN, RESTORE_L, reason="long restoring stage, low crowbar")
        s.mos(PFET, y, slow, "VDD", "VDD", WP, RESTORE_L, reason="long restoring stage")


def phase_gen(path):
    s = Sheet("phase_gen")
    s.port("iopin", "VDD", "VSS")
    s.port("ipin", "CLK", "RSTB")
    outs = ["CLKC"]
    for side in ("A", "B"):
        for phase in ("PT", "PB", "TRK", "MUX"):
            outs += [f"{phase}_{side}", f"{phase}_{side}_N"]
    s.port("opin", *outs)
    g = Logic(s)

    # clock input and clkc
    g.inv("CLK", "clk_n", reason="clock input")
    g.inv("clk_n", "clk_i")
    prev = "clk_i"
    for k in range(CLK_CELLS):
        nxt = f"clk_d{k + 1}"
        g.delay(prev, nxt, "clkc fall delay" if k == 0 else None)
        prev = nxt
    g.nor("clk_i", prev, "ck_n", "clkc rises with clk, falls late")
    g.inv("ck_n", "ck", reason="flop clock")
    g.inv("ck_n", "CLKC", DRIVE_WN, DRIVE_WP, reason="clkc driver")

    # reset
    g.inv("RSTB", "rst", reason="reset buffer")
    g.inv("rst", "rstb_i")

    # divide by two on non-overlapping phases, toggles after the falling clkc edge
    # each latch opens only once the other's phase has been low for a delay cell, so
    # no clock overlap and no unresolved solver step can carry the toggle through both
    g.nor("ck_n", "slave_late", "master_open", "master phase, after the slave has closed")
    g.delay("master_open", "master_late", "non-overlap gap")
    g.nor("ck", "master_late", "slave_open", "slave phase, after the master has closed")
    g.delay("slave_open", "slave_late", "non-overlap gap")

    g.inv("master_open", "master_shut", reason="master phase complement")
    g.inv("slave_open", "slave_shut", reason="slave phase complement")

    # master takes a2, three cells behind sel, so its input holds well past the toggle
    g.tgate("a2", "m1", "master_open", "master_shut", "master input")
    g.s.mos(NFET, "VSS", "m1", "VSS", "VSS", 1, 1, reason="storage, about 9 ff against switch feedthrough")
    g.nand("m1", "rstb_i", "m2", "master, set by reset")
    g.tinv("m2", "m1", "master_shut", "master_open", "master keeper")

    # the slave's storage shares its charge with the node that drives it as it opens,
    # so the keeper's input is kept apart from the slave's
    g.nand("m1", "rstb_i", "m_out", "master output to the slave")

    # slave, sel high in reset
    g.tgate("m_out", "s1", "slave_open", "slave_shut", "slave input")
    g.s.mos(NFET, "VSS", "s1", "VSS", "VSS", 1, 1, reason="storage, about 9 ff against switch feedthrough")
    g.nor("s1", "rst", "sel_n", "slave, cleared by reset")
    g.tinv("sel_n", "s1", "slave_shut", "slave_open", "slave keeper")
    g.inv("sel_n", "sel", reason="toggle feedback")

    # select chain, sel high = network a compared
    chain = ["sel"]
    stages = [1, STEP_CELLS, STEP_CELLS, STEP_CELLS, GAP_CELLS, STEP_CELLS, STEP_CELLS]
    for k, cells in enumerate(stages):
        prev = chain[-1]
        for c in range(cells):
            nxt = f"a{k + 1}" if c == cells - 1 else f"a{k + 1}_{c}"
            g.delay(prev, nxt, "reset window" if (k == 4 and c == 0) else None)
            prev = nxt
        chain.append(prev)

    # phases, each opening edge and closing edge from its own stage
    g.nand("a1", "a2", "MUX_A_N", "mux a, opens at stage 1, closes at 2")
    g.inv("MUX_A_N", "MUX_A")
    g.nor("a1", "a2", "MUX_B", "mux b, opens at stage 1, closes at 2")
    g.inv("MUX_B", "MUX_B_N")
    g.nand("a3", "a7", "TRK_A_N", "track a, opens at stage 3, closes at 7")
    g.inv("TRK_A_N", "TRK_A")
    g.nor("a3", "a7", "TRK_B", "track b, opens at stage 3, closes at 7")
    g.inv("TRK_B", "TRK_B_N")
    g.nand("a4", "a5", "PT_A", "top reset a, closes at stage 4, opens at 5")
    g.inv("PT_A", "PT_A_N")
    g.nor("a4", "a5", "PT_B_N", "top reset b, closes at stage 4, opens at 5")
    g.inv("PT_B_N", "PT_B")
    g.nand("a4", "a6", "PB_A", "bottom preset a, closes at stage 4, opens at 6")
    g.inv("PB_A", "PB_A_N")
    g.nor("a4", "a6", "PB_B_N", "bottom preset b, closes at stage 4, opens at 6")
    g.inv("PB_B_N", "PB_B")

    # wire loads
    s.load("CLK", "2f")
    s.load("RSTB", "2f")
    s.load("CLKC", "10f")
    for net in outs[1:]:
        s.load(net, "5f")
    s.write(path)


if __name__ == "__main__":
    phase_gen(target("phase_gen"))
