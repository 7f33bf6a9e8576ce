# the product's clock generator, which it keeps until the two-island FDNR and
# its clock chain replace it
#   python3 xschem/gen/clk.py
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True  # no __pycache__ in xschem/gen
from clk_writer import write, symbol

X = os.path.dirname(HERE) + os.sep


def inverter(name, a, y, wn, wp, ln=0.45, lp=0.4, vdd="vdd", vss="vss", note_n="", note_p=""):
    return [("n", f"MN{name}", y, a, vss, vss, wn, ln, note_n),
            ("p", f"MP{name}", y, a, vdd, vdd, wp, lp, note_p)]


def clkgen():
    d = []
    d += inverter("clkb", "clk", "clkb", 0.5, 1.0, note_n="small, drives one NAND")
    for ph, ck, fb in (("1", "clk", "off2"), ("2", "clkb", "off1")):
        d += [("n", f"MNa{ph}", f"set{ph}", ck, f"stack{ph}a", "vss", 1.0, 0.45,
               "NAND3 of clock, run and other phase off"),
              ("n", f"MNb{ph}", f"stack{ph}a", "run", f"stack{ph}b", "vss", 1.0, 0.45, ""),
              ("n", f"MNc{ph}", f"stack{ph}b", fb, "vss", "vss", 1.0, 0.45, ""),
              ("p", f"MPa{ph}", f"set{ph}", ck, "vdd", "vdd", 1.0, 0.4, ""),
              ("p", f"MPb{ph}", f"set{ph}", "run", "vdd", "vdd", 1.0, 0.4, ""),
              ("p", f"MPc{ph}", f"set{ph}", fb, "vdd", "vdd", 1.0, 0.4, "")]
        d += inverter(f"slow{ph}a", f"set{ph}", f"slow{ph}", 0.3, 0.3, 4.0, 4.0,
                      note_n="long L and 54 fF set about 25 ns of non-overlap")
        d += inverter(f"slow{ph}b", f"slow{ph}", f"late{ph}", 0.3, 0.3, 4.0, 4.0)
        d += [("c", f"C{ph}a", f"slow{ph}", "vss", 6.0, 6.0, "bottom plate on vss"),
              ("c", f"C{ph}b", f"late{ph}", "vss", 6.0, 6.0, "")]
        d += inverter(f"pre{ph}a", f"late{ph}", f"pre{ph}b", 1.2, 3.0, note_n="taper into the drivers")
        d += inverter(f"pre{ph}b", f"pre{ph}b", f"pre{ph}", 1.2, 3.0)
        d += inverter(f"out{ph}b", f"pre{ph}b", f"p{ph}b", 4.5, 11.0,
                      note_n="edges below 4 ns into 2 pF at ss_cold")
        d += inverter(f"out{ph}", f"pre{ph}", f"p{ph}", 4.5, 11.0)
        d += inverter(f"off{ph}", f"p{ph}", f"off{ph}", 0.3, 0.6,
                      note_n="senses the later output of the phase")
    write(X + "beafil_clkgen.sch", ["clk", "run", "p1", "p1b", "p2", "p2b", "vdd", "vss"], d)
    symbol(X + "beafil_clkgen.sym", ["clk", "run"], ["p1", "p1b", "p2", "p2b"], bottom=["vdd", "vss"])


if __name__ == "__main__":
    clkgen()
