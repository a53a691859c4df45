* Icmil ferroelectric gate layer: Landau-Khalatnikov equation in the VCVS-plus-damping-resistor
* form ("Evaluation of Negative Capacitance Ferroelectric Field-Effect Transistors For Low Power
* Circuit Applications", Section 2, equation (1); Icmil specification, [ferroelectric]):
*   V(g) - V(gi) = zeta*t/A * I + t*(2*alpha*P + 4*beta*P^3),   P = Q/A,   Q = integral of I
* Ports: g (the cell's gate net), gi (the transistor's internal gate). Parameters in SI units:
*   t (m), a (m^2, the device's layer area), zeta (Ohm*m), alpha (m/F), beta (m^5/F/C^2).
* The node p holds P (C/m^2, as its voltage): a capacitor of cq farad fed with I*cq/A. cq sets the
* size of that capacitor's charge against ngspice's charge tolerance (chgtol = 1e-14 C, a P of
* 1e-14/cq C/m^2); measured in icmil/fe/sim.py: cq = 1 F made NAND2xp5 take 1.44 million time points
* on one 800 ns sweep, cq = A (charge below chgtol) let INVx1 at 3 nm leave the rails, cq = 1e-10 F
* (P resolved to 1e-4 C/m^2, 0.5 % of P at VDD) ran both cleanly. Initial charge: P = 0 at the
* operating point of t = 0, which every Icmil ferroelectric deck takes with every source at 0 V
* (the device's own gate charge there is ~2e-23 C, measured by icmil.fe.study's zero-bias run).
* Filled by icmil/fe/layer.py.
.subckt icmil_fe g gi t=1e-9 a=1e-15 zeta=1e-3 alpha=-8.5e8 beta=1.8e9 cq=1e-10
Rfe g m r={zeta*t/a}
Vsen m m2 0
Bfe m2 gi v={t*(2*alpha*v(p) + 4*beta*v(p)*v(p)*v(p))}
Bq 0 p i={i(Vsen)*cq/a}
Cq p 0 {cq}
.ic v(p)=0
.ends icmil_fe
