# the product's clock generator and power-good cells, which it keeps until the
# two-island FDNR and its clock chain replace them; both or those named
#   python3 xschem/gen/clk.py [clkgen] [pwrgood]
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


def rppd_len(ohms, w=0.5):
    return round(ohms * (w + 0.006) / 260.0, 2)


def rhigh_len(ohms, w=0.5):
    return round(ohms * (w - 0.04) / 1360.0, 2)


def pwrgood():
    d = []
    d += [("rppd", "R1", "vdd", "upper", "vss", 0.5, rppd_len(3.73e6), "3.7 MOhm"),
          ("rhigh", "R2", "upper", "tap", "vss", 0.5, rhigh_len(1.24e6), "1.2 MOhm"),
          ("rhigh", "R3", "tap", "lower", "vss", 0.5, rhigh_len(1.40e6), "1.4 MOhm, trip near 2.6 V"),
          ("rhigh", "R4", "lower", "vss", "vss", 0.5, rhigh_len(0.09e6), "90 kOhm, 160 mV of hysteresis"),
          ("n", "MNhys", "lower", "force", "vss", "vss", 0.5, 0.45, "shorts R4 while force is high")]
    d += [("n", "MNdet", "vdd_low", "tap", "vss", "vss", 1.0, 1.0, "trips at its threshold"),
          ("p", "MPdet", "vdd_low", "vss", "vdd", "vdd", 0.3, 100.0, "about 0.3 uA pull-up")]
    d += inverter("vddok", "vdd_low", "vdd_ok", 0.3, 0.6)
    d += [("n", "MNddd", "vddd_low", "vddd", "vss", "vss", 0.3, 4.0, "long L puts the trip near 0.9 V"),
          ("p", "MPddd", "vddd_low", "vss", "vdd", "vdd", 0.3, 100.0, "about 0.3 uA pull-up"),
          ("p", "MPhys", "vddd_low", "vddd_ok", "vdd", "vdd", 0.3, 130.0, "adds 80 mV of hysteresis")]
    d += inverter("vdddok", "vddd_low", "vddd_ok", 0.3, 0.6)
    d += [("n", "MNq1", "fault", "vdd_ok", "stack", "vss", 0.5, 0.45, "NAND of both detectors"),
          ("n", "MNq2", "stack", "vddd_ok", "vss", "vss", 0.5, 0.45, ""),
          ("p", "MPq1", "fault", "vdd_ok", "vdd", "vdd", 0.5, 0.4, ""),
          ("p", "MPq2", "fault", "vddd_ok", "vdd", "vdd", 0.5, 0.4, "")]
    d += [("p", "MPdly", "release", "fault", "vdd", "vdd", 0.3, 100.0, "slow charge, a few us of release delay"),
          ("n", "MNdly", "release", "fault", "vss", "vss", 1.0, 0.45, "fast discharge"),
          ("c", "Cdly", "release", "vss", 20.0, 20.0, "0.6 pF, bottom plate on vss")]
    d += inverter("force", "release", "force", 1.0, 2.0)
    d += inverter("ready", "force", "ready", 0.5, 1.0)
    d += inverter("rstnpre", "ready", "rstn_pre", 0.3, 2.0, vdd="vddd", note_p="strong pull-up, see note")
    d += [("n", "MNkeep", "ready", "rstn_pre", "vss", "vss", 0.3, 2.0, "holds ready low with vdd absent")]
    d += inverter("rstn", "rstn_pre", "rstn", 2.0, 0.3, lp=1.0, vdd="vddd", note_n="strong pull-down, see note")
    notes = [("rppd above rhigh makes the divider ratio follow the NMOS threshold over temperature and corner.", -300, -120),
             ("rstn is driven from ready, the complement of force, so it stays low while vdd is absent.", -300, -95)]
    write(X + "beafil_pwrgood.sch", ["vddd", "force", "rstn", "vdd", "vss"], d, notes)
    symbol(X + "beafil_pwrgood.sym", ["vddd"], ["force", "rstn"], bottom=["vdd", "vss"])


if __name__ == "__main__":
    cells = {"clkgen": clkgen, "pwrgood": pwrgood}
    for what in sys.argv[1:] or cells:
        cells[what]()
