# Tag supply macro

This is the supply macro of a passive 915 MHz UHF RFID tag on IHP SG13G2. It turns the antenna's carrier into a trimmed 0.85 V rail for the tag's logic, which must hold within 2% from -4 dBm to 7 dBm of input power while the logic switches on it. A three-stage Dickson multiplier on sg13_hv MOS diodes charges the unregulated rail `vrect`, and a shunt limiter with a sensing stack holds that rail below 3.2 V. A reference run from the output sets the level through a 6-bit rhigh trim ladder, and a single-stage OTA drives an sg13_hv NMOS follower from `vrect` to make `vout`. A window comparator on the same ladder and a small synchronous block release `rst_n` only while the trimmed output is within reach. The reference is a self-cascode of an lv NMOS over an sg13_hv NMOS in weak inversion, whose threshold difference stands on an hv PTAT step that cancels its remaining slope, so no resistor sets its level.

```
rf ─► multiplier (3 × pump_stage) ─► vrect ─┬─► regulator (ota ─gate─► follower) ─► vout ─► tag logic
           limiter ─────────────────────────┤        ▲ pre-bias until ok                │  out_cap
           rail_cap ────────────────────────┘        │                                  ├─► reference ─► vref, ok
                                                     trim_ladder (fb, fb_uv, fb_ov) ◄───┤
                                                                    por_cmp ─► por_sync ─► rst_n
```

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

## Results

The figures below come from `signoff run signoff/tagsupply.toml` and `signoff run signoff/core.toml` of commit 5da5527 on 8 cores, at the corners of the locked limits: tt (2.5 V, 27 C), slow_cold (ss, 2.1 V, -20 C, worst-case passives) and fast_hot (ff, 3.2 V, 70 C, best-case passives). The core (`core.toml`, and the core inside every bench that runs it) is simulated from its extracted layout, and every other block from its schematic with estimated wire loads. The reset_guard row runs at tt with 4 samples; its slow_cold and fast_hot figures come from `signoff sim signoff/tagsupply.toml por_ramp --corner X` of the same commit. Rows not met are listed with their reasons in `signoff/pending`, which CI prints. The rows under "own" are the project's, from the design review.

| Row | Limit | tt | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| function_tt, output error, whole chain at -4 and 7 dBm | at most 2% | 0.71% | | | schematic, extracted core | met |
| function, the same at every corner | at most 2% | 0.71% | 1.22% | 0.91% | schematic, extracted core | met |
| vout_trimmed, 8 samples, -20 and 70 C, rail 2.1 and 3.2 V, each started from rest | at most 2% | 0.64% | 0.80% | 0.52% | schematic | met |
| untrimmed_spread, code 32 before trim, 8 samples | within 12% | -3.2 to -0.6% | -2.4 to 0.2% | -5.1 to -2.5% | schematic | met |
| vrect_7dbm, highest rail at 7 dBm | at most 3.2 V | 2.68 V | 2.86 V | 2.56 V | extracted | met |
| limiter_leak at 2.1 V | at most 1 uA | | | 0.28 uA | extracted | met |
| load_step dip, 10 to 50 uA | at most 80 mV | 21.7 mV | 19.9 mV | 24.1 mV | schematic, rail held at the extracted core's 0 dBm level | met |
| phase_margin at 10 and 50 uA | at least 50 deg | 79.8 deg | 82.4 deg | 76.2 deg | schematic | met |
| startup settling, reset parts present | at most 100 us | 39.8 us | 67.5 us | 41.3 us | schematic | met |
| reset_guard, slow ramp, 4 samples | at most 5% | 3.71% | 4.11% | 3.68% | schematic | met |
| quiescent, reference, ladder, regulator and reset | at most 4 uA | 1.96 uA | | | schematic | met |
| logic_bench | 0 failures | 0 | | | RTL and gates | met |
| psrr_dc (stretch), rail 2.1 and 3.2 V | at least 46 dB | 64.5 dB | 64.1 dB | 62.9 dB | schematic | met |
| psrr_1mhz (stretch) | at least 20 dB | 41.1 dB | 35.7 dB | 44.1 dB | schematic | met |
| limiter_clamp (own), rail at 1 mA | at most 3.2 V | 2.70 V | 2.85 V | 2.60 V | extracted | met |
| phase_margin_idle (own), no bench load | at least 45 deg | 71.5 deg | 73.9 deg | 73.1 deg | schematic | met |
| load_step_overshoot (own), 50 back to 10 uA | at most 21 mV | 10.5 mV | 14.3 mV | 9.9 mV | schematic, rail held at the extracted core's 0 dBm level | met |
| load_step_reset (own), rst_n falls in the step | 0 | 0 | 0 | 1 | schematic, rail held at the extracted core's 0 dBm level | open; with the rail fed by the core at 0 dBm, rst_n falls in the step at every corner, which is failing |
| rest_start (own), start from rest, 2.1 V rail, 20 uA, 64 samples | at most 2% | | 0.88% | | schematic | met |
| rest_start_reset (own), rst_n still low 200 us after that start | 0 | | 0 | | schematic | met |
| core_well (own), lowest well or body | at least -0.3 V | -0.12 V | -0.12 V | -0.13 V | extracted | met |
| reference_spread (own), 8 samples | at most 9% | 1.9% | 1.2% | 3.8% | schematic | met |
| reference_drift (own), 27 C to -20 and 70 C | at most 0.8% | 0.54% | 0.58% | 0.47% | schematic | met |
| reference_current (own) | at most 0.5 uA | 0.24 uA | 0.17 uA | 0.35 uA | schematic | met |
| reference_line (own), 0.80 to 0.90 V | at most 0.5 %/V | 0.17 %/V | 0.10 %/V | 0.24 %/V | schematic | met |

The model rows (reset_release, model_vout, model_agreement, vout_m6dbm) and the logic flow rows (logic_slack, logic_route) have no bench yet. The core's own configuration passes: zero DRC errors, an LVS match of 20 devices and 3 ports, and both of its planted faults caught. The ramp, startup and load-step benches run `por_cmp` as transistors and `por_sync` as its RTL through ngspice's d_cosim, since the gates of `por_sync` stop these slow transients (`doc/design_notes.rst`); the quiescent deck and the chain run its gates. On the ramp bench's carrier-loss fall (0.05 V/us) the worst output error with `rst_n` released is 4.4% at tt, 4.6% at slow_cold and 4.3% at fast_hot (4 samples each), the first from the push lifting the output while the rail falls. In the chain runs `rst_n` is released at every corner and power, and the output ripple is about 6 to 7 mV peak to peak. The sign-off of `tagsupply` took 22.8 minutes and 182 CPU minutes, and that of `core` 6.1 minutes and 25 CPU minutes, in a CI run of 28.9 minutes. Summed over each bench's runs, with eight running at once, the 64 rest_start runs took 55.4 minutes, the 48 regulation runs 40.6, the six chain runs 38.1 (7.4 the longest), the four ramp runs 23.1, the three core runs 8.3, the three load-step runs 5.3, the three start-up runs 4.4, the 24 reference runs 2.9, the stability runs 2.0 and the psrr runs 1.3.

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, one block a file |
| `spice/` | `multiplier`, `core`, `regulator` and `tag_supply`, which only instantiate leaves |
| `rtl/` | `por_sync` in SystemVerilog |
| `layout/` | the Magic script that draws `core`, the mending of its rhigh layers and the script of its picture in `doc/` |
| `tools/` | synthesis script, the Verilog-to-SPICE writer for `por_sync`, the merging of extracted fingers |
| `tagsupply/` | Python: production trim, L-match design, core characteristic, die trim, ngspice runner |
| `benches/` | ngspice decks and command benches, one for each bench of the sign-off configuration, and the reset block that the slow transients share |
| `signoff/` | the sign-off configurations (`tagsupply`, and `core` for the drawn core), the locked limits and the list of open items |
| `tests/` | pytest tests; inputs written here are in `tests/cases/`, the planted faults' patches among them |
| `doc/` | datasheet, design notes and the design review |

## Tools

The project needs IHP SG13G2 0.3.0 under `PDK_ROOT`, xschem, Magic, KLayout's Python module, ngspice 45 with the kit's OSDI models and its d_cosim bridge to Icarus, Yosys, Icarus Verilog built with its simulation library, Python 3 and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list in `signoff/pending`.

## Use

On a fresh machine, two commands do all the set-up and the work:

```
make chain    # the whole chain at typical, -4 and 7 dBm, printing the output error and rst_n
make test     # netlists, synthesis and the pytest tests
```

`make signoff` runs every configuration in `signoff/`, as CI does with `.ci/run`.
