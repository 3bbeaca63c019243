# Level shifter leakage from vdd18

## Seen

With the 1.8 V input inverters at the usual 0.15 um length, an operating point at ff_hot gave 20.8 nA from vdd18 with in low and 15.2 nA with in high, and the lvlshift_unit testbench, run directly in ngspice, read the same 20.8 nA (0.25 nA at tt). Two shifters would have taken 30 to 42 nA of the 200 nA sleep limit. The sleep line of the budget table (coupledpulser architecture, Budgets) lists only the hold detector, the switch and driver leakage and a 40 nA margin.

## Cause

An off sky130_fd_pr__pfet_01v8 at l 0.15 leaks about 25 nA/um at ff_hot with 1.98 V across it. The off NMOS leak less than 10 pA. In each input state one PMOS of 0.7 or 0.84 um is off.

## Fix

Every 1.8 V PMOS is now 0.25 um long, which cuts its off current at ff_hot by more than three decades (0.003 nA for 0.84 um). The widths went up to keep the drive (1.5 um in the true driver, 1.1 um in the complement driver). vdd18_static_na is now 0.036 nA at ff_hot. The input load rose from 3.0 fF to 4.1 fF at ff, and the delays by about 15 ps.
