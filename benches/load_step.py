import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tagsupply import core, spice, trimming

# the supply settles from its start levels for 150 us before the step, at steps of up to 0.1 us, and
# the load falls back 50 us after the step, once the output has settled from the dip
STEP_CONTROL = """save vout rst_n
tran 10n 250u 140u 0.1u
meas tran before_v avg v(vout) from=145u to=150u
meas tran released_v find v(rst_n) at=145u
meas tran reset_low_v min v(rst_n) from=150u to=250u
meas tran lowest_v min v(vout) from=150u to=200u
meas tran loaded_v avg v(vout) from=195u to=200u
meas tran highest_v max v(vout) from=200u to=250u
let dip_mv = 1000*(before_v - lowest_v)
let overshoot_mv = 1000*(highest_v - loaded_v)
print dip_mv overshoot_mv released_v reset_low_v before_v"""

LOAD_LINE = "iload vout 0 {load}"


def main():
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        die = trimming.trim_die("load_step")
        load = "pulse(10u 50u 150u 10n 10n 49.99u 1)"
        body = trimming.supply_body(die["rail_v"], die["code"], temp_c, control=STEP_CONTROL, reset=True)
        if body.count(LOAD_LINE) != 1:
            sys.exit(f"load_step: the supply deck has no single line '{LOAD_LINE}' to turn into the step")
        body = body.replace(LOAD_LINE, f"iload vout 0 {load}")
        found = spice.run(body, "step")
    except (spice.SimulationError, core.DeliveryError) as error:
        sys.exit(f"load_step: {error}")
    missing = [name for name in ("dip_mv", "overshoot_mv", "released_v", "reset_low_v") if name not in found]
    if missing:
        sys.exit(f"load_step: no {', '.join(missing)} printed")
    half = found["before_v"] / 2
    if found["released_v"] < half:
        sys.exit(f"load_step: rst_n is {found['released_v']:.3f} V before the step, not released")
    print(f"trim_code = {die['code']}")
    print(f"dip_mv = {found['dip_mv']:.3f}")
    print(f"overshoot_mv = {found['overshoot_mv']:.3f}")
    print(f"reset_fell = {int(found['reset_low_v'] < half)}")


if __name__ == "__main__":
    main()
