import re
import subprocess
import sys
from pathlib import Path

from tagsupply import bench, core, spice

TRIM_DBM = 0
TRIM_TEMPERATURE_C = 27
LOAD_A = 20e-6
AT_CODE = 32
TARGET_V = 0.85
BITS = 6

CODE_LINE = re.compile(r"^code = (\d+)$", re.MULTILINE)

# the output is read twice, 50 us apart, and must agree within SETTLED_V
READ = """meas tran vout_early find v(vout) at=250u
meas tran vout_dc find v(vout) at=300u
print vout_early vout_dc"""
SETTLE = f"tran 0.2u 300u 240u\n{READ}"
SETTLED_V = 0.2e-3

# A start from rest ramps the rail up in RAMP_US. Its step is held to 0.1 us, since at 0.2 us a
# fast_hot die at -20 C stopped with "timestep too small" where ok rises.
RAMP_US = 10
REST_SETTLE = f"tran 0.1u 300u 240u uic\n{READ}"

NODE_VECTOR = re.compile(r"v\(([\w.\[\]#]+)\)")
HELD_NODE = re.compile(r"vrect|trim\d")


def bit_parameters():
    return "\n".join(f".param bit{bit}={{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}" for bit in range(BITS))


def supply_body(rail_v, code, temp_c, load_a=LOAD_A, control=None, reset=False, rest=False):
    """The supply side fed from a held rail, trim code and load as parameters.

    Every run of one die uses this text with other .param and .temp values and start only, so that
    the mismatch drawn from the seed is the same die. With rest, the rail ramps up from zero and the
    load is the resistor that draws load_a at the target output. Otherwise the rail and the load are
    held from the start, and the transient starts near the regulated state. The default analysis lets
    the supply settle and prints the output at two times. With reset, the window comparator takes the
    reference's reset bias and the synchroniser runs on the bench clock; both follow the supply's
    instances, so the die stays the same.
    """
    trims = " ".join(f"trim{bit}" for bit in reversed(range(BITS)))
    drivers = "\n".join(f"etrim{bit} trim{bit} 0 vout 0 {{bit{bit}}}" for bit in range(BITS))
    analysis = control or (REST_SETTLE if rest else SETTLE)
    reset_bias = "ib_por" if reset else "vout"
    reset_parts = f"\n* reset\n{bench.reset()}\n{bench.clock()}\n" if reset else ""
    if rest:
        feed = f"""vrect vrect 0 pwl(0 0 {RAMP_US}u {{rail}})
rload vout 0 {{{TARGET_V}/load}}"""
        start = ""
    else:
        feed = """vrect vrect 0 {rail}
iload vout 0 {load}"""
        start = """
* The operating point has a second solution with the reference off and the sink pulling the output
* below ground, and Newton finds it from some rails and codes. The transient's initial solution holds
* these levels instead, and the supply settles from there.
.ic v(vout)=0.85 v(vref)=0.416 v(ok)=0.85 v(fb)=0.416 v(xreference.p)=0.48 v(xreference.c)=0.56 v(xreference.g)=0.61
.ic v(xreference.m)=0.1 v(xreference.start)=0 v(xreference.slow)=0.416
.ic v(ib_ota)={rail-0.75} v(xregulator.xota.pmirror)={rail-0.6} v(xregulator.gate)=1.6
.ic v(xregulator.xota.hold)={rail} v(xregulator.xota.release)=0
"""
    return f"""{spice.includes("spice/regulator.spice")}
.param rail={rail_v:.6g} code={code:d} load={load_a:.6g}
.temp {temp_c:g}
{bit_parameters()}
{feed}
xreference vout vref ib_ota {reset_bias} ok 0 reference
xladder vout fb fb_uv fb_ov {trims} 0 trim_ladder
xregulator vrect vref fb ib_ota ok vout 0 regulator
xcap vout 0 out_cap
{drivers}
{reset_parts}{start}
.control
{analysis}
.endc
"""


def run_folder(runs):
    """The folder that spice.run writes into for these arguments."""
    return Path(runs.get("folder") or (spice.environment() or (None, None, Path(".")))[2])


def settled_state(rail_v, code, temp_c, load_a, name, **runs):
    """Every node voltage of the supply side at the end of its settling transient on the held rail, by name.

    Internal nodes of the kit's device models and the held nodes (rail, trim pins) are left out.
    """
    control = f"tran 0.2u 200u 199u\nset filetype=ascii\nwrite {name}.raw"
    spice.run(supply_body(rail_v, code, temp_c, load_a, control=control), name, **runs)
    state = {}
    for vector, value in spice.final_values(run_folder(runs) / f"{name}.raw").items():
        match = NODE_VECTOR.fullmatch(vector)
        if match and "#" not in match[1] and not match[1].startswith("n.") and not HELD_NODE.fullmatch(match[1]):
            state[match[1]] = value
    if "vout" not in state:
        raise spice.SimulationError(f"{name}: the settled state holds no output voltage")
    return state


def held_output(rail_v, code, temp_c, name, rest=False, **runs):
    """Settled output of the supply on a rail held at rail_v, or started from rest on a rail ramped to it."""
    found = spice.run(supply_body(rail_v, code, temp_c, rest=rest), name, **runs)
    if "vout_dc" not in found or "vout_early" not in found:
        raise spice.SimulationError(f"{name}: no output voltage printed")
    if abs(found["vout_dc"] - found["vout_early"]) > SETTLED_V:
        raise spice.SimulationError(f"{name}: the output moved from {found['vout_early']:.5f} to {found['vout_dc']:.5f} V in the last 50 us")
    return found["vout_dc"]


class TrimRefused(spice.SimulationError):
    """The trim script gave no code for the die, whose untrimmed error is kept for the report."""

    def __init__(self, message, untrimmed_pct):
        super().__init__(message)
        self.untrimmed_pct = untrimmed_pct


def production_code(vout_v, at_code, folder):
    """Code picked by the production trim script from one measurement file."""
    reading = Path(folder) / "trim_reading.txt"
    reading.write_text(f"temp_c = {TRIM_TEMPERATURE_C}\ncode = {at_code}\nvout_v = {vout_v:.4f}\n")
    done = subprocess.run([sys.executable, "-m", "tagsupply.trim", str(reading)], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent.parent)
    match = CODE_LINE.search(done.stdout)
    if done.returncode != 0 or not match:
        raise spice.SimulationError(f"trim script failed on {reading}: {done.stderr.strip() or done.stdout.strip()}")
    return int(match[1])


def trim_die(name, **runs):
    """Trim the simulated die as production would, at 27 C and the 0 dBm rail.

    Returns the code, the rail, the untrimmed error in % and the trimmed output in volts.
    """
    rail_v = core.settled_rail(TRIM_DBM, LOAD_A, f"{name}_rail", temp_c=TRIM_TEMPERATURE_C, **runs)
    untrimmed_v = held_output(rail_v, AT_CODE, TRIM_TEMPERATURE_C, f"{name}_untrimmed", **runs)
    untrimmed_pct = 100 * (untrimmed_v - TARGET_V) / TARGET_V
    try:
        code = production_code(untrimmed_v, AT_CODE, run_folder(runs))
    except spice.SimulationError as error:
        raise TrimRefused(str(error), untrimmed_pct) from None
    trimmed_v = held_output(rail_v, code, TRIM_TEMPERATURE_C, f"{name}_trimmed", **runs)
    return {
        "code": code,
        "rail_v": rail_v,
        "untrimmed_pct": untrimmed_pct,
        "trimmed_v": trimmed_v,
    }
