# Tag supply macro

This is the supply macro of a passive 915 MHz UHF RFID tag on IHP SG13G2. It turns the antenna's carrier into a trimmed 0.85 V rail for the tag's logic, which must hold within 2% from -4 dBm to 7 dBm of input power while the logic switches on it. A three-stage Dickson multiplier on sg13_hv MOS diodes charges the unregulated rail `vrect`, and a shunt limiter with a sensing stack holds that rail below 3.2 V. A self-cascode subthreshold reference, run from the output, sets the level through a 6-bit rhigh trim ladder, and a single-stage OTA drives an sg13_hv NMOS follower from `vrect` to make `vout`. A window comparator on the same ladder and a small synchronous block release `rst_n` only while the trimmed output is within reach.

```
rf ─► multiplier (3 × pump_stage) ─► vrect ─┬─► regulator (OTA, hv NMOS follower) ─► vout ─► tag logic
           limiter ─────────────────────────┤        ▲ pre-bias until ok                │  out_cap
           rail_cap ────────────────────────┘        │                                  ├─► reference ─► vref, ok
                                                     trim_ladder (fb, fb_uv, fb_ov) ◄───┤
                                                                    por_cmp ─► por_sync ─► rst_n
```

RESULTS

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `rf` | in | carrier | antenna side, through the off-chip L-match |
| `vss` | supply | 0 V | ground |
| `vrect` | out | 2.1 to 3.2 V | unregulated rail |
| `vout` | out | 0.85 V | regulated rail for the tag logic |
| `rst_n` | out | `vout` logic | low while the output is out of reach |
| `clk` | in | `vout` logic | tag clock, for the reset release |
| `trim5` .. `trim0` | in | `vout` logic | trim code, 0 lowest output, 63 highest |

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, one block a file |
| `spice/` | `multiplier`, `core` and `tag_supply`, which only instantiate leaves |
| `rtl/` | `por_sync` in SystemVerilog |
| `tools/` | synthesis script and the Verilog-to-SPICE writer for `por_sync` |
| `tagsupply/` | Python: production trim, L-match design, core characteristic, die trim, ngspice runner |
| `benches/` | ngspice decks and command benches, one for each bench of the sign-off configuration |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests; inputs written here are in `tests/cases/` |
| `doc/` | datasheet, design notes and the design review |

## Tools

The project needs IHP SG13G2 0.3.0 under `PDK_ROOT`, xschem, ngspice 45 with the kit's OSDI models, Yosys, Icarus Verilog, Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list in `signoff/pending`.

## Use

On a fresh machine, two commands do all the set-up and the work:

```
make chain    # the whole chain at typical, -4 and 7 dBm, printing the output error and rst_n
make test     # netlists, synthesis and the pytest tests
```

`make signoff` runs every configuration in `signoff/`, as CI does with `.ci/run`.
