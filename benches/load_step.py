import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tagsupply import core, spice, trimming

# the supply settles from its start levels for 150 us before the step, at steps of up to 0.1 us
STEP_CONTROL = """save vout
tran 10n 200u 140u 0.1u
meas tran before_v avg v(vout) from=145u to=150u
meas tran lowest_v min v(vout) from=150u to=200u
let dip_mv = 1000*(before_v - lowest_v)
print dip_mv"""


def main():
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        die = trimming.trim_die("load_step")
        load = "pulse(10u 50u 150u 10n 10n 1 2)"
        body = trimming.supply_body(die["rail_v"], die["code"], temp_c, control=STEP_CONTROL)
        body = body.replace("iload vout 0 {load}", f"iload vout 0 {load}")
        found = spice.run(body, "step")
    except (spice.SimulationError, core.DeliveryError) as error:
        sys.exit(f"load_step: {error}")
    if "dip_mv" not in found:
        sys.exit("load_step: no dip printed")
    print(f"trim_code = {die['code']}")
    print(f"dip_mv = {found['dip_mv']:.3f}")


if __name__ == "__main__":
    main()
