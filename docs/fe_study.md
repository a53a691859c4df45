# Ferroelectric gate-layer study, part 1: figures of the full run

Every figure below comes from one run of the full plan (Icmil specification, [ferroelectric]: the
eight thicknesses of `thickness_plan_nm`, the five damping constants of `zeta_sweep_ohm_m`), TT,
plain netlists, ngspice 45, on 2026-12-17, with the code of commit 2ec893d (which adds this file):

```sh
ICMIL_BUILD=<build> python -m icmil.fe.study --sample full --jobs 6      # 6 cores (taskset -c 2-7)
ICMIL_BUILD=<build> python -m icmil.gates.fe_reference --sample full --jobs 6
python docs/fe_table.py <build>/fe/full/study.json                        # the tables below
```

(`make fe-study` runs the first two.) The study took 1 min 4 s of wall time for its last run, whose
cell sweeps came from the run cache of the two runs before it (the same decks); the first full run
of these decks (started 22:24, ended about 22:52) took about half an hour on 6 cores. The gate against the independent reference
passed: 99 of 99 items within their bounds, the worst NAND2xp5 A fall delay at 2 nm and zeta = 0.1
(product 28.60 ps, reference 27.89 ps, allowed 2 ps).

How to read the verdicts: a point is *free* (F) or *hysteresis* (H) when two ramps in a row (each
twice the length of the one before, from 100 ns times zeta/1e-3, nine ramps at most) gave gaps
that differ by less than 0.1 mV (a tenth of the specification's 1 mV limit), and the longer ramp's
gap is within the limit (F) or not (H); otherwise it is *undecided* (U), never free. Cell gaps are
input-voltage gaps at equal output voltage (10-90 % of VDD); device gaps are |Vgs| gaps at equal
internal-gate voltage (equal drain current). The gate tunnelling of the model card (igcmod = 1) is
off below the layer in the verdict runs (README, "Ferroelectric gate-layer study"); the runs with
it on are listed separately, without a verdict.

## Findings

* **Devices** (one fin, |Vds| = VDD): free of hysteresis at every thickness up to 7 nm and every
  zeta, by both verdicts (transient gaps below 0.07 mV; no fold of the static curve). Beside the
  thickness paper ("On the Critical Role of Ferroelectric Thickness for Negative Capacitance
  Device-Circuit Interaction", Sections I and V: devices hysteresis-free up to 7 nm).
* **Cells**: free up to 2 nm (largest decided gap 0.447 mV, NAND2xp5 B at zeta = 0.01), hysteresis
  from 3 nm on in every cell sweep (3.0-4.8 mV at 3 nm, up to 28 mV at 7 nm). The cell, not the
  device, sets the limit, as the thickness paper found (Section III: its inverter opens from 4 nm
  on, hysteresis-free to 3 nm); here the limit lies between 2 and 3 nm.
* **Kept thicknesses: 0.5, 1, 1.7 and 2 nm.** 21 points stayed undecided, all at 1.7 nm or thicker:
  the BUFx2 sweep at zeta = 1e-3 from 1.7 nm on (its gap still shrank by more than 0.1 mV per
  doubling at 25.6 us; at zeta = 1e-2 and above it decides free at 1.7 and 2 nm), and 15 points at
  4-7 nm whose gaps (6.6-28 mV where measured) had not settled to 0.1 mV or whose long ramps left
  the rails at both step counts.
  Each stands on the unmet list of a build holding this result.
* **Gain at VDD** (formula with C_int from the device's own simulated gate charge against the
  simulated dV(GI)/dV(G)): within 0.08 % at every kept thickness, n and p; 1.169 (n) and 1.154 (p)
  at 2 nm.
* **Damping**: at 2 nm, INVx1 and NAND2xp5 delays stay within the specification's iso_delay_rel
  (10 %) of the zeta = 1e-3 delay up to zeta = 1e-2; at zeta = 0.1 they are 46-47 % slower, at 10
  Ohm*m 43 and 38 times slower. Beside "Evaluation of Negative Capacitance Ferroelectric
  Field-Effect Transistors For Low Power Circuit Applications" (Sections 3 and 4: zeta below 1e-2
  Ohm*m needed for a delay like the MOSFET's).
* **Buffer delay against thickness** (zeta = 1e-3): BUFx2's mean delay falls from 20.59 ps (no
  layer) to 19.55 ps at 5 nm (-5 %) and rises again at 7 nm; the thickness paper's buffer (Table II,
  14 nm FDSOI, TCAD) was fastest at 1.7 nm, 49 % below its baseline. The kit's cells gain far less:
  the layer's gain here is 1.04-1.17 at 0.5-2 nm.
* **Gate tunnelling on** (the model card as shipped): the devices' gaps grow with the ramp (n at 2 nm
  -0.032 mV at 100 ns, -0.053 mV at 200 ns; p +0.067, +0.141 mV), the layer integrating the
  tunnelling current; reported, no verdict.

### Hysteresis: transient verdict (gap in mV at the deciding ramp; F free, H hysteresis, U undecided)

| level | sweep | zeta (Ohm*m) | 0.5 nm | 1 nm | 1.7 nm | 2 nm | 3 nm | 4 nm | 5 nm | 7 nm |
|---|---|---|---|---|---|---|---|---|---|---|
| device | n | 0.001 | F -0.002 @200 ns | F -0.005 @200 ns | F -0.009 @200 ns | F -0.010 @200 ns | F -0.017 @200 ns | F -0.025 @200 ns | F -0.035 @200 ns | F -0.060 @200 ns |
| device | n | 0.01 | F -0.002 @2000 ns | F -0.005 @2000 ns | F -0.009 @2000 ns | F -0.010 @2000 ns | F -0.017 @2000 ns | F -0.025 @2000 ns | F -0.035 @2000 ns | F -0.060 @2000 ns |
| device | n | 0.1 | F -0.002 @20000 ns | F -0.005 @20000 ns | F -0.009 @20000 ns | F -0.010 @20000 ns | F -0.017 @20000 ns | F -0.025 @20000 ns | F -0.035 @20000 ns | F -0.060 @20000 ns |
| device | n | 1 | F -0.002 @200000 ns | F -0.005 @200000 ns | F -0.009 @200000 ns | F -0.010 @200000 ns | F -0.017 @200000 ns | F -0.025 @200000 ns | F -0.035 @200000 ns | F -0.060 @200000 ns |
| device | n | 10 | F -0.002 @2e+06 ns | F -0.005 @2e+06 ns | F -0.009 @2e+06 ns | F -0.010 @2e+06 ns | F -0.017 @2e+06 ns | F -0.025 @2e+06 ns | F -0.035 @2e+06 ns | F -0.060 @2e+06 ns |
| device | p | 0.001 | F -0.002 @200 ns | F -0.004 @200 ns | F -0.008 @200 ns | F -0.009 @200 ns | F -0.015 @200 ns | F -0.021 @200 ns | F -0.029 @200 ns | F -0.051 @200 ns |
| device | p | 0.01 | F -0.002 @2000 ns | F -0.004 @2000 ns | F -0.008 @2000 ns | F -0.009 @2000 ns | F -0.015 @2000 ns | F -0.021 @2000 ns | F -0.029 @2000 ns | F -0.051 @2000 ns |
| device | p | 0.1 | F -0.002 @20000 ns | F -0.004 @20000 ns | F -0.008 @20000 ns | F -0.009 @20000 ns | F -0.015 @20000 ns | F -0.021 @20000 ns | F -0.029 @20000 ns | F -0.051 @20000 ns |
| device | p | 1 | F -0.002 @200000 ns | F -0.004 @200000 ns | F -0.008 @200000 ns | F -0.009 @200000 ns | F -0.015 @200000 ns | F -0.021 @200000 ns | F -0.029 @200000 ns | F -0.051 @200000 ns |
| device | p | 10 | F -0.002 @2e+06 ns | F -0.004 @2e+06 ns | F -0.008 @2e+06 ns | F -0.009 @2e+06 ns | F -0.015 @2e+06 ns | F -0.021 @2e+06 ns | F -0.029 @2e+06 ns | F -0.051 @2e+06 ns |
| cell | INVx1_ASAP7_75t_R:A | 0.001 | F +0.058 @400 ns | F +0.088 @400 ns | F +0.106 @1600 ns | F +0.408 @6400 ns | H +4.785 @3200 ns | H +10.299 @1600 ns | H +16.101 @1600 ns | H +28.065 @1600 ns |
| cell | INVx1_ASAP7_75t_R:A | 0.01 | F +0.012 @2000 ns | F +0.020 @2000 ns | F +0.062 @4000 ns | F +0.427 @8000 ns | H +4.762 @8000 ns | H +10.290 @4000 ns | H +16.114 @4000 ns | H +28.111 @4000 ns |
| cell | INVx1_ASAP7_75t_R:A | 0.1 | F -0.001 @20000 ns | F +0.003 @20000 ns | F +0.050 @20000 ns | F +0.419 @40000 ns | H +4.773 @40000 ns | H +10.253 @40000 ns | H +16.082 @40000 ns | H +28.004 @160000 ns |
| cell | INVx1_ASAP7_75t_R:A | 1 | F -0.001 @200000 ns | F -0.002 @200000 ns | F +0.042 @200000 ns | F +0.408 @400000 ns | H +4.767 @400000 ns | H +10.253 @400000 ns | H +16.083 @400000 ns | H +28.093 @400000 ns |
| cell | INVx1_ASAP7_75t_R:A | 10 | F -0.001 @2e+06 ns | F -0.002 @2e+06 ns | F +0.041 @2e+06 ns | F +0.407 @4e+06 ns | H +4.767 @4e+06 ns | H +10.250 @4e+06 ns | H +16.081 @4e+06 ns | U +27.862 |
| cell | BUFx2_ASAP7_75t_R:A | 0.001 | F +0.122 @25600 ns | F +0.168 @25600 ns | U +0.251 | U +0.611 | U +4.841 | U - | U - | U - |
| cell | BUFx2_ASAP7_75t_R:A | 0.01 | F +0.102 @32000 ns | F +0.145 @32000 ns | F +0.146 @64000 ns | F +0.401 @128000 ns | H +4.758 @64000 ns | U - | U - | U - |
| cell | BUFx2_ASAP7_75t_R:A | 0.1 | F +0.085 @40000 ns | F +0.126 @40000 ns | F +0.132 @80000 ns | F +0.405 @160000 ns | H +4.779 @80000 ns | H +10.165 @640000 ns | U +16.067 | U - |
| cell | BUFx2_ASAP7_75t_R:A | 1 | F +0.021 @200000 ns | F +0.042 @200000 ns | F +0.100 @200000 ns | F +0.433 @400000 ns | H +4.779 @400000 ns | H +10.187 @1.6e+06 ns | U +16.041 | U +28.192 |
| cell | BUFx2_ASAP7_75t_R:A | 10 | F +0.003 @2e+06 ns | F +0.011 @2e+06 ns | F +0.059 @2e+06 ns | F +0.415 @4e+06 ns | H +4.770 @4e+06 ns | H +10.252 @4e+06 ns | H +16.085 @4e+06 ns | U +28.188 |
| cell | NAND2xp5_ASAP7_75t_R:A | 0.001 | F +0.061 @1600 ns | F +0.091 @1600 ns | F +0.088 @6400 ns | F +0.270 @12800 ns | H +3.009 @12800 ns | H +6.729 @6400 ns | U +10.634 | H +18.802 @6400 ns |
| cell | NAND2xp5_ASAP7_75t_R:A | 0.01 | F +0.050 @2000 ns | F +0.077 @2000 ns | F +0.078 @8000 ns | F +0.259 @16000 ns | H +3.006 @16000 ns | H +6.738 @8000 ns | H +10.690 @8000 ns | U +18.730 |
| cell | NAND2xp5_ASAP7_75t_R:A | 0.1 | F +0.005 @20000 ns | F +0.009 @20000 ns | F +0.059 @20000 ns | F +0.241 @40000 ns | H +3.011 @40000 ns | H +6.693 @40000 ns | H +10.672 @40000 ns | U - |
| cell | NAND2xp5_ASAP7_75t_R:A | 1 | F -0.001 @200000 ns | F -0.002 @200000 ns | F +0.032 @200000 ns | F +0.262 @200000 ns | H +3.047 @200000 ns | U +6.644 | H +10.654 @400000 ns | U - |
| cell | NAND2xp5_ASAP7_75t_R:A | 10 | F -0.001 @2e+06 ns | F -0.003 @2e+06 ns | F +0.029 @2e+06 ns | F +0.256 @2e+06 ns | H +3.043 @2e+06 ns | H +6.734 @2e+06 ns | H +10.720 @2e+06 ns | U - |
| cell | NAND2xp5_ASAP7_75t_R:B | 0.001 | F +0.097 @400 ns | F +0.072 @800 ns | F +0.085 @3200 ns | F +0.440 @6400 ns | H +4.563 @25600 ns | H +10.144 @3200 ns | H +15.886 @3200 ns | H +27.790 @1600 ns |
| cell | NAND2xp5_ASAP7_75t_R:B | 0.01 | F +0.020 @2000 ns | F +0.032 @2000 ns | F +0.087 @4000 ns | F +0.447 @8000 ns | H +4.714 @8000 ns | H +10.121 @8000 ns | H +15.873 @8000 ns | H +27.614 @64000 ns |
| cell | NAND2xp5_ASAP7_75t_R:B | 0.1 | F +0.002 @20000 ns | F +0.005 @20000 ns | F +0.053 @20000 ns | F +0.411 @40000 ns | H +4.706 @40000 ns | H +10.128 @40000 ns | H +15.892 @40000 ns | H +27.785 @40000 ns |
| cell | NAND2xp5_ASAP7_75t_R:B | 1 | F -0.001 @200000 ns | F -0.002 @200000 ns | F +0.041 @200000 ns | F +0.393 @400000 ns | H +4.700 @400000 ns | H +10.117 @400000 ns | H +15.886 @400000 ns | H +27.779 @400000 ns |
| cell | NAND2xp5_ASAP7_75t_R:B | 10 | F -0.001 @2e+06 ns | F -0.002 @2e+06 ns | F +0.040 @2e+06 ns | F +0.391 @4e+06 ns | H +4.696 @4e+06 ns | H +10.119 @4e+06 ns | H +15.891 @4e+06 ns | H +27.786 @4e+06 ns |

### Hysteresis: static verdict of the devices (fold of V_G(V_GI); width in mV)

| device | 0.5 nm | 1 nm | 1.7 nm | 2 nm | 3 nm | 4 nm | 5 nm | 7 nm |
|---|---|---|---|---|---|---|---|---|
| n | no fold | no fold | no fold | no fold | no fold | no fold | no fold | no fold |
| p | no fold | no fold | no fold | no fold | no fold | no fold | no fold | no fold |

### Devices with the model card as shipped (gate tunnelling on): gap in mV per ramp, no verdict

| device | t (nm) | gaps |
|---|---|---|
| n | 0.5 | 100 ns: -0.0081, 200 ns: -0.0139 |
| p | 0.5 | 100 ns: +0.0169, 200 ns: +0.0354 |
| n | 1 | 100 ns: -0.0160, 200 ns: -0.0275 |
| p | 1 | 100 ns: +0.0337, 200 ns: +0.0709 |
| n | 1.7 | 100 ns: -0.0270, 200 ns: -0.0457 |
| p | 1.7 | 100 ns: +0.0571, 200 ns: +0.1202 |
| n | 2 | 100 ns: -0.0316, 200 ns: -0.0531 |
| p | 2 | 100 ns: +0.0671, 200 ns: +0.1413 |
| n | 3 | 100 ns: -0.0462, 200 ns: -0.0758 |
| p | 3 | 100 ns: +0.0996, 200 ns: +0.2103 |
| n | 4 | 100 ns: -0.0588, 200 ns: +0.1017 |
| p | 4 | 100 ns: +0.1306, 200 ns: +0.2766 |
| n | 5 | 100 ns: +0.0710, 200 ns: +0.1529 |
| p | 5 | 100 ns: +0.1591, 200 ns: +0.3382 |
| n | 7 | 100 ns: +0.1696, 200 ns: +0.3577 |
| p | 7 | 100 ns: +0.2020, 200 ns: +0.4366 |

**Kept thicknesses:** 0.5 nm, 1 nm, 1.7 nm, 2 nm

### Gain at Vg = VDD (formula with C_int from the device's simulated gate charge | simulated dV(GI)/dV(G))

| device | t (nm) | V(GI) (V) | C_int (F/m^2) | C_fe (F/m^2) | formula | simulated | difference |
|---|---|---|---|---|---|---|---|
| n | 0.5 | 0.7108 | 0.04124 | -1.1765 | 1.0363 | 1.0362 | -0.02 % |
| n | 1 | 0.7224 | 0.04162 | -0.5882 | 1.0761 | 1.0758 | -0.03 % |
| n | 1.7 | 0.7403 | 0.04219 | -0.3460 | 1.1388 | 1.1381 | -0.06 % |
| n | 2 | 0.7486 | 0.04244 | -0.2941 | 1.1686 | 1.1677 | -0.08 % |
| p | 0.5 | 0.7114 | 0.03867 | -1.1765 | 1.0340 | 1.0339 | -0.01 % |
| p | 1 | 0.7237 | 0.03886 | -0.5882 | 1.0707 | 1.0705 | -0.02 % |
| p | 1.7 | 0.7423 | 0.03914 | -0.3460 | 1.1276 | 1.1270 | -0.05 % |
| p | 2 | 0.7509 | 0.03927 | -0.2941 | 1.1541 | 1.1534 | -0.06 % |

### Damping: mean of rise and fall delay (ps) at t = 2 nm, slew 40 ps, load 1.44 fF

| cell | zeta 0.001 | zeta 0.01 | zeta 0.1 | zeta 1 | zeta 10 | plain | largest zeta within iso_delay_rel of the smallest |
|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 16.50 | 17.39 | 24.31 | 82.22 | 703.23 | 17.71 | 0.01 |
| NAND2xp5_ASAP7_75t_R | 19.98 | 20.92 | 29.25 | 94.91 | 762.00 | 21.66 | 0.01 |

### Buffer delay against thickness (smallest zeta), ps

| t (nm) | rise | fall | mean |
|---|---|---|---|
| plain | 19.883 | 21.300 | 20.592 |
| 0.5 | 19.732 | 21.128 | 20.430 |
| 1 | 19.587 | 20.963 | 20.275 |
| 1.7 | 19.406 | 20.748 | 20.077 |
| 2 | 19.335 | 20.662 | 19.998 |
| 3 | 19.138 | 20.410 | 19.774 |
| 4 | 19.008 | 20.225 | 19.617 |
| 5 | 18.978 | 20.124 | 19.551 |
| 7 | 19.351 | 20.392 | 19.872 |

Beside "On the Critical Role of Ferroelectric Thickness for Negative Capacitance Device-Circuit Interaction", Table II (14 nm FDSOI, TCAD; reported, not a pass mark): BL 1.7 nm (no layer): 2.53 ps, 1.7: 1.29 ps, 3.0: 2.25 ps.

