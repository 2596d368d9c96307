import math
from pathlib import Path

from tagsupply import spice

FREQUENCY = 915e6
SOURCE_OHMS = 50.0
STEP = 1 / FREQUENCY / 50

# Held-rail runs settle the pump and match for this many carrier cycles, then average over the rest.
SETTLING_CYCLES = 80
AVERAGED_CYCLES = 40

# The first deck spans the rail window and beyond; each later one splits the interval that brackets the load.
COARSE_LEVELS = (1.5, 2.0, 2.5, 3.0, 3.5)
SPLIT_POINTS = 2
SPLITS = 2


class DeliveryError(RuntimeError):
    pass


def source_amplitude(pin_dbm, source_ohms=SOURCE_OHMS):
    """Peak open-circuit voltage of a source that offers pin_dbm of available power."""
    available = 1e-3 * 10 ** (pin_dbm / 10)
    return math.sqrt(8 * source_ohms * available)


def carrier(pin_dbm):
    """The bench carrier: a 915 MHz sine behind 50 ohm, through the L-match, onto node rf."""
    return f"""{spice.includes("benches/lmatch.inc")}
vcarrier carrier_emf 0 sin(0 {source_amplitude(pin_dbm):.6g} {FREQUENCY:.6g})
rcarrier carrier_emf carrier_source {SOURCE_OHMS:g}
xmatch carrier_source rf lmatch"""


def flat(netlist=None):
    """Whether the core in the netlist is one flat extracted subcircuit, whose inner nets read xmultiplier_n1."""
    if netlist is None:
        given = spice.environment()
        if given is None:
            return False
        netlist = given[1]
    return "xmultiplier_n1" in Path(netlist).read_text().lower()


def initial(rail, path="xcore", netlist=None):
    """.ic cards that start the multiplier's stage outputs and pump nodes near their settled levels.

    rail is a number or the name of a deck parameter; the node names follow the core in the netlist,
    by default the one that signoff gives the bench.
    """
    nodes = {"n1": 2, "n2": 4, "x1.mid": 1, "x2.mid": 3, "x3.mid": 5}
    joiner = "_" if flat(netlist) else "."
    return ".ic " + " ".join(f"v({path}.xmultiplier{joiner}{node.replace('.', joiner)})={{{rail}*{sixths}/6}}" for node, sixths in nodes.items())


def window():
    start = SETTLING_CYCLES / FREQUENCY
    return start, start + AVERAGED_CYCLES / FREQUENCY


def held_deck(pin_dbm, levels, probes=(), netlist=None, temp_c=None):
    """Held-rail runs at each level; each probe's lowest value over a run is printed as low{level}_{probe}."""
    start, stop = window()
    runs = []
    for index, level in enumerate(levels):
        lows = "".join(f"\nmeas tran low{index}_{number} min v({probe})" for number, probe in enumerate(probes))
        printed = "".join(f" low{index}_{number}" for number in range(len(probes)))
        runs.append(f"""alterparam rail={level:.6g}
reset
tran {STEP:.4g} {stop:.6g}
meas tran held{index} avg i(vrail) from={start:.6g} to={stop:.6g}{lows}
print held{index}{printed}""")
    controls = "\n\n".join(runs)
    saved = " ".join(["i(vrail)"] + [f"v({probe})" for probe in probes])
    temperature = "" if temp_c is None else f".temp {temp_c:g}"
    return f"""{carrier(pin_dbm)}
xcore rf vrect 0 core
{temperature}
.param rail={levels[0]:.6g}
vrail vrect 0 {{rail}}
{initial("rail", netlist=netlist)}

.control
save {saved}
{controls}
.endc
"""


def rail_currents(pin_dbm, levels, name, temp_c=None, **runs):
    """Average current that the core delivers into a rail held at each level in turn, from one deck.

    runs passes folder, header and netlist to spice.run outside a signoff bench.
    """
    found = spice.run(held_deck(pin_dbm, levels, netlist=runs.get("netlist"), temp_c=temp_c), name, **runs)
    try:
        return [found[f"held{index}"] for index in range(len(levels))]
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: no average current for level {missing}") from None


def held_lows(pin_dbm, rail_v, probes, name, **runs):
    """Lowest value of each probe over one held-rail run at rail_v, settling included, by probe."""
    found = spice.run(held_deck(pin_dbm, [rail_v], probes, runs.get("netlist")), name, **runs)
    try:
        return {probe: found[f"low0_{number}"] for number, probe in enumerate(probes)}
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: no lowest value for {missing}") from None


def held_rail_current(pin_dbm, rail_v, name, **runs):
    """Average current that the core delivers into a rail held at rail_v, over whole carrier cycles."""
    return rail_currents(pin_dbm, [rail_v], name, **runs)[0]


def crossing(levels, currents, load_a):
    """Rail level at which the delivered current falls to load_a, interpolated linearly.

    The points are sorted by level; the current falls with the rail, and the first falling crossing is taken.
    """
    points = sorted(zip(levels, currents))
    if len(points) < 2:
        raise ValueError("at least two rail levels are needed")
    for (low_v, low_a), (high_v, high_a) in zip(points, points[1:]):
        if low_a >= load_a >= high_a and low_a != high_a:
            return low_v + (low_a - load_a) * (high_v - low_v) / (low_a - high_a)
    return None


def bracket(levels, currents, load_a):
    """The neighbouring pair of levels whose currents straddle load_a."""
    points = sorted(zip(levels, currents))
    for (low_v, low_a), (high_v, high_a) in zip(points, points[1:]):
        if low_a >= load_a >= high_a:
            return low_v, high_v
    return None


def settled_rail(pin_dbm, load_a, name, temp_c=None, **runs):
    """Rail level at which the core delivers load_a at pin_dbm, from nine held-rail runs in three decks.

    Five levels span the window, then twice two more split the interval that brackets the load into
    thirds, and the rail is interpolated linearly across the last interval (about 56 mV wide). At
    -4 dBm, slow_cold, the result lay within 1 mV of a free-running 1 us run (schematic).
    """
    levels = list(COARSE_LEVELS)
    currents = rail_currents(pin_dbm, levels, f"{name}_coarse", temp_c, **runs)
    for split in range(SPLITS):
        found = bracket(levels, currents, load_a)
        if found is None:
            table = ", ".join(f"{level:g} V: {current * 1e6:.2f} uA" for level, current in sorted(zip(levels, currents)))
            if max(currents) < load_a:
                raise DeliveryError(f"the core cannot deliver {load_a * 1e6:g} uA at {pin_dbm:g} dBm at any rail tried ({table})")
            raise DeliveryError(f"the held-rail currents at {pin_dbm:g} dBm do not fall through {load_a * 1e6:g} uA ({table})")
        low, high = found
        split_levels = [low + (high - low) * (index + 1) / (SPLIT_POINTS + 1) for index in range(SPLIT_POINTS)]
        levels += split_levels
        currents += rail_currents(pin_dbm, split_levels, f"{name}_split{split}", temp_c, **runs)
    return crossing(levels, currents, load_a)
