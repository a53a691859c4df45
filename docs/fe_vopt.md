# Ferroelectric study, part 2: fin scaling, V_opt, power and the V_opt library (figures of the full run)

"NCFET to Rescue Technology Scaling: Opportunities and Challenges", Sections IV-A and IV-B, on the
kit's NAND2xp5, OR2x2, INVx1 and BUFx2 (plain netlists, TT, ngspice 45), the layer at 2 nm (the
thickest thickness part 1 kept at cell level) with zeta = 1e-3 Ohm*m, every s of the
specification's fin_scale_s, supplies from V_match,p (0.6596 V) in steps of vdd_step_V (0.01 V).
Run on 2026-12-18 with the code of commit 24c7d26, 4 Dask workers on a shared 8-core machine:

```sh
ICMIL_BUILD=<build> python -m icmil.fe.part2 --sample full --thickness 2 --jobs 5   # V_match,p at 2 nm
ICMIL_BUILD=<build> python -m icmil.fe.vopt --sample full --jobs 4                  # search, power, library
ICMIL_BUILD=<build> python -m icmil.gates.fe_reference --sample full --quantities vopt --jobs 3
ICMIL_BUILD=<build> python -m icmil.gates.fe_library --sample full --jobs 3
ICMIL_BUILD=<build> python -m icmil.gates.fe_library_tools --sample full
python docs/fe_table.py <build>/fe/full/vopt.json                                   # the tables below
```

## What the kit's model gives

- **Fin scaling does not help on this model.** At every supply and for every cell, s = 1 (the kit's
  own fins) has the smallest worst-delay ratio or, where several designs are iso-delay, the least
  power; OR2x2 at s = 1.5 is the one exception in ratio (x1.106 against x1.128 at V_match,p, x1.078
  against x1.091 one step up) and costs 12 % more power. More n fins make the worst arc slower
  (measured at 320 ps, the smallest load, V_match,p, s = 1 against s = 2): NAND2xp5 A's output
  fall goes from 24.2 to 12.3 ps but its rise from 44.9 to 56.1 ps (the stronger pull-down fights
  the pull-up longer while the slow input crosses); INVx1's rise from 38.7 to 44.2 ps; in OR2x2,
  whose first stage's pull-down grows too, pin B's output fall from 53.8 to 63.4 ps. The paper's device needed s = 3 because
  its n-NCFET was much weaker than its p-NCFET (V_match 0.52 V against 0.47 V); on the kit's model
  the two gain alike (V_match,n 0.6593 V, V_match,p 0.6596 V, docs/fe_study_part2.md), so there is
  no imbalance for fins to correct.
- **V_opt is at or one step above V_match,p** for every cell, and every cell saves power at
  iso-delay: NAND2xp5 -14.5 %, OR2x2 -8.0 %, INVx1 -21.3 %, BUFx2 -8.4 % (total power at the
  worst-case condition, against the plain cell at 0.7 V). Unlike the paper (its OR2x2 consumed
  more in both optimised designs), OR2x2 saves power here: with balanced devices its two stages
  need no extra fins.
- **The deciding point** is, for every cell, the largest input slew (320 ps) at the smallest load
  of the cell's grid, as the paper found ("high t_slew and low C_load"); the full 7x7 grid at each
  V_opt design holds 49/49 points within iso_delay_rel, so no second search round ran.
- **Power beside Table II.** The project's power (supply energy per output transition x 0.1 per ns +
  leakage) is tens of nW; the paper's Table II lists tenths of nW for the same cells: a different
  definition (the paper does not state its toggle rate or which energy it counts), so only the
  changes compare. Where the paper's NAND2 design at s = 3 and 0.57 V consumed more than FinFET on
  the fall arcs (+210 %, +117 %), the V_opt designs here consume less on every arc.

### NAND2xp5: the search (worst delay ratio to the plain cell at the nominal supply at the decision points / total power in nW; * iso-delay; best s per supply in bold)

| supply (V) | s=1 | s=1.5 | s=2 | s=2.5 | s=3 | s=3.5 | s=4 | s=4.5 | s=5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.6596 | **x1.102 / 18.54** | x1.297 / 22.00 | x1.376 / 23.51 | x1.512 / 26.40 | x1.572 / 27.72 | x1.752 / 30.22 | x1.844 / 31.43 | x2.028 / 33.78 | x2.120 / 34.89 |
| 0.6696 | **x1.071* / 20.12** | x1.268 / 23.94 | x1.349 / 25.59 | x1.486 / 28.69 | x1.545 / 30.14 | x1.724 / 32.80 | x1.814 / 34.09 | x1.995 / 36.64 | x2.086 / 37.78 |
| 0.6796 | **x1.043* / 21.85** | x1.242 / 26.08 | x1.323 / 27.89 | x1.462 / 31.17 | x1.524 / 32.70 | x1.698 / 35.71 | x1.787 / 37.09 | x1.965 / 39.71 | x2.054 / 41.07 |

V_opt 0.6696 V, s = 1; deciding point [320.0, 0.36] (slew ps, load fF), worst ratio x1.071; full grid 49/49 within iso_delay_rel; stop: the best iso-delay power rose at 0.6796 V (21.8539 nW against 20.1187 nW).

### OR2x2: the search (worst delay ratio to the plain cell at the nominal supply at the decision points / total power in nW; * iso-delay; best s per supply in bold)

| supply (V) | s=1 | s=1.5 | s=2 | s=2.5 | s=3 | s=3.5 | s=4 | s=4.5 | s=5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.6596 | x1.128 / 63.02 | **x1.106 / 70.23** | x1.191 / 77.15 | x1.266 / 83.90 | x1.335 / 90.55 | x1.399 / 97.12 | x1.457 / 103.63 | x1.513 / 110.09 | x1.566 / 116.50 |
| 0.6696 | **x1.091* / 66.22** | x1.078* / 73.94 | x1.163 / 81.32 | x1.238 / 88.51 | x1.306 / 95.57 | x1.370 / 102.54 | x1.428 / 109.43 | x1.483 / 116.27 | x1.535 / 123.04 |
| 0.6796 | **x1.057* / 69.63** | x1.052* / 77.91 | x1.138 / 85.79 | x1.213 / 93.44 | x1.281 / 100.95 | x1.343 / 108.34 | x1.402 / 115.64 | x1.456 / 122.86 | x1.507 / 130.02 |

V_opt 0.6696 V, s = 1; deciding point [320.0, 1.44] (slew ps, load fF), worst ratio x1.091; full grid 49/49 within iso_delay_rel; stop: the best iso-delay power rose at 0.6796 V (69.6290 nW against 66.2192 nW).

### INVx1: the search (worst delay ratio to the plain cell at the nominal supply at the decision points / total power in nW; * iso-delay; best s per supply in bold)

| supply (V) | s=1 | s=1.5 | s=2 | s=2.5 | s=3 | s=3.5 | s=4 | s=4.5 | s=5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.6596 | **x1.098* / 26.71** | x1.209 / 30.05 | x1.253 / 31.44 | x1.327 / 33.87 | x1.359 / 34.96 | x1.415 / 36.96 | x1.441 / 37.89 | x1.488 / 39.62 | x1.510 / 40.44 |
| 0.6696 | **x1.061* / 28.79** | x1.178 / 32.58 | x1.224 / 34.14 | x1.300 / 36.87 | x1.333 / 38.09 | x1.392 / 40.31 | x1.418 / 41.34 | x1.466 / 43.26 | x1.488 / 44.17 |

V_opt 0.6596 V, s = 1; deciding point [320.0, 0.72] (slew ps, load fF), worst ratio x1.098; full grid 49/49 within iso_delay_rel; stop: the best iso-delay power rose at 0.6696 V (28.7923 nW against 26.7053 nW).

### BUFx2: the search (worst delay ratio to the plain cell at the nominal supply at the decision points / total power in nW; * iso-delay; best s per supply in bold)

| supply (V) | s=1 | s=1.5 | s=2 | s=2.5 | s=3 | s=3.5 | s=4 | s=4.5 | s=5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.6596 | **x1.114 / 59.71** | x1.202 / 66.41 | x1.281 / 72.89 | x1.351 / 79.24 | x1.415 / 85.52 | x1.474 / 91.73 | x1.529 / 97.90 | x1.581 / 104.02 | x1.630 / 110.10 |
| 0.6696 | **x1.079* / 62.65** | x1.169 / 69.81 | x1.248 / 76.72 | x1.318 / 83.48 | x1.382 / 90.15 | x1.441 / 96.74 | x1.495 / 103.27 | x1.547 / 109.74 | x1.595 / 116.17 |
| 0.6796 | **x1.048* / 65.78** | x1.139 / 73.44 | x1.218 / 80.81 | x1.288 / 88.01 | x1.352 / 95.11 | x1.410 / 102.09 | x1.464 / 109.01 | x1.515 / 115.86 | x1.563 / 122.64 |

V_opt 0.6696 V, s = 1; deciding point [320.0, 1.44] (slew ps, load fF), worst ratio x1.079; full grid 49/49 within iso_delay_rel; stop: the best iso-delay power rose at 0.6796 V (65.7752 nW against 62.6506 nW).

### Power at the worst-case condition (largest slew, smallest load), per pin and output edge

| cell | pin | edge | plain 0.7 V: fJ / nW | V_opt design: V, s, fJ / nW | paper Table II: FinFET 0.7 V / its chosen design (nW) |
|---|---|---|---|---|---|
| NAND2xp5 | A | rise | 0.4354 / 43.575 | 0.6696, 1, 0.3985 / 39.874 | 0.7136 / 0.468 |
| NAND2xp5 | A | fall | 0.0562 / 5.650 | 0.6696, 1, 0.0310 / 3.118 | 0.4154 / 0.082 |
| NAND2xp5 | B | rise | 0.3818 / 38.213 | 0.6696, 1, 0.3396 / 33.984 | 0.5403 / 0.219 |
| NAND2xp5 | B | fall | 0.0668 / 6.712 | 0.6696, 1, 0.0348 / 3.499 | 0.4911 / 0.153 |
| OR2x2 | A | rise | 0.9743 / 97.532 | 0.6696, 1, 0.8814 / 88.194 | 0.4754 / 0.509 |
| OR2x2 | A | fall | 0.4839 / 48.488 | 0.6696, 1, 0.4703 / 47.085 | 0.5428 / 1.157 |
| OR2x2 | B | rise | 0.9772 / 97.824 | 0.6696, 1, 0.8827 / 88.325 | 0.4187 / 0.401 |
| OR2x2 | B | fall | 0.4398 / 44.079 | 0.6696, 1, 0.4122 / 41.272 | 0.5689 / 0.976 |
| INVx1 | A | rise | 0.6017 / 60.202 | 0.6596, 1, 0.5100 / 51.016 | - |
| INVx1 | A | fall | 0.0766 / 7.691 | 0.6596, 1, 0.0238 / 2.395 | - |
| BUFx2 | A | rise | 0.9782 / 97.918 | 0.6696, 1, 0.8892 / 88.974 | - |
| BUFx2 | A | fall | 0.3878 / 38.872 | 0.6696, 1, 0.3628 / 36.327 | - |

### Total power of each cell (mean over arcs and edges at the worst-case condition x toggle rate + mean leakage)

| cell | plain at the nominal supply (nW) | V_opt design (nW) | change |
|---|---|---|---|
| NAND2xp5 | 23.538 | 20.119 | -14.5 % |
| OR2x2 | 71.981 | 66.219 | -8.0 % |
| INVx1 | 33.947 | 26.705 | -21.3 % |
| BUFx2 | 68.395 | 62.651 | -8.4 % |

### The V_opt library

Supply 0.6696 V (the cells' V_opt weighted by occurrence: {'NAND2xp5_ASAP7_75t_R': 25, 'OR2x2_ASAP7_75t_R': 12, 'INVx1_ASAP7_75t_R': 15, 'BUFx2_ASAP7_75t_R': 0}, mean 0.6667 V, set onto the search's supply grid); s: NAND2xp5 1, OR2x2 1, INVx1 1, BUFx2 1; full grid at that supply: NAND2xp5 49/49 (worst x1.071), OR2x2 49/49 (worst x1.091), INVx1 49/49 (worst x1.061), BUFx2 49/49 (worst x1.079).

## Gates on these results

From `make fe-study` (FE_SAMPLE=full) on a fresh clone of commit 9610f46, 2026-12-18, `taskset -c 2-7`,
JOBS=4 on a shared machine: it ran to its end (exit 0) in about 75 minutes (part 1, part 2, the V_opt
search and library, then the gates); its V_opt results and library equal the run above (the library
file byte for byte):

- `fe_reference` (part 1, part 2 and the `vopt` quantity: the search's runs at the V_opt and library
  designs and the plain cells, at the four grid corners, against the reference's own runs with its own
  fin scaling): PASS, 1529/1529 items; worst: BUFx2 A energy at 5 ps, 92.16 fF, plain, fall, 0.3318
  against 0.3226 fJ (error 0.0092 fJ, allowed 0.02 fJ, the project's own floor for energies).
- `fe_library` (the V_opt library against the reference: unseen points by the unseen gate's
  Latin-hypercube draw, every interval of both axes, and every pin capacitance): PASS, 186 judged
  items, verdict figure 0.574 (NAND2xp5 B->Y cell_fall at 222.1 ps, 2.334 fF: 58.73 against
  60.46 ps, bound 3.02 ps); pin capacitance within 5e-5 fF. (With the gate's own earlier draw, before
  it took the unseen gate's: 0.540.) The kit median does not apply (no shipped table exists for a
  ferroelectric cell).
- `fe_library_tools`: OpenSTA reads `icmil_fe_vopt_TT_plain.lib` with no message; Yosys maps
  `tests/cases/map_cmp2.v` and `map_parity_maj.v` onto it (INVx1, NAND2xp5, OR2x2) and proves both
  equal.

Not run: the extracted netlists (on the unmet list), other thicknesses than 2 nm for V_opt, the
FF and SS corners.
