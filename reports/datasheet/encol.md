# encol: enable-column skew (issue 4)

Bounds stated before the first measurement; they are not widened after it.

## What is measured
`ixslice array encolN --bits N --slice enable`: a ctrl_drv_16 in row 0 drives one vertical
met2 line (0.2 um) up through N rows of `tap enable tap` (odd rows mirrored, rails shared,
met2 power straps). In every row the line lands on the enable's EN pin and, by a met2 tie, on
its PC pin, so each enable passes EN on to its own output ENO<i> (a top-level pin, 5 fF load).
The column is extracted flat with R+C (Magic extresist, checks/pex.tcl FLATTEN=1) and
simulated in ngspice (checks/sim/skew_bench.py): EN (driver input) rises and falls with 50 ps
edges (150 ps at 1.2 V); skew = latest minus earliest 50 % crossing of ENO0..ENO<N-1>, for
the rising and the falling edge.

## Bounds (ts = 1 at 1.8 / 1.6 V, 3 at 1.2 V, as in checks/sim/drive_bench.py)
| N | tt 1.8 V, ss 1.6 V | tt 1.2 V, ss 1.2 V | where |
|---|---|---|---|
| 16 | 20 ps | 60 ps | `make check` |
| 64 | 100 ps | 300 ps | `make corners-skew` |

Why: the skew must stay a small part of the evaluate pulse (pulsegen, extracted: 549 ps at
tt 1.8 V, 1531 ps at tt 1.2 V): under 4 % for 16 bits, under 20 % for 64. The expected value is
far lower: the met2 line is 2.4 ohm per row and a row loads it with about 10 fF (EN + PC pins),
so the Elmore delay from the first to the last row is about R C N^2 / 2 = 3 ps for 16 rows and
50 ps for 64 rows. A damaged netlist (the EN line's resistors x100, a resistive line) must fail the bound.

## Measured
(extracted R+C, `make check` for 16 bits, `make corners-skew` for 64; skew = latest - earliest
ENO 50 % crossing; "EN->ENO0" = driver input 50 % to the first row's ENO 50 %, rise/fall)

| N | corner | supply | skew rise | skew fall | bound | EN->ENO0 rise/fall |
|---|---|---|---|---|---|---|
| 16 | tt | 1.8 V | 3.0 ps | 5.2 ps | 20 ps | 625 / 294 ps |
| 16 | tt | 1.2 V | 5.5 ps | 9.3 ps | 60 ps | 1387 / 739 ps |
| 16 | ss | 1.6 V | 4.3 ps | 6.2 ps | 20 ps | 1044 / 422 ps |
| 16 | ss | 1.2 V | 7.5 ps | 11.0 ps | 60 ps | 2088 / 976 ps |
| 64 | tt | 1.8 V | 27.4 ps | 78.4 ps | 100 ps | 1140 / 463 ps |
| 64 | tt | 1.2 V | 62.3 ps | 125.0 ps | 300 ps | 2539 / 1115 ps |
| 64 | ss | 1.6 V | 69.6 ps | 88.0 ps | 100 ps | 1859 / 667 ps |
| 64 | ss | 1.2 V | 37.8 ps | 142.7 ps | 300 ps | 3681 / 1456 ps |

All pass. The damaged copy (EN line resistors x100) gives 185 / 216 ps at tt 1.8 V (16 bits) and
fails, as it must.

What sets the skew: the first layout had one 0.26 um met2 strap per supply. It measured
9.5 / 11.8 ps (16 bits, tt 1.8 V) and 171-244 ps at 1.8/1.6 V for 64 bits, **failing** the
64-bit bound. Dividing the EN line's resistance by 100 changed the 16-bit figure by under 1 ps;
dividing the supply nets' resistance by 100 brought it to 2 ps: the skew came from supply droop
along the straps (each row sees its own droop while all switch), not from the EN line. The tool now
draws the straps as wide as the free met2 columns allow (two per supply, 0.56-0.58 um each, at
both ends of the row); the bounds were not changed. The 64-bit rise skew at ss is now dominated
by the slow EN edge: one ctrl_drv_16 drives 64 rows (about 10 fF each), four times the load at
which its transition stays within drive_bench.py's bound, so ENO0's delay doubles against
16 bits; one driver per 16 rows would be the next step (not built).

Margin is thin for 64 bits at 1.6 V ss (88 of 100 ps). In a real block the supplies come from an
upper-metal grid at many points, which removes most of the strap droop; the bench feeds each
supply from one pin at the bottom of the column, the worst case.
