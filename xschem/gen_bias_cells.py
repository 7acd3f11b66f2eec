# Types out the bias cells' schematics. Usage: python3 gen_bias_cells.py [CELL ...]
import sys
from pathlib import Path

HEAD = ("v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "T {Typed out by xschem/gen_bias_cells.py} -300 -200 0 0 0.3 0.3 {}\n")
MOS_PINS = {"nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}
SYM = {"nfet": ("sky130_fd_pr/nfet_01v8.sym", "nmos", "nfet_01v8"),
       "nfet_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nmos", "nfet_01v8_lvt"),
       "pfet": ("sky130_fd_pr/pfet_01v8.sym", "pmos", "pfet_01v8"),
       "pfet_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pmos", "pfet_01v8_lvt")}

def mos(kind, name, d, g, s, b, W, L, nf=1, note=""):
    return dict(kind=kind, name=name, pins=dict(D=d, G=g, S=s, B=b), W=W, L=L, nf=nf, note=note)
def res(name, p, m, b, W, L, note=""):
    return dict(kind="res", name=name, pins=dict(P=p, M=m, B=b), W=W, L=L, note=note)
def cap(name, c0, c1, W, L, MF=1, note=""):
    return dict(kind="cap", name=name, pins=dict(c0=c0, c1=c1), W=W, L=L, MF=MF, note=note)

def fmt(v):
    return ("%g" % v) if isinstance(v, float) else str(v)

def write(cell, ports, groups, path):
    out = [HEAD]
    y0 = 0
    for index, port in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} {-300} {y0 + 40*index} 0 0 {{name=p{index+1} lab={port}}}\n")
    y = 0
    for title, devices in groups:
        out.append(f"T {{{title}}} 0 {y - 90} 0 0 0.5 0.5 {{}}\n")
        x = 0
        for dev in devices:
            k = dev["kind"]
            if k in SYM:
                sym, typ, model = SYM[k]
                out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={dev['name']}\nW={fmt(dev['W'])}\nL={fmt(dev['L'])}\nnf={dev['nf']}\nmult=1\n"
                           "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                           "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                           "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                           f"model={model}\nspiceprefix=X\n}}\n")
                pins = MOS_PINS[typ]
            elif k == "res":
                out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={dev['name']}\nW={fmt(dev['W'])}\nL={fmt(dev['L'])}\n"
                           "model=res_high_po\nspiceprefix=X\nmult=1}\n")
                pins = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
            elif k == "cap":
                out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={dev['name']} model=cap_mim_m3_1 "
                           f"W={fmt(dev['W'])} L={fmt(dev['L'])} MF={dev['MF']} spiceprefix=X}}\n")
                pins = {"c0": (0, -30), "c1": (0, 30)}
            for pin, (px, py) in pins.items():
                flip = 0 if px < 0 else 1
                out.append(f"C {{devices/lab_pin.sym}} {x+px} {y+py} 0 {flip} {{name=l_{dev['name']}_{pin} lab={dev['pins'][pin]}}}\n")
            if dev["note"]:
                out.append(f"T {{{dev['note']}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}\n")
            x += 260
        y += 230
    Path(path).write_text("".join(out))


P = dict(cpu_mf=3, pd_w=8, rpu_l=110, mw_w=20, mf_w=80, csw_mf=6, 
    rb_l=65, rz_l=20, cc_mf=5, rn_l=65,
)

def opamp():
    v = "VDDA"; g = "VSSA"
    bias = [
        mos("pfet_lvt", "MPB1", "VPB", "VPB", v, v, 5, 4, 1, "1x side of the constant-gm core, input-pair density"),
        mos("pfet_lvt", "MPB2", "VNB", "VPB", "XR", v, 20, 4, 4, "4x side, sets gm = const / RB"),
        res("RB", v, "XR", g, 0.35, P["rb_l"], "about 2 uA"),
        mos("nfet", "MNB1", "VNB", "VNB", g, g, 2, 4, 1, "long for matching of the two branches"),
        mos("nfet", "MNB2", "VPB", "VNB", g, g, 2, 4, 1, "as MNB1, forces equal branch currents"),
    ]
    start = [
        mos("pfet", "MS1", "XS", g, v, v, 0.42, 20, 1, "weak pull-up, well under 1 uA"),
        mos("nfet", "MS2", "XS", "VNB", g, g, 1, 1, 1, "holds XS low once the core runs"),
        mos("nfet", "MS3", "VPB", "XS", g, g, 1, 1, 1, "kicks VPB low while the core is off"),
    ]
    first = [
        mos("pfet_lvt", "MPT", "XT", "VPB", v, v, 10, 4, 2, "tail 4 uA, 2x MPB1"),
        mos("pfet_lvt", "MP1", "XA", "INN", "XT", "XT", 20, 12, 2, "240 um2 for 0.70 mV sigma of Vth; W/L 1.7 keeps VSD over 0.25 V; body at XT"),
        mos("pfet_lvt", "MP2", "XO1", "INP", "XT", "XT", 20, 12, 2, "as MP1, the pair gives 1.0 mV of offset sigma"),
        mos("nfet", "MN1", "XA", "XA", g, g, 5, 10, 1, "mirror load, 2 uA; long for low gm and 0.47 mV of Vth sigma"),
        mos("nfet", "MN2", "XO1", "XA", g, g, 5, 10, 1, "as MN1"),
    ]
    second = [
        mos("nfet", "MN3", "OUT", "XO1", g, g, 25, 10, 5, "5x MN1 at 10 uA, no systematic offset"),
        mos("pfet_lvt", "MP3", "OUT", "VPB", v, v, 25, 4, 5, "10 uA, 5x MPB1"),
        res("RZ", "XO1", "XZ", g, 0.35, P["rz_l"], "moves the Miller zero into the left half plane"),
        cap("CC", "XZ", "OUT", 30, 30, P["cc_mf"], "Miller cap, sets the loop crossover"),
    ]
    return ["VDDA", "VSSA", "INP", "INN", "OUT"], [("BIAS", bias), ("START-UP", start), ("INPUT STAGE", first), ("OUTPUT STAGE", second)]

def refdev():
    v = "VDDA"; g = "VSSA"
    ref = [mos("pfet_lvt", f"MREF{i}", "XREF", "VBPREF", v, v, 10, 10, 1, "10 uA; L = 10 against the mismatch with the copy" if i == 1 else "as MREF1") for i in range(1, 5)]
    ref += [mos("pfet_lvt", f"MREFC{i}", "RSET", "VBCREF", "XREF", v, 4, 0.5, 1, "unit cascode" if i == 1 else "as MREFC1") for i in range(1, 5)]
    copy = [mos("pfet_lvt", f"MCOPY{i}", "XCOPY", "VBPREF", v, v, 10, 10, 1, "as MREF1, copy into the shared diode" if i == 1 else "as MCOPY1") for i in range(1, 5)]
    copy += [mos("pfet_lvt", f"MCOPYC{i}", "VBN", "VBCREF", "XCOPY", v, 4, 0.5, 1, "as MREFC1" if i == 1 else "as MCOPYC1") for i in range(1, 5)]
    diode = [mos("nfet", f"MNC{i}", "VBN", "VBNC", f"XN", g, 8, 1, 1, "cascode, as in a row" if i == 1 else "as MNC1") for i in range(1, 5)]
    diode += [mos("nfet", f"MND{i}", "XN", "VBN", g, g, 16, 4, 2, "row device, 10 uA, 4 of them as in a row" if i == 1 else "as MND1") for i in range(1, 5)]
    casc = [
        mos("pfet_lvt", "MBP", "VBNC", "VBPREF", v, v, 5, 10, 1, "an eighth of the reference, 5 uA"),
        res("RN", "VBNC", "XY", g, 0.35, P["rn_l"], "sets VDS of the NMOS mirror bottoms"),
        mos("nfet", "MNY", "XY", "XY", g, g, 8, 4, 1, "half a row device, same density"),
        mos("nfet", "MNS", "VBCREF", "XY", g, g, 8, 4, 1, "as MNY, 5 uA for the VBCREF branch"),
        mos("pfet_lvt", "MPT", "XB", "VBCREF", v, v, 1.5, 4, 1, "half the triode device of a row"),
        mos("pfet_lvt", "MPC", "VBCREF", "VBCREF", "XB", v, 2, 0.5, 1, "half a cascode, same density"),
    ]
    return ["VDDA", "VSSA", "VBPREF", "RSET", "VBN", "VBNC"], [("REFERENCE", ref), ("COPY", copy), ("SHARED DIODE", diode), ("CASCODE BIAS", casc)]

def row():
    v = "VDDA"; g = "VSSA"
    rep = [mos("pfet_lvt", f"MS{i}{f}", f"XS{i}", "VBP", v, v, 4, 4, 1,
               "one finger of a unit source, a device of its own as the array extracts" if (i, f) == (1, "A") else "as MS1A")
           for i in range(1, 5) for f in "ABCD"]
    rep += [mos("pfet_lvt", f"MC{i}", "VBP", "VBC", f"XS{i}", v, 4, 0.5, 1, "unit cascode" if i == 1 else "as MC1") for i in range(1, 5)]
    mirror = [mos("nfet", f"MNC{i}", "VBP", "VBNC", "XN", g, 8, 1, 1, "cascode, as in the shared diode" if i == 1 else "as MNC1") for i in range(1, 5)]
    mirror += [mos("nfet", f"MND{i}", "XN", "VBN", g, g, 16, 4, 2, "row device, 10 uA; 64 um2 each against row-to-row mismatch" if i == 1 else "as MND1") for i in range(1, 5)]
    cb = [
        mos("pfet_lvt", "MPT", "XB", "VBC", v, v, 3, 4, 1, "triode, sets VSD of the unit sources"),
        mos("pfet_lvt", "MPC", "VBC", "VBC", "XB", v, 4, 0.5, 1, "unit cascode replica"),
        mos("nfet", "MNB", "VBC", "VBN", g, g, 16, 4, 2, "row device, no cascode: VBC is near 0.33 V at ss_cold"),
        cap("CBP", "VBP", v, 30, 30, 1, "VBP rides on VDDA"),
        cap("CBC", "VBC", v, 30, 30, 1, "VBC rides on VDDA"),
    ]
    return ["VDDA", "VSSA", "VBN", "VBNC", "VBP", "VBC"], [("REPLICA", rep), ("NMOS MIRROR", mirror), ("CASCODE BIAS", cb)]

def swbias():
    v = "VDDA"; g = "VSSA"
    pullup = [
        mos("nfet", "MND", "XN", "VBN", g, g, 8, 4, 1, "half a row device, 5 uA"),
        mos("nfet", "MNC", "VPD", "VBNC", "XN", g, 4, 1, 1, "half a row cascode"),
        mos("pfet_lvt", "MPD", "VPD", "VPD", v, v, P["pd_w"], 1, 1, "wide, so MPU sits near weak inversion and its boost is steep"),
        mos("pfet_lvt", "MPA", "XA", "VPD", v, v, 3*P["pd_w"], 1, 3, "15 uA into the replica and the shifter"),
        mos("pfet_lvt", "MPU", "VSWH", "VPU", v, v, 8*P["pd_w"], 1, 8, "40 uA at rest"),
        res("RPU", "VPD", "VPU", g, 0.35, P["rpu_l"], "biases VPU at VPD, slow against a step"),
        cap("CPU", "VSWH", "VPU", 30, 30, P["cpu_mf"], "a droop of VSWH pulls VPU down, so MPU sources more"),
    ]
    level = [
        mos("pfet_lvt", "MR", g, g, "XA", "XA", 0.42, 0.35, 1, "switch replica at 5x its density, VSWH sits 0.2 V over S"),
        mos("pfet_lvt", "MW", "VG", "VG", "XA", "XA", P["mw_w"], 0.35, 2, "shifter, lower density than MF, lifts VSWH about 30 mV above XA"),
        mos("nfet", "MNW", "VG", "VBN", g, g, 6.4, 4, 1, "3.4 uA for the shifter"),
        cap("CG", "VG", g, 30, 30, 1, "holds VG through the step"),
    ]
    out = [
        mos("pfet_lvt", "MF", g, "VG", "VSWH", "VSWH", P["mf_w"], 0.35, 8, "wide, near weak inversion, so it lets go fast when VSWH droops"),
        cap("CSW", "VSWH", g, 30, 30, P["csw_mf"], "holds VSWH through a full-scale step"),
    ]
    return ["VDDA", "VSSA", "VBN", "VBNC", "VSWH"], [("PULL-UP", pullup), ("LEVEL", level), ("FOLLOWER", out)]

CELLS = {"savtx_opamp": opamp(), "savtx_refdev": refdev(), "savtx_manifold_row": row(), "savtx_swbias": swbias()}


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name in sys.argv[1:] or CELLS:
        ports, groups = CELLS[name]
        write(name, ports, groups, folder / f"{name}.sch")
