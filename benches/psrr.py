import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tagsupply import spice, trimming

CODE = 32
LOAD_A = 20e-6

REJECTION = """ac dec 10 1 10meg
let rejection_db = -db(v(vout))
meas ac psrr_dc_db find rejection_db at=10
meas ac psrr_1mhz_db find rejection_db at=1meg"""


def main():
    rail_v = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        # the operating point has a second solution with the reference off, so Newton starts from the
        # settled transient's last point at every node
        state = trimming.settled_state(rail_v, CODE, temp_c, LOAD_A, "settled")
        body = trimming.supply_body(rail_v, CODE, temp_c, LOAD_A, control=REJECTION)
        body = body.replace("vrect vrect 0 {rail}", "vrect vrect 0 {rail} ac 1")
        nodesets = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in state.items())
        found = spice.run(f"{body}\n{nodesets}\n", "rejection")
    except spice.SimulationError as error:
        sys.exit(f"psrr: {error}")
    if "psrr_dc_db" not in found or "psrr_1mhz_db" not in found:
        sys.exit("psrr: no rejection printed")
    print(f"vout_v = {state['vout']:.5f}")
    print(f"psrr_dc_db = {found['psrr_dc_db']:.3f}")
    print(f"psrr_1mhz_db = {found['psrr_1mhz_db']:.3f}")


if __name__ == "__main__":
    main()
