import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tagsupply import spice, trimming

CODE = 32

LOOP = """ac dec 40 10 100meg
let loop = -v(gate)/v(gate_follower)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac phase_10hz_deg find loop_phase at=10
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_at_unity
print pm_deg"""


def open_loop(rail_v, temp_c, load_a):
    """The supply with the loop opened on the gate between the ota and follower leaves."""
    trims = " ".join(f"trim{bit}" for bit in reversed(range(trimming.BITS)))
    drivers = "\n".join(f"etrim{bit} trim{bit} 0 vout 0 {{bit{bit}}}" for bit in range(trimming.BITS))
    return f""".param rail={rail_v:.6g} code={CODE:d} load={load_a:.6g}
.temp {temp_c:g}
{trimming.bit_parameters()}
vrect vrect 0 {{rail}}
iload vout 0 {{load}}
xreference vout vref ib_ota vout ok 0 reference
xladder vout fb fb_uv fb_ov {trims} 0 trim_ladder
xota vrect vref fb ib_ota ok tail gate vout 0 ota
xfollower vrect gate_follower vout tail 0 follower
xcap vout 0 out_cap
{drivers}

* closed at dc through 1 gohm, open in ac: the test signal drives the follower's gate, and the ota's
* gate capacitor stays on the ota side
rbreak gate gate_follower 1g
cbreak gate_follower probe 1
vprobe probe 0 0 ac 1

.control
{LOOP}
.endc
"""


def nodesets(state):
    """The settled supply's node voltages under the names of the open-loop deck."""
    lines = []
    for node, value in state.items():
        name = node.replace("xregulator.xota.", "xota.").replace("xregulator.xfollower.", "xfollower.")
        if name == "xregulator.gate":
            lines.append(f".nodeset v(gate)={value:.9g} v(gate_follower)={value:.9g}")
        elif name == "xregulator.tail":
            lines.append(f".nodeset v(tail)={value:.9g}")
        elif not name.startswith("xregulator."):
            lines.append(f".nodeset v({name})={value:.9g}")
    return "\n".join(lines)


def main():
    rail_v = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    load = os.environ.get("SIGNOFF_ILOAD_UA", os.environ.get("SIGNOFF_iload_ua"))
    if load is None:
        sys.exit("stability: no load given (parameter iload_ua)")
    load_a = float(load) * 1e-6
    try:
        # the operating point has a second solution with the reference off, so Newton starts from the
        # settled transient's last point at every node
        state = trimming.settled_state(rail_v, CODE, temp_c, load_a, "settled")
        found = spice.run(f"{open_loop(rail_v, temp_c, load_a)}\n{nodesets(state)}\n", "loop")
    except spice.SimulationError as error:
        sys.exit(f"stability: {error}")
    missing = [name for name in ("pm_deg", "phase_10hz_deg", "dc_gain_db") if name not in found]
    if missing:
        sys.exit(f"stability: {', '.join(missing)} not printed")
    print(f"vout_v = {state['vout']:.5f}")
    print(f"dc_gain_db = {found['dc_gain_db']:.2f}")
    print(f"phase_10hz_deg = {found['phase_10hz_deg']:.2f}")
    print(f"pm_deg = {found['pm_deg']:.2f}")


if __name__ == "__main__":
    main()
