from pathlib import Path

from tagsupply import spice

TARGET_V = 0.85
BITS = 6
CLOCK_HZ = 2.56e6
CLOCK_PERIOD = 1 / CLOCK_HZ
CLOCK_OHMS = 1e3
CLOCK_EDGE = 1e-9

# Before the first rising edge the idle logic lets a supply settled for the loaded average lift the
# output, so the edge comes early.
CLOCK_START = 20e-9

SYNC_RTL = Path(__file__).resolve().parents[1] / "build/logic/por_sync.vvp"

# rst_n and the logic are judged only above this output: below it, at slow cold, every node of the
# cells sits at a ratio of leakages (lv threshold up to 0.55 V) and is no logic level
LOGIC_FLOOR_V = 0.45


def trim_pins(code):
    """Trim bits tied through 10 kohm to the output or to ground, as a tag's fuse bank would hold them."""
    return "\n".join(f"rtrim{bit} trim{bit} {'vout' if code >> bit & 1 else '0'} 10k" for bit in range(BITS))


def supply(code):
    """Reference, ladder, regulator and output capacitor on rail vrect, in the order of the trim runs.

    One seed draws the same die only while the instances come in the same order, so the reset blocks
    and any bench parts follow these.
    """
    trims = " ".join(f"trim{bit}" for bit in reversed(range(BITS)))
    return f"""{spice.includes("spice/regulator.spice")}
xreference vout vref ib_ota ib_por ok 0 reference
xladder vout fb fb_uv fb_ov {trims} 0 trim_ladder
xregulator vrect vref fb ib_ota ok vout 0 regulator
xcap vout 0 out_cap
{trim_pins(code)}"""


def reset(clock="clock"):
    """Window comparator as transistors and synchroniser as its RTL, both run from the output."""
    return f"""{spice.includes("benches/reset_rtl.spice")}
xreset vout vref fb_uv fb_ov ib_por ok {clock} rst_n 0 reset_rtl
.model sync_rtl d_cosim simulation="ivlng" sim_args=["{SYNC_RTL}"]"""


def clock(node="clock", start=CLOCK_START):
    """The bench clock: 2.56 MHz at the output's nominal level, 1 ns edges, through 1 kohm."""
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return f"""vclock {node}_source 0 pulse(0 {TARGET_V} {start:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:.6g} {CLOCK_PERIOD:.6g})
rclock {node}_source {node} {CLOCK_OHMS:g}"""
