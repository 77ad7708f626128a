from schlib import Sheet
s = Sheet("dac.py")
pins = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "iref"), ("iopin", "idac")]
pins += [("ipin", f"t{i}") for i in range(7)] + [("ipin", f"b{i}") for i in range(3)]
for i, (k, n) in enumerate(pins):
    s.pin(k, n, -300, -200 + 30 * i)

s.text("every mirror finger is one unit, 0.5u/4u at 0.625 uA, so the segments match by construction", 0, -300)
s.text("4u length holds the output conductance to about 2% per 100 mV of idac", 0, -275)
s.text("switches scale 0.6u a unit, so every unit sees the same drop", 0, -250)
s.text("the reference and the base carry switches held on by vdd to copy that drop", 0, -225)
s.text("an idle segment is steered to vdd, not opened, because a mirror that drops into triode", 0, -200)
s.text("kicks its gate line by about 50 mV and the line then needs 85 ns to recover", 0, -175)

unit_w, unit_l, switch_w = 0.5, 4, 0.6
branches = [("ref", "iref", "vdd", 20, "reference diode, 20 units make the unit iref/20"),
            ("base", "idac", "vdd", 24, "fixed base, 24 units")]
branches += [(f"t{i}", "idac", f"t{i}", 8, "thermometer segment, 8 units" if i == 0 else None) for i in range(7)]
branches += [("b2", "idac", "b2", 4, "4 units"), ("b1", "idac", "b1", 2, "2 units"), ("b0", "idac", "b0", 1, "1 unit")]

number = 1
for column, (name, top, gate, units, note) in enumerate(branches):
    x = 300 * column
    switch_ng = 1 if units < 8 else (2 if units == 8 else 4)
    s.mos(f"M{number}", "nmos", x, 0, top, gate, f"x{name}", "vss", switch_w * units, 0.13, switch_ng)
    s.mos(f"M{number + 1}", "nmos", x, 100, f"x{name}", "iref", "vss", "vss", unit_w * units, unit_l, units)
    if gate.startswith(("t", "b")):
        s.mos(f"M{number + 2}", "nmos", x + 100, 0, "vdd", f"{gate}b", f"x{name}", "vss", switch_w * units, 0.13, switch_ng)
        s.mos(f"M{number + 3}", "pmos", x + 100, -200, f"{gate}b", gate, "vdd", "vdd", 1, 0.13, 1)
        s.mos(f"M{number + 4}", "nmos", x + 100, -100, f"{gate}b", gate, "vss", "vss", 0.5, 0.13, 1)
        number += 3
    if note:
        s.text(note, x, 170)
    number += 2
s.write("dac.sch")
