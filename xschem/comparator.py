from schlib import Sheet
s = Sheet("comparator.py")
for i, (k, n) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                            ("ipin", "refp"), ("ipin", "refn"), ("ipin", "strobe"),
                            ("opin", "q"), ("opin", "qb")]):
    s.pin(k, n, -400, -300 + 30 * i)

s.text("strobe high evaluates, strobeb is made here", 0, -380)
s.mos("M1", "pmos", 0, -300, "strobeb", "strobe", "vdd", "vdd", 2, 0.13, 1)
s.mos("M2", "nmos", 0, -200, "strobeb", "strobe", "vss", "vss", 1, 0.13, 1)

s.text("tail switch", 200, -380)
s.text("4u/0.5u limits the current, which raises the gain ahead of the latch", 200, -350)
s.mos("M3", "pmos", 200, -300, "tail", "strobeb", "vdd", "vdd", 4, 0.5, 2)

s.text("input quad, 48 um2 each for 0.32 mV per device", 400, -380)
s.mos("M4", "pmos", 400, -200, "sidea", "inp", "tail", "vdd", 48, 1, 4)
s.mos("M5", "pmos", 600, -200, "sidea", "refn", "tail", "vdd", 48, 1, 4)
s.mos("M6", "pmos", 800, -200, "sideb", "inn", "tail", "vdd", 48, 1, 4)
s.mos("M7", "pmos", 1000, -200, "sideb", "refp", "tail", "vdd", 48, 1, 4)
s.text("sidea takes inp and refn, so it carries less current when q is to be 1", 400, -120)

s.text("reset of the input drains", 1200, -380)
s.mos("M8", "nmos", 1200, -200, "sidea", "strobeb", "vss", "vss", 1, 0.13, 1)
s.mos("M9", "nmos", 1400, -200, "sideb", "strobeb", "vss", "vss", 1, 0.13, 1)

s.text("regenerative latch", 400, 20)
s.mos("M10", "pmos", 400, 100, "outa", "outb", "sidea", "vdd", 16, 0.3, 2)
s.mos("M11", "pmos", 600, 100, "outb", "outa", "sideb", "vdd", 16, 0.3, 2)
s.text("the weak long nmos pair regenerates only after the pmos side has gained", 400, 45)
s.text("pmos 16u/0.3u and nmos 2u/1u were the least offset of the sizes tried", 400, 70)
s.mos("M12", "nmos", 400, 250, "outa", "outb", "vss", "vss", 2, 1, 1)
s.mos("M13", "nmos", 600, 250, "outb", "outa", "vss", "vss", 2, 1, 1)

s.text("output reset", 800, 20)
s.mos("M14", "nmos", 800, 250, "outa", "strobeb", "vss", "vss", 1, 0.13, 1)
s.mos("M15", "nmos", 1000, 250, "outb", "strobeb", "vss", "vss", 1, 0.13, 1)

s.text("nor sr latch holds the decision while both outputs are reset low", 1200, 20)
s.mos("M16", "pmos", 1200, 100, "nor1", "outa", "vdd", "vdd", 2, 0.13, 1)
s.mos("M17", "pmos", 1200, 200, "q", "qb", "nor1", "vdd", 2, 0.13, 1)
s.mos("M18", "nmos", 1200, 320, "q", "outa", "vss", "vss", 0.6, 0.13, 1)
s.mos("M19", "nmos", 1400, 320, "q", "qb", "vss", "vss", 0.6, 0.13, 1)
s.mos("M20", "pmos", 1600, 100, "nor2", "outb", "vdd", "vdd", 2, 0.13, 1)
s.mos("M21", "pmos", 1600, 200, "qb", "q", "nor2", "vdd", 2, 0.13, 1)
s.mos("M22", "nmos", 1600, 320, "qb", "outb", "vss", "vss", 0.6, 0.13, 1)
s.mos("M23", "nmos", 1800, 320, "qb", "q", "vss", "vss", 0.6, 0.13, 1)
s.write("comparator.sch")
