# Ferroelectric study, part 2 (first items): figures of the full run

V_match, the pin capacitance with the layer and the NAND2/OR2 imbalance, TT, plain netlists,
zeta = 1e-3 Ohm*m, the kept thicknesses of part 1 (docs/fe_study.md), ngspice 45, 2026-12-17,
with the code of commit f9d4d27 (its successor 893b4ec adds only this file and a README line; 3 workers, `taskset -c 4-7`):

```sh
ICMIL_BUILD=<build> python -m icmil.fe.part2 --sample full --jobs 3
ICMIL_BUILD=<build> python -m icmil.gates.fe_reference --sample full --jobs 3 --quantities v_match pin_cap imbalance
python docs/fe_table.py <build>/fe/full/part2.json                            # the tables below
```

The gate passed: 1092 of 1092 items (8 V_match, 8 asymmetry, 260 pin-capacitance runs, 816
imbalance delays) within their bounds against the reference's own static V_match, pin-capacitance
and delay runs. Worst per quantity: V_match n at 2 nm 1.9 uV off (allowed 10 mV, the specification's
vdd_step_V); pin capacitance NAND2xp5 A rise at 2 nm and V_match,p 0.3156 against 0.3156 fF
(0.05 aF off, allowed 0.02 fF); imbalance NAND2xp5 A fall at slew 80 ps, load 0.36 fF, 2 nm and
V_match,p 14.80 against 14.62 ps (allowed 2 ps).

## Findings

* On the kit's model the n and p devices gain alike: V_match n and p differ by 0.08-0.31 mV at 0.5-2
  nm (0.6593 V and 0.6596 V at 2 nm), and each type carries 99.9-100.1 % of its plain on-current at
  the other's V_match. The paper's device needed 0.52 V (n) and 0.47 V (p) ("NCFET to Rescue
  Technology Scaling", Section III-B); its n device carried 11.6 uA at the p device's V_match.
* The layer raises every pin's capacitance by 3.5-4 % at 0.5 nm and 15.8-18.4 % at 2 nm, at the nominal
  supply and at V_match,p alike (the gain formula's series capacitance 1/(1 - C_int/|C_fe|) is about
  1.19 at 2 nm).
* The imbalance is weak: at the worst-case point (320 ps, smallest load) NAND2xp5 pin B fall is 21 %
  slower with the layer at V_match,p than the plain cell at 0.7 V, its other edges 9-14 %, OR2x2's
  8-13 %; at the best-case point (5 ps) 1-5 %. The paper's NAND2 pin B fall was 96 % slower at its
  V_match,p (Table I). Pin B fall is still the largest shift of NAND2xp5, as in the paper. Of the 49
  grid points per pin and edge, NAND2xp5 keeps 191 of 196 within iso_delay_rel (10 %) of the plain
  cell, OR2x2 190 of 196 (the paper: 113 and 34 of 196, Section IV-C).

### V_match (supply at which the device with its layer carries the plain device's on-current at VDD)

| t (nm) | V_match n (V) | V_match p (V) | n - p (mV) | I_ON n at V_match,p | I_ON p at V_match,n |
|---|---|---|---|---|---|
| 0.5 | 0.6901 | 0.6901 | -0.08 | 100.03 % | 99.97 % |
| 1 | 0.6800 | 0.6801 | -0.16 | 100.05 % | 99.94 % |
| 1.7 | 0.6656 | 0.6658 | -0.27 | 100.09 % | 99.90 % |
| 2 | 0.6593 | 0.6596 | -0.31 | 100.11 % | 99.88 % |

Beside "NCFET to Rescue Technology Scaling: Opportunities and Challenges", Section III-B (its device and thickness): V_match n 0.52 V, p 0.47 V.

### Pin capacitance with the layer (Liberty-style: the larger edge, the greatest side state), fF

| cell | pin | t (nm) | supply | with layer | plain, same supply | rise |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | 0.5 | nominal 0.7000 V | 0.3500 | 0.3374 | x1.037 |
| INVx1_ASAP7_75t_R | A | 0.5 | v_match_p 0.6901 V | 0.3467 | 0.3342 | x1.038 |
| INVx1_ASAP7_75t_R | A | 1 | nominal 0.7000 V | 0.3635 | 0.3374 | x1.077 |
| INVx1_ASAP7_75t_R | A | 1 | v_match_p 0.6801 V | 0.3566 | 0.3306 | x1.079 |
| INVx1_ASAP7_75t_R | A | 1.7 | nominal 0.7000 V | 0.3844 | 0.3374 | x1.139 |
| INVx1_ASAP7_75t_R | A | 1.7 | v_match_p 0.6658 V | 0.3716 | 0.3250 | x1.144 |
| INVx1_ASAP7_75t_R | A | 2 | nominal 0.7000 V | 0.3942 | 0.3374 | x1.168 |
| INVx1_ASAP7_75t_R | A | 2 | v_match_p 0.6596 V | 0.3785 | 0.3223 | x1.175 |
| NAND2xp5_ASAP7_75t_R | A | 0.5 | nominal 0.7000 V | 0.2913 | 0.2811 | x1.036 |
| NAND2xp5_ASAP7_75t_R | A | 0.5 | v_match_p 0.6901 V | 0.2889 | 0.2788 | x1.036 |
| NAND2xp5_ASAP7_75t_R | A | 1 | nominal 0.7000 V | 0.3023 | 0.2811 | x1.075 |
| NAND2xp5_ASAP7_75t_R | A | 1 | v_match_p 0.6801 V | 0.2973 | 0.2764 | x1.076 |
| NAND2xp5_ASAP7_75t_R | A | 1.7 | nominal 0.7000 V | 0.3193 | 0.2811 | x1.136 |
| NAND2xp5_ASAP7_75t_R | A | 1.7 | v_match_p 0.6658 V | 0.3098 | 0.2726 | x1.137 |
| NAND2xp5_ASAP7_75t_R | A | 2 | nominal 0.7000 V | 0.3273 | 0.2811 | x1.164 |
| NAND2xp5_ASAP7_75t_R | A | 2 | v_match_p 0.6596 V | 0.3156 | 0.2709 | x1.165 |
| NAND2xp5_ASAP7_75t_R | B | 0.5 | nominal 0.7000 V | 0.2891 | 0.2782 | x1.039 |
| NAND2xp5_ASAP7_75t_R | B | 0.5 | v_match_p 0.6901 V | 0.2860 | 0.2751 | x1.039 |
| NAND2xp5_ASAP7_75t_R | B | 1 | nominal 0.7000 V | 0.3008 | 0.2782 | x1.081 |
| NAND2xp5_ASAP7_75t_R | B | 1 | v_match_p 0.6801 V | 0.2943 | 0.2718 | x1.083 |
| NAND2xp5_ASAP7_75t_R | B | 1.7 | nominal 0.7000 V | 0.3188 | 0.2782 | x1.146 |
| NAND2xp5_ASAP7_75t_R | B | 1.7 | v_match_p 0.6658 V | 0.3069 | 0.2666 | x1.151 |
| NAND2xp5_ASAP7_75t_R | B | 2 | nominal 0.7000 V | 0.3272 | 0.2782 | x1.176 |
| NAND2xp5_ASAP7_75t_R | B | 2 | v_match_p 0.6596 V | 0.3127 | 0.2642 | x1.184 |
| OR2x2_ASAP7_75t_R | A | 0.5 | nominal 0.7000 V | 0.2766 | 0.2668 | x1.037 |
| OR2x2_ASAP7_75t_R | A | 0.5 | v_match_p 0.6901 V | 0.2739 | 0.2641 | x1.037 |
| OR2x2_ASAP7_75t_R | A | 1 | nominal 0.7000 V | 0.2872 | 0.2668 | x1.076 |
| OR2x2_ASAP7_75t_R | A | 1 | v_match_p 0.6801 V | 0.2812 | 0.2613 | x1.076 |
| OR2x2_ASAP7_75t_R | A | 1.7 | nominal 0.7000 V | 0.3034 | 0.2668 | x1.137 |
| OR2x2_ASAP7_75t_R | A | 1.7 | v_match_p 0.6658 V | 0.2923 | 0.2569 | x1.138 |
| OR2x2_ASAP7_75t_R | A | 2 | nominal 0.7000 V | 0.3110 | 0.2668 | x1.165 |
| OR2x2_ASAP7_75t_R | A | 2 | v_match_p 0.6596 V | 0.2973 | 0.2549 | x1.166 |
| OR2x2_ASAP7_75t_R | B | 0.5 | nominal 0.7000 V | 0.2872 | 0.2775 | x1.035 |
| OR2x2_ASAP7_75t_R | B | 0.5 | v_match_p 0.6901 V | 0.2847 | 0.2751 | x1.035 |
| OR2x2_ASAP7_75t_R | B | 1 | nominal 0.7000 V | 0.2976 | 0.2775 | x1.073 |
| OR2x2_ASAP7_75t_R | B | 1 | v_match_p 0.6801 V | 0.2923 | 0.2726 | x1.073 |
| OR2x2_ASAP7_75t_R | B | 1.7 | nominal 0.7000 V | 0.3138 | 0.2775 | x1.131 |
| OR2x2_ASAP7_75t_R | B | 1.7 | v_match_p 0.6658 V | 0.3038 | 0.2686 | x1.131 |
| OR2x2_ASAP7_75t_R | B | 2 | nominal 0.7000 V | 0.3214 | 0.2775 | x1.158 |
| OR2x2_ASAP7_75t_R | B | 2 | v_match_p 0.6596 V | 0.3090 | 0.2668 | x1.158 |

### The imbalance at t = 2 nm: delay (ps), plain at the nominal supply against the layer at V_match,p

| cell | pin | edge | point (slew, load) | plain | layer at V_match,p | ratio | paper 0.7 V FinFET | paper 0.47 V NCFET |
|---|---|---|---|---|---|---|---|---|
| NAND2xp5 | A | rise | best (5 ps, 0.36 fF) | 5.99 | 6.13 | x1.023 | 9.736 | 8.106 |
| NAND2xp5 | A | fall | best (5 ps, 0.36 fF) | 5.36 | 5.54 | x1.034 | 10.71 | 10.25 |
| NAND2xp5 | A | rise | worst (320 ps, 0.36 fF) | 40.77 | 44.91 | x1.102 | 41.04 | 114 |
| NAND2xp5 | A | fall | worst (320 ps, 0.36 fF) | 21.23 | 24.22 | x1.141 | 113.1 | 180.6 |
| NAND2xp5 | B | rise | best (5 ps, 0.36 fF) | 5.14 | 5.19 | x1.011 | 8.991 | 7.157 |
| NAND2xp5 | B | fall | best (5 ps, 0.36 fF) | 4.98 | 5.06 | x1.016 | 10.21 | 9.49 |
| NAND2xp5 | B | rise | worst (320 ps, 0.36 fF) | 34.26 | 37.47 | x1.094 | 28.4 | 90.97 |
| NAND2xp5 | B | fall | worst (320 ps, 0.36 fF) | 24.24 | 29.27 | x1.208 | 118.9 | 233 |
| OR2x2 | A | rise | best (5 ps, 1.44 fF) | 12.55 | 13.08 | x1.042 | - | - |
| OR2x2 | A | fall | best (5 ps, 1.44 fF) | 14.91 | 15.69 | x1.053 | - | - |
| OR2x2 | A | rise | worst (320 ps, 1.44 fF) | 53.29 | 60.10 | x1.128 | 165.3 | 300.3 |
| OR2x2 | A | fall | worst (320 ps, 1.44 fF) | 44.29 | 48.00 | x1.084 | 19.81 | 74.68 |
| OR2x2 | B | rise | best (5 ps, 1.44 fF) | 11.72 | 12.17 | x1.038 | - | - |
| OR2x2 | B | fall | best (5 ps, 1.44 fF) | 14.30 | 14.97 | x1.047 | - | - |
| OR2x2 | B | rise | worst (320 ps, 1.44 fF) | 48.17 | 54.45 | x1.130 | 152.7 | 285.1 |
| OR2x2 | B | fall | worst (320 ps, 1.44 fF) | 48.15 | 53.77 | x1.117 | 25.67 | 113.8 |

### Grid points no more than iso_delay_rel slower than the plain cell (49 per pin and edge)

| cell | pin | edge | within |
|---|---|---|---|
| NAND2xp5_ASAP7_75t_R | A | fall | 48.0/49 |
| NAND2xp5_ASAP7_75t_R | A | rise | 48.0/49 |
| NAND2xp5_ASAP7_75t_R | B | fall | 46.0/49 |
| NAND2xp5_ASAP7_75t_R | B | rise | 49.0/49 |
| OR2x2_ASAP7_75t_R | A | fall | 49.0/49 |
| OR2x2_ASAP7_75t_R | A | rise | 47.0/49 |
| OR2x2_ASAP7_75t_R | B | fall | 47.0/49 |
| OR2x2_ASAP7_75t_R | B | rise | 47.0/49 |

In all: NAND2xp5_ASAP7_75t_R 191.0/196 (paper, its V_match,p: 113/196); OR2x2_ASAP7_75t_R 190.0/196 (paper, its V_match,p: 34/196).
