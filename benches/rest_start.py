import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tagsupply import bench, core, spice, trimming

TARGET = bench.TARGET_V
LOAD_OHMS = TARGET / trimming.LOAD_A

# The clock starts at 180 us, once every die that starts has settled, because the bench asks only
# whether rst_n is released and every clock edge costs the transient many steps. A die that has not
# started by 200 us sits on a second operating point, not on a slow start.
CLOCK_START = 180e-6
CONTROL = """save vout rst_n
tran 0.1u 200u uic
meas tran settled_v avg v(vout) from=180u to=200u
meas tran reset_v find v(rst_n) at=200u
print settled_v reset_v"""


def deck(code, rail_v):
    return f"""{bench.supply(code)}

* reset
{bench.reset()}
{bench.clock(start=CLOCK_START)}

* rail ramped from rest behind 100 ohm; the load draws 20 uA at the output's level and nothing at rest
vsupply supply 0 pwl(0 0 {trimming.RAMP_US}u {rail_v:.6g})
rsupply supply vrect 100
rload vout 0 {LOAD_OHMS:.6g}

.control
{CONTROL}
.endc
"""


def main():
    rail_v = float(os.environ["SIGNOFF_VDD"])
    try:
        code = trimming.trim_die("trim")["code"]
        found = spice.run(deck(code, rail_v), "rest")
    except (spice.SimulationError, core.DeliveryError) as error:
        sys.exit(f"rest_start: {error}")
    if "settled_v" not in found or "reset_v" not in found:
        sys.exit("rest_start: no settled output or reset level printed")
    settled = found["settled_v"]
    print(f"trim_code = {code}")
    print(f"settled_v = {settled:.5f}")
    print(f"vout_err_pct = {100 * abs(settled - TARGET) / TARGET:.4f}")
    print(f"unreleased = {int(found['reset_v'] < settled / 2)}")


if __name__ == "__main__":
    main()
