import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tagsupply import core, spice

MINIMUM_LOAD = 10e-6
LOADED = 24e-6
INITIALISED_RUN = 0.5e-6

# At 7 dBm the rail meets the clamp within 3 us of carrier-on at every corner.
FROM_ZERO_RUN = 3.0e-6


def free_rail_deck(pin_dbm, stop, rail_v=None):
    """The core charging its own rail against the minimum load, from the settled rail or from zero."""
    if rail_v is None:
        initial, option = "", " uic"
    else:
        initial, option = f"{core.initial(rail_v)}\n.ic v(vrect)={rail_v:.4f}", ""
    return f"""{spice.includes("spice/multiplier.spice", "spice/core.spice")}
{core.carrier(pin_dbm)}
xcore rf vrect 0 core
iload vrect 0 dc {MINIMUM_LOAD:g}
{initial}

.control
save v(vrect)
tran {core.STEP:.4g} {stop:.6g}{option}
meas tran free_rail_max max v(vrect)
meas tran free_rail_end avg v(vrect) from={stop * 0.9:.6g} to={stop:.6g}
print free_rail_max free_rail_end
.endc
"""


def main():
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])

    # the initialised run starts where the run from zero ended
    from_zero = spice.run(free_rail_deck(pin_dbm, FROM_ZERO_RUN), "from_zero")
    initialised = spice.run(free_rail_deck(pin_dbm, INITIALISED_RUN, from_zero["free_rail_end"]), "initialised")
    low_power = core.settled_rail(-4, LOADED, "m4dbm")
    mid_power = core.settled_rail(0, LOADED, "0dbm")

    print(f"vrect_from_zero_max_v = {from_zero['free_rail_max']:.4f}")
    print(f"vrect_from_zero_end_v = {from_zero['free_rail_end']:.4f}")
    print(f"vrect_initialised_max_v = {initialised['free_rail_max']:.4f}")
    print(f"vrect_m4dbm_v = {low_power:.4f}")
    print(f"vrect_0dbm_v = {mid_power:.4f}")
    print(f"vrect_max_v = {max(initialised['free_rail_max'], from_zero['free_rail_max']):.4f}")


if __name__ == "__main__":
    main()
