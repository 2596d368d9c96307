import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tagsupply import core, spice, wells

MINIMUM_LOAD = 10e-6
LOADED = 24e-6
INITIALISED_RUN = 0.5e-6
WINDOW_FLOOR = 2.1

# At 7 dBm the rail meets the clamp within 3 us of carrier-on at every corner.
FROM_ZERO_RUN = 3.0e-6

def body_probes():
    """Every well and body node of the core as the decks name it, from the netlist that signoff gives."""
    given = spice.environment()
    if given is None:
        raise spice.SimulationError("no netlist: run inside a signoff command bench")
    return sorted(wells.body_nodes(wells.subcircuits(given[1].read_text()), "core", "xcore", ["rf", "vrect", "0"]))


def free_rail_deck(pin_dbm, stop, probes, rail_v=None):
    """The core charging its own rail against the minimum load, from the settled rail or from zero."""
    if rail_v is None:
        initial, option = "", " uic"
    else:
        initial, option = f"{core.initial(rail_v)}\n.ic v(vrect)={rail_v:.4f}", ""
    saved = " ".join(f"v({probe})" for probe in probes)
    lows = "".join(f"\nmeas tran low{number} min v({probe})" for number, probe in enumerate(probes))
    printed = "".join(f" low{number}" for number in range(len(probes)))
    return f"""{core.carrier(pin_dbm)}
xcore rf vrect 0 core
iload vrect 0 dc {MINIMUM_LOAD:g}
{initial}

.control
save v(vrect) {saved}
tran {core.STEP:.4g} {stop:.6g}{option}
meas tran free_rail_max max v(vrect)
meas tran free_rail_end avg v(vrect) from={stop * 0.9:.6g} to={stop:.6g}{lows}
print free_rail_max free_rail_end{printed}
.endc
"""


def free_rail(pin_dbm, stop, probes, name, rail_v=None):
    """Figures of one free-running run, and the lowest value of each probe over it."""
    found = spice.run(free_rail_deck(pin_dbm, stop, probes, rail_v), name)
    try:
        return found, {probe: found[f"low{number}"] for number, probe in enumerate(probes)}
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: no lowest value for {missing}") from None


def settled(pin_dbm, name):
    """The rail at which the core delivers the loaded current, or None where it cannot at any rail tried."""
    try:
        return core.settled_rail(pin_dbm, LOADED, name)
    except core.DeliveryError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return None


def main():
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
    nodes = body_probes()
    probes = [node for node in nodes if node != "0"]

    # the initialised run starts where the run from zero ended
    from_zero, zero_lows = free_rail(pin_dbm, FROM_ZERO_RUN, probes, "from_zero")
    initialised, initialised_lows = free_rail(pin_dbm, INITIALISED_RUN, probes, "initialised", from_zero["free_rail_end"])
    rails = {-4: settled(-4, "m4dbm"), 0: settled(0, "0dbm")}

    # wells over the settled -4 and 0 dBm rails, or over the window's floor where the core cannot hold the load
    runs = [zero_lows, initialised_lows]
    for power, rail in rails.items():
        runs.append(core.held_lows(power, WINDOW_FLOOR if rail is None else rail, probes, f"{'m4' if power < 0 else '0'}dbm_wells"))
    lows = {probe: min(run[probe] for run in runs) for probe in probes}
    if "0" in nodes:
        lows["0"] = 0.0

    print(f"vrect_from_zero_max_v = {from_zero['free_rail_max']:.4f}")
    print(f"vrect_from_zero_end_v = {from_zero['free_rail_end']:.4f}")
    print(f"vrect_initialised_max_v = {initialised['free_rail_max']:.4f}")
    for power, name in ((-4, "m4dbm"), (0, "0dbm")):
        print(f"delivers_{name} = {int(rails[power] is not None)}")
        if rails[power] is not None:
            print(f"vrect_{name}_v = {rails[power]:.4f}")
    print(f"vrect_max_v = {max(initialised['free_rail_max'], from_zero['free_rail_max']):.4f}")
    for node in sorted(lows):
        print(f"{wells.figure_name(node)} = {lows[node]:.4f}")
    print(f"well_min_v = {wells.lowest(lows)[1]:.4f}")


if __name__ == "__main__":
    main()
