import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import emit

PORTS = ["vdd", "vref", "fb_uv", "fb_ov", "ib_por", "ok", "por_ok", "vss"]
KINDS = {"lv_nmos": "nlv", "lv_pmos": "plv"}

# name, kind, d, g, s, b, w, l, ng, note
MOS = [
    ("MPBIAS", "lv_pmos", "ib_por", "ib_por", "vdd", "vdd", "2u", "5u", 2, "diode for the reference's sink"),
    ("MPMIRROR", "lv_pmos", "bias_n", "ib_por", "vdd", "vdd", "1u", "5u", 1, "half of ib_por into the sinks"),
    ("MNBIAS", "lv_nmos", "bias_n", "bias_n", "vss", "vss", "1u", "5u", 1, "unit sink, 1 um fingers"),

    ("MNUTAIL", "lv_nmos", "utail", "bias_n", "vss", "vss", "24u", "5u", 24, "24 units, 157 ns on a 10 mv step (schematic, tt)"),
    ("MNUP", "lv_nmos", "uo1m", "fb_uv", "utail", "vss", "8u", "7.5u", 1, "60 um2 each, 0.7 mv pair sigma from the kit avt"),
    ("MNUM", "lv_nmos", "uo1", "vref", "utail", "vss", "8u", "7.5u", 1, "matched to MNUP"),
    ("MNUH", "lv_nmos", "uhys", "vref", "utail", "vss", "1u", "7.5u", 1, "about 2 mv of hysteresis while bad_uv"),
    ("MNUS", "lv_nmos", "uo1", "bad_uv", "uhys", "vss", "0.5u", "0.13u", 1, "hysteresis switch"),
    ("MPUD", "lv_pmos", "uo1m", "uo1m", "vdd", "vdd", "4u", "7u", 1, "28 um2, 0.6 mv pair sigma from the kit avt"),
    ("MPUM", "lv_pmos", "uo1", "uo1m", "vdd", "vdd", "4u", "7u", 1, "matched to MPUD"),
    ("MPUO", "lv_pmos", "bad_uv", "uo1", "vdd", "vdd", "0.5u", "0.5u", 1, "small gate on uo1 for speed"),
    ("MNUO", "lv_nmos", "bad_uv", "bias_n", "vss", "vss", "3u", "5u", 3, "three units, idle while good"),

    ("MNOTAIL", "lv_nmos", "otail", "bias_n", "vss", "vss", "1u", "5u", 1, "unit tail, over-voltage is slow"),
    ("MNOP", "lv_nmos", "oo1m", "vref", "otail", "vss", "8u", "7.5u", 1, "same pair as the low side"),
    ("MNOM", "lv_nmos", "oo1", "fb_ov", "otail", "vss", "8u", "7.5u", 1, "matched to MNOP"),
    ("MNOH", "lv_nmos", "ohys", "fb_ov", "otail", "vss", "1u", "7.5u", 1, "about 2 mv of hysteresis while bad_ov"),
    ("MNOS", "lv_nmos", "oo1", "bad_ov", "ohys", "vss", "0.5u", "0.13u", 1, "hysteresis switch"),
    ("MPOD", "lv_pmos", "oo1m", "oo1m", "vdd", "vdd", "4u", "7u", 1, "as MPUD"),
    ("MPOM", "lv_pmos", "oo1", "oo1m", "vdd", "vdd", "4u", "7u", 1, "matched to MPOD"),
    ("MPOO", "lv_pmos", "bad_ov", "oo1", "vdd", "vdd", "0.5u", "1u", 1, "as MPUO"),
    ("MNOO", "lv_nmos", "bad_ov", "bias_n", "vss", "vss", "1u", "5u", 1, "unit sink"),

    ("MPGUARD", "lv_pmos", "guard", "vref", "vdd", "vdd", "1u", "2u", 1, "on once vdd is 0.3 v above vref"),
    ("MNGUARD", "lv_nmos", "guard", "bias_n", "vss", "vss", "1u", "5u", 1, "unit sink sets the guard level"),

    ("MPNOR0", "lv_pmos", "window_p", "bad_uv", "vdd", "vdd", "1u", "0.13u", 1, "window nor, series pair doubled"),
    ("MPNOR1", "lv_pmos", "window", "bad_ov", "window_p", "vdd", "1u", "0.13u", 1, "series pair doubled"),
    ("MNNOR0", "lv_nmos", "window", "bad_uv", "vss", "vss", "0.5u", "0.13u", 1, "minimum logic device"),
    ("MNNOR1", "lv_nmos", "window", "bad_ov", "vss", "vss", "0.5u", "0.13u", 1, "minimum logic device"),
    ("MPNAND0", "lv_pmos", "all_n", "window", "vdd", "vdd", "0.5u", "0.13u", 1, "window, ok and guard"),
    ("MPNAND1", "lv_pmos", "all_n", "ok", "vdd", "vdd", "0.5u", "0.13u", 1, "minimum logic device"),
    ("MPNAND2", "lv_pmos", "all_n", "guard", "vdd", "vdd", "0.5u", "0.13u", 1, "minimum logic device"),
    ("MNNAND0", "lv_nmos", "all_n", "window", "nand_1", "vss", "1u", "0.13u", 1, "three in series, doubled"),
    ("MNNAND1", "lv_nmos", "nand_1", "ok", "nand_2", "vss", "1u", "0.13u", 1, "three in series, doubled"),
    ("MNNAND2", "lv_nmos", "nand_2", "guard", "vss", "vss", "1u", "0.13u", 1, "three in series, doubled"),
    ("MPOUT", "lv_pmos", "por_ok", "all_n", "vdd", "vdd", "1u", "0.13u", 1, "drives four reset pins"),
    ("MNOUT", "lv_nmos", "por_ok", "all_n", "vss", "vss", "0.5u", "0.13u", 1, "pulls the reset pins low"),
]

WIRES = [("uo1", "2f"), ("oo1", "2f"), ("bad_uv", "2f"), ("bad_ov", "2f"), ("bias_n", "10f"),
         ("ib_por", "5f"), ("utail", "3f"), ("otail", "3f"), ("guard", "2f"), ("por_ok", "5f"),
         ("fb_uv", "5f"), ("fb_ov", "5f"), ("vref", "5f")]


devices = [(KINDS[kind], name, dict(d=drain, g=gate, s=source, b=body), f"w={width}\nl={length}\nng={fingers}", note)
           for name, kind, drain, gate, source, body, width, length, fingers, note in MOS]
devices += [("cp", f"CW_{net}", dict(p=net, m="vss"), capacitance, "wire load" if index == 0 else "")
            for index, (net, capacitance) in enumerate(WIRES)]
emit(sys.argv[1], PORTS, devices)
