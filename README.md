# Tag supply macro

This is the supply macro of a passive 915 MHz UHF RFID tag on IHP SG13G2. It turns the antenna's carrier into a trimmed 0.85 V rail for the tag's logic, which must hold within 2% from -4 dBm to 7 dBm of input power while the logic switches on it. A three-stage Dickson multiplier on sg13_hv MOS diodes charges the unregulated rail `vrect`, and a shunt limiter with a sensing stack holds that rail below 3.2 V. A reference run from the output sets the level through a 6-bit rhigh trim ladder, and a single-stage OTA drives an sg13_hv NMOS follower from `vrect` to make `vout`. A window comparator on the same ladder and a small synchronous block release `rst_n` only while the trimmed output is within reach. The reference is a self-cascode of an lv NMOS over an sg13_hv NMOS in weak inversion, whose threshold difference stands on an hv PTAT step that cancels its remaining slope, so no resistor sets its level.

```
rf ─► multiplier (3 × pump_stage) ─► vrect ─┬─► regulator (ota ─gate─► follower) ─► vout ─► tag logic
           limiter ─────────────────────────┤        ▲ pre-bias until ok                │  out_cap
           rail_cap ────────────────────────┘        │                                  ├─► reference ─► vref, ok
                                                     trim_ladder (fb, fb_uv, fb_ov) ◄───┤
                                                                    por_cmp ─► por_sync ─► rst_n
```

## Results

The figures below come from one whole `.ci/run` of commit 02c1bb7 in a fresh clone, whose `signoff run signoff/tagsupply.toml` ran on the schematics with estimated wire loads (no extracted layout yet), at the corners of the locked limits: tt (2.5 V, 27 C), slow_cold (ss, 2.1 V, -20 C) and fast_hot (ff, 3.2 V, 70 C). Every figure is a schematic figure. Rows not met are listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| function_tt, output error, whole chain at -4 and 7 dBm | at most 2% | 0.45% | | | met |
| function, the same at every corner | at most 2% | 0.45% | 0.64% | 2.52% | open |
| vout_trimmed, 8 mismatch samples, -20 and 70 C | at most 2% | 0.97% | 0.60% (8 of 16 runs trimmed) | 2.28% (10 of 16 runs trimmed) | open |
| untrimmed_spread, output at code 32 before trim | within 12% | -2.4 to 6.3% | 10.6 to 19.5% | -13.4 to -5.0% | open |
| vrect_7dbm, highest rail at 7 dBm | at most 3.2 V | 2.84 V | 2.98 V | 2.73 V | met on the schematic; the core is not drawn yet |
| limiter_leak at 2.1 V | at most 1 uA | | | 0.68 uA | met |
| limiter_clamp (own row), rail at 1 mA | at most 3.2 V | 2.95 V | 3.08 V | 2.87 V | met |
| load_step dip, 10 to 50 uA | at most 80 mV | 40.6 mV | 36.9 mV | 42.3 mV | met |
| phase_margin at 10 and 50 uA | at least 50 deg | 65.1 deg | 72.8 deg | 54.1 deg | met |
| startup settling | at most 100 us | 70.5 us | 123.5 us | 77.2 us | open |
| reset_guard, slow ramp with 4 mismatch samples | at most 5% | no figure | | | open |
| quiescent | at most 4 uA | 1.40 uA | | | met, without the reset parts |
| psrr_dc (stretch), rail 2.1 and 3.2 V | at least 46 dB | 61.8 dB | 59.2 dB | 60.0 dB | met |
| psrr_1mhz (stretch) | at least 20 dB | 46.5 dB | 45.6 dB | 47.0 dB | met |
| logic_bench | 0 failures | 0 | | | met |

The chain's output ripple is 5.7 to 6.8 mV peak to peak at the three corners, and `rst_n` is released at the end of every chain run. The reset ramp bench (row reset_guard) stops in every run: ngspice stops with "timestep too small" when the reset flip-flops switch, which `doc/design_notes.rst` traces to the kit's flip-flop cells at a 20 ns maximum step. The model rows and the logic flow rows have no bench yet. The whole `.ci/run` took 8.2 minutes on 8 cores. The benches took 61 CPU minutes: 35 in the six chain runs (7.7 minutes the longest), 14 in the 48 regulation runs, 6 in the four ramp runs and 4 in the core runs.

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
| `spice/` | `multiplier`, `core`, `regulator` and `tag_supply`, which only instantiate leaves |
| `rtl/` | `por_sync` in SystemVerilog |
| `layout/` | the Magic script that draws `core`, the mending of its rhigh layers and the script of its picture in `doc/` |
| `tools/` | synthesis script, the Verilog-to-SPICE writer for `por_sync`, the merging of extracted fingers |
| `tagsupply/` | Python: production trim, L-match design, core characteristic, die trim, ngspice runner |
| `benches/` | ngspice decks and command benches, one for each bench of the sign-off configuration |
| `signoff/` | the sign-off configurations (`tagsupply`, and `core` for the drawn core), the locked limits and the list of open items |
| `tests/` | pytest tests; inputs written here are in `tests/cases/`, the planted faults' patches among them |
| `doc/` | datasheet, design notes and the design review |

## Tools

The project needs IHP SG13G2 0.3.0 under `PDK_ROOT`, xschem, Magic, KLayout's Python module, ngspice 45 with the kit's OSDI models, Yosys, Icarus Verilog, Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list in `signoff/pending`.

## Use

On a fresh machine, two commands do all the set-up and the work:

```
make chain    # the whole chain at typical, -4 and 7 dBm, printing the output error and rst_n
make test     # netlists, synthesis and the pytest tests
```

`make signoff` runs every configuration in `signoff/`, as CI does with `.ci/run`.
